======================================================
prolux: self-clocked optical data receiver for SKY130
======================================================

1 Description
=============

prolux receives pulse-width-modulated data from an infrared light source
through the die of a crystal-free sensor mote. A photodiode current of 0.9 uA
peak, with or without 2 uA of ambient light, is converted, AC coupled and
amplified to a logic-level pulse (rx_pulse). Each rising edge of that pulse
launches an analog delay of about 1 us, and one flip-flop samples the pulse at
the end of the delay. A 0.5 us pulse has ended by then and reads as zero, and a
1.5 us pulse is still high and reads as one. The delayed pulse is the recovered
clock (rx_clk), so the receiver needs no oscillator and no crystal. A
synthesised decoder clocked by rx_clk finds the start symbol and decodes
4B/5B symbols into bytes.

The delay follows the product of a res_high_po resistor and MIM capacitors
rather than threshold and mobility, and a 3-bit trim code centres it on each
die. The macro contains five analog blocks in SPICE (bias, TIA, second stage,
limiter, delay line). The TIA, second stage and delay line are drawn, and
every figure of the transistor-level rows comes from their extracted
netlists.

2 Features
==========

* 320 kbps 4B/5B data, 3.125 us a bit, 0.5 us light pulse for a zero and
  1.5 us for a one
* 0.9 uA peak photocurrent over 0 to 2 uA of ambient light, on the kit's deep
  n-well photodiode junction of 2510 um2
* Clock recovered from the light itself, no oscillator
* Delay set by R C, with a 3-bit trim of binary-weighted MIM units
* 1.62 to 1.98 V unregulated supply, -40 to 85 C
* About 13.1 uW while receiving at tt, logic included (section 11)
* Start search and 4B/5B decoder in synthesisable SystemVerilog
* Timed real-number SystemVerilog model for the mote's own simulations

The supply may sit anywhere in its range, but a fast step inside it can
clock a false rx_pulse and rx_clk edge in the dark, and the effect of a
supply step during a frame is not characterised.

3 Block diagram
===============

The receiver is built from the blocks below. Bias lines run from prolux_bias
to every block, and the delay line's reference sits inside prolux_delay.

.. code-block:: text

     vdd ── prolux_bias ──┬── vbp, vbn ──────────────> tia, stage 2, limiter
                          └── R on vsw, vswn ──> reference in the delay line ── vbpd ──> stage 2 offset

     pd ─> prolux_tia ─tia_out─||Cc─ prolux_stage2 ─s2_out─> prolux_limiter ─rx_pulse─┬────────────> D   Q ─> rx_data
      (photodiode)                   (I_off from s2_in)                                │               DFF
                                                                                       └─> launch FF ─> line ─> CK ─> rx_clk
                                                              trim[2:0] ─> (line loads)     (cleared while rx_clk is high)

     rx_clk, rx_data, rst_n ─> prolux_decoder ─> frame_start, byte_data[7:0], byte_valid, frame_end, code_error

4 Pins
======

The analog macro prolux_rx has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground
   * - pd
     - analog input
     - photodiode cathode (deep n-well junction), held near the TIA's trip point
   * - trim0, trim1, trim2
     - input
     - static delay trim code, trim0 the least significant bit
   * - rx_pulse
     - output
     - received pulse stream at logic levels
   * - rx_clk
     - output
     - recovered clock, the delayed pulse
   * - rx_data
     - output
     - recovered bit, valid from the rising edge of rx_clk

The decoder prolux_decoder has the pins below. All of its flip-flops are
clocked on the falling edge of rx_clk.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Description
   * - rx_clk, rx_data
     - input
     - from prolux_rx
   * - rst_n
     - input
     - asynchronous power-on reset, active low
   * - frame_start
     - output
     - one-clock strobe on J K, the mote's hard-reset request
   * - byte_data[7:0], byte_valid
     - output
     - decoded byte and its one-clock strobe
   * - frame_end
     - output
     - one-clock strobe on the last bit of T R
   * - code_error
     - output
     - one-clock strobe on an invalid symbol, after which the search restarts

