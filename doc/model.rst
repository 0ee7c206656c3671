=====================================
prolux real-number receiver model
=====================================

1. Model
========

prolux_rx_model (model/prolux_rx_model.sv) stands in for the analog macro
prolux_rx in a mote's logic simulation. It takes the photocurrent as a real
number and gives rx_pulse, rx_clk and rx_data with the timing of the
transistor-level receiver at one corner, so that the decoder and the rest of
the mote can receive whole payloads in Icarus in seconds rather than hours.
It replays the baseline wander that runs of long or short pulses cause
through the coupling capacitor.

The front end is evaluated in a fixed step h (STEP_NS). Each first-order
section is updated exactly for an input that ramps linearly between two
samples, so the result does not depend on the step except through sampling.
With i the photocurrent at sample n, the TIA output v, stage 2's input x and
its output y (both from their dark rest) are

::

   v[n] = Zt i[n] + (v[n-1] - Zt i[n-1]) a_t - Zt (i[n] - i[n-1]) b_t
   x[n] = y[n-1] + (x[n-1] - y[n-1]) a_f + g (v[n] - v[n-1]) b_f
   y[n] = y[n-1] + clip(-A2 x[n] - y[n-1], -S_f h, +S_r h)

   a = exp(-h / tau),  b = (tau / h) (1 - a)

where tau_t is the TIA's time constant, g = Cc / (Cc + C_in) the coupling's
capacitive division (1 or less), tau_f = R2 (Cc + C_in) the time constant of
stage 2's input node through its feedback resistor, and S_f and S_r the slew
rates of stage 2's output. Stage 2's input is driven from the TIA through Cc
and pulled towards stage 2's output through R2, so while the output follows
-A2 x the input decays with tau_f / (1 + A2), about 2 us, and while the
output slews it decays more slowly. Stage 2's output is slew limited because
its NMOS side is starved at about 1 uA and the first limiter stage loads it
with its Miller capacitance while its own output swings. The received pulse
starts where y falls below -A2 V_off, the slicing offset referred to stage
2's input, and ends where y returns above it. Each crossing is placed inside
its step by linear interpolation, and rx_pulse follows it after the
limiter's delay D_r (rising) or D_f (falling). An edge that would come due
no later than the one before it cancels that one. Where D_r exceeds D_f (at
ff_hot), a slicing pulse shorter than D_r - D_f is therefore dropped, and
where D_f exceeds D_r (at tt and ss_cold), a gap shorter than D_f - D_r is
dropped and its two pulses merge. No pulse of the line code comes near
either length.

Every rising edge of rx_pulse that finds rx_clk low and no launch in flight
sets the launch flip-flop, and rx_clk rises t_d later, where

::

   t_d = TD_CODE0_NS + TD_STEP_NS * trim

rx_data takes rx_pulse at that edge. rx_clk stays high for CLOCK_HIGH_NS,
during which the launch flip-flop is held clear and no edge launches.

2. Ports
========

The model has the ports below. They are those of prolux_rx with the supply
and the photodiode node replaced by the photocurrent itself.

========  =========  ===========  ===========================================
Port      Direction  Type         Description
========  =========  ===========  ===========================================
iph       input      real         photocurrent in A, pedestal and signal
trim      input      logic [2:0]  delay trim code, read at each launch
rx_pulse  output     logic        received pulse
rx_clk    output     logic        recovered clock
rx_data   output     logic        recovered bit, rx_pulse at rising rx_clk
========  =========  ===========  ===========================================

Every output is low from time zero. An unknown trim drives rx_clk unknown at
the next launch.

3. Parameters
=============

The table below gives each parameter, its default and the block run it comes
from at a corner. The defaults are the values at tt with 0.9 uA of peak over
the 2 uA pedestal (payload_model at tt, extracted TIA, stage 2 and delay
line). Section 4 describes the runs.

