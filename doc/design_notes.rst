=====================
prolux design notes
=====================

1. Failures met during design
=============================

Each entry gives what failed, its cause and the fix. They are kept so that
the same slip is not made twice.

1.1 Photodiode perimeter ignored
--------------------------------

The first loop decks passed ``pj=200.4`` to the kit's
sky130_fd_pr__model__parasitic__diode_ps2dn. The kit's subcircuit takes the
perimeter as ``perim`` and maps it to pj itself, and ngspice dropped the
unknown parameter without an error, so the junction ran with a perimeter of
1 um. Every deck now passes ``perim=200.4``.

1.2 Delay line swallowed short pulses
-------------------------------------

In the first integrated frame run at tt, no rx_clk edge followed any received
zero, and the logic decoded nothing (40 bit errors). The first-cut line put
all of its MIM load on two stages, so each of them needed about half of t_d
to ramp. A received zero of 0.35 to 0.5 us ended before those nodes crossed
their thresholds, and the pulse died inside the line. The load must be spread
so that every stage ramps well inside the narrowest received pulse.

1.3 Slicing sweep at zero supply
--------------------------------

The sampling bench measures the slicing offset with a DC sweep of a 0 V
source placed between stage 2 and the limiter. The supply of the receiver
deck is a ramp from 0, and a DC analysis takes its value at time zero, so
the first sweep ran the receiver unpowered. The bench now sets the ramp to
its final value with ``alter`` before the sweep. A source inside a
subcircuit is swept by its flattened name (``v.xrx.vslice``).

1.4 Slicing threshold of the wrong stage
----------------------------------------

The first slicing print took the point where the first limiter stage output
crosses VDD/2. That stage drives a stage starved on the NMOS side whose trip
point is near VDD - V_SG,p, not VDD/2, so the print had the wrong sign
(-4.3 mV where rx_pulse was in fact held low). The print now takes the input
level at which rx_pulse itself crosses VDD/2.

1.5 TIA polarity reversed at ss_cold
------------------------------------

At ss_cold in the dark, a DC sweep of the photocurrent moved tia_out down
instead of up, so the whole received stream was inverted there. The
transimpedance of an inverter TIA whose PMOS carries the photocurrent is
Rf - 1/gm_p. With standard-VT devices at 1.62 V and -40 C, the thresholds of
the switching pair add up to more than the supply, the NMOS switch could not
carry the 1.5 uA of its source, and the dark current collapsed to a few tens
of nA, where 1/gm_p is larger than Rf. The switching NMOS is now a wide
low-VT device and the PMOS is wider. The dark current at ss_cold is still
below its 1.5 uA target, because the NMOS source sits in triode there
(15 mV across it), and the transimpedance is 59 kOhm against 61 kOhm at tt.

1.6 Pedestal present during the supply ramp
-------------------------------------------

With the 2 uA pedestal present from time zero, every transient stopped near
0.85 us with a time step too small at pd. Below about 0.8 V of supply the TIA
cannot source the pedestal, and pd is pulled below ground. The receiver
decks now let the ambient light rise after the supply, between 2 and 3 us,
well before the first pulse at 4 us.

1.7 Received ones too short at tt
---------------------------------

The first integrated front end received ones of 1.32 us against the 1.40 us
needed. The falling edge of s2_out was the slow one, because stage 2 sinks
through its 1 uA NMOS source into ten limiter units. Halving the first
limiter stage, doubling the next ones and giving the third stage a double
NMOS source brought the ones to 1.44 us and the zeros to 0.60 us at tt.

1.8 Slicing offset follows temperature
--------------------------------------

The deliberate slicing offset comes from stage 2 units with no NMOS source,
which lift its rest point above the first limiter threshold by a ratio of
current densities. Referred to the stage 2 input it is 2.1 mV at ss_cold,
4.8 mV at tt and 12.8 mV at ff_hot. That is too small to hold rx_pulse low
in the dark at ss_cold and so large at ff_hot that the received ones come out
short. An offset that stays steady over temperature is still to be designed,
and both corners are open.

1.9 Delay law of the starved cell
---------------------------------

The plan takes the delay of a pair of stages starved on both sides as
C (2 VDD - V_SG,p - V_GS,n) / I. In simulation the stronger side sets one
common switching threshold, and a pair takes about
C V_GS / I_p + C (VDD - V_GS) / I_n. With the reference built on the plan's
law, t_d after trim at tt moves by +14 % at -40 C and +8 % at 1.62 V, and
ss_cold lands at 1.31 us against the 1.20 us limit of the budget. A reference
that follows the line's own law is needed. It changes the architecture, so
it needs the same review as the plan, and the item is open.

1.10 Trim range of small MIM units
----------------------------------

The first line used 2 x 2 um MIM units. With the kit's edge bias included,
their capacitance spreads by a factor of 2.0 between the ss and ff corners,
which three binary bits on a base of nine units cannot cover. The line now
uses 4 x 4 um units (about 34 fF). The largest step at ss is 113 ns against
the 110 ns budget, and trimming R by 3 % to close it moves the ff range out,
so the step is open.

1.11 Flip-flop lost its state in simulation
-------------------------------------------

At reltol 1e-4 the transmission-gate flip-flop lost its held state just
before rx_clk fell, with its clocks static, under both trapezoidal and Gear
integration. It kept its state at reltol 1e-6. The latch nodes were only a
few fF, so the error of one time step was enough to tip them. A 9 fF MIM on
each of the six latch nodes removed the flips in every run.

1.12 Model abort of a narrow long PMOS at ss
--------------------------------------------

At ss, the kit's model bin for a w=1 l=8 PMOS has a negative pclm and
ngspice stops the run. The PMOS starving units of the delay line and its
reference are w=2 l=8. Note also that the binned models do not scale the
current with width (w=4 l=8 gave 79 nA instead of four times 52 nA), so every
starving source of the line is one unit identical to the reference diodes.

1.13 Trim units on stages that rest low
---------------------------------------

A trim unit switched by an NMOS to ground must sit on a stage output that
rests low. On a stage that rests high, the open switch lets the bottom plate
go below ground at the first edge, and the unselected unit still loads that
edge. The trim units sit on stages 2, 4 and 6.

1.14 Flip-flop followed D at the falling clock edge
---------------------------------------------------

The power bench decodes the recorded rx_clk and rx_data before it drives the
kit-cell decoder, and found mostly zeros where the frame bench had found the
frame. The decoder's clock pins load rx_clk with about 60 fF, not the 5 fF
of the first receiver decks. The flip-flop took its local clocks from the
rx_clk pin, and the slower pin edge left both transmission gates partly on
at the falling edge, so rx_data fell with the ended pulse just as the
decoder read it. The local clocks now come from the buffer's internal node,
the rx_clk driver is four times minimum, and every receiver deck and the
trim search load rx_clk with 60 fF.

1.15 Decoder netlist failed in SPICE but passed in Icarus
---------------------------------------------------------

Yosys recoded the decoder's state machine as one-hot, with one state bit
that resets to one. It was mapped to a rising-edge flip-flop clocked through
a clock inverter, and the extra delay broke hold on the state register, so
the kit-cell netlist flagged a code error nine bits after J K. The synthesis
script keeps the binary state encoding (``synth -nofsm``), and every flip-flop
of the decoder is then a falling-edge cell on rx_clk.

1.16 Clock edges through an unknown logic level
-----------------------------------------------

The first frame run decoded nothing although the analog outputs were right.
The bridge into the decoder had two thresholds, and a level between them is
unknown. Every rx_clk edge then reached Icarus as two edges (1 to x and x to
0), and the value-change reader did not count an edge through x at all. The
bridge now has one threshold at VDD/2, and the reader dates an edge through
x where the new value is reached.

1.17 Latch state lost below the charge tolerance
------------------------------------------------

The 9 fF latch capacitors of entry 1.11 did not hold once the line bias was
kicked at start-up. The power bench still found the held state of the
master latch collapsing about 15 ns before a falling clock edge, with both
clocks static, in Gear and in trapezoidal integration. A latch node of a few
fF holds less charge than ngspice's default charge tolerance (10 fC), so the
truncation error of those nodes goes unchecked. Setting chgtol to 1e-16
removed every flip but cost 70 % more CPU time. Latch capacitors of 34 fF
removed every flip at no cost, and they stay.

1.18 Bridges doubled the receiver's time points
-----------------------------------------------

The first frame bench ran the decoder through d_cosim inside the receiver
transient. The analog-to-digital bridges alone doubled the number of time
points, and the run took 3.3 CPU minutes against the 3 allowed. The decoder
loads the macro only through its pins, which the receiver deck models with
60 fF on rx_clk and 5 fF on rx_data. The frame bench therefore records
rx_clk and rx_data and replays them into the decoder through d_cosim in a
second, small deck. The frame run now takes about 1.9 CPU minutes at tt.

1.19 Delay line bias settled slowly after power-up
--------------------------------------------------

