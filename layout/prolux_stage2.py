# =============================================================================
# prolux_stage2.py: layout of the AC-coupled second stage
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sky130 import (SD, Drawing, box, mim, pin, poly_contact, res_high_po, single,  # noqa: E402
                    tap, turned, via, via1, vertical, horizontal)

# ---- Floorplan -----------------------------------------------------------------

RIGHT      = 85.0
VSS_RAIL   = (0.0, 0.6)
DIFF_Y     = 1.0       # bottom of every NMOS diff

# Inverter row, one column per unit
UNIT_X     = 41.4      # centre of unit 0
UNIT_PITCH = 2.8
SOURCE_N   = 1.0       # vbn unit, diff bottom
SWITCH_N   = 5.98      # switching NMOS, diff bottom
SWITCH_P   = 8.69      # switching PMOS, diff top
HELD_P     = 9.82      # held-on PMOS, diff top
OUT_Y      = 7.5       # s2_out bus
ROW_VDD    = (10.3, 10.9)

# Columns between the offset generator and the inverter row
SPINE_X    = 38.1      # s2_in
HELD_X     = 39.0      # held-on gates to vss
INPUT_X    = 39.9      # input gate contacts

# Offset generator
COLUMN_X   = 2.5       # first PMOS and mirror column
COLUMN     = 2.8
TAIL_X     = 36.2      # first unit of the long NMOS chain
TAIL_PITCH = 1.5
TAIL_UNITS = 10
TAIL_VSS_X = 37.25
PMOS_TOP   = 20.3
GEN_VDD    = (20.8, 21.4)
VDD_X      = 18.6
CONTACT_X  = 0.9

# Coupling capacitor and feedback resistor
CC_SIZE    = 38.6
CC_Y       = 24.0
R2_X       = 43.3
R2_Y       = 23.6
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
# Offset current generator
# =============================================================================

