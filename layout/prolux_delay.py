# =============================================================================
# prolux_delay.py: layout of the launched delay line
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from types import SimpleNamespace  # noqa: E402

from sky130 import (Drawing, antenna_diode, box, light_shield, mim, mosfet, pin,  # noqa: E402
                    poly_contact, single, tap, turned, via, via1, vertical, horizontal)

# ---- Floorplan -----------------------------------------------------------------

PITCH     = 7.0      # stage slice and timing MIM column
ORIGIN    = 4.0      # slice 0, which carries the launch inverter
VSS_SPINE = (1.0, 2.0)
VDD_SPINE = (2.6, 3.6)
RIGHT     = 112.5
UNIT_STEP = 3.5      # offset source units right of the reference
OFFSET_Y  = 2.8
BOTTOM    = -45.2
TOP       = 33.9

# Stage slices, y = 0 at the bottom of the switching PMOS
VDD_RAIL   = (12.8, 13.4)
SOURCE_TOP = 12.26    # top of the vbpd unit's diff
VBPD_Y     = 8.0
HEAD_Y     = -0.45    # input gate contacts
HOP        = (-0.61, -0.29)
DRAIN_Y    = 1.0
NMOS_TOP   = -0.9
SINK_TOP   = -3.7     # top of the vbnd unit's diff
VBND_Y     = -12.0
MID_RAIL   = (-21.6, -21.0)

# Timing MIM array
CAP_BOTTOM = 14.0
CAP_PITCH  = 5.6
CAP_SIZE   = 4.0
TRIM_BUS   = {"trim0": 1.2, "trim1": 1.8, "trim2": 2.4}
TRIM_Y     = {"trim0": 30.8, "trim1": 31.65, "trim2": 32.5}
TOP_RAIL   = (33.1, 33.7)

# Antenna diodes of the trim lines, left of the MIM array
TRIM_DIODE_X = {"trim0": 5.5, "trim1": 7.0, "trim2": 8.5}
TRIM_DIODE_Y = 27.5

# Light shield ties, met4 pads on the vss spine
SHIELD_TIE = 1.6

# Flip-flop band
BAND_N_BOTTOM = -23.14
TRACK_TOP     = -24.0
TRACK_PITCH   = 0.5
SITE          = 1.4
LATCH_CAP_Y   = -43.5
LATCH_PITCH   = 7.6
LATCH_LEFT    = 6.5
BOTTOM_STRAP  = (-45.0, -44.4)

# Bottom plates of the timing units, row 0 nearest the stages. Every unit's
# top plate is its stage's output. The odd slices are the timing stages.
UNITS = {
    1: ["vss", "t1b0", "t1b2"],
    3: ["vss", "t2b1", "t2b2"],
    5: ["vss", "t3b1", "t3b2"],
    7: ["vss", "vss", "t4b2"],
}

# Trim switch of each switched bottom plate: gate and the row it sits under
SWITCHES = {
    1: {"t1b0": ("trim0", 1), "t1b2": ("trim2", 2)},
    3: {"t2b1": ("trim1", 1), "t2b2": ("trim2", 2)},
    5: {"t3b1": ("trim1", 1), "t3b2": ("trim2", 2)},
    7: {"t4b2": ("trim2", 2)},
}

# Switching pair width: narrow in the timing stages, as drawn in the schematic
TIMING_SWITCH = 0.42
SENSE_SWITCH  = 2.0