At ss_cold the first recovered clock came about 60 us after the supply ramp.
The delay reference has no loop of its own, but its line bias lines carry
several pF of long-channel gates and are charged by tens of nA. The start-up
kick of the bias core now also pulls vbnd up and vbpd down, and the first
clock at ss_cold comes at 8 us. The lines still take 35 to 60 us to settle
within the 5 % of current that the bias start-up row asks for, because the
last approach is set by the same small currents, so that row is open. The
base capacitors of the stages that rest high now go to vdd, so that the
supply ramp carries those nodes to their resting level.

1.20 Dark receiver oscillated at ss_cold
----------------------------------------

At ss_cold without light, rx_pulse toggled every 1 to 3 us, and the bias core
current never settled inside 5 %. The limiter's switching kicked the shared
vbn line through the gate-drain capacitance of its sources, stage 2 on the
same line turned that into a shift of its trip point, and the loop closed
through the limiter. At ss_cold the deliberate slicing offset is smallest
(2.1 mV at the stage 2 input), so the loop had enough gain there. A 1 pF MIM
on vbn and on vbp stopped it, and rx_pulse stays low in the dark at every
corner.

1.21 Phase margin above 180 degrees
-----------------------------------

The stage 2 loop printed a phase margin of 251 deg at ss_cold. Its loop gain
crosses unity where the phase leads by about 70 deg, and the margin was taken
as 180 deg plus the phase, which only holds for a lagging phase. The margin
is now the distance of the crossing phase from 180 deg on either side, and a
test with a leading phase of 170 deg expects 10 deg.

1.22 Tap contacts interleaved at a corner
-----------------------------------------

The first drawn TIA failed DRC with licon.1, licon.2, ct.1 and ct.2 in the
KLayout deck and licon.2, mcon.1 and mcon.2 in Magic, all at the corner where
the p-tap column beside the amplifier met the p-tap strip under vss (``signoff
run signoff/prolux_tia.toml --only drc,lvs``). Each tap places its own licon
and mcon arrays, so two overlapping tap boxes gave two interleaved arrays. The
column now starts at the top edge of the strip's diffusion, so the diffusion
is continuous and each array keeps its own area.

1.23 NPC of facing gate straps
------------------------------

The gate straps of the switching NMOS and of the PMOS face each other, so that
a short met1 bridge joins them into pd. Their NPC boxes were 0.20 um apart,
below the 0.27 um of npc.2, in the same run. The PMOS was moved up by 0.1 um.
NPC closer than 0.27 um must otherwise be drawn merged.

1.24 Ideal wire loads refused by LVS
------------------------------------

LVS of the first drawn TIA stopped on the estimated wire loads cw_pd and
cw_out, which are ideal capacitors and cannot be drawn. They were removed from
the schematic, since the extracted netlist now carries the wiring (34.1 fF in
all). On the extracted layout the TIA loop keeps 62.6 deg of phase margin at
ss_cold and 2.9 uA, its worst case, against 62.3 deg on the schematic without
the wire loads (``signoff run signoff/prolux_tia.toml`` and ``signoff sim
signoff/prolux_tia.toml tia_loop --schematic`` at each corner).

1.25 Resistor heads added by segments
-------------------------------------

Rf is drawn as five res_high_po segments of 16.8 um in series, which LVS
merges into the first schematic's one resistor of 84 um. The kit's model gives every
instance its own head resistance and 0.25 um of extra body length, about
0.9 kOhm for w = 0.35 um, so the drawn Rf is about 4.5 % above the schematic.
At tt and 2.9 uA the drop across Rf is 256 mV on the extracted layout against
245 mV on the schematic, and at ss_cold 275 mV against 262 mV. The TIA's
transimpedance grows by as much. The schematic now holds the same five
segments, so that it simulates the drawn Rf, and the loop keeps its margin
(entry 1.24). Where a resistance sets a figure (R2 of stage 2, the delay
reference), the count of segments must be decided with the schematic.

1.26 Operating point moved by finger splits
-------------------------------------------

In the dark at tt, pd rests at 840 mV on the extracted layout against 831 mV
on the schematic. The layout splits each device into two fingers (the PMOS
into two of 5 um, the switching NMOS into two of 2 um, the source into two of
7.5 um), and the kit's models take other size bins for the narrower fingers.
The schematic now holds the same fingers, and rests at 840 mV too, with a
worst phase margin of 62.1 deg at ss_cold and 2.9 uA (``signoff sim
signoff/prolux_tia.toml tia_loop --schematic``).

1.27 No headroom for the reference with standard PMOS units
-----------------------------------------------------------

The revised delay reference holds node vsw at V_sw with an NMOS follower
whose drain is the vbpd diode, so the diode's V_SG and V_sw must fit under
the supply with about 0.1 V to spare. A standard pfet_01v8 unit of
w=2 l=8 needs 1.15 V of V_SG at 0.2 uA at tt and 1.25 V at ss_cold, and even
l=1 needs 1.10 V at ss_cold (DC operating points, plain ngspice on the kit's
models), against a V_sw of 0.62 V at tt and 0.68 V at ss_cold. The PMOS
source units of the line and of the reference are therefore
pfet_01v8_lvt w=2 l=8 (0.64 V at tt, 0.82 V at ss_cold, unit-to-unit current
sigma 1.9 % at tt), and the followers are lvt NMOS. Each line stage is a
prolux_csinv whose own PMOS source is held on, with the lvt unit above it.

1.28 Delay reference resting without current
--------------------------------------------

