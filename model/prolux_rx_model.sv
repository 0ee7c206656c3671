// =============================================================================
// prolux_rx_model.sv: real-number model of the receiver
// =============================================================================

`timescale 1ns / 1ps

module prolux_rx_model #(
    parameter real STEP_NS              = 10.0,
    parameter real TRANSIMPEDANCE_OHM   = 71.9e3,
    parameter real TIA_TAU_NS           = 15.7,
    parameter real COUPLING_GAIN        = 0.96,
    parameter real FEEDBACK_TAU_NS      = 16300.0,
    parameter real STAGE2_GAIN          = 6.96,
    parameter real FALL_SLEW_V_PER_US   = 1.10,
    parameter real RISE_SLEW_V_PER_US   = 3.26,
    parameter real SLICE_OFFSET_MV      = 6.98,
    parameter real PULSE_RISE_DELAY_NS  = 142.0,
    parameter real PULSE_FALL_DELAY_NS  = 194.0,
    parameter real TD_CODE0_NS          = 771.0,
    parameter real TD_STEP_NS           = 90.3,
    parameter real CLOCK_HIGH_NS        = 936.0
) (
    input  real        iph,
    input  logic [2:0] trim,
    output logic       rx_pulse,
    output logic       rx_clk,
    output logic       rx_data
);

    // ---- Step constants --------------------------------------------------------

    // Exact updates of each first-order section for an input that ramps
    // linearly between two samples.
    localparam real TIA_DECAY      = $exp(-STEP_NS / TIA_TAU_NS);
    localparam real TIA_RAMP       = TIA_TAU_NS / STEP_NS * (1.0 - TIA_DECAY);
    localparam real FEEDBACK_DECAY = $exp(-STEP_NS / FEEDBACK_TAU_NS);
    localparam real FEEDBACK_RAMP  = FEEDBACK_TAU_NS / STEP_NS * (1.0 - FEEDBACK_DECAY);
    localparam real FALL_LIMIT     = FALL_SLEW_V_PER_US * 1e-3 * STEP_NS;
    localparam real RISE_LIMIT     = RISE_SLEW_V_PER_US * 1e-3 * STEP_NS;
    localparam real SLICE_LEVEL    = -STAGE2_GAIN * SLICE_OFFSET_MV * 1e-3;
    localparam real SAMPLE_PHASE_NS = 0.25;
    localparam real SHORTEST_DELAY = (PULSE_RISE_DELAY_NS < PULSE_FALL_DELAY_NS)
                                     ? PULSE_RISE_DELAY_NS : PULSE_FALL_DELAY_NS;

    // ---- Front-end state -------------------------------------------------------

    real  light;          // TIA input target, Zt iph, V
    real  tia_out;        // TIA output, V
    real  s2_in;          // stage 2 input less its dark rest, V
    real  s2_out;         // stage 2 output less its dark rest, V
    logic sliced;         // s2_out below the limiter threshold
    bit   started;

    // Edges of rx_pulse waiting for the limiter delay
    real  edge_time[$];
    logic edge_level[$];

    initial begin
        rx_pulse = 1'b0;
        rx_clk   = 1'b0;
        rx_data  = 1'b0;
        sliced   = 1'b0;
        started  = 1'b0;
        if (COUPLING_GAIN <= 0.0 || COUPLING_GAIN > 1.0)
            $fatal(1, "prolux_rx_model: coupling gain must lie in (0, 1]");
        if (SHORTEST_DELAY < 2.0 * STEP_NS)
            $fatal(1, "prolux_rx_model: limiter delays must be at least two steps");
    end

    // ---- Front end -------------------------------------------------------------

    // Samples fall a quarter of a nanosecond off the nanosecond grid, so that a
    // light source changing on whole nanoseconds is never sampled in the time
    // slot of its own change. STEP_NS must be a whole number of nanoseconds.
    initial begin : front_end
        real  target, previous, change, crossing, due;
        logic now_sliced, level;

        #(SAMPLE_PHASE_NS);
        forever begin
            target = TRANSIMPEDANCE_OHM * iph;
            if (!started) begin
                light   = target;
                tia_out = target;
                s2_in   = 0.0;
                s2_out  = 0.0;
                started = 1'b1;
            end else begin
                // TIA pole
                previous = tia_out;
                tia_out  = target + (tia_out - light) * TIA_DECAY - (target - light) * TIA_RAMP;
                light    = target;

                // coupling through Cc, pulled towards s2_out through R2
                s2_in = s2_out + (s2_in - s2_out) * FEEDBACK_DECAY
                      + COUPLING_GAIN * (tia_out - previous) * FEEDBACK_RAMP;

                // stage 2, slew limited
                previous = s2_out;
                change   = -STAGE2_GAIN * s2_in - s2_out;
                if (change > RISE_LIMIT) change = RISE_LIMIT;
                if (change < -FALL_LIMIT) change = -FALL_LIMIT;
                s2_out = s2_out + change;

                // slicing, crossing placed inside the step
                now_sliced = (s2_out < SLICE_LEVEL);
                if (now_sliced != sliced) begin
                    crossing = $realtime - STEP_NS
                             + STEP_NS * (SLICE_LEVEL - previous) / (s2_out - previous);
                    due = crossing + (now_sliced ? PULSE_RISE_DELAY_NS : PULSE_FALL_DELAY_NS);
                    // an edge due before the last one waiting cancels it
                    if (edge_time.size() > 0 && due <= edge_time[$]) begin
                        void'(edge_time.pop_back());
                        void'(edge_level.pop_back());
                    end else begin
                        edge_time.push_back(due);
                        edge_level.push_back(now_sliced);
                    end
                    sliced = now_sliced;
                end
            end

            // Edges due before the next sample are final, because any later
            // crossing is due at least two steps after this one.
            while (edge_time.size() > 0 && edge_time[0] < $realtime + STEP_NS) begin
                level = edge_level.pop_front();
                due   = edge_time.pop_front() - $realtime;
                rx_pulse <= #(due > 0.0 ? due : 0.0) level;
            end

            #(STEP_NS);
        end
    end

    // ---- Launch and delay line -------------------------------------------------

    logic launched = 1'b0;
    real  delay_ns;

    always @(posedge rx_pulse) begin
        if (!rx_clk && !launched) begin
            launched = 1'b1;
            if ($isunknown(trim)) begin
                rx_clk <= #(TD_CODE0_NS) 1'bx;
            end else begin
                delay_ns = TD_CODE0_NS + TD_STEP_NS * trim;
                rx_clk <= #(delay_ns) 1'b1;
            end
        end
    end

    // The launch flip-flop is held clear while rx_clk is high, so the line
    // returns rx_clk low about CLOCK_HIGH_NS later and no edge launches meanwhile.
    always @(posedge rx_clk) begin
        launched = 1'b0;
        rx_data <= rx_pulse;
        rx_clk  <= #(CLOCK_HIGH_NS) 1'b0;
    end

endmodule