# Flip-flop devices in placing order: name, kind, w, drain, gate, source
FLIPFLOPS = [
    ("mlcp1", "p", 0.84, "lcn",    "rx_pulse", "vdd"),
    ("mlcn1", "n", 0.42, "lcn",    "rx_pulse", "vss"),
    ("mlcp2", "p", 0.84, "lcp",    "lcn",      "vdd"),
    ("mlcn2", "n", 0.42, "lcp",    "lcn",      "vss"),
    ("mltn1", "n", 0.42, "lm1",    "lcn",      "vdd"),
    ("mltp1", "p", 0.42, "lm1",    "lcp",      "vdd"),
    ("mlmp1", "p", 0.84, "lm2",    "lm1",      "vdd"),
    ("mlmp2", "p", 0.84, "lm2",    "clkn",     "vdd"),
    ("mlmn1", "n", 0.84, "lm2",    "lm1",      "lmx"),
    ("mlmn2", "n", 0.84, "lmx",    "clkn",     "vss"),
    ("mlmp3", "p", 0.84, "lm3",    "lm2",      "vdd"),
    ("mlmn3", "n", 0.42, "lm3",    "lm2",      "vss"),
    ("mltn2", "n", 0.42, "lm1",    "lcp",      "lm3"),
    ("mltp2", "p", 0.42, "lm1",    "lcn",      "lm3"),
    ("mltn3", "n", 0.42, "ls1",    "lcp",      "lm2"),
    ("mltp3", "p", 0.42, "ls1",    "lcn",      "lm2"),
    ("mlsp1", "p", 0.84, "launch", "ls1",      "vdd"),
    ("mlsn1", "n", 0.42, "launch", "ls1",      "vss"),
    ("mlsp2", "p", 0.84, "ls3",    "launch",   "vdd"),
    ("mlsp3", "p", 0.84, "ls3",    "clkn",     "vdd"),
    ("mlsn2", "n", 0.84, "ls3",    "launch",   "lsx"),
    ("mlsn3", "n", 0.84, "lsx",    "clkn",     "vss"),
    ("mltn4", "n", 0.42, "ls1",    "lcn",      "ls3"),
    ("mltp4", "p", 0.42, "ls1",    "lcp",      "ls3"),
    ("mkp1",  "p", 0.84, "ck",     "clkn",     "vdd"),
    ("mkn1",  "n", 0.42, "ck",     "clkn",     "vss"),
    ("mkp2",  "p", 0.84, "ckb",    "ck",       "vdd"),
    ("mkn2",  "n", 0.42, "ckb",    "ck",       "vss"),
    ("mtn1",  "n", 0.42, "m1",     "ckb",      "rx_pulse"),
    ("mtp1",  "p", 0.42, "m1",     "ck",       "rx_pulse"),
    ("mmp1",  "p", 0.84, "m2",     "m1",       "vdd"),
    ("mmn1",  "n", 0.42, "m2",     "m1",       "vss"),
    ("mmp2",  "p", 0.84, "m3",     "m2",       "vdd"),
    ("mmn2",  "n", 0.42, "m3",     "m2",       "vss"),
    ("mtn2",  "n", 0.42, "m1",     "ck",       "m3"),
    ("mtp2",  "p", 0.42, "m1",     "ckb",      "m3"),
    ("mtn3",  "n", 0.42, "s1",     "ck",       "m2"),
    ("mtp3",  "p", 0.42, "s1",     "ckb",      "m2"),
    ("msp1",  "p", 0.84, "s2",     "s1",       "vdd"),
    ("msn1",  "n", 0.42, "s2",     "s1",       "vss"),
    ("msp2",  "p", 0.84, "s3",     "s2",       "vdd"),
    ("msn2",  "n", 0.42, "s3",     "s2",       "vss"),
    ("mtn4",  "n", 0.42, "s1",     "ckb",      "s3"),
    ("mtp4",  "p", 0.42, "s1",     "ck",       "s3"),
    ("mqp",   "p", 0.84, "rx_data", "s1",      "vdd"),
    ("mqn",   "n", 0.42, "rx_data", "s1",      "vss"),
]

LATCH_NODES = ["lm1", "lm2", "lm3", "ls1", "launch", "ls3", "m1", "m2", "m3", "s1", "s2", "s3"]


def slice_x(stage):
    return ORIGIN + PITCH * stage


# =============================================================================
# Wiring helpers
# =============================================================================

def spine_tap(drawing, spine, y1, y2):
    """Stack from a met1 rail up to a met4 supply spine."""
    via(drawing, box(spine[0], y1, spine[1], y2), "met1", "met4")


# =============================================================================
# Delay stages
# =============================================================================

def unit(drawing, x, on_rail=True):
    """A vbpd unit as drawn in the line, source on the rail and gate on vbpd."""
    device = turned(drawing, lambda d: mosfet(d, "pfet_01v8_lvt", 2, 8, 1, 0, 0), 270, x + 0.545, SOURCE_TOP)
    if on_rail:
        drawing.rect("met1", box(device.source.left, device.source.top - 0.1, device.source.right, VDD_RAIL[0] + 0.3))
    gate_x = device.gate.center().x
    via(drawing, box(gate_x - 0.2, VBPD_Y - 0.2, gate_x + 0.2, VBPD_Y + 0.2), "met1", "met3")
    return device


