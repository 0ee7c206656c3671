===============================
prolux design review findings
===============================

1. Review of the plan
=====================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation only. The findings below were each shown with a failing case and
fixed in the plan, and no limit of the specification was eased. A second
reading of the plan later added three cases on the logic and the dark
receiver, listed in section 2, and the review of the first transistor-level
cut added findings 9 to 16, listed in section 3.

The table below gives each finding with its severity, its fix and the bench
or run that now covers it. A run named here is a bench of
``signoff/prolux.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A TIA starved on the PMOS side caps the current that returns the
       photocurrent through Rf. At 2.9 uA of pedestal and peak, pd is pulled
       below ground, the diode conducts and the loop opens.
     - critical
     - The TIA is starved on the NMOS side only. The PMOS carries the dark
       current and all of the photocurrent.
     - tia_loop at iph = 2.9 uA on every corner, which prints the operating
       points of pd and tia_out; frame with the 2 uA pedestal.
   * - 2
     - Without a capacitor across Rf, the TIA loop has about 30 deg of phase
       margin at 2.9 uA at ss_cold.
     - critical
     - A MIM Cf of about 55 fF across Rf. tia_loop loads the TIA with the
       real stage 2 input (Cc bottom plate, stage 2, limiter).
     - tia_loop, dark and 2.9 uA, every corner.
   * - 3
     - A cell starved on both sides has no defined threshold, so the slicing
       offset of the first limiter stage reaches about 34 mV at 3 sigma
       referred to stage 2, more than the signal at the end of a long pulse.
     - critical
     - Stage 2 and the first two limiter stages are starved on the NMOS side
       only, so stage 2's rest point is the limiter threshold by
       construction.
     - sampling_mismatch (30 samples, 3 sigma), open with the delay line's
       pulse losses; the sampling bench prints the slicing offset between
       stage 2 and the limiter.
   * - 4
     - Binary current trim cannot cover the 0.74 to 1.32 spread of the RC
       product in seven steps with the residual allowed.
     - major
     - Trim by binary-weighted MIM units on a base of nine units, so the
       delay is linear in the code.
     - sampling at every corner prints the chosen code and t_d after trim.
       The largest step at ss is 113 ns against 110 ns, which is open.
   * - 5
     - The delay of a cell starved on both sides is set by
       C (2 VDD - V_SG,p - V_GS,n) / I, so a supply-tracking current leaves
       the threshold terms and t_d falls to about 0.77 us at ss_cold.
     - major
     - The delay current is made by a res_high_po across replicas of the
       switching devices, I = (2 VDD - V_SG,p - V_GS,n) / R.
     - sampling at ss_cold and ff_hot. The delay law itself proved wrong for
       this cell (design notes, entry 1.9), and t_d at ss_cold is 1.36 us.
   * - 6
     - The receiver and about 1,500 kit-cell transistors in one transient
       would come close to the 30-minute limit of a run.
     - major
     - The power bench simulates the receiver, records rx_clk and rx_data,
       and then simulates the kit-cell logic from the records.
     - power, run time in the CI log.
   * - 7
     - A whole frame for each of the 33 sampling runs would cost about 130
       CPU minutes.
     - major
     - Trim search on the delay line alone, margins on a short worst-case
       pattern.
     - CI wall time of the whole sign-off run.
   * - 8
     - A payload of 0x00 and 0xFF runs keeps a 42 % duty and never drives
       the coupling baseline to its extremes, so a model without baseline
       wander would pass.
     - major
     - The payload alternates runs of 0x07 with runs of 0x1E and 0x12.
     - payload_model at every corner, with the payload generator's check
       that both extremes are reached (tests/test_payload.py), and the
       planted fault stage2_cc_tenth, which payload_model must catch.

2. Cases from the second reading
================================

