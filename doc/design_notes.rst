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