def sink(drawing, x):
    """A vbnd unit as drawn in the line, source on the rail, gate on vbnd, tied beside."""
    device = turned(drawing, lambda d: mosfet(d, "nfet_01v8", 1, 16, 1, 0, 0), 90, x + 3.65, SINK_TOP - 16.58)
    drawing.rect("met1", box(device.source.left, MID_RAIL[0] + 0.3, device.source.right, device.source.bottom + 0.1))
    gate_x = device.gate.center().x
    via(drawing, box(gate_x - 0.2, VBND_Y - 0.2, gate_x + 0.2, VBND_Y + 0.2), "met1", "met3")
    tie = tap(drawing, "ptap", box(x + 4.4, -2.9, x + 4.9, -1.4))
    drawing.rect("met1", box(device.source.left, device.source.top - 0.1, tie.right, tie.bottom + 0.1))
    return device


def stage(drawing, number, chained=True):
    """vbpd unit, switching pair, vbnd unit and output spine of one stage.

    The reference's replica is not chained: no hop in, no spine out."""
    x = slice_x(number)
    width = TIMING_SWITCH if number in UNITS else SENSE_SWITCH

    # vbpd unit, drain at the bottom
    upper = unit(drawing, x)

    # own well, tied to the vbpd unit's drain
    drawing.rect("nwell", box(x + 0.07, -0.18, x + 3.91, 2.18))
    well_tie = tap(drawing, "ntap", box(x + 0.25, 1.0, x + 0.7, 2.0))
    switch_p = single(drawing, "pfet_01v8", width, 0.15, x + 3.0, 0.0 if width > 1 else 1.3)
    switch_n = single(drawing, "nfet_01v8", width, 0.15, x + 3.0, NMOS_TOP - width)

    supply_x = x + 1.535
    vertical(drawing, "met2", supply_x, upper.drain.center().y, 1.5 - 0.16, 0.26)
    via1(drawing, supply_x, 1.5)
    drawing.rect("met1", box(well_tie.left, 1.35, switch_p.source.right, 1.65))

    # input gates, one poly from the PMOS to the NMOS
    drawing.rect("poly", box(switch_p.gate.left, switch_n.gate.top - 0.1,
                             switch_p.gate.right, switch_p.gate.bottom + 0.1))
    head_x = x + 4.05
    drawing.rect("poly", box(switch_p.gate.left, HEAD_Y - 0.165, head_x + 0.165, HEAD_Y + 0.165))
    poly_contact(drawing, head_x, HEAD_Y)
    if chained:
        drawing.rect("met2", box(x - 1.5 - 0.2, HOP[0], head_x + 0.13, HOP[1]))
    via1(drawing, head_x, HEAD_Y)

    # output
    output_x = switch_p.drain.center().x
    drawing.rect("met1", box(switch_p.drain.left, switch_n.drain.top - 0.1,
                             switch_p.drain.right, switch_p.drain.bottom + 0.1))
    via1(drawing, output_x, DRAIN_Y)
    drawing.rect("met2", box(output_x - 0.13, DRAIN_Y - 0.16, x + 5.7, DRAIN_Y + 0.16))

    # vbnd unit, drain at the top, tied beside the switching NMOS
    lower = sink(drawing, x)
    drawing.rect("met1", box(switch_n.source.left, lower.drain.center().y,
                             switch_n.source.right, switch_n.source.bottom + 0.1))

    # output spine up the stage's MIM column
    rows = len(UNITS.get(number, []))
    spine_top = DRAIN_Y + 0.16 if rows == 0 else CAP_BOTTOM + CAP_PITCH * (rows - 1) + CAP_SIZE / 2
    if chained:
        vertical(drawing, "met2", x + 5.5, HOP[0], spine_top, 0.4)