The revised reference has a state in which every branch is off (vbpd near
VDD, the replica's output low and both followers off). Simulated alone from
a supply ramp without the bias kick, it stayed there at every corner, with
I_p below 1 nA. The kick of prolux_bias pulls vbpd down, which turns the
replica and the followers on. With it, the line currents settle within 5 %
in 3.0 to 11.3 us of the start of the ramp (``signoff sim
signoff/prolux.toml bias_startup``, tramp 1 and 10 us, tt, ss_cold and
ff_hot, schematic).

1.29 Trim step too large with 4 x 4 um units
--------------------------------------------

With 4 x 4 um MIM units and R near 2.5 MOhm, one trim unit added 107 ns to
t_d in the trim search at tt (27 C, 1.8 V, schematic), which scales to about
140 ns at ss against the 110 ns of the budget. A lower R would cost
reference current, so every timing unit is now 3.4 x 3.4 um. The step is
then 84 ns at tt, 106 ns at ss and 61 ns at ff, and codes 0 to 7 span 707 to
1293 ns at tt, 867 to 1608 ns at ss and 563 to 990 ns at ff (``signoff sim
signoff/prolux.toml delay_line``, trim search, schematic).

1.30 Offset band moves against every bias current
-------------------------------------------------

Stage 2 draws its slicing offset as a current I_off from s2_in. The usable
band was found with benches/offset_sweep.sp, which adds an ideal bench
current to the generator's and measures the offset at s2_in from a DC sweep
of the loop break, and the widest zero and narrowest one of the sampling
pattern at 0.9 uA (``signoff sim`` on a copy of signoff/prolux.toml that
lists the deck, post step ``python3 -m prolux.offset_band``, schematic). The
band at each corner is given in the table below.

========  ==============  ==============  ===================
Corner    Band (mV)       I_off (nA)      Widths at the edges
========  ==============  ==============  ===================
ss_cold   7.68 to 12.0    17.4 to 27.2    1.479 us, 0.559 us
tt        3.56 to 8.35    3.8 to 12.8     1.447 us, 0.547 us
ff_hot    -1.96 to 4.76   -14.4 to -4.2   1.439 us, 0.485 us
========  ==============  ==============  ===================

The widths are the narrowest one at the lower edge (where the widest zero is
0.60 us) and the widest zero at the upper edge (where the narrowest one is
1.40 us). A raised offset shortens the pulses by 10 to 14 ns per mV at tt and
ff_hot and by up to 22 ns per mV at ss_cold.

Two effects work against a sum of positive copies. The received zeros come
out long at ss_cold (0.72 us at no offset) and the ones short at ff_hot, so
the band climbs towards ss_cold. The limiter's own threshold also sits below
the stage 2 trip point by an amount that grows with VDD - V_SG,p - V_GS,n,
so with I_off at zero the offset is already 0.15 mV at ss_cold, 1.5 mV at tt
and 7.6 mV at ff_hot (linear fits of the sweeps). Each nA of I_off adds
0.43 mV at ss_cold, 0.54 mV at tt and 0.66 mV at ff_hot. The first
generator, twelve core units in series (I_c / 12), gave 3.13 mV at ss_cold,
6.04 mV at tt and 14.47 mV at ff_hot (``signoff sim signoff/prolux.toml
dark``, schematic), out of band at both outer corners.

The generator therefore draws I_p / 4 through four delay line source units
on vbpd and an NMOS turnaround, returns I_c / 2 through two core PMOS units
on vbp, and draws a trim of I_c / 48. A unit on vbpd carries 248, 247 and
222 nA and a core unit 83, 103 and 126 nA at ss_cold, tt and ff_hot, so the
difference falls from ss_cold to ff_hot and changes sign. The main weights
came from a fit of the three corners, and the trim from the dark bench,
because the difference of the two copies came out 2.6 nA below the fit at tt
and ff_hot. The offset at each corner and its margins are given in the
table below (``signoff sim signoff/prolux.toml dark``, schematic). The lower
limit at ff_hot is six times its noise estimate (1.46 mV), which lies above
the band's lower edge.

========  ===========  =================  ==================
Corner    offset_mv    To the lower edge  To the upper edge
========  ===========  =================  ==================
ss_cold   9.28         1.60 mV            2.72 mV
tt        6.95         3.39 mV            1.40 mV
ff_hot    3.10         1.64 mV            1.66 mV
========  ===========  =================  ==================

The same bench at the four crossings (a copy of the configuration with the
crossing corners added, not committed) gives 10.90 mV for ss at -40 C and
1.98 V, 8.99 mV for ss with low passives at -40 C and 1.62 V, 2.26 mV for ff
at 85 C and 1.62 V, and 2.41 mV for ff with high passives at 85 C and
1.98 V. Each lies inside the band of its process corner, but the two ff
crossings keep only 0.36 and 0.48 mV above six times their noise estimate.

The signed weights cost matching. Over the 30 mismatch samples at tt the
offset spreads with a sigma of 1.95 mV, against 0.93 mV for the core copy
alone, and offset_margin_mv gives -0.19 mV at the mean less three sigma
(``signoff sim signoff/prolux.toml dark --samples 30``, schematic), so the
dark_offset row is missed. A trim of I_c / 40 raised the nominal offset to
7.24 mV at tt and 3.48 mV at ff_hot, which would clear that row by about
0.7 mV on the same spread, but it was not run with mismatch.

Note that the offset rests on the difference of two copies near 60 and 50 nA,
so a change in either line of a few percent moves it by about 1 mV. To find
the weights again after a change of the reference or the limiter, run the
offset sweep at each corner with a range that brackets both edges (the
sweep_from, sweep_step and sweep_points parameters of the deck), fit the
offset against I_off at each corner, take the unit currents of a core unit
and of a delay line source unit at the same corner, choose the counts that
centre the offset in every band, and set the trim from the dark bench.

1.31 Slow DC sweep at ss_cold
-----------------------------

The first offset sweep ran its DC sweep of the loop break in 0.2 mV steps.
At ss_cold every step needed gmin stepping, and one point of the sweep took
4.3 minutes against 1 minute at tt. The break source is now swept in 1 mV
steps, which moves s2_in by about 0.1 mV a step, and a point takes about
1.2 minutes at ss_cold.

1.32 MIM rows closer than Magic allows
--------------------------------------

The first drawn delay line failed Magic's capm.11 18 times, between rows of
the timing MIM array (``signoff run signoff/prolux_delay.toml --only drc``).
Magic keeps every capm 1.34 um from any met3 that is not its own plate, where
the KLayout deck asks only 1.2 um between the bottom plates grown by 0.14 um.
The rows stood 4.9 um apart (1.3 um from a capm to the next plate) and now
stand 5.0 um apart.

1.33 Trim lines too close at their via stacks
---------------------------------------------

The met3 trim lines failed m3.2 in both decks (8 in KLayout and 56 in Magic,
then 4 in each after the trim switches moved), beside the via stacks that
land on them. ``via()`` grows each met3 pad about its centre to met3's least
area, a 0.5 um square, larger than the 0.4 um box it is given. The trim
lines are now 0.85 um apart.

1.34 Switching NMOS far from a substrate tie
--------------------------------------------

Magic reported LU.2 28 times on the first drawn delay line, because the
switching NMOS of every stage sat 19 um from the p-tap under the vbnd units.
Each switching NMOS, the clock buffer's NMOS and each trim switch now has a
p-tap beside it.

1.35 Trim nodes wired to a row of switches
------------------------------------------

In the first drawn delay line the trim switches sat in a row above the MIM
array, and met1 lines up to 12 um long joined them to the bottom plates. On
the extracted netlist each trim node carried 2.8 to 4.8 fF to other nets,
and t4b2, which serves two units, carried less per unit than the single
units. Bit 2 therefore weighed 4.25 times bit 0, and the step from code 3 to
code 4 was 125 ns at ss, 27 C and 1.8 V, against the 110 ns of the budget
(``signoff run signoff/prolux_delay.toml``, trim search). Each switch now sits
under the bottom-plate tab of its own unit, and the trim nodes carry 1.8 to
2.2 fF (3.1 fF for t4b2). The largest step at ss is 113 ns, still above the
budget. t_d at code 0 moved by less than 1 ns, so the trim nodes do not
cause the shift of entry 1.36.

1.36 Drawn delay line against its schematic
-------------------------------------------

The drawn delay line (doc/prolux_delay.png) places each stage in a slice
7.0 um wide, with its vbpd unit at the top, its switching pair in the middle
and its vbnd unit below, so that the vbpd and vbnd units each stand in one
row at one pitch. The timing MIM units stand in one array above the stages,
one column for each stage's output and one orientation for all, with each
trim switch under its own unit. Both flip-flops share a band below the line,
with their latch MIM units under it. The schematic lost its estimated wire
loads (the ideal capacitors of entry 1.24), and no other change was needed,
since every device is drawn at the schematic's size.

On the extracted netlist the stage outputs carry 2.5 fF (d8) to 12.4 fF (d2
and d4) of wiring, against the 1 fF of each removed estimate. About 1.5 fF of
that is for each unit, between its top-plate tab and its own bottom plate.
t_d at code 0 (27 C, 1.8 V) rises from 684.5 to 918.1 ns at tt, from 842.3 to
1094.8 ns at ss and from 541.9 to 752.3 ns at ff. The trim search therefore
takes code 0 at ss, 95 ns above 1.00 us against the 55 ns of the budget,
where the schematic ran out at code 7 at ff (968.5 ns). The row of the drawn
block is met at every corner, as the table below gives.

=======  ====  =========  ============  ====  =========  ============
Corner   Extracted layout               Schematic
-------  -----------------------------  -----------------------------
\        Code  td_ns      margin_ns     Code  td_ns      margin_ns
=======  ====  =========  ============  ====  =========  ============
tt       1     1009.5     389.1         4     1032.6     366.1
ss_cold  0     966.5      364.4         1     829.0      228.7
ff_hot   4     1066.5     331.9         7     1008.6     390.0
=======  ====  =========  ============  ====  =========  ============

The extracted figures come from ``signoff run signoff/prolux_delay.toml``
(SIGNOFF PASS in 60 s of wall time on two cores), and the schematic figures
from ``signoff sim signoff/prolux_delay.toml delay_line --schematic``, both
at zero_width = 0.6 us and one_width = 1.4 us.

One base unit of stage 5 was then removed from the layout and the schematic,
which leaves eight base units, so that the trim window again holds 1.00 us at
every process. On the extracted layout the trim search now takes code 2 at tt
(1010.2 ns), code 0 at ss (1005.0 ns) and code 5 at ff (983.0 ns), with the
largest step 108 ns at ss. The margins are 382.6, 278.4 and 366.1 ns at tt,
ss_cold and ff_hot, with t_d at the corner of 1016.0, 879.2 and 1032.3 ns
(``signoff run signoff/prolux_delay.toml``, SIGNOFF PASS). The worst margin is
lower than with nine units (364.4 ns at ss_cold), because t_d at ss falls by
12.5 % from 27 C and 1.8 V to -40 C and 1.62 V, but the trim residual is back
inside the 55 ns of the budget. Note that ss sits at code 0, so a slower
process than the kit's ss corner would have no code left.

1.37 Poly notch at the stage 2 input contact
--------------------------------------------

The first drawn stage 2 failed poly.2 twice in each deck (``signoff run
signoff/prolux_stage2.toml --only drc,lvs``), at the contact that joins the
switching NMOS gates of the inverter row to s2_in. The contact's poly arm was
0.3 um tall against a gate 0.5 um long, which left a notch 0.2 um wide between
the contact pad and the end of the gate row. That arm is now as tall as the
gate. Arms that meet the 0.15 um PMOS gates stay 0.3 um tall and end 0.08 um
short of the diffusion, so that they do not lengthen the channel at its edge.

1.38 Stage 2 noise narrowed by a lumped R2
------------------------------------------

The kit's res_high_po places half of its poly capacitance at each terminal.
R2 in one instance of 4768 um therefore put 0.30 to 0.33 pF on s2_out and as
much on s2_fb, where the drawn resistor spreads it along 50 segments (about
6 fF at each segment end). That lumped load narrowed the band of the dark
bench's noise estimate, which integrates s2_out to 100 MHz. With R2 in the
drawn 50 segments, the estimate rises from 0.172 to 0.236 mV at tt and from
0.243 to 0.328 mV at ff_hot (``signoff sim signoff/prolux.toml dark``, schematic,
table of entry 1.39). Putting the estimated wire loads of the first schematic
back changes it by only 0.01 mV. The stage 2 loop's phase margin fell by 2 to
5 deg with the same change and stays above 90 deg. The TIA, whose output
no longer drives the lumped end of R2 through Cc, now keeps 77.5 deg at
ss_cold and 2.9 uA, its worst case (``signoff sim signoff/prolux_tia.toml
tia_loop``, extracted TIA and the segmented stage 2). R2's own thermal noise
is in both figures, because the kit's res_high_po is a plain resistor model
that ngspice makes noisy (a single w=0.35 l=1000 instance gives 135 nV per
root Hz in .noise at 27 C, plain ngspice on the kit's models).

1.39 Drawn stage 2 against its schematic
----------------------------------------

The drawn stage 2 (doc/prolux_stage2.png) is 85 x 123 um. Its ten inverter
units stand in one row at a pitch of 2.8 um. Each unit is a column with its
vbn source at the bottom, the switching pair in the middle and the held-on
PMOS at the top, and the gates of each of the four devices run along the row
as one poly strip. Cc is one MIM of 38.6 x 38.6 um above the offset generator,
with its bottom plate tab on the left edge (tia_out) and its top plate landing
on the right. R2 stands beside Cc as one bank of 50 segments of 95.36 um, from
s2_fb at the landing to s2_out above the end of the inverter row. The offset
generator's long NMOS units stand next to a vertical s2_in line between the
generator and the inverter row, and their gates join the row's vbn gates in
poly. The s2_in and s2_fb pins are 3.5 um apart, so that the level above can
join them with a short strap.

The schematic lost its estimated wire loads (cw_bottom, cw_s2_in and
cw_s2_out), and R2 is listed as the drawn 50 segments. Each segment carries
its own head resistance in the kit's model, so R2 is 4.681 MOhm at tt against
4.634 MOhm as one instance of the same total length (1.0 % more, plain ngspice
operating point). Every other device is drawn at its schematic size, with Cc
as one instance. On the extracted netlist tia_out carries 27.2 fF to vss
(estimated at 60 fF), s2_in 14.0 fF in all, s2_out 13.8 fF and s2_fb 11.5 fF
to vss. The top plate's fringe and its landing add 131 fF between s2_fb and
tia_out, which is 4.4 % more coupling in parallel with Cc.

The table below gives the stage 2 loop's phase margin in degrees.

=======  ================  =========  ================
Corner   Extracted layout  Schematic  First schematic
=======  ================  =========  ================
tt       96.70             97.15      100.12
ss_cold  93.13             93.70      98.78
ff_hot   94.96             95.19      97.09
=======  ================  =========  ================

The extracted figures come from ``signoff run signoff/prolux_stage2.toml``
(SIGNOFF PASS in 7 s of wall time on two cores), the schematic figures from
``signoff sim signoff/prolux_stage2.toml stage2_loop --schematic``, and the
first schematic's from the same command on the schematic with one R2 and the
estimated wire loads.

The dark bench gives the figures below, each from ``signoff sim
signoff/prolux.toml dark --corner tt,ss_cold,ff_hot --samples 0``. The first
schematic holds one R2, the wire loads and twelve long NMOS units in the offset
generator. The segmented schematic holds the 50 segments and no wire loads,
first with twelve long units and then with the ten of the current offset
generator. The extracted row simulates the drawn stage 2 with ten units, from
a copy of signoff/prolux.toml that gives stage 2 its layout.

========  =========================  =========  ================  ========  ===============
Corner    Netlist                    offset_mv  offset_margin_mv  noise_mv  rx_pulse_dark_v
========  =========================  =========  ================  ========  ===============
tt        first schematic            6.954      5.920             0.172     0.89 uV
tt        segmented, twelve units    7.011      5.594             0.236     0.88 uV
tt        segmented, ten units       7.270      5.858             0.235     0.89 uV
tt        extracted, ten units       7.270      5.974             0.216     0.89 uV
ss_cold   first schematic            9.281      8.485             0.133     0.087 uV
ss_cold   segmented, twelve units    9.368      8.454             0.152     0.070 uV
ss_cold   segmented, ten units       9.564      8.651             0.152     0.079 uV
ss_cold   extracted, ten units       9.653      8.749             0.151     0.046 uV
ff_hot    first schematic            3.095      1.639             0.243     146.2 uV
ff_hot    segmented, twelve units    3.020      1.053             0.328     146.2 uV
ff_hot    segmented, ten units       3.441      1.465             0.329     146.2 uV
ff_hot    extracted, ten units       3.135      1.369             0.294     146.2 uV
========  =========================  =========  ================  ========  ===============

The margin at ff_hot is the smallest at every step, and it fell with the
wider noise band of entry 1.38. The dark rows still hold at every corner.

1.40 Corner crossings
---------------------

The shortest bench of each block was run once outside CI at four crossings
of the specification's ranges, from a copy of the sign-off configuration with
the crossing corners added (``signoff sim`` on an uncommitted copy, as the
tool notes describe). The crossings are slow transistors at -40 C and 1.98 V
(ss_cold_hv), fast transistors at 85 C and 1.62 V (ff_hot_lv), slow
transistors with low passives at -40 C and 1.62 V (ss_passive_low), and fast
transistors with high passives at 85 C and 1.98 V (ff_passive_high). The TIA
and the delay line ran extracted. Stage 2 ran as its schematic with one R2
instance in the loop, start-up and delay line runs and drawn in the last
sampling runs at ss_cold_hv and ss_passive_low. The dark runs used the offset
generator with I_c / 48.

The table below gives the worst figure of each bench at each crossing.

===============  =========  ===========  ==========  ========  ===================  =============
Crossing         TIA PM     Stage 2 PM   Start-up    Offset    Delay line t_d,      Sampling
                 (deg)      (deg)        (us)        (mV)      margin (ns)          margin (ns)
===============  =========  ===========  ==========  ========  ===================  =============
ss_cold_hv       62.8       119.3        12.0        10.90     956.4, 354.3         423.4
ff_hot_lv        65.0       101.0        11.7        2.26      1035.1, 363.4        435.1
ss_passive_low   63.0       94.3         11.2        8.99      840.9, 240.9         296.3
ff_passive_high  66.3       95.5         11.6        2.41      1300.4, 95.3         21.2
===============  =========  ===========  ==========  ========  ===================  =============

Every offset lies inside the band of its process corner (entry 1.30). At
ff_passive_high the trim search takes code 0 and still gives 1175.1 ns at
27 C and 1.8 V, so t_d at the crossing is 1300.4 ns, outside the 0.80 to
1.20 us of the project row delay_td, and the receiver's sampling margin falls
to 21.2 ns against the 150 ns of the specification. The cause is in entry
1.41. That case is listed in signoff/pending.

1.41 Fast transistors lengthen the falling stages
-------------------------------------------------

At the same passives and supply, the line is about 17 % slower with fast
transistors than with slow ones (code 0 at 27 C and 1.8 V: 1175.1 ns at
ff_passive_high against 1005.0 ns at ss_cold_hv, and 697.6 ns at ff_hot
against 587.3 ns at ss_passive_low). Timing each stage from its input's
crossing of V_sw to its output's (plain ngspice on the trim deck of those
runs, code 0) shows that the rising stages take the same time at both
processes (122.6 against 117.2 ns for stage 2), while the falling stages take
26 to 29 % longer with fast transistors (303.6 against 239.8 ns for stage 3,
203.6 against 161.0 ns for stage 7). While a falling stage's input rises
slowly through the switching region, its PMOS keeps sourcing up to I_p until
the input passes VDD - V_SG,p, so the output falls with I_n - I_p instead of
I_n. With fast transistors V_SG,p is smaller and the overlap lasts longer.
The replica in the reference senses V_sw at DC, where no such overlap
exists, so the reference cannot correct it. The spread is inside the trim
range at the three corners of the sign-off, but not where fast transistors
meet high passives. A fix must shorten the overlap in the line itself (for
example a weaker PMOS side on the stages whose active edge falls, with the
line's recovery time checked against the bit period), and it needs a new
drawn line.

1.42 Slicing sweep of the sampling bench at ss
----------------------------------------------

With the offset generator of entry 1.30, the sampling bench's DC sweep of its
break source between stage 2 and the limiter needed gmin stepping at every
point at ss, and the bench ran past its 10 minute limit at ss_cold_hv and
ss_passive_low. The sweep now spans -0.2 to 0.2 V in 2 mV steps (200 points
against 600), which still holds the 119 mV offset at ss_cold_hv, and the
bench takes 4 min 44 s at ss_cold (``signoff sim signoff/prolux.toml
sampling --corner ss_cold``). The dark bench's sweep was cut in the same way
to -0.1 to 0.3 V in 1 mV steps.

1.43 Offset mismatch at tt
--------------------------

The offset generator takes the difference of two copies near 60 and 50 nA,
which doubled the offset's mismatch spread (sigma 1.95 mV at tt, against
0.93 mV for a core copy alone), and with the trim at I_c / 48 the row
dark_offset gave -0.19 mV at the mean less three sigma of 30 samples. The
trim was raised to I_c / 40 (ten units), which lifts the offset by about
0.3 mV at tt, and the row now gives 0.014 mV (``signoff sim
signoff/prolux.toml dark --samples 30``, schematic stage 2). That is met, but
only just. Larger copy devices would shrink the spread itself.

1.44 Sense stages in the delay line
-----------------------------------

The falling stages of entry 1.41 were slow because a stage's switching pair
was driven by the previous stage's ramp. The line now has four timing stages,
each followed by a sense stage. A timing stage is the same starved inverter
as before, with narrow switches (0.42 um), and its output carries the timing
units. A sense stage is the replica's own stage with no capacitor, so it trips
where the ramp crosses V_sw and gives the next timing stage's switches an edge
of a few ns. The replica in the reference is one sense stage. Every timing node
rests low, so a kit inverter on the launch comes first, and the held-on PMOS
of the old stage is gone, with the switching PMOS's body on its source.

At 27 C and 1.8 V, code 0, the line with high passives gave 881.4 ns with slow
transistors and 957.8 ns with fast ones, and with low passives 480.4 and
535.1 ns (``signoff sim`` of delay_line at ss_cold, ff_passive_high,
ss_passive_low and ff_hot, schematic, on the copy of the configuration of
entry 1.40). The fast to slow ratio fell from 1.17 to 1.09 and 1.11. Per
stage, the timing ramps now differ by 3 to 6 % between the processes and the
sense stages take 12 to 40 ns, longer with fast transistors.

The passives alone spread code 0 by 1.8 to 1, more than the trim's 1.7 to 1
of the first try with 26 fF units and eight base units. The units are now
4 x 4 um (34 fF) and the base was cut to five, because the drawn line's
wiring adds about 11 fF to each timing node (8.8 fF of it to vss, in the
extracted netlist of a first draw with seven base units), which lifted code 0
from 698.9 to 869.2 ns at tt. On the extracted line
the trim spans 671 to 1309 ns at tt, and the chosen code runs from 1 (high
passives) to 7 (low passives). The table below gives t_d after trim at each
corner and crossing (``signoff sim`` of delay_line on the copy of the
configuration, extracted line).

===============  ======  =========  ===========
Corner           Code    t_d (ns)   Margin (ns)
===============  ======  =========  ===========
tt               4       1039.4     359.9
ss_cold          2       1033.3     365.7
ff_hot           7       1052.7     344.9
ss_cold_hv       2       1033.8     365.4
ff_hot_lv        7       1037.7     361.3
ss_passive_low   7       921.9      322.2
ff_passive_high  1       1080.5     317.8
===============  ======  =========  ===========

1.45 Corner crossings with the revised line
-------------------------------------------

The four crossings of entry 1.40 were run again on the revised line, with the
reference's replica, diodes and followers drawn in it (``signoff sim`` of each
bench on the uncommitted copy of the configuration with the crossing corners
added, TIA, stage 2 and delay line extracted). Every row of these benches is
met at every crossing. The worst figure of each bench is given below.

