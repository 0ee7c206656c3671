# =============================================================================
# prolux_stage2.py: layout of the AC-coupled second stage
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sky130 import (SD, Drawing, box, light_shield, mim, pin, poly_contact,  # noqa: E402
                    res_high_po, single, tap, turned, via, via1, vertical, horizontal)

# ---- Floorplan -----------------------------------------------------------------

RIGHT      = 97.0
VSS_RAIL   = (0.0, 0.6)
DIFF_Y     = 1.0       # bottom of every NMOS diff

# Inverter row, one column per unit
UNIT_X     = 53.4      # centre of unit 0
UNIT_PITCH = 2.8
SOURCE_N   = 1.0       # vbn unit, diff bottom
SWITCH_N   = 5.98      # switching NMOS, diff bottom
SWITCH_P   = 8.69      # switching PMOS, diff top
HELD_P     = 9.82      # held-on PMOS, diff top
OUT_Y      = 7.5       # s2_out bus
ROW_VDD    = (10.3, 10.9)

# Columns between the offset mirrors and the inverter row
SPINE_X    = 50.1      # s2_in
HELD_X     = 51.0      # held-on gates to vss
INPUT_X    = 51.9      # input gate contacts

# Offset mirror, one row of w=2 l=8 units on a 2.8 um pitch
COLUMN_X   = 2.5       # first column
COLUMN     = 2.8
DIODES     = (1, 4, 5, 6, 7, 8, 9, 12)
NMOS_TRACK = (10.2, 10.8, 11.4, 12.0)
GEN_VDD    = (23.6, 24.2)
VDD_X      = 48.5      # vdd riser to the inverter row
EDGE_X     = 0.75      # left ties

# Light shield ties, met1 pads hung below the vss rail
SHIELD_TIE = 1.6
SHIELD_X   = (8.0, 30.0, 62.0, 88.0)

# Coupling capacitor and feedback resistor
CC_SIZE    = 38.6
CC_Y       = 25.6
R2_X       = 55.3
R2_Y       = 25.2
R2_LENGTH  = 4768
R2_SEGMENTS = 50


# =============================================================================
# Helpers
# =============================================================================

def upright(drawing, kind, w, l, cx, bottom):
    """One-finger device centred on cx, gate across, source strip at the bottom."""
    device = turned(drawing, lambda d: single(d, kind, w, l, 0, 0), 90, cx + w / 2, bottom)
    device.gate_y = (bottom + SD, bottom + SD + l)
    device.bottom, device.top = device.source, device.drain
    return device


def chain(drawing, kind, w, l, centres, bottom, first_at_top):
    """Series units side by side, linked alternately at the top and the bottom.

    The gates are joined into one poly sheet. Returns the devices and the
    free end strips (first, last)."""
    devices = [upright(drawing, kind, w, l, cx, bottom) for cx in centres]
    gate_y = devices[0].gate_y
    for left, right in zip(centres, centres[1:]):
        drawing.rect("poly", box(min(left, right), gate_y[0], max(left, right), gate_y[1]))
    at_top = first_at_top
    ends = [devices[0].top if at_top else devices[0].bottom]
    for device, following in zip(devices, devices[1:]):
        at_top = not at_top
        a = device.top if at_top else device.bottom
        b = following.top if at_top else following.bottom
        drawing.rect("met1", a + b)
    last = devices[-1]
    ends.append(last.bottom if at_top else last.top)
    return devices, ends


def gate_contact(drawing, cx, cy, reach):
    """Poly contact at (cx, cy) with a poly arm 0.3 um wide over to x = reach.

    An arm that meets a gate shorter than itself must end 0.08 um short of
    the diff, or it lengthens the channel at its edge."""
    drawing.rect("poly", box(min(cx, reach), cy - 0.15, max(cx, reach), cy + 0.15))
    return poly_contact(drawing, cx, cy)


# =============================================================================
# Inverter row
# =============================================================================