rst_n must be driven by the mote's power-on reset only. The hard reset that
frame_start requests must never be routed back to rst_n, because the decoder
has to keep receiving the frame while the mote restarts.

Only frame_end marks a frame as whole. A frame cut in the middle of a byte
can strobe one wrong byte with byte_valid before the invalid symbol raises
code_error, so the mote must hold received bytes until frame_end and drop
them on code_error.

5 Operation
===========

The photocurrent leaves pd into the substrate, so the TIA (an inverter starved
on its NMOS side, with res_high_po feedback and a MIM capacitor across it)
sources it from its PMOS side. The coupling capacitor removes the ambient
pedestal. Stage 2, a resistively fed-back inverter, rests at the first limiter
stage's threshold by construction. A small current drawn from its input,
I_p / 32 of the delay reference, sets a slicing offset that holds rx_pulse
low in the dark. I_p is V_sw / R, and R2 is the same resistor type as R, so I_off R2
follows V_sw and changes little with process, supply and temperature. In the
dark, stage 2's output rests 41.6 to 68.9 mV above the limiter's threshold
(3.9 to 12.6 mV referred to stage 2's input) at every crossing of the three
processes with -40, 27 and 85 C and 1.62 and 1.98 V (dark bench, extracted
TIA, stage 2 and delay line). In the fixed-seed mismatch runs of the same
bench, 30 samples at tt and 15 at each of ss_cold and ff_hot, every sample
rests with rx_pulse low, with at least 3.22 mV (tt), 0.66 mV (ss_cold) and
9.04 mV (ff_hot) above six noise estimates, so the first light pulse after a
dark pause gives an rx_clk edge. The ss_cold figure leaves little room for a
die beyond those samples. Five starved inverters bring the signal to logic
levels.

A rising edge of rx_pulse sets the launch flip-flop, whose output runs through
four timing stages, each followed by a sense stage. Each timing stage charges
its MIM load with a current of V_sw / R or (VDD - V_sw) / R, where V_sw is the
switching threshold of a replica of the sense stage, so each stage takes R C.
The line's output is rx_clk. Its rising edge clocks the sampling flip-flop,
which takes rx_pulse itself into rx_data, and it clears the launch flip-flop
for as long as it stays high. A second rising edge of rx_pulse within that
time launches nothing. rx_clk falls about 2 t_d after the launch, and the
decoder takes rx_data on that falling edge.

The receiver is ready once its bias has settled, which takes at most 20 us
after the supply ramp (section 6). The bias core starts by a static path,
not by the supply's slope. A copy of the core current is compared with
four core NMOS units degenerated by three core resistors in series, and the
start pull stays on until the core reaches about half its running current
(0.48 to 0.50 of it at the three corners), then turns off. The core
therefore starts from ramps of 1 us to 10 ms, from a supply that rests at
1.0 V before it rises, and after a brown-out. The rows bias_brownout (0.7 V for 50 us, 1 us edges)
and bias_slow_ramp (a 10 ms ramp) in section 6 count the settling of the
core and both line currents from the end of the supply event.

6 Electrical characteristics
============================

The table below holds every row of the specification and the project's own
rows, from the whole sign-off run named in section 6.1. The worst figure is
the one nearest its limit, with its corner; the typical figure is the worst
at tt. Rows judged on a mismatch run give only their statistic. Transistor
rows simulate the TIA, stage 2 and the delay line from their extracted
layouts, and the bias and the limiter from their schematics with estimated
wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and
C high) and ff_hot (1.98 V, 85 C, R and C low).