===============  =========  ===========  ==========  ========  ===================  =============
Crossing         TIA PM     Stage 2 PM   Start-up    Offset    Delay line t_d,      Sampling
                 (deg)      (deg)        (us)        (mV)      margin (ns)          margin (ns)
===============  =========  ===========  ==========  ========  ===================  =============
ss_cold_hv       72.38      113.73       12.05       11.32     1033.7, 365.5        381.3
ff_hot_lv        71.95      100.01       11.76       2.23      1037.9, 361.1        434.6
ss_passive_low   69.20      93.65        11.22       9.45      921.7, 322.1         375.4
ff_passive_high  75.63      95.46        11.69       2.53      1080.9, 317.2        234.8
===============  =========  ===========  ==========  ========  ===================  =============

The offset margin above six noise estimates is smallest at the two fast
crossings, 0.53 mV at ff_hot_lv and 0.78 mV at ff_passive_high.

1.46 Sense node names and the reference in the benches
------------------------------------------------------

The first netlist of the revised line named the sense stages' outputs s2 to
s5, the names of the sampling flip-flop's slave latch nodes in the same
subcircuit. The line and the latch were joined, and the launch stayed high
from the first step of the trim deck (``signoff sim`` of delay_line at tt,
schematic). The sense outputs are now g2 to g5.