def inverters(drawing):
    centres = [UNIT_X + UNIT_PITCH * unit for unit in range(10)]
    rows = {}
    for cx in centres:
        source = upright(drawing, "nfet_01v8", 1, 4, cx, SOURCE_N)
        switch_n = upright(drawing, "nfet_01v8", 2, 0.5, cx, SWITCH_N)
        switch_p = upright(drawing, "pfet_01v8", 2, 0.15, cx, SWITCH_P - 0.73)
        held = upright(drawing, "pfet_01v8", 1, 0.15, cx, HELD_P - 0.73)
        for name, device in (("vbn", source), ("in_n", switch_n), ("in_p", switch_p), ("held", held)):
            rows[name] = device.gate_y

        # vss, sn, out, sp, vdd from the bottom up
        drawing.rect("met1", box(cx - 0.3, VSS_RAIL[1] - 0.3, cx + 0.3, source.bottom.top))
        drawing.rect("met1", box(cx - 0.3, source.top.bottom, cx + 0.3, switch_n.bottom.top))
        drawing.rect("met1", box(cx - 0.2, switch_n.top.bottom, cx + 0.2, switch_p.bottom.top))
        via1(drawing, cx, OUT_Y)
        drawing.rect("met1", box(cx - 0.3, switch_p.top.bottom, cx + 0.3, held.bottom.top))
        drawing.rect("met1", box(cx - 0.3, held.top.bottom, cx + 0.3, ROW_VDD[0] + 0.3))

    # gate rows
    first, last = centres[0], centres[-1]
    for name, (y1, y2) in rows.items():
        drawing.rect("poly", box(first, y1, last, y2))
    vbn_x = last + 1.6
    gate_contact(drawing, vbn_x, sum(rows["vbn"]) / 2, last)
    held = gate_contact(drawing, HELD_X, sum(rows["held"]) / 2, first - 0.58)

    # The NMOS arm is as tall as its gate, which leaves no poly notch under 0.21 um.
    low = gate_contact(drawing, INPUT_X, sum(rows["in_n"]) / 2, first - 1.08)
    drawing.rect("poly", box(INPUT_X, rows["in_n"][0], first - 1.08, rows["in_n"][1]))
    high = gate_contact(drawing, INPUT_X, sum(rows["in_p"]) / 2, first - 1.08)

    # held-on gates down to vss
    drawing.rect("met1", box(HELD_X - 0.15, VSS_RAIL[1] - 0.3, HELD_X + 0.15, held.top))

    # s2_in across to the spine
    drawing.rect("met1", box(INPUT_X - 0.145, low.bottom, INPUT_X + 0.145, high.top))
    input_y = high.center().y
    via1(drawing, INPUT_X, input_y)
    horizontal(drawing, "met2", input_y, SPINE_X, INPUT_X, 0.32)

    # vbn out at the bottom edge
    vbn_y = sum(rows["vbn"]) / 2
    via1(drawing, vbn_x, vbn_y)
    vertical(drawing, "met2", vbn_x, 0.0, vbn_y, 0.3)
    pin(drawing, "met2", box(vbn_x - 0.15, 0.0, vbn_x + 0.15, 0.6), "vbn")

    # s2_out bus
    horizontal(drawing, "met2", OUT_Y, first - 0.16, RIGHT - 0.9, 0.32)

    # implants merged across the row, wells and vdd
    drawing.rect("nsdm", box(first - 1.125, SOURCE_N - 0.125, last + 1.125, SWITCH_N + 1.08 + 0.125))
    drawing.rect("psdm", box(first - 1.125, SWITCH_P - 0.73 - 0.125, last + 1.125, HELD_P + 0.125))
    drawing.rect("nwell", box(first - 1.2, SWITCH_P - 0.73 - 0.18, last + 2.2, ROW_VDD[1] + 0.2))
    drawing.rect("met1", box(first - 1.2, ROW_VDD[0], last + 2.2, ROW_VDD[1]))
    tap(drawing, "ntap", box(first - 0.8, ROW_VDD[0] + 0.075, last + 1.8, ROW_VDD[1] - 0.075))
    return rows


# =============================================================================
# Offset mirrors
# =============================================================================