def inverter(drawing, x, wp, wn):
    """Kit-sized inverter: input head at HEAD_Y, sources to the rails."""
    p = single(drawing, "pfet_01v8", wp, 0.15, x, 0.0)
    n = single(drawing, "nfet_01v8", wn, 0.15, x, NMOS_TOP - wn)
    drawing.rect("poly", box(p.gate.left, n.gate.top - 0.1, p.gate.right, p.gate.bottom + 0.1))
    head_x = p.diff.right + 0.32
    drawing.rect("poly", box(p.gate.left, HEAD_Y - 0.165, head_x + 0.165, HEAD_Y + 0.165))
    poly_contact(drawing, head_x, HEAD_Y)
    via1(drawing, head_x, HEAD_Y)
    drawing.rect("met1", box(p.drain.left, n.drain.top - 0.1, p.drain.right, p.drain.bottom + 0.1))
    drawing.rect("met1", box(p.source.left, p.source.top - 0.1, p.source.right, VDD_RAIL[0] + 0.3))
    drawing.rect("met1", box(n.source.left, MID_RAIL[0] + 0.3, n.source.right, n.source.bottom + 0.1))
    tap(drawing, "ptap", box(n.diff.left, n.diff.bottom - 0.9, n.diff.right, n.diff.bottom - 0.3))
    return SimpleNamespace(head=head_x, drain=p.drain.center().x, low_drain=n.drain.center().y)


def launch_inverter(drawing):
    """launchb for the first timing stage; returns the input column's x."""
    x = ORIGIN + 1.0
    gate = inverter(drawing, x, 0.84, 0.42)
    drawing.rect("nwell", box(x - 0.6, -0.18, x + 2.0, 3.6))

    # launchb over to the first stage's input hop
    hop_x = slice_x(1) - 1.5
    via1(drawing, gate.drain, 0.42)
    drawing.rect("met2", box(gate.drain - 0.13, 0.26, hop_x + 0.2, 0.58))
    vertical(drawing, "met2", hop_x, HOP[0], 0.58, 0.4)
    return gate.head


def clock_buffer(drawing):
    """Three inverters after the last sense stage; clkn leaves downwards to the flip-flops."""
    x = slice_x(9)
    first = inverter(drawing, x + 1.0, 0.84, 0.42)
    second = inverter(drawing, x + 2.5, 0.84, 0.42)
    third = inverter(drawing, x + 4.0, 3.36, 1.68)
    drawing.rect("nwell", box(x + 0.5, -0.18, x + 5.0, 3.6))

    # g5 in
    drawing.rect("met2", box(x - 1.5 - 0.2, HOP[0], first.head + 0.13, HOP[1]))

    # c5 to the second inverter
    via1(drawing, first.drain, 0.42)
    drawing.rect("met2", box(first.drain - 0.13, 0.26, second.head + 0.13, 0.58))
    vertical(drawing, "met2", second.head, HEAD_Y, 0.58, 0.26)

    # clkn to the third inverter and down
    low = second.low_drain
    via1(drawing, second.drain, low)
    drawing.rect("met2", box(second.drain - 0.13, low - 0.16, third.head + 0.13, low + 0.16))
    vertical(drawing, "met2", third.head, HEAD_Y, low - 0.16, 0.26)

    # rx_clk out on met3, over the reference
    via(drawing, box(third.drain - 0.13, 1.8, third.drain + 0.27, 2.2), "met1", "met3")
    drawing.rect("met3", box(third.drain - 0.13, 1.85, RIGHT, 2.15))
    pin(drawing, "met3", box(RIGHT - 0.9, 1.85, RIGHT, 2.15), "rx_clk")
    return third.head


# =============================================================================
# Current reference
# =============================================================================

def follower(drawing, x):
    """lvt NMOS follower in a slice's switch row, gate contact above it."""
    device = single(drawing, "nfet_01v8_lvt", 2, 2, x + 1.0, NMOS_TOP - 2)
    gate_x = device.gate.center().x
    drawing.rect("poly", box(device.gate.left, device.gate.top - 0.05, device.gate.right, HEAD_Y + 0.165))
    poly_contact(drawing, gate_x, HEAD_Y)
    via1(drawing, gate_x, HEAD_Y)
    vertical(drawing, "met2", gate_x, HEAD_Y, DRAIN_Y + 0.16, 0.26)
    return device