With the reference's diode moved into the line, the benches that have the
bias but no line (tia_loop, stage2_loop, dark, offset_sweep) first carried a
whole idle line for vbpd, which made dark take 142 s at tt against 59 s. They
now take the reference alone from its schematic (prolux_delayref), and dark
takes 78 s.

1.47 Drawn line with 4 x 4 um units
-----------------------------------

The first draw of the revised line kept the 5.0 um row pitch of the 3.4 um
units. KLayout and Magic then reported the bottom plates 1.2 um rule and the
1.34 um rule from capm to other met3 between rows, and between the top row
and the trim lines. The rows are now 5.6 um apart and the trim lines sit
1.6 um above the top row. A narrow nwell sliver at the left end of the line's
well (from the rail tap's own well) and two via pads that missed or crowded
their drain strips in the new inverters were fixed on the same runs
(``signoff run signoff/prolux_delay.toml --only drc,lvs``).

1.48 Stock flow dropped the clock waveform after global route
-------------------------------------------------------------

The first run of the decoder through the stock flow timed its final report
with rx_clk falling at 1562.5 ns, half of the bit period, instead of 800 ns
(6_finish.rpt of the stock flow's ``make finish``, routed layout). The
flow's write_ref_sdc.tcl, sourced at the end of global route, recreates the
clock from its period alone to write updated_clks.sdc, and 5_1_grt.sdc and
every later SDC kept that clock. The timing repairs after the tree and in
global route ran before it and were not affected. A post global route hook
(flow/prolux_decoder/post_grt.tcl) now reads the constraints again, so the
final SDC carries the real waveform. The sign-off timing of the logic_flow
bench reads the committed constraint.sdc itself, never the flow's copy.

1.49 Reset port left out of check_setup
---------------------------------------

The first sign-off timing session of the routed decoder printed "There is 1
input port missing set_input_delay" for rst_n (openroad on the routed layout
at the slow corner). The reset was bounded by set_max_delay alone, which
OpenSTA times without an input delay but still reports as unconstrained. The
port now has a zero input delay against rx_clk. It changes no slack, because
the max delay replaces the clock relation, and the bench fails on any line
that check_setup prints.

1.50 Known strobes reported unknown by Icarus
---------------------------------------------

The first run of the logic testbench (Icarus 13, decoder RTL, with a simple
behavioural stand-in for the receiver model) failed 142 checks for an
unknown decoder strobe, while all four strobes printed as 0. Icarus 13
returns 1 from ``$isunknown`` of a concatenation even when every bit is
known (a concatenation of four zero bits gave 1, a declared vector of the
same bits gave 0). The testbench now gathers the strobes in a vector before
it tests them.

1.51 Reset test clocked at time zero
------------------------------------

The first reset test found only 8 of the 12 decoder outputs unknown before
reset (reset testbench on the RTL in Icarus). The testbench set rx_clk to 0
in an initial block, which is a falling edge from x at time zero, so the
decoder was clocked once and its four strobes cleared before any reset. A
strobe missing from the reset branch would then have passed. rx_clk and
rst_n now take declaration values, which raise no event, and the test fails
when no output is unknown before reset. The RTL and the kit-cell netlist
now start with all 12 outputs unknown.

1.52 Stage 2 of the model as a fast linear stage
------------------------------------------------

The first model took stage 2 as a first-order stage of gain A2 whose output
slewed no faster than its steepest slopes in the frame run (5.2 V/us falling
and 8.3 V/us rising). Run on the light of the frame deck at tt with the
pedestal, it put the received rising edges 17 to 82 ns early and the widths
up to 87 ns off (the model's equations in Python against the waveforms of
that deck, TIA, stage 2 and delay line extracted). On the transistors, the
delay from a light edge to s2_out reaching the limiter threshold was 33 ns
after zeros and 111 ns after ones. The first limiter stage rests in its
linear range, its output (l1) lowest after a run of ones, and while l1
swings its Miller capacitance stalls s2_out near the threshold. The delay
from the light edge to the rx_pulse edge was linear in stage 2's level just
before the edge (4 ns residual for rising and 7 ns for falling edges), which
is a slew limit at an effective rate well below the steepest slope. The
model's slew rates are now fitted to the pulse edges of a calibration
pattern (1.2 V/us falling and 3.0 V/us rising on that run), and the same
comparison gave widths within 11 ns.

1.53 Limiter threshold read during its own kick
-----------------------------------------------

The first sweep of the limiter input read stage 2 at the instants where
rx_pulse flipped. The limiter's switching kicks stage 2 back at that moment
(a few mV at s2_in and about 20 mV at s2_out at tt), and the slicing offset came
out at 2.3 mV against 7.3 mV from the dark bench (payload_model at tt,
extracted). Stage 2 is now read 0.3 us before each flip, and the threshold is
s2_out less the break source, so that the residual wander of stage 2 after
the pattern drops out.

1.54 Sweep that never flipped back at ff_hot
--------------------------------------------

The first sweep returned the limiter input only to stage 2's own level. At
ff_hot, where the offset is smallest, rx_pulse rose on the way down and
stayed high on the way back, because the kick of entry 1.49 gives the loop
some hysteresis and stage 2 was still settling. payload_model stopped there
("the slicing sweep did not switch rx_pulse both ways"). The sweep now ends
0.05 V above stage 2's level.

1.55 Settling pulses in the slew fit
------------------------------------

With five idle pulses before the pattern and the fit from the fourth pulse,
the rising edges at ff_hot fitted with 30.7 ns rms (payload_model at ff_hot,
extracted). The fourth pulse rose 401 ns after its light edge, against
270 ns for the later pulses after ones, because the front end was still
settling 13 us after the supply ramp. At every corner the pulses rose within
a few ns of their steady timing only from the fifth or sixth. The run
now sends eight idle pulses and fits from the seventh, and the rise fit at
ff_hot is 2.5 ns rms.

1.56 Trim lines over the antenna limit
--------------------------------------

Magic's antenna check on the drawn delay line found met3 ratios of 1516 on
trim0 and 761 on trim1 against the kit's limit of 400. Each trim line ran as
met3 across the whole capacitor array to its pin and reached nothing but the
gates of its switches. Every trim line now stops at its last switch and
carries a sky130_fd_pr__diode_pw2nd_05v5 of 0.6 um square beside its pin, in
the schematic and the layout alike. ``make antenna`` runs the same check on
the three drawn blocks and found 0 violations after the change (the TIA and
stage 2 had none before it).

1.57 Shield capacitance moved the trim code
-------------------------------------------

With met5 over the delay line, the extracted timing nodes gained enough
capacitance to the sheet that the trim search at tt chose code 3 (1037.8 ns)
instead of code 4 (1038.3 ns). Both runs were ``make frame`` at tt on the
extracted blocks, with 0 bit errors. The trim absorbs the shift at tt, but
it moves the code toward code 0, where the corners with high passives already
sit at codes 1 and 2. Only tt was run.

1.58 Photocurrent on unshielded junctions
-----------------------------------------

Without met5, light reaches every junction of the core at the photodiode's
own density. To size that effect, the sampling bench was run at tt, with
0.9 uA peak and a 2 uA pedestal, on the extracted TIA, stage 2 and delay
line, with a current copied from the photodiode's current and scaled by
junction area over the photodiode's 2510 um2 (0.36 nA per um2 at the peak
and 0.8 nA per um2 at the pedestal). The current was placed on the largest
junction of each timing node (d1 to d4, 0.12 um2 each), of s2_in (0.58 um2)
and of vbnd, the delay reference's slow node (0.58 um2), once drawn out of
each node as an n+ junction and once driven into it as a p+ junction,
beside a run without the currents.