def mirror_row(drawing, kind, centres, bottom, terminals, links):
    """One mirror row of identical units with a dummy at each end.

    terminals gives each unit's (top, bottom) nets, links the pairs of
    neighbours whose bottom strips are joined in series. The gates of the
    inner units form one poly sheet, and each dummy gets a poly arm out to
    the side given in terminals as ("dummy", side)."""
    devices = [upright(drawing, kind, 2, 8, cx, bottom) for cx in centres]
    gate_y = devices[0].gate_y
    drawing.rect("poly", box(centres[1], gate_y[0], centres[-2], gate_y[1]))
    for left, right in links:
        drawing.rect("met1", devices[left].bottom + devices[right].bottom)
    return devices, gate_y


def stub(drawing, strip, y):
    """met1 from a strip's centre to a met2 track at y."""
    x = strip.center().x
    drawing.rect("met1", box(x - 0.13, min(strip.bottom, y - 0.16), x + 0.13, max(strip.top, y + 0.16)))
    via1(drawing, x, y)


def dummy_tie(drawing, cx, gate_y, rail_y):
    """Poly contact at cx on a dummy's gate arm, met1 on to the rail at rail_y."""
    middle = sum(gate_y) / 2
    contact = poly_contact(drawing, cx, middle)
    vertical(drawing, "met1", cx, middle, rail_y, 0.3)
    return contact


def gap_contact(drawing, x, gate_y, track_y):
    """Gate contact in the poly sheet between two units, met1 up to a track."""
    middle = sum(gate_y) / 2
    poly_contact(drawing, x, middle)
    vertical(drawing, "met1", x, middle, track_y, 0.3)
    via1(drawing, x, track_y)


def offset_mirrors(drawing):
    vss_y = sum(VSS_RAIL) / 2
    vdd_y = sum(GEN_VDD) / 2
    level = dict(zip(("vss", "middle", "gate", "s2_in"), NMOS_TRACK))

    # ---- I_p / 32 mirror -----------------------------------------------------

    # dummy, xmnd1, xmno1, xmno2, xmnd2 to xmnd7, xmno3, xmno4, xmnd8, dummy
    line_x = [COLUMN_X + COLUMN * k for k in range(14)]
    line, line_gate = mirror_row(drawing, "nfet_01v8", line_x, DIFF_Y, None, [(2, 3), (10, 11)])
    tops = {0: "vss", 2: "s2_in", 3: "middle", 10: "middle", 11: "vss", 13: "vss"}
    tops.update({column: "gate" for column in DIODES})
    for column, net in tops.items():
        stub(drawing, line[column].top, level[net])
    gap_contact(drawing, (line_x[6] + line_x[7]) / 2, line_gate, level["gate"])

    # diode and dummy sources straight down to the rail
    for column in DIODES + (0, 13):
        strip = line[column].bottom
        drawing.rect("met1", box(strip.left, VSS_RAIL[1] - 0.3, strip.right, strip.top))

    # dummies: arms out to ties on vss
    for cx, reach in ((EDGE_X, line_x[0]), (line_x[-1] + 1.6, line_x[-1])):
        drawing.rect("poly", box(min(cx, reach), sum(line_gate) / 2 - 0.15,
                                 max(cx, reach), sum(line_gate) / 2 + 0.15))
        dummy_tie(drawing, cx, line_gate, vss_y)
    drawing.rect("nsdm", box(line_x[0] - 1.125, DIFF_Y - 0.125, line_x[-1] + 1.125, DIFF_Y + 8.58 + 0.125))

    # ---- Tracks --------------------------------------------------------------

    horizontal(drawing, "met2", level["vss"], EDGE_X, line_x[-1] + 0.15, 0.3)
    via1(drawing, EDGE_X, level["vss"])
    vertical(drawing, "met1", EDGE_X, vss_y, level["vss"], 0.3)
    horizontal(drawing, "met2", level["middle"], line_x[3] - 0.15, line_x[10] + 0.15, 0.3)
    horizontal(drawing, "met2", level["gate"], 0.0, line_x[12] + 0.15, 0.3)
    horizontal(drawing, "met2", level["s2_in"], line_x[2] - 0.15, SPINE_X + 0.15, 0.32)
    pin(drawing, "met2", box(0.0, level["gate"] - 0.15, 0.6, level["gate"] + 0.15), "offset_line")

    # ---- vdd -----------------------------------------------------------------

    # The pin stays at the left edge, on a rail that drops to the inverter row.
    drawing.rect("met1", box(0.0, GEN_VDD[0], VDD_X + 0.2, GEN_VDD[1]))
    row_y = sum(ROW_VDD) / 2
    via(drawing, box(VDD_X - 0.2, vdd_y - 0.2, VDD_X + 0.2, vdd_y + 0.2), "met1", "met3")
    vertical(drawing, "met3", VDD_X, row_y - 0.2, vdd_y + 0.2, 0.4)
    via(drawing, box(UNIT_X - 0.9, row_y - 0.2, UNIT_X - 0.5, row_y + 0.2), "met1", "met3")
    horizontal(drawing, "met3", row_y, VDD_X - 0.2, UNIT_X - 0.5, 0.4)
    pin(drawing, "met1", box(0.0, GEN_VDD[0], 0.6, GEN_VDD[1]), "vdd")