======================  =====  =======  ==============================================
Parameter               Unit   Default  Source
======================  =====  =======  ==============================================
STEP_NS                 ns     10       model step, a whole number of ns
TRANSIMPEDANCE_OHM      Ohm    71.9e3   front-end run, tia_out against the light
TIA_TAU_NS              ns     15.7     front-end run, tia_out against the light
COUPLING_GAIN           1      0.96     front-end run, s2_in against tia_out and s2_out
FEEDBACK_TAU_NS         ns     16300    front-end run, s2_in against tia_out and s2_out
STAGE2_GAIN             1      6.96     front-end run, s2_out against s2_in where settled
FALL_SLEW_V_PER_US      V/us   1.10     front-end run, pulse edges
RISE_SLEW_V_PER_US      V/us   3.26     front-end run, pulse edges
SLICE_OFFSET_MV         mV     6.98     front-end run, sweep of the limiter input
PULSE_RISE_DELAY_NS     ns     142      front-end run, pulse edges
PULSE_FALL_DELAY_NS     ns     194      front-end run, pulse edges
TD_CODE0_NS             ns     771      trim search and the delay line at the corner
TD_STEP_NS              ns     90.3     trim search and the delay line at the corner
CLOCK_HIGH_NS           ns     936      delay line at the corner
======================  =====  =======  ==============================================

The limiter delays must be at least two steps, or the model stops at time
zero. The parameter runs hold a shorter fit at two steps, which happens only
with a broken front end, and print the fitted value as
pulse_rise_delay_ns_free_model or pulse_fall_delay_ns_free_model. The model runs about 0.33 million steps a second in Icarus 13, so a
4 kB payload (128 ms) takes about 37 s at the default step.

4. Parameter runs
=================

prolux/model_params.py makes the parameters of one corner from three ngspice
runs of the blocks themselves, through the corner's models and netlist, with
the drawn blocks extracted. A bench calls it in its own run folder, and no
parameter file is shared or kept.

The trim search (prolux/trim.py) runs the delay line at 27 C and 1.8 V on the
corner's process and chooses the code nearest 1.00 us. The delay line alone
then runs at the corner at that code, driven by a kit inverter, and gives
t_d from the rise of its input to rx_clk and the time rx_clk stays high.
TD_STEP_NS is the search's mean step scaled by the ratio of the corner's t_d
to the search's at the chosen code.

The front-end run holds the bias, the TIA, stage 2, the limiter and an idle
delay line for its reference, with the photodiode model and the light of the
receiver benches at the row's peak and pedestal. Eight idle pulses let the
bias and the coupling settle, then the pattern 0, eight ones, three zeros,
1, 0, 1 reaches both ends of the baseline wander. The fits use the pattern
from the seventh pulse on:

- Zt and tau_t: least squares of tia_out against the low-pass of the light,
  tau_t by a golden-section search.
- g and tau_f: least squares of s2_in against its own node equation, driven
  by the run's tia_out through Cc and by the run's s2_out through R2, with a
  decaying start term, tau_f by a golden-section search. The fit's constant
  is the difference of the two rest levels, which the offset current holds
  across R2. R2's distributed capacitance delays its pull slightly, and a
  free fit takes that for a gain above 1 where R2 is largest (1.012 at
  ss_cold), so the gain is held at 1 where the free fit exceeds it. The free
  gain is printed as coupling_free_gain_model.
- A2: the slope of s2_out against s2_in over the samples where both move
  slower than 0.05 V/us, the pulse plateaus and the gaps.
- V_off: in the dark after the pattern, a source between stage 2 and the
  limiter sweeps the limiter input down by up to 0.15 V and back to 0.05 V
  above stage 2. The limiter threshold is s2_out, read 0.3 us before each
  flip of rx_pulse, less the source. The mean of the two flips, below the
  fitted line's output at the rest level and divided by A2, is V_off. It is
  larger than the small-signal offset of the dark bench (6.1 mV at tt),
  because stage 2's gain near its rest is higher than its mean over the
  signal.
- S_f, S_r, D_r and D_f: the model's own equations (prolux/rxmodel.py, step
  for step as the SystemVerilog) run on the same bits with the light of
  model/prolux_light.sv. Each slew rate is searched for the least spread of
  the differences between the run's rx_pulse edges and the model's, bit by
  bit, S_f on the rising edges and S_r on the falling ones, and each delay
  is the mean difference.