The figures of those runs are listed below.

=================  ==========  =============  ============  ===============
Run                t_d (ns)    widest 0 (ns)  narrowest 1   margin (ns)
                                              (ns)
=================  ==========  =============  ============  ===============
no current         1042.8      566.6          1425.5        382.7
out of each node   1043.5      563.1          1423.7        380.3
into each node     1042.2      569.9          1427.1        385.0
=================  ==========  =============  ============  ===============

The margin moves by about 2.4 ns of 383 ns, so these nodes would move
little without the shield at this light. Note that only the largest junction
of each node was lit, and that the bench's slicing sweep runs at DC without
light and so does not see the currents. The injected deck is not kept in
the project.

1.59 Latch capacitors kept for the CPU budget
---------------------------------------------

The twelve 34 fF latch capacitors of entry 1.17 were removed from the
flip-flops of the delay line, in the schematic and the layout, and the charge
tolerance was set in the configuration's spice options instead. The latch
nodes then carry 6 to 15 fF of extracted wiring each. One ``make frame`` run
at tt on the extracted blocks was timed with ``/usr/bin/time -v`` in each
case, and every run decoded the frame with 0 bit errors.

The CPU times are listed below.

===============================  ===============  ==========
Latch nodes                      CPU time (s)     Trim code
===============================  ===============  ==========
34 fF MIM units, default chgtol  195.5            3
no MIM, chgtol 1e-16             341.5            3
no MIM, chgtol 1e-15             238.7            3
===============================  ===============  ==========

Neither tolerance holds the frame run at 3 CPU minutes, so the capacitors
stay. Note that the run with the capacitors itself took 3.3 CPU minutes on
this machine, against about 140 s in the datasheet's last whole run, while
the same run on the layout before the met5 shield took 188.9 s. No corner
other than tt was run without the capacitors.

1.60 Trim codes after the shield
--------------------------------

Before the met5 shield, the trim search took code 7 at ff_hot, the last code
of the range. With the shield on the extracted delay line, the trim search
takes code 1 at ss_cold, code 3 at tt and code 6 at ff_hot, so the
three sign-off corners keep a code to spare at each end with the present
step, and the step was left as it is. The figures of those runs are listed
below (``signoff sim`` of the drawn delay line's configuration, one corner a
run, no mismatch).

=================  ======  ==========  ============  =============
Corner             Code    t_d at      Code step     Delay line
                           code (ns)   (ns)          margin (ns)
=================  ======  ==========  ============  =============
ss_cold            1       1043.6      about 117     383.4
tt                 3       1037.8      about 90      not run
ff_hot             6       1013.2      about 66      334.8
ss_passive_low     7       1003.7      about 64      393.6
ff_passive_high    0       998.9       about 123     339.7
=================  ======  ==========  ============  =============

The tt row comes from the trim search of the ``make frame`` run with the
latch capacitors in place. The two crossings of entry 1.40 still take the
end codes. For them to keep a code to spare, the step would have to be
about 1.7 times coarser (an estimate from the spread of these runs). The
present array of equal 34 fF units cannot give that without removing most
of the base capacitance and rescaling the reference resistors, and that
redesign was not made or simulated.

1.61 Bias start-up from the supply's slope alone
------------------------------------------------

The first start-up of prolux_bias was a kick node charged by the supply's
slope through a 50 fF MIM and cleared by a copy of the core current. It
started the core from a fast ramp only. On the bias_supply deck (receiver in
the dark, bias from its schematic, TIA, stage 2 and delay line extracted),
that circuit settled 21.8 us (tt), 32.1 us (ss_cold) and 15.2 us (ff_hot)
after a brown-out to 0.7 V for 50 us, and at ff_hot the core never started
on a 10 ms ramp.

The core now has a static start path. A half-unit copy of I_1, mirrored one
to two, sources I_1 into a sense node against four NMOS units on vbn
degenerated by three times the core resistor, and an inverter on that node
drives the pull on vbp. The sink wins while the core current is low, so the
pull stays on until the core nears half its current. The inverter and the
pull draw no current once the sense node is high, and the sense branches
draw the added current of the second table below. In weak inversion the
sink's limit is I_1 R = n U_T ln(4) / 3 against the running
I_1 R = n U_T ln(8) / 2, and both go as 1 / R. The sense string must
therefore be switched with the core resistor whenever that resistor is
switched. A second sense holds vbpd down
through two core NMOS units while vsw of the delay reference stays near
ground, which is the reference's state with every branch off.

The release point was read from a DC sweep of vbn with the core loop open
(plain ngspice on the bias schematic), as the current of one core NMOS unit
on vbn with its drain at the supply where the start node falls through
VDD/2, against the same unit's current at the operating point of the closed
core. The table below gives it at each corner.

========  ==============  ================  ==========
Corner    Running (nA)    Release (nA)      Fraction
========  ==============  ================  ==========
tt        109.0           53.4              0.49
ss_cold   86.9            43.6              0.50
ff_hot    134.5           64.2              0.48
========  ==============  ================  ==========

The settling times below come from ``signoff sim`` of bias_startup and
bias_supply on the same netlists. They are counted from the end of each
supply event, except on the ramps from zero, which bias_startup counts from
time zero. The supply that rests at 1.0 V for 50 us and then rises in 1 us
has no row, and it was run on an uncommitted copy of the configuration with
that case added. The added current is the supply current 50 to 60 us after
a 10 us ramp, less that of the kick circuit on the same bench.

========  ============  ===========  ========  ===========  ============
Corner    Ramp 1 us,    Brown-out    10 ms     Rest at      Added
          10 us (us)    (us)         ramp      1.0 V (us)   current (nA)
                                     (us)
========  ============  ===========  ========  ===========  ============
tt        7.5, 13.2     6.3          0         5.6          165
ss_cold   7.3, 15.0     6.7          0         6.0          131
ff_hot    5.9, 12.1     5.2          0         1.1          235
========  ============  ===========  ========  ===========  ============

Wherever the kick circuit settled too, the core and line currents at the end
of the run match its own within 0.01 %, so the start path is off once the
core runs. On the 10 ms ramp the core follows the supply and is inside 5 %
when the ramp ends, which the bench resolves to its 1 us step.

At tt the power bench gives 12.732 uW of active power, 1.676 uW of it in
the bias, whose supply meter reads 0.931 uA against 0.767 uA in the
receiver run of the same bench with the kick circuit. The delay_line bench at tt still chooses code 4
and gives t_d = 1039.4 ns (``signoff sim`` of power and delay_line, same
netlists).

1.62 Trapezoidal error in the line probes
-----------------------------------------