# =============================================================================
# Block
# =============================================================================

def draw():
    drawing = Drawing("prolux_stage2")

    inverters(drawing)
    offset_mirrors(drawing)

    # ---- Substrate rail ------------------------------------------------------

    drawing.rect("met1", box(0.0, VSS_RAIL[0], UNIT_X + UNIT_PITCH * 9 + 2.2, VSS_RAIL[1]))
    tap(drawing, "ptap", box(0.2, VSS_RAIL[0] + 0.08, UNIT_X + UNIT_PITCH * 9 + 2.0, VSS_RAIL[1] - 0.08))
    pin(drawing, "met1", box(0.0, VSS_RAIL[0], 0.9, VSS_RAIL[1]), "vss")

    # ---- s2_in spine ---------------------------------------------------------

    top = NMOS_TRACK[-1] + 0.16
    vertical(drawing, "met2", SPINE_X, 0.985, top, 0.3)
    pin(drawing, "met2", box(SPINE_X - 0.15, top - 0.5, SPINE_X + 0.15, top), "s2_in")

    # ---- Coupling capacitor, bottom plate on tia_out -------------------------

    cc = mim(drawing, CC_SIZE, CC_SIZE, 1.0, CC_Y)
    pin(drawing, "met2", box(cc.bottom.left, cc.bottom.bottom, cc.bottom.right, cc.bottom.bottom + 2.0), "tia_out")

    # ---- Feedback resistor, s2_fb end first ----------------------------------

    r2 = res_high_po(drawing, w=0.35, l=R2_LENGTH, segments=R2_SEGMENTS, x=R2_X, y=R2_Y)
    fb = via(drawing, box(r2.first.left - 0.04, r2.first.bottom, r2.first.right + 0.04, r2.first.top), "met1", "met2")
    fb_y = fb.center().y
    horizontal(drawing, "met2", fb_y, cc.top.center().x, fb.right, 0.4)
    pin(drawing, "met2", box(cc.top.right, fb_y - 0.2, fb.left, fb_y + 0.2), "s2_fb")

    out = via(drawing, box(r2.last.left - 0.04, r2.last.bottom, r2.last.right + 0.04, r2.last.top), "met1", "met2")
    out_x = out.center().x
    vertical(drawing, "met2", out_x, OUT_Y - 0.16, out.top, 0.4)
    pin(drawing, "met2", box(RIGHT - 0.9, OUT_Y - 0.16, RIGHT, OUT_Y + 0.16), "s2_out")

    # ---- Light shield --------------------------------------------------------

    ties = [box(x, VSS_RAIL[0] - SHIELD_TIE, x + SHIELD_TIE, VSS_RAIL[0]) for x in SHIELD_X]
    for tie in ties:
        drawing.rect("met1", tie)
    light_shield(drawing, ties, bottom="met1")
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: prolux_stage2.py OUTPUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    draw().write(sys.argv[1])
