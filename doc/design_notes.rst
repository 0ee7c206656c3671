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