The table below lists the three later cases and what was done with each.
They are numbered S1 to S3, apart from the findings of section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In the dark, stage 2 rests at the limiter threshold. Noise and a small
       offset then make rx_pulse chatter, and every chatter pulse clocks a
       random bit into the decoder, so a false J K and a false hard reset
       follow.
     - major
     - A deliberate slicing offset holds rx_pulse low in the dark. It is
       made by a small current drawn from stage 2's input node, which lifts
       the rest point of s2_out above the first limiter threshold (finding
       15).
     - The project rows dark_offset (offset less six .noise estimates, mean
       less 3 sigma of 30 samples) and dark_idle (rx_pulse level in the dark
       at every corner).
   * - S2
     - If the mote drives rst_n from its system reset, the hard reset that
       frame_start requests clears the decoder and the payload is lost.
     - major
     - rst_n is the power-on reset of the decoder and frame_start must never
       drive it.
     - logic_bench (logic_selfcheck): the mote restarts on every
       frame_start while rst_n stays the power-on reset, and the whole
       payload must still arrive.
   * - S3
     - The decoder is clocked only by received pulses. A decoder that
       registers T R and raises frame_end one clock later never shows it,
       and one that holds frame_end high repeats it.
     - major
     - frame_end is a one-clock strobe raised on the last bit of R. The
       transmitter sends at least two idle symbols after T R, in which
       frame_end rises and clears.
     - frame bench (two idle symbols after T R, frame_end seen) and
       logic_bench, whose last stream ends exactly two idle symbols after
       T R with frame_end raised once and cleared.

3. Review of the first cut
==========================

The first transistor-level cut was reviewed on its netlists and on the runs
of a whole sign-off of a clean clone, with its short benches run once at four
corner crossings. The plan was revised in its section 4 (launch flip-flop,
delay reference after the line's own law, matched delay currents, slicing
offset current), and the revision was read again against the
specification. No limit was eased.

The table below gives each finding with the fix that was built and the run
that now shows it. A run named here is a bench of ``signoff/prolux.toml``
unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - t_d at one trim code spread from 0.55 to 1.50 us over 30 mismatch
       samples at tt (1 sigma 227 ns), because the delay current was copied
       through minimum-size devices in weak inversion.
     - critical
     - Every device that sets or copies a delay current is a long unit
       (lvt PMOS w=2 l=8, NMOS w=1 l=16), repeated rather than scaled, and
       the replica only senses V_sw.
     - delay_td_mismatch (sigma of t_d over 30 samples at tt, at most
       80 ns); sampling_mismatch, whose bench prints t_d of every sample.
   * - 10
     - The line carried the received pulse, so zeros of 0.36 us at ff_hot
       lost their clock edge.
     - critical
     - A launch flip-flop, D high, clocked by rx_pulse and cleared (master
       and slave) while rx_clk is high, drives the line, so the line always
       carries a pulse of about t_d.
     - delay_short_pulse (three 0.30 us pulses, each must be clocked, every
       corner); sampling and frame_pedestal at ff_hot.
   * - 11
     - The reference followed (2 VDD - V_SG,p - V_GS,n) / R while the line
       switches at one threshold V_sw, so t_d after trim reached 1.36 us at
       ss_cold and the trim code sat at 0 or 7 at the slow and fast
       corners.
     - major
     - A replica of the line's sense stage at the line's currents, with
       two matched followers and res_high_po, makes I_p = V_sw / R and
       I_n = (VDD - V_sw) / R, so each timing stage takes R C. A sense
       stage after each timing stage gives the next one a fast edge,
       because a switching pair driven by the slow ramp itself made the
       line about 17 % slower with fast transistors than with slow ones
       (design notes, entries 1.41 and 1.44).
     - delay_td (t_d of the delay_line bench within 0.80 to 1.20 us at
       every corner); delay_margin_drawn of ``signoff/prolux_delay.toml``
       on the extracted line; sampling at every corner; the crossings run
       of the design notes, entry 1.45.
   * - 12
     - The line bias nets settled in 36 to 48 us after a supply ramp,
       driven through stacks of nine long devices.
     - major
     - No stack of long devices on the diode side. The reference's loops
       drive vbpd and vbnd directly, and the bias kick starts them.
     - bias_startup at every corner and both ramps, read from one probe unit
       on each line.
   * - 13
     - The slicing offset from a ratio of current densities was 2.1 mV at
       ss_cold and 12.8 mV at ff_hot, where received zeros fell to 0.36 us.
     - major
     - An offset current drawn from stage 2's input node (finding 15).
     - dark and dark_offset_corners at every corner; sampling and
       frame_weak at ff_hot.
   * - 14
     - A raised slicing level shortens every received pulse, zeros and ones
       alike, so the offset has an upper bound as well as a lower one.
     - major
     - The band is where w0 is 0.60 us or less and w1 1.40 us or more,
       found by sweeping the offset at each process corner
       (benches/offset_sweep.sp).
     - dark_offset_corners; the received widths that the sampling bench
       prints at every corner.
   * - 15
     - No single bias current keeps I_off R2 / (1 + A2) inside the band at
       every corner.
     - major
     - I_off is I_p / 32, one share of V_sw / R. A signed sum of a V_sw / R
       copy and a core copy, fitted at the three corners, lost the frame
       at a crossing (case L1 of section 5). At 85 C and 1.98 V the
       narrowest one is now 1.33 to 1.36 us, below the band, with a
       sampling margin of 242.9 ns or more (design notes, entry 1.70).
     - dark_offset_corners at every corner, dark_offset over 30 samples at
       tt, and the crossings run recorded in the design notes.
   * - 16
     - The delay reference draws about 1.2 uA, which the plan had not
       booked.
     - minor
     - Booked in the plan's power budget.
     - active_power at tt.