.. generated: characteristics

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 7 20

   * - Parameter
     - Limit
     - Worst
     - Typical
     - Best
     - Unit
     - Source
   * - 40-bit encoded frame, 320 kbps, 0.9 uA peak, extracted core
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - bits
     - transistors
   * - 40-bit encoded frame, 0.9 uA peak over a 2 uA ambient pedestal
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - bits
     - transistors
   * - 40-bit encoded frame at 0.45 uA peak (stretch)
     - ≤ 0
     - 50 (ff_hot)
     - 0
     - 0
     - bits
     - transistors
   * - sampling instant inside both received pulse widths, trim chosen at 27 C and 1.8 V
     - ≥ 150
     - 258.7 (ff_hot)
     - 383.6
     - 383.6
     - ns
     - transistors
   * - sampling margin, mean less three sigma of a fixed-seed mismatch run
     - ≥ 150
     - 294.3 (tt)
     -  
     -  
     - ns
     - transistors
   * - TIA loop with the photodiode junction, dark and at full photocurrent
     - ≥ 45
     - 63.84 (ff_hot)
     - 63.99
     - 72.5
     - deg
     - transistors
   * - resistively fed-back second stage loop
     - ≥ 45
     - 91.28 (ss_cold)
     - 96.57
     - 101.7
     - deg
     - transistors
   * - bias current within 5 % of final, from the start of a supply ramp
     - ≤ 20
     - 14.99 (ss_cold)
     - 13.05
     - 5.693
     - us
     - transistors
   * - receiving the frame, logic included as kit cells
     - ≤ 20
     - 13.05 (tt)
     - 13.05
     - 13.05
     - uW
     - transistors
   * - 4 kB encoded payload over the pedestal, on the model
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - bits
     - model
   * - recovered pulse widths, model against transistors, on the 40-bit frame
     - ≤ 40
     - 13.2 (tt)
     - 13.2
     - 4.9
     - ns
     - model vs. transistors
   * - self-checking bench of the start search and 4B/5B decoder
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - checks
     - RTL and gates, Icarus
   * - outputs unknown after reset
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - outputs
     - RTL and gates, Icarus
   * - routing and antenna violations of the routed logic
     - ≤ 0
     - 0 (tt)
     - 0
     - 0
     - violations
     - routed logic, OpenROAD
   * - worst setup slack, slow and fast corners, 5 % derate
     - ≥ 0
     - 778 (tt)
     - 778
     - 778
     - ns
     - routed logic, OpenROAD
   * - worst hold slack, slow and fast corners, 5 % derate
     - ≥ 0
     - 0.1797 (tt)
     - 0.1797
     - 0.1797
     - ns
     - routed logic, OpenROAD
   * - deliberate slicing offset less six rms noise estimates, mean less three sigma of mismatch
     - ≥ 1
     - 2.234 (tt)
     -  
     -  
     - mV
     - transistors
   * - highest rx_pulse level in the dark after start-up
     - ≤ 0.1
     - 0.0001462 (ff_hot)
     - 8.984e-07
     - 2.615e-08
     - V
     - transistors
   * - constant-gm core current within 5 % of final, from the start of a supply ramp
     - ≤ 20
     - 14.99 (ss_cold)
     - 13.05
     - 5.693
     - us
     - transistors
   * - delay from rising rx_pulse to rising rx_clk, trim chosen at 27 C and 1.8 V
     - 800 to 1200
     - 1071 (ff_hot)
     - 1043
     - 1016
     - ns
     - transistors
   * - standard deviation of t_d at the process corner's own trim code
     - ≤ 80
     - 28.79 (tt)
     -  
     -  
     - ns
     - transistors
   * - rx_clk edges after three 0.30 us pulses
     - ≥ 3
     - 3 (tt)
     - 3
     - 3
     - edges
     - transistors
   * - deliberate slicing offset less six rms noise estimates, nominal run
     - ≥ 1
     - 2.982 (ss_cold)
     - 4.943
     - 11.08
     - mV
     - transistors
   * - core and line currents within 5 % of final, after 50 us at 0.7 V with 1 us edges
     - ≤ 20
     - 5.717 (ss_cold)
     - 5.355
     - 5.315
     - us
     - transistors
   * - core and line currents within 5 % of final, after the end of a 10 ms supply ramp
     - ≤ 20
     - 0 (tt)
     - 0
     - 0
     - us
     - transistors
   * - 40-bit encoded frame, fast transistors and low passives at -40 C
     - ≤ 0
     - 0 (ff_hot)
     -  
     - 0
     - bits
     - transistors
   * - sampling margin, fast transistors and low passives at -40 C, trim chosen at 27 C and 1.8 V
     - ≥ 150
     - 369.2 (ff_hot)
     -  
     - 419.6
     - ns
     - transistors