def leg(drawing, x, line_y):
    """vbpd unit over a follower, both drains on one met1 riser to a bias line."""
    upper = unit(drawing, x)
    device = follower(drawing, x)
    riser = x + 4.0
    drawing.rect("met2", box(upper.drain.left, upper.drain.bottom, riser + 0.13, upper.drain.top))
    via1(drawing, riser, upper.drain.center().y)
    drawing.rect("met1", box(device.drain.left, -1.66, riser + 0.15, -1.34))
    vertical(drawing, "met1", riser, min(line_y - 0.2, -1.66), max(line_y + 0.2, upper.drain.center().y + 0.16), 0.3)
    via(drawing, box(riser - 0.2, line_y - 0.2, riser + 0.2, line_y + 0.2), "met1", "met3")
    return device


def reference(drawing):
    """Replica stage, vbpd diode, followers, xmup and xmnd beside the line's units."""
    replica, diode, mirror = slice_x(10), slice_x(11), slice_x(12)

    # replica stage: vsw in, amp out
    stage(drawing, 10, chained=False)

    # vbpd diode and its follower
    first = leg(drawing, diode, VBPD_Y)

    # vsw from the follower's source to the replica's input
    source_x = first.source.center().x
    drawing.rect("met1", box(first.source.left, first.source.top - 0.1, first.source.right, HOP[1]))
    via1(drawing, source_x, HEAD_Y)
    drawing.rect("met2", box(replica + 4.05 - 0.13, HOP[0], source_x + 0.13, HOP[1]))
    pin(drawing, "met2", box(diode - 1.0, HOP[0], diode - 0.5, HOP[1]), "vsw")

    # xmnd, a vbnd unit
    lower = sink(drawing, diode)

    # xmup and the second follower
    second = leg(drawing, mirror, VBND_Y)
    tie = tap(drawing, "ptap", box(mirror + 4.4, -2.9, mirror + 4.9, -1.4))
    drawing.rect("met1", box(tie.left, MID_RAIL[0] + 0.3, tie.right, tie.bottom + 0.1))

    # vswn from xmnd's drain to the second follower's source
    source_x = second.source.center().x
    low = lower.drain.center().y
    drawing.rect("met2", box(lower.drain.left, low - 0.16, source_x + 0.13, low + 0.16))
    via1(drawing, source_x, low)
    drawing.rect("met1", box(second.source.left, low - 0.16, second.source.right, second.source.bottom + 0.1))
    pin(drawing, "met2", box(mirror - 1.0, low - 0.16, mirror - 0.5, low + 0.16), "vswn")

    # amp to both follower gates and up to its capacitor
    drawing.rect("met2", box(replica + 5.0, DRAIN_Y - 0.16, mirror + 2.4, DRAIN_Y + 0.16))
    cap = mim(drawing, 12, 12, replica - 6.0, CAP_BOTTOM)
    amp_x = cap.top.center().x
    vertical(drawing, "met2", amp_x, DRAIN_Y - 0.16, cap.top.center().y, 0.4)
    tab_x = cap.bottom.center().x
    vertical(drawing, "met2", tab_x, cap.bottom.center().y, sum(TOP_RAIL) / 2, 0.4)
    via1(drawing, tab_x, sum(TOP_RAIL) / 2)


def offset_source(drawing):
    """Four vbpd units right of the reference, two in series twice, out on offset_line."""
    first = slice_x(13)
    lower = [unit(drawing, first + UNIT_STEP * k) for k in (0, 2)]
    upper = [unit(drawing, first + UNIT_STEP * k, on_rail=False) for k in (1, 3)]

    # each lower drain across to its upper unit's source bar
    for below, above in zip(lower, upper):
        y = below.drain.center().y
        x = above.source.center().x
        drawing.rect("met2", box(below.drain.left, below.drain.bottom, x + 0.13, below.drain.top))
        via1(drawing, x, y)

    # upper drains down to offset_line and out at the right edge
    for above in upper:
        x = above.drain.center().x
        vertical(drawing, "met2", x, OFFSET_Y - 0.15, above.drain.top, 0.32)
    horizontal(drawing, "met2", OFFSET_Y, upper[0].drain.left, RIGHT, 0.3)
    pin(drawing, "met2", box(RIGHT - 0.9, OFFSET_Y - 0.15, RIGHT, OFFSET_Y + 0.15), "offset_line")
    return upper[-1].outline.right