4. Review of the drawn core
===========================

The landing that met the whole specification on the drawn core was reviewed
on its netlists, layouts, extracted netlists, model and logic. The whole
sign-off was repeated on a clean clone, and outside CI the receiver was run
on held-out light patterns, supply events, an ambient step and seeded noise,
and Magic's antenna check was run on the drawn blocks. The plan was revised
in its section 9. No limit was eased.

The table below gives each finding with the fix that was built and the run
or test that now covers it. A run named here is a bench of
``signoff/prolux.toml`` unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The dark offset was met by 0.038 mV at the mean less 3 sigma of 30
       samples. It was the difference of two copies near 62 and 52 nA whose
       diodes sat in two other blocks, and stage 2's mirror units had no
       dummies, so a 1 % systematic error in one copy moved the offset by
       0.38 mV.
     - critical
     - The delay reference sends stage 2 one unit of I_p into a diode of
       its own. Stage 2 draws I_p / 32 from one row of identical units,
       diode and output units interleaved with a dummy at each end, and is
       redrawn with it (design notes, entries 1.63 and 1.70).
     - dark_offset_corners at 1.0 mV at every corner and dark_offset at
       1.0 mV over 30 samples at tt, on the extracted stage 2.
   * - 18
     - The bias core started only from the supply's slope. After a
       brown-out to 0.7 V it settled in 23.0 to 34.5 us, a supply resting
       at 1.0 V left the core off at ss_cold with the line biases held on,
       and bias_startup counted from time zero.
     - major
     - A static start path compares a copy of the core current with four
       core NMOS units degenerated by three core resistors in series, and
       holds the start pull on below about half the running current, so
       its threshold scales with the core resistor. A second sense pulls
       vbpd while the delay reference rests with every branch off
       (entry 1.61). The kick capacitor is gone.
     - bias_brownout and bias_slow_ramp at every corner (benches/
       bias_supply.sp, counted from the end of the event); the rest at
       1.0 V in entry 1.61; the planted fault bias_startup_wrong_node,
       rewritten for the new path.
   * - 19
     - Magic's antenna check found the trim switch gates at ratios of 1516
       and 761 on met3 against the kit's 400. signoff runs no antenna rules.
     - major
     - Each trim line ends at its last switch and carries an antenna
       diode (sky130_fd_pr__diode_pw2nd_05v5) beside its pin, in the
       schematic and the layout (entry 1.56).
     - ``make antenna`` (Magic's antenna check on the three drawn
       blocks, run by make check, 0 violations) with tests/test_antenna.py;
       the pending row antenna.
   * - 20
     - Nothing shielded the core from the light that programs the mote. A
       line stage's n-well collects 3 to 10 nA at the photodiode's current
       density, and the junctions on s2_in 0.6 to 2 nA.
     - major
     - met5 tied to vss over every drawn block outside its pins, and a
       p-tap ring around the TIA returned to its vss. The datasheet says
       that the macro must stay covered.
     - DRC and LVS of the three drawn configurations; the run with
       junction photocurrents injected, in entry 1.58.
   * - 21
     - Twelve 34 fF MIM capacitors sat on the flip-flops' latch nodes only
       for the simulator's charge tolerance.
     - minor
     - The capacitors were removed and the charge tolerance set instead,
       but a frame run then took 341.5 CPU seconds at a chgtol of 1e-16
       and 238.7 s at 1e-15, against 195.5 s with them, so they stay
       (entry 1.59).
     - frame and sampling rows at every corner; the CPU times of
       entry 1.59.
   * - 22
     - The frame bench passed when the decoder never loaded. ngspice
       lowercases the .model line, so in a run folder whose path held
       capitals the replay ran with no decoder, and no row judged the
       decoded bytes.
     - critical
     - The image is named relative to the run folder and must be
       lowercase. The decoder drives a constant-high bit, and a replay
       whose log reports a mismatched co-simulator, whose image is
       missing or whose constant bit stays low fails. The frame's figure
       adds the decoded bytes' bit errors (8 for a missing or extra byte)
       and one for each missing frame_start or frame_end and for
       code_error.
     - frame rows at every corner; tests/test_decoder_replay.py (a folder
       whose path holds capitals decodes, a missing image fails) and
       tests/test_biterrors.py.
   * - 23
     - The power bench took 584 CPU seconds against its 15-minute
       time-out, and ended with no value on a loaded machine. The logic
       replay was a PWL of every recorded time point.
     - major
     - The replay is driven by two points an edge of rx_clk and rx_data,
       starts one idle symbol ahead of the window, and runs at a 1 us
       print step with device bypass and a truncation error factor of 40,
       at the project's reltol of 1e-4 (at 1e-3 the decoder lost every
       byte).
     - active_power at tt; its CPU time is given below the table.
   * - 24
     - 2 uA of ambient rising in 1 us in the middle of the frame held
       rx_pulse high for 4.64 us at tt, and the frame ended with
       code_error. No row covered a changing ambient.
     - major
     - The tolerance is measured and published, with the next frame
       decoded after each step.
     - ``make ambient`` (rises of 1, 5, 20 and 100 us at every corner),
       tabled in the datasheet.
   * - 25
     - The model computed the coupling from tia_out alone and fitted a
       gain of 1.03 to 1.055. Its document said that short pulses are
       dropped, which holds only at ff_hot, and the logic bench drove trim
       code 3 where the tt search picks 4.
     - minor
     - The coupling is fitted with stage 2's own loop (the model's
       COUPLING_GAIN, held at 1 or less, and FEEDBACK_TAU_NS). The model
       document says what the model does with short pulses, and the logic
       bench takes its code from the trim search on the model's tt
       parameters.
     - model_agreement at every corner; the parameter print of the model
       benches (coupling_free_gain).
   * - 26
     - The trim sat at the ends of its range (code 7 at ff_hot and with low
       passives, codes 1 and 2 with high passives).
     - minor
     - The shield's capacitance moved every corner down by a code:
       ss_cold now takes 1, tt 3 and ff_hot 6, so each keeps a code to
       spare. The two passive crossings still use the end codes, and a
       coarser step would need a new capacitor array (entry 1.60).
     - the trim code printed by the frame and delay_line benches at
       every corner.