.. end of generated: characteristics

Each drawn block also has its own configuration, which simulates it alone from
its extracted layout. Those rows are listed below.

.. generated: drawn

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 7 20

   * - Parameter
     - Limit
     - Worst
     - Typical
     - Best
     - Unit
     - Source
   * - TIA loop of the drawn TIA with the photodiode junction, dark and at full photocurrent
     - ≥ 45
     - 77.53 (ss_cold)
     - 79.11
     - 82.2
     - deg
     - prolux_tia, extracted
   * - resistively fed-back loop of the drawn second stage
     - ≥ 45
     - 91.29 (ss_cold)
     - 96.58
     - 101.7
     - deg
     - prolux_stage2, extracted
   * - sampling margin of the drawn delay line alone at the received widths of the budget, trim chosen at 27 C and 1.8 V
     - ≥ 150
     - 326.6 (ff_hot)
     - 356.2
     - 383
     - ns
     - prolux_delay, extracted

.. end of generated: drawn

6.1 Source of the figures
-------------------------

Every generated table of this datasheet comes from one whole sign-off run,
``.ci/run`` on a clean clone of fc26695 (``signoff run`` on each
configuration in signoff/, the build folders under build/signoff/). The
logic rows come from the RTL and the kit-cell netlist in Icarus and from the
routed decoder. The model rows come from the real-number model, whose
parameters each bench takes from block runs at its own corner (section 13).
A row marked "not run" had no figure in that run.

7 Delay trim
============

The trim code selects binary-weighted MIM units on the line's timing stages,
so t_d rises linearly with the code. The table below gives t_d at 27 C and
1.8 V for each code on each process corner (with the corner's resistor and
capacitor spread), from the delay_line bench of the run in section 6.1. The
code that the trim search picks, the one nearest 1.00 us, is in bold. A mote
must store this code per die and hold trim[2:0] static.

.. generated: trim

.. list-table::
   :header-rows: 1

   * - Code
     - t_d at tt process (ns)
     - t_d at ss_cold process (ns)
     - t_d at ff_hot process (ns)
   * - 0
     - 767.6
     - 927.8
     - 616.1
   * - 1
     - 859.4
     - **1046.0**
     - 684.4
   * - 2
     - 949.1
     - 1162.5
     - 751.4
   * - 3
     - **1041.3**
     - 1281.0
     - 820.0
   * - 4
     - 1131.0
     - 1398.4
     - 885.5
   * - 5
     - 1220.5
     - 1514.5
     - 951.7
   * - 6
     - 1308.8
     - 1628.5
     - **1017.8**
   * - 7
     - 1399.1
     - 1744.2
     - 1084.2

.. end of generated: trim

8 Timing
========

The timing of one bit is listed below, measured from the rising edge of the
light pulse.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Figure
     - Source
   * - rx_pulse width at 0.9 uA, widest zero
     - 643.2 ns (ss_cold)
     - sampling, run of section 6.1
   * - rx_pulse width at 0.9 uA, narrowest one
     - 1331.5 ns (ff_hot)
     - sampling, run of section 6.1
   * - t_d, rx_pulse rising to rx_clk rising, trim code of section 7
     - 1015.5 to 1071.3 ns
     - delay_line, run of section 6.1
   * - t_d over -40 to 85 C and 1.62 to 1.98 V, tt process
     - 998.7 to 1096.8 ns
     - ``make curves`` (figure 2)
   * - rx_clk high time
     - 882.8 to 956.9 ns
     - delay line alone, model parameter runs
   * - sampling margin (rx_clk rising inside both widths)
     - 258.7 ns or more
     - sampling, run of section 6.1
   * - decoder edge (rx_clk falling) after rx_pulse rising
     - about 1.90 to 2.03 us
     - t_d plus the high time