# =============================================================================
# Timing capacitors and trim switches
# =============================================================================

def trim_switch(drawing, x, bottom, gate, vss_x):
    """Minimum NMOS under a trim unit's bottom-plate tab, tied beside it."""
    device = single(drawing, "nfet_01v8", 0.42, 0.15, x - 0.6, bottom + 1.2)
    drain = device.drain.center()
    drawing.rect("met2", box(drain.x - 0.16, drain.y - 0.16, x + 0.13, drain.y + 0.16))
    via1(drawing, drain.x, drain.y)

    source = device.source.center()
    drawing.rect("met1", box(vss_x - 0.1, source.y - 0.16, device.source.right, source.y + 0.16))
    tie = tap(drawing, "ptap", box(x - 1.45, device.diff.bottom - 0.2, x - 1.0, device.diff.top + 0.2))
    drawing.rect("met1", box(tie.left, tie.bottom, vss_x + 0.1, tie.top))

    head_x, head_y = device.diff.right + 0.32, device.diff.top + 0.365
    drawing.rect("poly", box(device.gate.left, device.gate.top - 0.05, device.gate.right, head_y))
    drawing.rect("poly", box(device.gate.left, head_y - 0.165, head_x + 0.165, head_y + 0.165))
    poly_contact(drawing, head_x, head_y)
    via1(drawing, head_x, head_y)
    bus_x = x + TRIM_BUS[gate]
    drawing.rect("met2", box(head_x - 0.13, head_y - 0.16, bus_x + 0.13, head_y + 0.16))
    via1(drawing, bus_x, head_y)


def capacitors(drawing):
    for number, plates in UNITS.items():
        x = slice_x(number)
        bottoms = [CAP_BOTTOM + CAP_PITCH * row for row in range(len(plates))]
        tabs = [mim(drawing, CAP_SIZE, CAP_SIZE, x + 0.3, bottom).bottom for bottom in bottoms]
        tab_x = tabs[0].center().x

        # vss on the left, trim gate buses under the plates
        vss_x = x - 0.95
        vertical(drawing, "met1", vss_x, CAP_BOTTOM, TOP_RAIL[0] + 0.3, 0.2)
        for gate in sorted({gate for gate, _ in SWITCHES[number].values()}):
            bus_x = x + TRIM_BUS[gate]
            vertical(drawing, "met1", bus_x, CAP_BOTTOM + 1.7, TRIM_Y[gate] + 0.2, 0.2)
            via(drawing, box(bus_x - 0.2, TRIM_Y[gate] - 0.2, bus_x + 0.2, TRIM_Y[gate] + 0.2), "met1", "met3")

        for row, net in enumerate(plates):
            y = tabs[row].center().y
            if net == "vss":
                via1(drawing, tab_x, y)
                drawing.rect("met1", box(vss_x - 0.1, y - 0.16, tab_x + 0.13, y + 0.16))
                continue
            gate, switch_row = SWITCHES[number][net]
            if row == switch_row:
                trim_switch(drawing, x, bottoms[row], gate, vss_x)
            else:
                vertical(drawing, "met2", tab_x, y, tabs[switch_row].center().y, 0.4)


# =============================================================================
# Flip-flop band
# =============================================================================

