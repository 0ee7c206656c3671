// =============================================================================
// prolux_reset_tb.sv: decoder outputs known after reset
// =============================================================================

`timescale 1ns / 1ps

module prolux_reset_tb;

    localparam real BIT_NS  = 3125.0;
    localparam real HIGH_NS = 2000.0;

    // Declaration values, so that time zero brings no clock or reset edge
    logic       rx_clk = 1'b0;
    logic       rx_data;
    logic       rst_n  = 1'b1;
    logic       frame_start;
    logic [7:0] byte_data;
    logic       byte_valid;
    logic       frame_end;
    logic       code_error;

    logic        clock_running;
    logic [11:0] outputs;
    logic [11:0] unknown_seen;
    int          reset_unknowns;
    int          samples;

    prolux_decoder decoder (
        .rx_clk      (rx_clk),
        .rx_data     (rx_data),
        .rst_n       (rst_n),
        .frame_start (frame_start),
        .byte_data   (byte_data),
        .byte_valid  (byte_valid),
        .frame_end   (frame_end),
        .code_error  (code_error)
    );

    assign outputs = {code_error, frame_end, byte_valid, byte_data, frame_start};

    // ---- Clock ---------------------------------------------------------------

    // rx_clk rests low between pulses and is high for about t_d each bit
    initial begin
        forever begin
            wait (clock_running);
            #(BIT_NS - HIGH_NS) rx_clk = 1'b1;
            #(HIGH_NS) rx_clk = 1'b0;
        end
    end

    // ---- Sampling ------------------------------------------------------------

    // Each output bit that is X or Z at any sample of a phase counts once
    task automatic sample();
        for (int k = 0; k < 12; k++)
            if ($isunknown(outputs[k])) unknown_seen[k] = 1'b1;
        samples++;
    endtask

    task automatic close_phase(input string name);
        int count;
        count = $countones(unknown_seen);
        $display("%s: %0d of 12 outputs unknown in %0d samples (%b)",
                 name, count, samples, unknown_seen);
        reset_unknowns += count;
        unknown_seen = '0;
        samples = 0;
    endtask

    // ---- Sequence ------------------------------------------------------------

    initial begin
        int unknown_at_start;

        clock_running  = 1'b0;
        rx_data        = 1'bx;
        unknown_seen   = '0;
        reset_unknowns = 0;
        samples        = 0;

        // Every flip-flop starts unknown. An output that is already known here
        // would hide an incomplete reset, so the test is void without it.
        #100;
        unknown_at_start = 0;
        for (int k = 0; k < 12; k++)
            if ($isunknown(outputs[k])) unknown_at_start++;
        $display("before reset: %0d of 12 outputs unknown (%b)", unknown_at_start, outputs);
        if (unknown_at_start == 0) begin
            $display("FAIL at %0t: no output unknown before reset, test undecided", $time);
            reset_unknowns++;
        end

        // Reset with rx_clk idle
        rst_n = 1'b0;
        #50 sample();
        #1000 sample();
        rst_n = 1'b1;
        #50 sample();
        #5000 sample();
        close_phase("reset, clock idle");

        // Clock running on unknown data, then reset while it runs
        clock_running = 1'b1;
        repeat (12) @(negedge rx_clk);
        #(BIT_NS / 2) rst_n = 1'b0;
        repeat (6) begin
            @(negedge rx_clk);
            #1 sample();
            @(posedge rx_clk);
            #1 sample();
        end

        // Release away from the falling edge, on idle data (all ones)
        rx_data = 1'b1;
        #(HIGH_NS / 2) rst_n = 1'b1;
        repeat (12) begin
            @(negedge rx_clk);
            #5 sample();
        end
        close_phase("reset, clock running");

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
