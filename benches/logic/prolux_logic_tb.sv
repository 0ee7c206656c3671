// =============================================================================
// prolux_logic_tb.sv: self-checking decoder bench on the receiver model
// =============================================================================

`timescale 1ns / 1ps

module prolux_logic_tb #(
    // the code that the trim search picks on the model's typical delays
    parameter [2:0] TRIM = 3'd4
);

    // ---- Settings ------------------------------------------------------------

    localparam int     SEED          = 20261;
    localparam int     PAYLOAD_BYTES = 4096;
    localparam int     MAX_BYTES     = 4096;
    localparam real    BIT_NS        = 3125.0;
    localparam real    LIMIT_NS      = 200.0e6;
    localparam int     PRINTED_MAX   = 200;
    localparam [4:0]   SYMBOL_BAD    = 5'b11001;
    localparam [4:0]   SYMBOL_T      = 5'b01101;

    // ---- Receiver and decoder ------------------------------------------------

    real        iph;
    logic       rx_pulse;
    logic       rx_clk;
    logic       rx_data;
    logic       rst_n = 1'b0;
    logic       frame_start;
    logic [7:0] byte_data;
    logic       byte_valid;
    logic       frame_end;
    logic       code_error;

    prolux_light light (.iph(iph));

    prolux_rx_model receiver (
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

    // ---- Failures ------------------------------------------------------------

    int failures = 0;
    bit completed = 0;

    // Lines past PRINTED_MAX are counted but not printed, so that a decoder
    // that loses every byte of the payload does not flood the log.
    function automatic void fail(input string what);
        failures++;
        if (failures <= PRINTED_MAX)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endfunction

    // ---- Mote stand-in -------------------------------------------------------

    // The mote restarts on frame_start, so its memory is cleared there. The
    // decoder's outputs are read at the falling edge that ends their strobe.
    logic [7:0] expected [0:MAX_BYTES-1];
    int         expected_count = 0;
    logic [7:0] memory [0:MAX_BYTES-1];
    int         received = 0;
    bit         listening = 0;

    int starts = 0;
    int ends = 0;
    int errors = 0;
    int end_rises = 0;
    int mote_restarts = 0;
    int bytes_checked = 0;
    int frames_sent = 0;
    int bytes_sent = 0;
    int reset_releases = 0;

    // Icarus 13 reports a concatenation of known bits as unknown in
    // $isunknown, so the strobes are gathered in a vector first.
    logic [3:0] strobes;
    assign strobes = {frame_start, byte_valid, frame_end, code_error};

    always @(negedge rx_clk) if (listening) begin
        if ($isunknown(strobes))
            fail($sformatf("decoder strobe unknown (start %b valid %b end %b error %b)",
                           frame_start, byte_valid, frame_end, code_error));

        if (frame_start === 1'b1) begin
            starts++;
            mote_restarts++;
            received = 0;
        end

        if (byte_valid === 1'b1) begin
            if (received >= expected_count)
                fail($sformatf("byte %0d (0x%02x) beyond the %0d sent",
                               received, byte_data, expected_count));
            else if (byte_data !== expected[received])
                fail($sformatf("byte %0d is 0x%02x, sent 0x%02x",
                               received, byte_data, expected[received]));
            if (received < MAX_BYTES) memory[received] = byte_data;
            received++;
            bytes_checked++;
        end

        if (frame_end === 1'b1) ends++;
        if (code_error === 1'b1) errors++;
    end

    always @(posedge frame_end) end_rises++;

    // rst_n is the power-on reset alone and must move exactly once
    always @(rst_n) if ($realtime > 0) reset_releases++;

    // ---- Stimulus helpers ----------------------------------------------------

    task automatic clear_counts();
        starts = 0;
        ends = 0;
        errors = 0;
        end_rises = 0;
    endtask

    task automatic expect_counts(input string scenario, input int want_starts,
                                 input int want_bytes, input int want_ends,
                                 input int want_errors);
        if (starts != want_starts)
            fail($sformatf("%s: %0d frame_start, expected %0d", scenario, starts, want_starts));
        if (received != want_bytes)
            fail($sformatf("%s: %0d bytes received, expected %0d", scenario, received, want_bytes));
        if (ends != want_ends)
            fail($sformatf("%s: %0d frame_end, expected %0d", scenario, ends, want_ends));
        if (errors != want_errors)
            fail($sformatf("%s: %0d code_error, expected %0d", scenario, errors, want_errors));
        clear_counts();
    endtask

    task automatic random_bytes(inout int seed, input int count);
        for (int k = 0; k < count; k++) expected[k] = $random(seed);
        expected_count = count;
    endtask

    task automatic send_head(input int count);
        light.send_start();
        frames_sent++;
        for (int k = 0; k < count; k++) light.send_byte(expected[k]);
        bytes_sent += count;
    endtask

    task automatic send_frame();
        send_head(expected_count);
        light.send_end();
    endtask

    // ---- Payload -------------------------------------------------------------

    logic [7:0] payload [0:PAYLOAD_BYTES-1];
    string      payload_file;

    function automatic bit payload_read();
        if (!$value$plusargs("payload=%s", payload_file))
            payload_file = "tests/cases/payload_4k.hex";
        for (int k = 0; k < PAYLOAD_BYTES; k++) payload[k] = 'x;
        $readmemh(payload_file, payload);
        for (int k = 0; k < PAYLOAD_BYTES; k++)
            if ($isunknown(payload[k])) return 0;
        return 1;
    endfunction

    // ---- Scenarios -----------------------------------------------------------

    int seed = SEED;
    int lengths [5] = '{1, 2, 7, 16, 41};
    int gaps [5] = '{3, 8, 4, 6, 5};

    initial begin
        // Power-on reset over the receiver's settling, released at a bit
        // start so that no falling rx_clk edge is near
        light.send_idle(16);
        rst_n = 1'b1;
        listening = 1;

        // Idle alone
        light.send_idle(20);
        expect_counts("idle", 0, 0, 0, 0);

        // Random frames of several lengths
        foreach (lengths[n]) begin
            random_bytes(seed, lengths[n]);
            send_frame();
            light.send_idle(gaps[n]);
            expect_counts($sformatf("frame of %0d bytes", lengths[n]), 1, lengths[n], 1, 0);
        end

        // Invalid symbol in place of a high nibble. The transmitter goes on
        // with its frame, which the restarted search must ignore to its T R.
        random_bytes(seed, 12);
        send_head(5);
        light.send_symbol(light.encode(expected[5][3:0]));
        light.send_symbol(SYMBOL_BAD);
        for (int k = 6; k < 12; k++) light.send_byte(expected[k]);
        light.send_end();
        light.send_idle(4);
        expect_counts("invalid symbol", 1, 5, 0, 1);

        random_bytes(seed, 9);
        send_frame();
        light.send_idle(4);
        expect_counts("frame after the invalid symbol", 1, 9, 1, 0);

        // T with no R after it
        random_bytes(seed, 3);
        send_head(3);
        light.send_symbol(SYMBOL_T);
        light.send_idle(4);
        expect_counts("T without R", 1, 3, 0, 1);

        // T R lost, the light goes idle. The idle symbol in the data is the
        // only code error.
        random_bytes(seed, 6);
        send_head(6);
        light.send_idle(6);
        expect_counts("lost T R", 1, 6, 0, 1);

        // The mote holds the six bytes of the cut frame here, and its restart
        // at the next frame_start must leave the payload whole
        if (received != 6)
            fail($sformatf("mote holds %0d bytes before the payload, expected 6", received));
        if (payload_read()) begin
            for (int k = 0; k < PAYLOAD_BYTES; k++) expected[k] = payload[k];
            expected_count = PAYLOAD_BYTES;
            send_frame();
            light.send_idle(4);
            expect_counts("payload", 1, PAYLOAD_BYTES, 1, 0);
            for (int k = 0; k < PAYLOAD_BYTES; k++)
                if (memory[k] !== payload[k]) begin
                    fail($sformatf("mote memory byte %0d is 0x%02x after the payload, sent 0x%02x",
                                   k, memory[k], payload[k]));
                    break;
                end
        end else begin
            fail($sformatf("payload %s unreadable or short of %0d bytes",
                           payload_file, PAYLOAD_BYTES));
        end

        // The stream ends two idle symbols after T R, and the light stops
        random_bytes(seed, 8);
        send_frame();
        light.send_idle(2);
        #(20 * BIT_NS);
        if (end_rises != 1)
            fail($sformatf("stream end: frame_end rose %0d times, expected once", end_rises));
        expect_counts("stream end", 1, 8, 1, 0);
        if (frame_end !== 1'b0)
            fail($sformatf("stream end: frame_end is %b after the light stopped", frame_end));

        if (reset_releases != 1)
            fail($sformatf("rst_n moved %0d times, expected one release", reset_releases));

        completed = 1;
        $finish;
    end

    // ---- End of run ----------------------------------------------------------

    initial begin
        #(LIMIT_NS);
        $finish;
    end

    final begin
        if (!completed)
            fail("run ended before the scenarios completed");
        if (failures > PRINTED_MAX)
            $display("%0d failure lines not printed", failures - PRINTED_MAX);
        $display("frames_sent = %0d", frames_sent);
        $display("bytes_sent = %0d", bytes_sent);
        $display("bytes_checked = %0d", bytes_checked);
        $display("mote_restarts = %0d", mote_restarts);
        $display("failures = %0d", failures);
    end

endmodule