A unit test runs the model in Icarus against the Python equations on the
40-bit frame and requires the same edges to 2 ps.

5. Results
==========

The table below gives the model's parameters and both rows at each corner,
from the payload_model and model_agreement benches of the whole sign-off run
named in the datasheet's section 6.1 (ipeak 0.9 uA over the 2 uA pedestal,
TIA, stage 2 and delay line extracted, bias and limiter schematic).

=======================  ========  ========  ========
Figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
trim code                3         1         6
Zt (kOhm)                71.9      76.0      63.9
tau_t (ns)               15.7      20.4      13.9
g                        0.964     0.981     0.947
tau_f (us)               16.3      19.7      13.1
A2                       6.96      8.39      4.92
V_off (mV)               6.98      4.37      15.29
S_f (V/us)               1.10      2.12      1.70
S_r (V/us)               3.26      3.63      2.26
D_r (ns)                 141.9     149.5     211.6
D_f (ns)                 194.5     218.7     150.3
rise edge fit rms (ns)   3.8       2.7       2.9
fall edge fit rms (ns)   3.5       4.9       2.1
t_d at the code (ns)     1042.4    1015.7    1065.5
rx_clk high (ns)         936.0     882.8     956.9
payload errors           0         0         0
widest zero (ns)         572.1     639.9     436.9
narrowest one (ns)       1429.6    1517.1    1354.3
sampling margin (ns)     387.2     375.8     288.8
width error (ns)         13.2      11.9      4.9
t_d error (ns)           2.4       1.4       8.6
=======================  ========  ========  ========

The widths and the margin are the model's over the 4 kB payload. The width
and t_d errors are the largest differences, bit by bit over the 40-bit
frame, of the model against the transistor-level receiver. Both rows are met
at every corner, against 0 bits and 40 ns.

A coupling capacitor at one tenth of its value (tests/faults/stage2_cc_tenth.patch,
drawn and schematic alike) lowers g and shortens tau_f, so the model's long
pulses droop and end early. The whole sign-off run applies it to a copy as a
planted fault, and payload_model must fail there. In the run of the
datasheet's section 6.1 the patched copy's fits gave g of 0.816 and tau_f of
2.05 us at tt, 0.840 and 2.52 us at ss_cold and 0.752 and 1.71 us at ff_hot,
and the model lost all 32768 bits of the payload at every corner. At ss_cold
the fall delay fitted to -203 ns, which stopped the run of an earlier try
until short delays were held at two steps (section 3).

6. Use in a mote simulation
===========================

The model is instantiated as below, with the parameters that payload_model
prints at the corner of interest (param_NAME_model lines, in the order of
the table in section 3) or with its defaults for tt. The light source
model/prolux_light.sv sends bits, symbols, bytes and frames with 20 ns
edges, and the decoder rtl/prolux_decoder.sv runs on rx_clk and rx_data as
on silicon.

::

   prolux_light    #(.IPEAK(0.9e-6), .PEDESTAL(2e-6)) light (.iph(iph));
   prolux_rx_model receiver (.iph(iph), .trim(3'd4), .rx_pulse(rx_pulse),
                             .rx_clk(rx_clk), .rx_data(rx_data));
   prolux_decoder  decoder (.rx_clk(rx_clk), .rx_data(rx_data), .rst_n(rst_n),
                            .frame_start(frame_start), .byte_data(byte_data),
                            .byte_valid(byte_valid), .frame_end(frame_end),
                            .code_error(code_error));

The trim code must be the one the trim search chose for the part's process
(4 at tt, 2 at ss_cold and 7 at ff_hot). The model starts settled at the
light it samples first, so the pedestal should be present from time zero.
The light should change on whole nanoseconds, because the samples fall a
quarter of a nanosecond off that grid.

The model leaves out the supply ramp and the bias start-up, noise, mismatch,
and changes of supply or temperature within a run. Its slew rates and
delays were fitted near 0.9 uA of peak over 2 uA of pedestal, and light far
from that (for example the 0.45 uA of the stretch row, or no pedestal) is
extrapolated. The edges carry up to half a step of sampling jitter, which
alternates from bit to bit because the bit period is not a whole number of
steps.