With the static start path, bias_startup at tt on the 1 us ramp reported the
NMOS line probe at 523.1 nA after 60 us against 481.9 nA on the 10 us ramp,
and a settling time of 60 us (trapezoidal integration, same netlists as
entry 1.61). Under Gear integration both ramps end at 481.9 nA and settle
in 7.5 and 13.2 us, so the difference is the integrator's slowly decaying
error and not the circuit. bias_startup and bias_supply now set
``method=gear``.

1.63 Slicing offset from local mirrors
--------------------------------------

The offset generator of entry 1.30 copied vbpd and vbp as gate voltages, so
the diodes of its two main copies sat in prolux_delay and prolux_bias, and
its units were drawn side by side with no dummies. Each block now sends one
unit current on a pin of its own. prolux_delayref sends I_p on offset_line
through four line units (two in series, twice), and prolux_bias sends one
core unit on offset_core through four vbp units in the same arrangement.
Stage 2 takes each into a diode of its own. I_p / 4 is drawn from s2_in by a
four-unit NMOS mirror, the core current is turned around 1:1 by a second
NMOS mirror into a PMOS mirror that returns I_c / 2, and a trim of three long
NMOS units on the local core diode draws I_c / 20. Each of the three mirrors
is one row of identical w=2 l=8 units, diode and output units interleaved,
with a dummy at each end.

The target was 1.0 mV of offset above six noise estimates at every corner
and at the mean less three sigma of 30 mismatch samples at tt. Four versions
were run, each with ``signoff sim signoff/prolux.toml dark --schematic`` (30
samples at tt, nominal runs at the outer corners). The results are given in
the table below.

=====  ====================================  ============  ===========  =============
Run    Generator                             tt offset     tt sigma     dark_offset
                                             (mV)          (mV)         (mV)
=====  ====================================  ============  ===========  =============
1      one line unit sent, core copy from    8.20          2.70         -1.15
       vbn (four units), no trim
2      four units sent from each block,      5.21          2.18         -3.06
       core copy from vbp, no trim
3      as 2, trim I_c / 24                   7.50          2.06         -0.12
4      as 2, trim I_c / 20                   8.08          2.05         0.49
=====  ====================================  ============  ===========  =============

Run 2 put ff_hot at -0.23 mV, where rx_pulse rose in the dark, because the
core unit sent from vbp carries 105 nA at tt, against 100 nA in the core's
own unit and 99.8 nA sent from vbn in run 1. The trim restores the
difference. On the schematic, run 4 gives 10.79 mV at ss_cold and 4.21 mV at
ff_hot, with margins of 9.87 mV and 2.22 mV above six noise estimates. With
stage 2 and the delay line extracted (``signoff sim signoff/prolux.toml
dark``, nominal) the margins are 9.99 mV at ss_cold, 6.86 mV at tt and
2.25 mV at ff_hot, so dark_offset_corners now asks for 1.0 mV. On the
schematic, dark_offset gave 0.49 mV at the mean less three sigma, against
0.014 mV for the generator of entry 1.43. The whole sign-off run, with stage
2 and the delay line extracted, gives 1.99 mV (``.ci/run``, prolux), so
dark_offset asks for 1.0 mV too. The difference between the schematic and
the extracted figure was not traced.

A probe deck outside CI (30 samples at tt, schematic, not committed) read
the current of the reference's own diode and of the core's own unit beside
the sent copies. I_p itself spreads by 7.1 nA (2.9 %) and the sent core unit
by 4.6 nA (4.4 %), so at weights of 1/4 and 1/2 the two sources alone give a
sigma of about 2.7 nA at 0.55 mV per nA, about 1.5 mV. The sent copies add
4.4 nA on the line side, the local mirrors 1.3 nA, and the trip point of
stage 2 against the limiter 0.56 mV.

The band at tt was measured again on run 4 (``make offset-band CORNER=tt``,
schematic). The widest zero reaches 0.60 us at about 2.97 mV, and the
narrowest one is still 1.400 us at 10.27 mV, the last point of the sweep, so
the band is about 2.97 to 10.3 mV, wider than entry 1.30 gave. The 8.08 mV
of run 4 gives widths of about 0.550 us and 1.416 us, and the sampling bench
at tt (extracted) gives a widest zero of 559.1 ns and a narrowest one of
1408.7 ns. At ff_hot the band is -2.09 to 4.89 mV (the same sweep from
-12 nA in 3 nA steps), which holds run 4's 4.21 mV. A larger trim (I_c / 16)
would lift the mean less three sigma to about 1.2 mV at tt, but it lifts
ff_hot by about 1.1 mV, past that upper edge, so the two main weights would
have to move with it. The band at ss_cold was not measured again. Beyond
that, a larger margin needs a smaller spread of I_p and
of the core current themselves, that is larger devices in the replica, its
followers and the core, outside stage 2.

1.64 Decoder replay with no decoder
-----------------------------------

ngspice lowercases the .model line, so a decoder image named by an absolute
path that held capitals was not found. d_cosim only warned of mismatched
output counts, the decoder's outputs stayed 0, and the frame bench judged
rx_clk and rx_data alone and passed. The image is now named relative to the
run folder and must be lowercase, the decoder drives a constant-high bit
(d_alive), and a replay that warns, or whose bit stays low, fails. With the
image missing, ngspice 45 does not exit but hangs in the transient, so the
replay deck refuses a missing image before ngspice starts.

1.65 Power bench's logic deck at a loose tolerance
--------------------------------------------------

To bring the power bench under a third of its time-out, the gate-level
decoder deck was run at reltol 1e-3. It ran in 133 CPU seconds against 199 s
at 1e-4 (1 us print step, logic deck alone at tt), but the decoder raised
frame_start, then code_error, and strobed no byte, so the bench stopped with
"gate-level decoder gave 1 starts and bytes []". The reading of 0.330 uW at
1e-3 from an earlier try was of that broken run. The logic deck keeps the
project's reltol of 1e-4 and takes its speed from the replay of recorded
edges, a 1 us print step, device bypass (159 against 199 CPU seconds, 0.2811
against 0.2812 uW) and a start one idle symbol ahead of the window. Gear
integration took 315 s. On the late-start deck, run side by side on a loaded
machine, a trtol of 20 and an abstol of 0.1 nA together took 152 against
231 CPU seconds and read the logic at 0.320 against 0.313 uW, with the same
bytes decoded. The receiver deck at reltol 1e-3 lost a clock edge and
decoded no frame, so it keeps 1e-4.

1.66 Window averages on a ringing supply current
------------------------------------------------

With the logic deck started one idle symbol ahead of the frame, the
decoder's power over the same window read 0.309 uW against 0.257 uW for a
deck started at time zero (power bench at tt, same receiver record). Under
the trapezoidal rule the logic supply's current alternates by about 37 uA
from point to point about its mean, and the window average interpolated
the current itself at each end, inside steps of up to 1 us, which added up
to half a step of that swing. Averages over 10 us windows swung between
-2.3 and +2.3 uW. The average is now the integral between the record's own
points, interpolated at the ends, and both decks read 0.312 to 0.313 uW
over the frame.

1.67 Slicing sweep with three crossings at 0.45 uA
--------------------------------------------------

In the width curves on the present circuit (``make curves``, run
build/signoff/curves_widths), the sampling bench stopped at ss_cold and
0.45 uA with "rx_pulse crosses 3 times in the slicing sweep". rx_pulse rose
at 115 mV of the break source, as at 0.9 uA, then fell at 157 mV and rose
again at 159 mV. The circuit of the DC sweep does not depend on the light
level, so the extra pair is probably a second DC solution that ngspice's
continuation found, well above the slicing point. The bench keeps refusing any sweep that does not cross exactly once.
The cause was not traced further, and figure 1 of the datasheet was not
redrawn from this run.

1.68 CPU budgets of the frame and power benches
-----------------------------------------------

In the whole ``.ci/run`` on 0fda7a6 (26 min 58 s, 6.7 cores busy on
average) the power bench took 331 s and each frame run 198 to 229 s of wall
time, each a single-threaded chain, against 300 s and 180 s. A second run on
bad1d0d (23 min 19 s) gave 314 s and 161 to 194 s, and a third on 6f02d6a
(22 min 12 s) 326 s and 142 to 157 s. On its own
the power bench went from 504 to 374 CPU seconds at tt with device bypass
in both decks, the late start of the logic deck and the logic tolerances of
entry 1.65 (``signoff sim ... power --corner tt``, machine loaded by other
runs). A frame run at tt took 195.5 s with the latch capacitors in place
(entry 1.59) and about 175 s with bypass. Most of the rest is the receiver
deck itself (135 to 185 s for 207 us at a 20 ns step limit) and the trim
search (15 to 25 s, eight runs of the delay line). The receiver deck at
reltol 1e-3 lost a clock edge, so its tolerance stays. The trim search could
find its code in three or four runs by bisection; that was not built.

1.69 Trim search and logic replay CPU
-------------------------------------

The trim search ran eight transients of 15 us, each starting the supply
and the bias again. It now runs one transient of 52 us: the bias settles
once, the line is launched once for each code at 5 us spacing, and the
trim lines step to the next code halfway between launches, with the line
at rest. On the recorded headers of the whole run on 6f02d6a the delays of
all eight codes moved by 1.4 ns or less at tt, ss_cold and ff_hot, the same
codes were chosen, and the search took about 10 s against 19 s.