def offset_generator(drawing, vbn_rows):
    columns = [COLUMN_X + COLUMN * k for k in range(6)]

    # I_p / 4 from vdd to om, top first, and I_c / 2 from vdd to s2_in
    lvt, (_, om_top) = chain(drawing, "pfet_01v8_lvt", 2, 8, columns[0:4], PMOS_TOP - 8.58, True)
    core, (_, core_out) = chain(drawing, "pfet_01v8", 2, 4, columns[4:6], PMOS_TOP - 4.58, True)
    for device in (lvt[0], core[0]):
        drawing.rect("met1", box(device.top.left, device.top.bottom, device.top.right, GEN_VDD[0] + 0.3))
    drawing.rect("lvtn", box(columns[0] - 1.18, PMOS_TOP - 8.58 - 0.18, columns[3] + 1.18, PMOS_TOP + 0.18))
    drawing.rect("psdm", box(columns[0] - 1.125, PMOS_TOP - 8.58 - 0.125, columns[5] + 1.125, PMOS_TOP + 0.125))

    # vbpd at the left edge
    vbpd_y = 16.0
    contact = gate_contact(drawing, CONTACT_X, vbpd_y, columns[0])
    drawing.rect("met1", box(0.0, contact.bottom, contact.right, contact.top))
    pin(drawing, "met1", box(0.0, contact.bottom, contact.right, contact.top), "vbpd")

    # vbp below the gap of the core pair, up to met3 and down to the bottom edge
    vbp_x = (columns[4] + columns[5]) / 2
    vbp_y = 14.6
    drawing.rect("poly", box(vbp_x - 0.15, vbp_y, vbp_x + 0.15, core[0].gate_y[0] + 0.1))
    poly_contact(drawing, vbp_x, vbp_y)
    via(drawing, box(vbp_x - 0.2, vbp_y - 0.2, vbp_x + 0.2, vbp_y + 0.2), "met1", "met3")
    vertical(drawing, "met3", vbp_x, 0.0, vbp_y, 0.4)
    pin(drawing, "met3", box(vbp_x - 0.2, 0.0, vbp_x + 0.2, 0.6), "vbp")

    # mirror: om1 diode pair and om3 output pair, vss at the bottom
    mirror, _ = chain(drawing, "nfet_01v8", 2, 8, columns[0:4], DIFF_Y, False)
    for device in (mirror[1], mirror[2]):
        strip = device.bottom
        drawing.rect("met1", box(strip.left, VSS_RAIL[1] - 0.3, strip.right, strip.top))
    drawing.rect("nsdm", box(columns[0] - 1.125, DIFF_Y - 0.125, columns[3] + 1.125, DIFF_Y + 8.58 + 0.125))

    # om: top of the lvt chain down to the diode and the mirror gates
    om_x, jog_y = columns[0], 10.6
    via1(drawing, om_top.center().x, om_top.center().y)
    vertical(drawing, "met2", om_top.center().x, jog_y, om_top.center().y, 0.3)
    horizontal(drawing, "met2", jog_y, om_x - 0.15, om_top.center().x + 0.15, 0.3)
    diode = mirror[0].bottom.center()
    via1(drawing, diode.x, diode.y)
    vertical(drawing, "met2", om_x, diode.y, jog_y, 0.3)
    om_gate_y = 5.3
    gate_contact(drawing, CONTACT_X, om_gate_y, columns[0])
    via1(drawing, CONTACT_X, om_gate_y)
    horizontal(drawing, "met2", om_gate_y, CONTACT_X, om_x, 0.32)

    # I_c / 40, the long chain from s2_in (right) to vss (left)
    tail_x = [TAIL_X - TAIL_PITCH * k for k in range(TAIL_UNITS)]
    _, (tail_in, tail_vss) = chain(drawing, "nfet_01v8", 1, 16, tail_x, DIFF_Y, False)
    drawing.rect("met1", box(tail_vss.left, VSS_RAIL[1] - 0.3, tail_vss.right, tail_vss.top))
    drawing.rect("nsdm", box(tail_x[-1] - 0.625, DIFF_Y - 0.125, tail_x[0] + 0.625, DIFF_Y + 16.58 + 0.125))

    # vbn: the chain's sheet joins the inverter row's vbn gates in poly
    drawing.rect("poly", box(tail_x[0], vbn_rows["vbn"][0], UNIT_X, vbn_rows["vbn"][1]))

    # The chain reaches beyond LU.2's 15 um from the rail's tie, so it gets a
    # substrate tie of its own on top, on vss down its right side.
    tie = tap(drawing, "ptap", box(tail_x[-1] - 0.5, 18.3, tail_x[0] + 0.5, 18.8))
    drawing.rect("met1", box(TAIL_VSS_X - 0.15, VSS_RAIL[1] - 0.3, TAIL_VSS_X + 0.15, tie.top))
    drawing.rect("met1", box(tie.left, tie.bottom, TAIL_VSS_X + 0.15, tie.top))

    # s2_in: mirror output and chain at the bottom, core pair at the top
    low_y = tail_in.center().y
    out = mirror[3].bottom.center()
    via1(drawing, out.x, low_y)
    via1(drawing, tail_in.center().x, low_y)
    horizontal(drawing, "met2", low_y, out.x - 0.13, SPINE_X + 0.15, 0.32)
    high = core_out.center()
    via1(drawing, high.x, high.y)
    horizontal(drawing, "met2", high.y, high.x - 0.13, SPINE_X + 0.15, 0.32)

    # well, vdd rail and its link to the inverter row's rail
    drawing.rect("nwell", box(0.2, PMOS_TOP - 8.58 - 0.3, columns[5] + 1.5, GEN_VDD[1] + 0.2))
    drawing.rect("met1", box(0.0, GEN_VDD[0], VDD_X + 0.2, GEN_VDD[1]))
    tap(drawing, "ntap", box(0.5, GEN_VDD[0] + 0.075, columns[5] + 1.3, GEN_VDD[1] - 0.075))
    vertical(drawing, "met1", VDD_X, ROW_VDD[0] + 0.1, GEN_VDD[1], 0.3)
    row_y = sum(ROW_VDD) / 2
    via(drawing, box(VDD_X - 0.2, row_y - 0.2, VDD_X + 0.2, row_y + 0.2), "met1", "met3")
    via(drawing, box(UNIT_X - 0.9, row_y - 0.2, UNIT_X - 0.5, row_y + 0.2), "met1", "met3")
    horizontal(drawing, "met3", row_y, VDD_X - 0.2, UNIT_X - 0.5, 0.4)
    pin(drawing, "met1", box(0.0, GEN_VDD[0], 0.9, GEN_VDD[1]), "vdd")


# =============================================================================
# Block
# =============================================================================

def draw():
    drawing = Drawing("prolux_stage2")

    rows = inverters(drawing)
    offset_generator(drawing, rows)

    # ---- Substrate rail ------------------------------------------------------

    drawing.rect("met1", box(0.0, VSS_RAIL[0], UNIT_X + UNIT_PITCH * 9 + 2.2, VSS_RAIL[1]))
    tap(drawing, "ptap", box(0.2, VSS_RAIL[0] + 0.08, UNIT_X + UNIT_PITCH * 9 + 2.0, VSS_RAIL[1] - 0.08))
    pin(drawing, "met1", box(0.0, VSS_RAIL[0], 0.9, VSS_RAIL[1]), "vss")

    # ---- s2_in spine ---------------------------------------------------------

    vertical(drawing, "met2", SPINE_X, 0.985, 23.3, 0.3)
    pin(drawing, "met2", box(SPINE_X - 0.15, 22.6, SPINE_X + 0.15, 23.3), "s2_in")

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
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: prolux_stage2.py OUTPUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    draw().write(sys.argv[1])
