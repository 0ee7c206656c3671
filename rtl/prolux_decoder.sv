// =============================================================================
// prolux_decoder.sv: start search and 4B/5B decoder
// =============================================================================

`timescale 1ns / 1ps

module prolux_decoder (
    input  logic       rx_clk,
    input  logic       rx_data,
    input  logic       rst_n,
    output logic       frame_start,
    output logic [7:0] byte_data,
    output logic       byte_valid,
    output logic       frame_end,
    output logic       code_error
);

    // ---- Line code -----------------------------------------------------------

    localparam logic [9:0] START_JK = 10'b11000_10001;
    localparam logic [4:0] SYMBOL_T = 5'b01101;
    localparam logic [4:0] SYMBOL_R = 5'b00111;

    function automatic logic [4:0] decode_4b5b(input logic [4:0] symbol);
        // bit 4 is the valid flag, bits 3:0 the nibble
        case (symbol)
            5'b11110: return 5'h10;
            5'b01001: return 5'h11;
            5'b10100: return 5'h12;
            5'b10101: return 5'h13;
            5'b01010: return 5'h14;
            5'b01011: return 5'h15;
            5'b01110: return 5'h16;
            5'b01111: return 5'h17;
            5'b10010: return 5'h18;
            5'b10011: return 5'h19;
            5'b10110: return 5'h1a;
            5'b10111: return 5'h1b;
            5'b11010: return 5'h1c;
            5'b11011: return 5'h1d;
            5'b11100: return 5'h1e;
            5'b11101: return 5'h1f;
            default:  return 5'h00;
        endcase
    endfunction

    // ---- State ---------------------------------------------------------------

    typedef enum logic [1:0] {SEARCH, DATA, TAIL} state_t;

    state_t     state;
    logic [8:0] history;
    logic [2:0] bit_count;
    logic [3:0] low_nibble;
    logic       have_low;

    logic [9:0] window;
    logic [4:0] symbol;
    logic [4:0] decoded;
    logic       symbol_done;

    assign window      = {history, rx_data};
    assign symbol      = window[4:0];
    assign decoded     = decode_4b5b(symbol);
    assign symbol_done = (bit_count == 3'd4);

    // Bits arrive first-transmitted first, one per received pulse. The strobes
    // last exactly one rx_clk period, so frame_end rises on the last bit of R
    // and clears on the first idle bit after it.
    always_ff @(negedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SEARCH;
            history     <= '0;
            bit_count   <= '0;
            low_nibble  <= '0;
            have_low    <= 1'b0;
            frame_start <= 1'b0;
            byte_data   <= '0;
            byte_valid  <= 1'b0;
            frame_end   <= 1'b0;
            code_error  <= 1'b0;
        end else begin
            history     <= window[8:0];
            frame_start <= 1'b0;
            byte_valid  <= 1'b0;
            frame_end   <= 1'b0;
            code_error  <= 1'b0;
            bit_count   <= symbol_done ? 3'd0 : bit_count + 3'd1;

            case (state)
                SEARCH: begin
                    bit_count <= '0;
                    have_low  <= 1'b0;
                    if (window == START_JK) begin
                        frame_start <= 1'b1;
                        state       <= DATA;
                    end
                end

                DATA: if (symbol_done) begin
                    if (decoded[4]) begin
                        if (have_low) begin
                            byte_data  <= {decoded[3:0], low_nibble};
                            byte_valid <= 1'b1;
                        end
                        low_nibble <= decoded[3:0];
                        have_low   <= !have_low;
                    end else if (symbol == SYMBOL_T && !have_low) begin
                        state <= TAIL;
                    end else begin
                        code_error <= 1'b1;
                        state      <= SEARCH;
                    end
                end

                TAIL: if (symbol_done) begin
                    if (symbol == SYMBOL_R) begin
                        frame_end <= 1'b1;
                    end else begin
                        code_error <= 1'b1;
                    end
                    state <= SEARCH;
                end

                default: state <= SEARCH;
            endcase
        end
    end

endmodule