def flipflops(drawing, launch_x, clkn_x):
    """Both flip-flops in one band: NMOS row, met1 tracks, PMOS row, latch MIMs."""

    # latch capacitors below the band, top plates wired up to the tracks
    columns = []
    for number, net in enumerate(LATCH_NODES):
        unit = mim(drawing, 4, 4, LATCH_LEFT + LATCH_PITCH * number, LATCH_CAP_Y)
        columns.append((unit.top.center().x, net, "below", unit.top.bottom + 0.2))
        tab = unit.bottom.center().x
        vertical(drawing, "met2", tab, sum(BOTTOM_STRAP) / 2 - 0.2, unit.bottom.bottom + 0.2, 0.4)
        via1(drawing, tab, sum(BOTTOM_STRAP) / 2)
    columns.append((launch_x, "launch", "above", HEAD_Y))
    columns.append((clkn_x, "clkn", "above", HEAD_Y))
    columns.append((4.3, "vdd", "rail", None))

    # placing
    blocked = [(x - 1.55, x + 0.35) for x, *_ in columns]
    cursor, placed = 4.9, []
    for device in FLIPFLOPS:
        while any(low < cursor < high for low, high in blocked):
            cursor = max(high for low, high in blocked if low < cursor < high)
        placed.append((cursor, device))
        cursor += SITE

    # track per net, in order of first use
    nets = []
    for _, (_, kind, _, drain, gate, source) in placed:
        for net in (source, gate, drain):
            if net != ("vss" if kind == "n" else "vdd") and net not in nets:
                nets.append(net)
    track = {net: TRACK_TOP - TRACK_PITCH * k for k, net in enumerate(nets)}
    last_track = min(track.values())
    p_top = last_track - 0.85
    rail = (p_top - 2.1, p_top - 1.5)
    if rail[0] - 0.5 < LATCH_CAP_Y + 4.2:
        raise ValueError("flip-flop band runs into the latch capacitors")
    reach = {net: [] for net in nets}

    def stub(x, y_from, net):
        vertical(drawing, "met2", x, y_from, track[net], 0.26)
        via1(drawing, x, track[net])
        reach[net].append(x)

    for x, (name, kind, w, drain, gate, source) in placed:
        if kind == "n":
            device = single(drawing, "nfet_01v8", w, 0.15, x, BAND_N_BOTTOM)
            head_y = BAND_N_BOTTOM - 0.365
            drawing.rect("poly", box(device.gate.left, head_y, device.gate.right, device.gate.bottom + 0.05))
            rail_net, rail_edge = "vss", MID_RAIL[0] + 0.3
        else:
            device = single(drawing, "pfet_01v8", w, 0.15, x, p_top - w)
            head_y = p_top + 0.365
            drawing.rect("poly", box(device.gate.left, device.gate.top - 0.05, device.gate.right, head_y))
            rail_net, rail_edge = "vdd", rail[1] - 0.3
        head_x = device.diff.right + 0.32
        drawing.rect("poly", box(device.gate.left, head_y - 0.165, head_x + 0.165, head_y + 0.165))
        poly_contact(drawing, head_x, head_y)
        via1(drawing, head_x, head_y)
        stub(head_x, head_y, gate)
        for strip, net in ((device.source, source), (device.drain, drain)):
            if net == rail_net:
                drawing.rect("met1", box(strip.left, min(strip.bottom + 0.1, rail_edge),
                                         strip.right, max(strip.top - 0.1, rail_edge)))
            else:
                centre = strip.center()
                via1(drawing, centre.x, centre.y)
                stub(centre.x, centre.y, net)

    for x, net, side, end in columns:
        if side == "rail":
            via1(drawing, x, sum(rail) / 2)
            vertical(drawing, "met2", x, sum(rail) / 2, track[net], 0.4)
        else:
            vertical(drawing, "met2", x, end, track[net], 0.4)
        via1(drawing, x, track[net])
        reach[net].append(x)

    # tracks, the pins running out to the left edge
    for net, y in track.items():
        xs = reach[net] + ([0.0] if net in ("rx_pulse", "rx_data") else [])
        horizontal(drawing, "met1", y, min(xs) - 0.2 if min(xs) > 0 else 0.0, max(xs) + 0.2, 0.26)
        if net in ("rx_pulse", "rx_data"):
            pin(drawing, "met1", box(0.0, y - 0.13, 0.9, y + 0.13), net)

    # rails, wells and ties
    right = max(x for x, _ in placed) + SITE
    drawing.rect("nwell", box(4.0, rail[0] - 0.2, right + 0.5, p_top + 0.18))
    drawing.rect("met1", box(VDD_SPINE[0], rail[0], right + 0.5, rail[1]))
    tap(drawing, "ntap", box(4.5, rail[0] + 0.075, right, rail[1] - 0.075))
    spine_tap(drawing, VDD_SPINE, rail[0], rail[1])
    return rail


# =============================================================================
# Block
# =============================================================================

