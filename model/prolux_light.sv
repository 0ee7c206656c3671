// =============================================================================
// prolux_light.sv: transmitter light for the model benches
// =============================================================================

`timescale 1ns / 1ps

module prolux_light #(
    parameter real IPEAK     = 0.9e-6,
    parameter real PEDESTAL  = 2.0e-6,
    parameter real BIT_NS    = 3125.0,
    parameter real ZERO_NS   = 500.0,
    parameter real ONE_NS    = 1500.0,
    parameter real EDGE_NS   = 20.0,
    parameter int  EDGE_STEPS = 4
) (
    output real iph
);

    // Rising edge of the bit in flight, for benches that compare edges
    realtime bit_start;
    int      bits_sent;

    initial begin
        iph       = PEDESTAL;
        bits_sent = 0;
    end

    // ---- Edges -----------------------------------------------------------------

    task automatic ramp(input real from, input real to);
        for (int step = 1; step <= EDGE_STEPS; step++) begin
            #(EDGE_NS / EDGE_STEPS);
            iph = from + (to - from) * step / EDGE_STEPS;
        end
    endtask

    // ---- Bits ------------------------------------------------------------------

    // One pulse a bit, 0.5 us for a zero and 1.5 us for a one
    task automatic send_bit(input logic value);
        real width;
        width     = value ? ONE_NS : ZERO_NS;
        bit_start = $realtime;
        ramp(PEDESTAL, PEDESTAL + IPEAK);
        #(width - EDGE_NS);
        ramp(PEDESTAL + IPEAK, PEDESTAL);
        #(BIT_NS - width - EDGE_NS);
        bits_sent++;
    endtask

    // Five code bits, first-transmitted bit first (the symbol's MSB)
    task automatic send_symbol(input logic [4:0] symbol);
        for (int k = 4; k >= 0; k--) send_bit(symbol[k]);
    endtask

    task automatic send_idle(input int symbols);
        repeat (symbols) send_symbol(5'b11111);
    endtask

    // ---- Bytes and frames ------------------------------------------------------

    function automatic logic [4:0] encode(input logic [3:0] nibble);
        case (nibble)
            4'h0: return 5'b11110;  4'h1: return 5'b01001;
            4'h2: return 5'b10100;  4'h3: return 5'b10101;
            4'h4: return 5'b01010;  4'h5: return 5'b01011;
            4'h6: return 5'b01110;  4'h7: return 5'b01111;
            4'h8: return 5'b10010;  4'h9: return 5'b10011;
            4'ha: return 5'b10110;  4'hb: return 5'b10111;
            4'hc: return 5'b11010;  4'hd: return 5'b11011;
            4'he: return 5'b11100;  default: return 5'b11101;
        endcase
    endfunction

    task automatic send_byte(input logic [7:0] value);
        send_symbol(encode(value[3:0]));
        send_symbol(encode(value[7:4]));
    endtask

    task automatic send_start();
        send_symbol(5'b11000);
        send_symbol(5'b10001);
    endtask

    task automatic send_end();
        send_symbol(5'b01101);
        send_symbol(5'b00111);
    endtask

endmodule
