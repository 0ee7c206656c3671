// =============================================================================
// prolux_model_bench.sv: light stream through the model and decoder
// =============================================================================

`timescale 1ns / 1ps

module prolux_model_bench #(
    parameter real    IPEAK     = 0.9e-6,
    parameter real    PEDESTAL  = 2.0e-6,
    parameter real    FIRST_NS  = 4000.0,
    parameter real    RESET_NS  = 3000.0,
    parameter logic [2:0] TRIM  = 3'd4
);

    real        iph;
    logic       rx_pulse, rx_clk, rx_data;
    logic       rst_n;
    logic       frame_start, byte_valid, frame_end, code_error;
    logic [7:0] byte_data;

    // ---- Light, model and decoder -----------------------------------------------

    prolux_light #(.IPEAK(IPEAK), .PEDESTAL(PEDESTAL)) light (.iph(iph));

    // The parameter file is written by the bench that compiles this one.
    prolux_rx_model #(
`include "prolux_model_parameters.svh"
    ) model (
        .iph      (iph),
        .trim     (TRIM),
        .rx_pulse (rx_pulse),
        .rx_clk   (rx_clk),
        .rx_data  (rx_data)
    );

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

    // ---- Record -----------------------------------------------------------------

    int record;

    always @(rx_pulse)    $fdisplay(record, "P %b %0.3f", rx_pulse, $realtime);
    always @(rx_clk)      $fdisplay(record, "C %b %0.3f", rx_clk, $realtime);
    always @(negedge rx_clk) begin
        $fdisplay(record, "D %b %0.3f", rx_data, $realtime);
        if (byte_valid)  $fdisplay(record, "B %h %0.3f", byte_data, $realtime);
        if (frame_start) $fdisplay(record, "S %0.3f", $realtime);
        if (frame_end)   $fdisplay(record, "E %0.3f", $realtime);
        if (code_error)  $fdisplay(record, "X %0.3f", $realtime);
    end

    // ---- Stream -------------------------------------------------------------------

    // The decoder's outputs are read just before each falling rx_clk edge,
    // where they still hold the strobes of the edge before.
    initial begin
        string bits_path, record_path;
        int    source, character, count;

        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("record=%s", record_path))
            $fatal(1, "usage: +bits=FILE +record=FILE");
        source = $fopen(bits_path, "r");
        record = $fopen(record_path, "w");
        if (source == 0 || record == 0)
            $fatal(1, "cannot open %s or %s", bits_path, record_path);

        rst_n = 1'b0;
        #(RESET_NS) rst_n = 1'b1;
        #(FIRST_NS - RESET_NS);

        count = 0;
        character = $fgetc(source);
        while (character != -1) begin
            if (character == "0" || character == "1") begin
                light.send_bit(character == "1");
                count++;
            end else if (character != "\n" && character != " ") begin
                $fatal(1, "not a bit in %s: %c", bits_path, character);
            end
            character = $fgetc(source);
        end
        $fclose(source);

        #(light.BIT_NS);
        $fdisplay(record, "N %0d %0.3f", count, $realtime);
        $fclose(record);
        $finish;
    end

endmodule