def draw():
    drawing = Drawing("prolux_delay")

    for number in range(1, 9):
        stage(drawing, number)
    clkn_x = clock_buffer(drawing)
    reference(drawing)
    source_right = offset_source(drawing)
    capacitors(drawing)
    launch_x = launch_inverter(drawing)
    flipflops(drawing, launch_x, clkn_x)

    # ---- Wells and ties --------------------------------------------------------

    # The taps keep the old line's width plus a whole number of cut pitches,
    # so that their contacts stay on the grid.
    line_right = slice_x(12) + 23.5
    if line_right < source_right + 0.5:
        raise ValueError("the offset source units run past the well")
    drawing.rect("nwell", box(ORIGIN + 0.3, SOURCE_TOP - 8.58 - 0.18, line_right, VDD_RAIL[1] + 0.08))
    tap(drawing, "ntap", box(ORIGIN + 0.5, VDD_RAIL[0] + 0.075, line_right - 0.5, VDD_RAIL[1] - 0.075))
    tap(drawing, "ptap", box(5.0, MID_RAIL[0] + 0.075, RIGHT - 1.0, MID_RAIL[1] - 0.075))
    tap(drawing, "ptap", box(5.0, TOP_RAIL[0] + 0.075, line_right, TOP_RAIL[1] - 0.075))
    tap(drawing, "ptap", box(5.0, BOTTOM_STRAP[0] + 0.075, RIGHT - 1.0, BOTTOM_STRAP[1] - 0.075))

    # ---- Supplies --------------------------------------------------------------

    drawing.rect("met4", box(VSS_SPINE[0], BOTTOM, VSS_SPINE[1], TOP))
    drawing.rect("met4", box(VDD_SPINE[0], BOTTOM, VDD_SPINE[1], TOP))
    drawing.rect("met1", box(VDD_SPINE[0], VDD_RAIL[0], line_right, VDD_RAIL[1]))
    spine_tap(drawing, VDD_SPINE, *VDD_RAIL)
    for rail, right in ((TOP_RAIL, line_right + 0.5), (MID_RAIL, RIGHT), (BOTTOM_STRAP, RIGHT)):
        drawing.rect("met1", box(VSS_SPINE[0], rail[0], right, rail[1]))
        spine_tap(drawing, VSS_SPINE, *rail)

    # ---- Bias and trim lines ---------------------------------------------------

    drawing.rect("met3", box(0.0, VBPD_Y - 0.2, source_right, VBPD_Y + 0.2))
    drawing.rect("met3", box(0.0, VBND_Y - 0.2, slice_x(12) + 4.2, VBND_Y + 0.2))

    # Each trim line ends at its last switch, and a diode beside its pin
    # holds the switch gates, because the line is the only thing on them.
    for name, y in TRIM_Y.items():
        end = max(slice_x(number) + TRIM_BUS[name] for number, plates in SWITCHES.items()
                  for gate, _ in plates.values() if gate == name)
        drawing.rect("met3", box(0.0, y - 0.15, end + 0.3, y + 0.15))
        pin(drawing, "met3", box(0.0, y - 0.15, 0.9, y + 0.15), name)
        x = TRIM_DIODE_X[name]
        antenna_diode(drawing, x, TRIM_DIODE_Y)
        vertical(drawing, "met1", x, TRIM_DIODE_Y, y, 0.26)
        via(drawing, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), "met1", "met3")

    # ---- Ports -----------------------------------------------------------------

    pin(drawing, "met3", box(0.0, VBPD_Y - 0.2, 0.9, VBPD_Y + 0.2), "vbpd")
    pin(drawing, "met3", box(0.0, VBND_Y - 0.2, 0.9, VBND_Y + 0.2), "vbnd")
    pin(drawing, "met4", box(VSS_SPINE[0], TOP - 0.9, VSS_SPINE[1], TOP), "vss")
    pin(drawing, "met4", box(VDD_SPINE[0], TOP - 0.9, VDD_SPINE[1], TOP), "vdd")

    # ---- Light shield ----------------------------------------------------------

    # met4 pads on the vss spine carry the sheet's ties, clear of the vdd spine.
    centre = sum(VSS_SPINE) / 2 - 0.2
    ties = [box(centre - SHIELD_TIE / 2, y, centre + SHIELD_TIE / 2, y + SHIELD_TIE)
            for y in (-18.0, VBND_Y + 2.0, 2.0, 20.0)]
    light_shield(drawing, ties)
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: prolux_delay.py OUTPUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    draw().write(sys.argv[1])