The sampling flip-flop's setup and hold are the sampling margin itself. The
decoder takes rx_data on the falling edge of rx_clk, which leaves it the
whole high time of rx_clk as setup and at least 1.1 us of hold before the
next bit's rising edge. A second rising edge of rx_pulse while rx_clk is high
launches nothing.

9 Transmitter requirements
==========================

The transmitter must meet the following.

* Bit period 3.125 us, a zero as a 0.5 us pulse and a one as a 1.5 us pulse,
  with edges of 20 ns or faster (the benches use 20 ns).
* A frame is J K, two data symbols a byte with the low nibble first, and T R.
* At least three idle symbols (I, 11111) before J K after the receiver is
  powered, so that the coupling has settled. The benches send three after a
  2 us supply ramp.
* One idle symbol before J K after a dark pause. Every mismatch sample of
  section 5 rests with rx_pulse low in the dark, so the first light pulse
  after a pause is received, but a J K sent straight after a dark pause has
  not been run.
* At least two idle symbols after T R. The decoder is clocked only by received
  pulses, so frame_end clears on the next pulse after R. The logic bench ends
  one stream exactly two idle symbols after T R.
* Peak photocurrent 0.9 uA or more, with ambient light of 2 uA or less.

9.1 Changing ambient light
--------------------------

The ambient bench (``make ambient``, benches/ambient.toml) sends the test
frame with 2 uA of ambient rising in its middle over the rise time given in
the first column, then a second frame after four idle symbols. The table
gives, at each corner, the bit errors of the first frame (line and decoded
bytes counted as in the frame bench) and whether the second frame decoded.
It comes from the run build/signoff/ambient of ``make ambient``, on the
circuit of the run in section 6.1 (TIA, stage 2 and delay line extracted,
bias and limiter schematics).

.. generated: ambient

.. list-table::
   :header-rows: 1

   * - Rise (us)
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 11 / decoded
     - 11 / decoded
     - 11 / decoded
   * - 5
     - 11 / decoded
     - 12 / decoded
     - 11 / decoded
   * - 20
     - 11 / decoded
     - 13 / decoded
     - 0 / decoded
   * - 100
     - 0 / decoded
     - 0 / decoded
     - 0 / decoded

.. end of generated: ambient

A rise of 2 uA in 1 or 5 us costs the frame at every corner, with 11 to
13 bit errors. The frame survives a rise of 100 us at every corner and of
20 us at ff_hot, while at tt and ss_cold a rise of 20 us still costs it.
The next frame decoded after every step, so the mote loses one frame at
most and must repeat it.

10 Typical performance curves
=============================

The curves below were plotted by ``python3 -m prolux.curves`` (prolux/curves.py)
from the runs named in each caption. ``make curves`` makes the runs and the
plots.

.. figure:: curve_widths.png
   :width: 60%

   Figure 1. Widest received zero and narrowest received one against peak
   photocurrent, no pedestal, at the three corners (sampling bench on the
   extracted core, ``make curves`` run build/signoff/curves_widths). The grey
   lines are the plan's budget of 0.60 and 1.40 us. At ff_hot, 9 of the
   pattern's 13 bits get no sampling edge at 0.45 uA and all of them at
   0.3 uA, which has no point; the widths plotted at 0.45 uA are those of
   the pulses received. Its widths at 0.9 uA are those of section 8.

.. figure:: curve_td.png
   :width: 60%

   Figure 2. t_d against temperature at three supplies, tt process, trim
   code chosen at 27 C and 1.8 V (delay_line bench on the extracted line,
   ``make curves`` run build/signoff/curves_td). The shaded band is the
   plan's 0.80 to 1.20 us.