The logic deck of the power bench took 135 CPU seconds at a truncation
error factor (trtol) of 20, out of about 320 s for the bench (its trim
search, receiver deck and logic deck run alone at tt). At 40 it took
115 s, decoded the same bytes and read the logic at 0.327 uW against
0.320 uW. At 100 it took 91 s, but the kit cells' flip-flops lost their
state and the decoder raised code_error after the J K, and with reltol
1e-3 and a charge tolerance of 1e-16 it also strobed no byte. Gear
integration at reltol 1e-4 took 188 s. The bench keeps 40. The receiver
deck at trtol 20 took 121 against 164 s, but its sampling flip-flop then
recorded wrong data, and a maximum step of 50 or 100 ns instead of 20 ns
saved nothing, because the step is set by the truncation error, so the
receiver deck is unchanged. With both changes the power bench took
240 CPU seconds at tt (``signoff sim signoff/prolux.toml power --corner
tt``, user and system time of the whole chain) and the three frame runs at
tt took 432 s together, 144 s a run. The frame runs at ss_cold and ff_hot,
measured the same way beside other runs, took 387 and
375 CPU seconds for three runs each, 123 to 135 s of wall time a run.

1.70 Slicing offset at fast transistors and -40 C
-------------------------------------------------

With fast transistors and low passives at -40 C, a crossing that the
sign-off corners and the crossings of entries 1.40 and 1.45 never ran, the
frame at 0.9 uA with no pedestal gave 32 bit errors and no decoded byte at
1.62 and at 1.98 V, and the sampling margin at 1.62 V was -294.1 ns
(``signoff sim signoff/prolux.toml frame sampling --samples 0 --corner
ff_hot --at temp=-40 --at vdd=1.62,1.98``, extracted core), where the
narrowest received one was 0.68 us wide. The rows frame_fast_cold and
sampling_fast_cold were added first and missed on that circuit.

The cause was the offset generator of entry 1.63, I_p / 4 less I_c / 2 plus
I_c / 20. Its weights were fitted at tt, ss_cold and ff_hot only, where
process and temperature move together. I_p = V_sw / R falls with temperature
and the core current rises, so their difference is a steep function of
temperature alone. The dark bench at the eighteen crossings of the three
processes with -40, 27 and 85 C and 1.62 and 1.98 V (``signoff sim ... dark
--samples 0``, extracted) gave 27 to 33 nA of offset current at -40 C and
-5.0 to 1.5 nA at 85 C, whatever the process. The sampling bench read stage
2's output 115 to 125 mV above the limiter threshold at -40 C and -3 to 23
mV at 85 C. Fast transistors at -40 C meet the largest offset with the
smallest stage 2 gain (5.6 against 7.8 at tt), so the slicing level sat near
60 % of the pulse there. At 85 C the offset was too small instead. The dark
margin above six noise estimates was -1.58 mV at ss and 85 C, 1.98 V, and
-1.49 and -1.19 mV at tt and 85 C, so rx_pulse could rise in the dark at
those crossings.

The offset band was swept at the twelve crossings of the three processes
with -40 and 85 C and both supply limits (``make offset-band`` with the
crossing's temperature and supply added, schematic). At most crossings the
received widths move by 3 to 8 ns for each nA of offset current. At -40 C
the widths are centred on t_d at 14 to 22 nA, while at 85 C and 1.98 V every
nA shortens the ones, by 35 to 56 ns a nA above 12 nA with fast transistors.
A current that neither changes sign nor grows several-fold with temperature,
and falls a little towards 85 C, therefore holds every crossing. I_off is
now I_p / 32, drawn by one mirror of eight diode units and four output units
in series, interleaved in one row between dummies. It falls by 15 to 23 %
from -40 to 85 C, and I_off R2 keeps a fixed share of V_sw because R2 and R
are both res_high_po. The core unit sent to stage 2, its turnaround mirror,
the PMOS return mirror and the trim units are gone, and stage 2 was redrawn
(DRC and LVS clean, antenna check 0).

On the extracted core, the offset current is 7.3 to 10.2 nA at the eighteen
crossings, stage 2's output rests 41.6 to 68.9 mV above the limiter
threshold, and the dark margin above six noise estimates is 2.89 to 11.08 mV
(dark bench, as above). The sampling margins at the twelve crossings of the
three processes with -40 and 85 C and both supply limits are given in the
table below (sampling bench, extracted, trim code of the process at 27 C and
1.8 V).

==========  ==================  ==================  ==================  ==================
Process     -40 C, 1.62 V (ns)  -40 C, 1.98 V (ns)  85 C, 1.62 V (ns)   85 C, 1.98 V (ns)
==========  ==================  ==================  ==================  ==================
ss          372.8 (428.6)       415.6 (387.5)       320.0 (343.6)       242.9 (280.3)
tt          374.3 (342.6)       404.0 (311.0)       325.6 (363.8)       259.3 (332.0)
ff          369.2 (-294.1)      416.5 (none)        373.5 (417.0)       258.1 (330.7)
==========  ==================  ==================  ==================  ==================

The figures in parentheses are those of the old generator. Its run at ff,
-40 C and 1.98 V gave no figure (entry 1.71). Over 2 uA of pedestal, ff at
-40 C gives 373.9 and 419.6 ns, and the frame decodes with 0 bit errors at
both supplies with and without the pedestal. The hot crossings at 1.98 V
lose 37 to 73 ns against the old generator, which drew -5.0 to -2.8 nA
there.

The stretch row at 0.45 uA, met at every corner with the old generator, is
missed at ff_hot with the new one (50 bit errors, no byte decoded, whole run
on fc26695), and still met at tt and ss_cold. At ff_hot the limiter's
threshold lies 7.27 mV below stage 2's trip point with no offset current
(dark bench, extracted), and at 0.45 uA the narrowest one stays above t_d
only up to about 8 mV in all: 1.313 us at 6.1 mV, 1.212 us at 8.1 mV and
0.782 us at 10.1 mV (``make offset-band CORNER=ff_hot`` at 0.45 uA,
schematic). The old generator drew -5.0 nA there, for 3.95 mV in all, and a
15-sample mismatch run of the old circuit at ff_hot, not repeated for these
notes, had two samples resting with rx_pulse high in the dark. The same run
on the new circuit keeps rx_pulse at 0.20 mV or less in every sample, with
9.04 mV or more above six noise estimates (``signoff sim signoff/prolux.toml
dark --corner ff_hot --samples 15``, extracted). I_p / 32 adds about 5.3 mV.
Holding that row needs no more than about 1 nA at ff_hot, while dark_offset
needs about 6 nA or more at tt, whose mismatch sigma is near 0.9 mV. A share
of I_p changes by a factor of only 0.89 from tt to ff_hot, and a signed sum
of I_p and the core current cannot tell ff_hot from tt or ss at 85 C (I_p
over the core current is 1.64, 1.69 and 1.73 there at 1.98 V), so it would
bring back the dark margins near zero at 85 C. A current that tracks the
limiter's own threshold offset, or a limiter whose later stages trip at
stage 2's point, would be needed, and neither was built.

Two recorded figures moved with the offset as well. In ``make ambient`` (run
build/signoff/ambient), a 2 uA rise over 20 us in the middle of the frame
now costs the frame at tt (11 bit errors) and ss_cold (13), where the old
generator, which drew about 12 and 24 nA there against 8.5 nA now, held it,
and no longer at ff_hot. In a 15-sample mismatch run of the dark bench at
ss_cold (``signoff sim signoff/prolux.toml dark --corner ss_cold --samples
15``, extracted), every sample rests with rx_pulse low, but the least offset
is only 0.66 mV above six noise estimates and the mean less three sigma is
0.05 mV. The limiter's threshold there spreads with a sigma of about 0.8 mV
against 3.8 mV of offset from the current, and no row binds mismatch at
ss_cold.

1.71 Slicing sweep of the sampling bench in its own deck
--------------------------------------------------------

The sampling bench swept its break source between stage 2 and the limiter
after the transient, in the same deck. With fast transistors at -40 C and
1.98 V, rx_pulse crossed five to seven times in that sweep, with either
generator, and the bench gave no figure. At those points the operating point
had failed, ngspice fell back to a transient operating point, and the
solution it took had stage 2's input near 0.47 V and its output at the rail.
The sweep now runs in a deck of its own, in the dark at the final supply,
with the delay line's input tied low so that its flip-flops keep one state,
and the bench refuses a sweep whose log shows such a fallback. At that
crossing it then crossed once, at 59 mV. At ff, -40 C and 1.62 V the sweep
took 107 s of wall time, against 119 s for the same deck with the line's
input free, run side by side, and both crossed at 48 mV. The transient runs
on the top level without the break source. With the sweep in its own deck,
the width curves of ``make curves`` (run build/signoff/curves_widths) ran
through every point, ss_cold at 0.45 uA included (entry 1.67), and figure 1
of the datasheet was redrawn from them.