Three whole ``.ci/run`` runs on clean clones with an empty HOME ended
SIGNOFF PASS on all four configurations with the same figures: 26 min 58 s
on 0fda7a6, 23 min 19 s on bad1d0d and 22 min 12 s on 6f02d6a, on the
8-core machine. In those runs the power bench took 331, 314 and 326 s of
wall time, against a third of its 15-minute time-out (300 s), and a frame run
142 to 229 s, against 180 s. The trim search then became one transient and
the logic replay took a truncation error factor of 40 (design notes, entry
1.69). Measured with ``/usr/bin/time`` on 60bfbfe (power and tt alone,
ss_cold and ff_hot beside other runs), the power bench
took 240 CPU seconds at tt, and the nine frame runs 432, 387 and 375 CPU
seconds at tt, ss_cold and ff_hot, three runs each, with 123 to 145 s of
wall time a run. The whole ``.ci/run`` on a clean clone of 60bfbfe beside
the project took 23 min 42 s and ended SIGNOFF PASS on all four
configurations, the lock compared. In it the power bench took 232 s of wall
time. Its frame runs took 330 to 374 s of wall time, because a mismatch run
of the dark bench was started on the same machine while they ran, so those
wall times do not bound their CPU time.

5. Cases from later runs
========================

The table below gives the faults found after the review of the drawn core,
with their fixes and the rows that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Fast transistors at -40 C lost the frame. The offset, I_p / 4 less
       I_c / 2, reached 30 nA there.
     - critical
     - I_off is I_p / 32 (design notes, entry 1.70).
     - frame_fast_cold and sampling_fast_cold.
   * - L2
     - The documents said without condition that rx_pulse rests low in the
       dark, and nothing of supply steps.
     - minor
     - Datasheet sections 2, 5 and 9 and the README give the dark mismatch
       runs and the supply-step caveat.
     - dark_offset at tt.