.. figure:: curve_tia_loop.png
   :width: 60%

   Figure 3. TIA loop gain and phase at tt, dark and at 2.9 uA (tia_loop
   bench of signoff/prolux_tia.toml on the extracted TIA, run of section
   6.1).

11 Power
========

The power bench simulates the receiver over the 40-bit frame at tt with a
0 V source in each block's supply pin, then the synthesised decoder as kit
cells driven by the edges of the recorded rx_clk and rx_data, from one idle
symbol before the frame with its own reset. Each average is the integral of
a supply current over the frame. The table below gives each
share over the frame, from the power bench of the run in section 6.1 (tt,
0.9 uA peak, no pedestal).

.. generated: power

.. list-table::
   :header-rows: 1

   * - Consumer
     - Power (uW)
     - Share
   * - prolux_bias: constant-gm core and delay reference resistors
     - 1.68
     - 13 %
   * - prolux_tia, photocurrent included
     - 4.37
     - 33 %
   * - prolux_stage2 with its offset current
     - 1.82
     - 14 %
   * - prolux_limiter
     - 1.44
     - 11 %
   * - prolux_delay: reference, line, flip-flops and rx_clk load
     - 3.43
     - 26 %
   * - prolux_decoder as kit cells
     - 0.33
     - 3 %
   * - total
     - 13.05
     - 100 %

.. end of generated: power

The decoder figure is the synthesised netlist of ``make synth`` without clock
tree or wires. The routed netlist of section 14 adds a clock tree, which
the OpenSTA estimate of section 14 puts near 0.44 uW at tt.

12 Layout
=========

The TIA, stage 2 and the delay line are drawn by klayout.db scripts in layout/
and pass DRC and LVS in their own sign-off configurations. The delay line's
base and trim capacitors are identical 4 um MIM units in one orientation, and
the reference's replica, diodes and followers sit in the same rows as the
line's source units. Stage 2's offset mirror is one row of identical units,
diode and output units interleaved, with a dummy at each end. The sizes of
the drawn blocks (cell boxes of ``make layout``) are listed below.

Every drawn block is covered by a met5 sheet tied to vss, with openings only
at its pins, because the mote is lit through its die and every junction
under the light collects photocurrent. The macro must stay covered in the
mote's layout, by this shield or by the mote's own top metal, everywhere
outside the photodiode. Without it, a line stage's n-well collects a few nA
at the photodiode's current density against about 0.35 uA of ramp current.
The TIA is ringed by a substrate tap returned to its own vss. Each trim line
carries an antenna diode (sky130_fd_pr__diode_pw2nd_05v5) beside its pin, in
the schematic and the layout alike, and Magic's antenna check (``make
antenna``) reports no violation on the three drawn blocks. The mote's own
routing to the trim pins adds to their antenna ratio and must be checked
there.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
   * - prolux_tia
     - 28.8
     - 26.2
   * - prolux_stage2
     - 97.0
     - 126.7
   * - prolux_delay
     - 112.5
     - 79.1

.. figure:: prolux_tia.png
   :width: 30%

   prolux_tia, drawn by layout/prolux_tia.py

.. figure:: prolux_stage2.png
   :width: 30%

   prolux_stage2, drawn by layout/prolux_stage2.py

.. figure:: prolux_delay.png
   :width: 30%

   prolux_delay, drawn by layout/prolux_delay.py

13 Real-number model
====================

prolux_rx_model (model/prolux_rx_model.sv) stands in for prolux_rx in a
mote's logic simulation. It takes the photocurrent as a real number in A and
gives rx_pulse, rx_clk and rx_data. A fixed step of 10 ns updates the TIA's
pole, the coupling's high-pass (so the baseline wanders with runs of long or
short pulses), a slew-limited stage 2, the slicing offset and the limiter's
delays, and edges are placed inside the step by interpolation. The launch
flip-flop, t_d at the trim input and the sampling flip-flop follow. A 4 kB
payload takes under a minute in Icarus. Its equations, ports and parameters
are tabled in doc/model.rst, with the parameters at tt, ss_cold and ff_hot.

The parameters of a corner come from ngspice runs of the blocks at that
corner (the trim search, the delay line alone, and the front end on a short
pattern), which payload_model and model_agreement make themselves. The
defaults are the values at tt with 0.9 uA over the 2 uA pedestal. To use
the model at another corner, take the param_NAME_model lines that
payload_model prints there. The model holds near 0.9 uA over 2 uA, where
it agrees with the transistors within the width error of section 6. Other
light levels are extrapolated.

model/prolux_light.sv sends bits, symbols, bytes and frames as light, and
the payload tests/cases/payload_4k.hex (made by tests/cases/make_payload.py)
holds 4096 bytes that reach both extremes of the baseline wander.

14 Logic implementation
=======================

prolux_decoder (rtl/prolux_decoder.sv) holds 31 flip-flops, all clocked on
the falling edge of rx_clk and reset by rst_n alone. It is built twice. The
``make synth`` netlist (synth/prolux_decoder.tcl, yosys with FSM recoding off)
is simulated as kit cells by the power bench. The logic_flow bench takes the
same RTL through the stock OpenROAD flow for sky130_fd_sc_hd (flow/) on a
70 x 70 um die, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty views and a 5 % derate. The constraints give rx_clk its real
period of 3.125 us and its shortest high time of 0.8 us, because every
register uses the falling edge.

The two netlists differ as follows. The flow's own synthesis maps the same
logic to 154 cells (about 1380 um2) where ``make synth`` gives 92 (about
1229 um2), and placement adds 14 port buffers, one slew buffer on the reset
net, a five-buffer clock tree, three clock-tree dummy loads and 46 tap cells,
175 cells in all. No hold buffer and no tie cell is added. An OpenSTA
estimate made once outside CI (report_power at tt with an input activity of
0.1 a cycle, no simulation) puts the routed netlist near 0.9 uW, about half
of it in the clock tree, and the ``make synth`` netlist near 0.74 uW. The power bench's 0.31 uW comes from a transient of the
``make synth`` netlist on the frame, so it leaves out the tree and the
wiring.

The routed figures of the run in section 6.1 are in the table of section 6.
The cell counts above come from the logic_flow
bench of that run (its orfs folder) and from ``make synth``.

15 Unmet and open items
=======================

Every binding row of the specification and of the project is met in the
run of section 6.1. signoff/pending lists two items, the antenna check that
signoff does not make and the stretch row that is missed at ff_hot. Both
are stated here with the other points that rest on estimates or hold with
little room.

* The stretch row at 0.45 uA peak is missed at ff_hot, where the frame
  decodes no byte (50 bit errors). It is met at tt and ss_cold. At ff_hot
  the limiter's own threshold already lies 7.3 mV below stage 2's trip
  point, and a sweep of the offset current at 0.45 uA (schematic) keeps the
  narrowest one above t_d only up to about 8 mV in all, while the offset
  current adds about 5 mV there. Section 5 gives the offset current.

* signoff runs no antenna rules. ``make antenna`` (Magic's antenna check on
  the three drawn blocks) stands in and reports no violation.
* The bias and the limiter are schematics with estimated wire loads, and the
  blocks are not yet placed and wired as one macro.
* The flip-flops' latch nodes keep twelve 34 fF MIM capacitors, because
  without them a frame run took 238.7 to 341.5 CPU seconds against 195.5 s.
* In the runs of the design notes (entry 1.60), the two passive crossings
  (slow transistors with low passives, fast ones with high passives) still
  take the end codes 7 and 0 of the trim.
* Noise enters the dark offset rows as an estimate from .noise, since
  ngspice devices are silent in transient.
* The logic's port delays for rx_data (1 to 20 ns) are assumed in the
  constraints, not measured. Neither end binds.
* The model's fitted parameters hold near 0.9 uA over the 2 uA pedestal.
