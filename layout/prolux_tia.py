# =============================================================================
# prolux_tia.py: layout of the NMOS-starved inverter TIA
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sky130 import (Drawing, box, light_shield, mim, mosfet, pin,  # noqa: E402
                    res_high_po, tap, tap_ring, via, wire)

RIGHT = 25.8

# Substrate ring and block edges
LEFT_EDGE  = -1.0
RIGHT_EDGE = 27.5
TOP_EDGE   = 24.3
VSS_STRIP  = (-1.8, 0.6)
RING       = 0.5


def draw():
    drawing = Drawing("prolux_tia")

    # ---- Devices -------------------------------------------------------------

    source = mosfet(drawing, "nfet_01v8", w=7.5, l=4, fingers=2, x=16.0, y=2.0)
    switch = mosfet(drawing, "nfet_01v8_lvt", w=2, l=0.5, fingers=2, x=19.5, y=11.1)
    load = mosfet(drawing, "pfet_01v8", w=5, l=0.5, fingers=2, x=19.5, y=14.7, flip=True)
    feedback = res_high_po(drawing, w=0.35, l=84, segments=5, x=1.6, y=1.5)
    bypass = mim(drawing, w=5, l=5, x=7.5, y=12.0)

    # ---- Supplies and ties ---------------------------------------------------

    vss = drawing.rect("met1", box(LEFT_EDGE, VSS_STRIP[0], RIGHT_EDGE, VSS_STRIP[1]))
    tap(drawing, "ptap", box(LEFT_EDGE, VSS_STRIP[0] + 0.2, RIGHT_EDGE, 0.52))
    tap(drawing, "ptap", box(14.9, 0.52, 15.4, 12.8))

    # The ring closes on the vss strip, so every substrate current under the
    # TIA returns to its own vss. Its other bars are tap and li only, and the
    # pins cross them in metal.
    tap_ring(drawing, box(LEFT_EDGE, 0.52, RIGHT_EDGE, TOP_EDGE), RING, sides="lrt")
    drawing.rect("met1", box(source.source.left, 0.3, source.source.right, source.source.top))

    vdd = drawing.rect("met1", box(17.5, 20.55, RIGHT_EDGE, 21.15))
    tap(drawing, "ntap", box(18.7, 20.6, 24.8, 21.1))
    drawing.rect("nwell", box(18.6, load.diff.bottom - 0.3, 24.98, 21.3))
    drawing.rect("met1", box(load.source.left, load.source.bottom, load.source.right, 20.85))

    # ---- Input ---------------------------------------------------------------

    # The gate straps of the switch and the load face each other.
    drawing.rect("met1", switch.gate + load.gate)
    pd = wire(drawing, "met1", [(LEFT_EDGE, 13.85), (switch.gate.left + 0.1, 13.85)], 0.3)[0]

    pdfb_head = via(drawing, box(feedback.first.left - 0.04, feedback.first.bottom,
                                 feedback.first.right + 0.04, feedback.first.top), "met1", "met2")
    wire(drawing, "met2", [(pdfb_head.center().x, 2.6), (0.6, 2.6), (0.6, 14.5),
                           (bypass.bottom.center().x, 14.5)], 0.3)
    wire(drawing, "met2", [(LEFT_EDGE, 14.5), (0.6, 14.5)], 0.3)

    # ---- Internal source node ------------------------------------------------

    sn_x = source.drain.center().x
    wire(drawing, "met2", [(sn_x, source.drain.center().y), (sn_x, switch.source.center().y)], 0.32)
    via(drawing, box(sn_x - 0.16, switch.source.bottom - 0.02, sn_x + 0.16, switch.source.top + 0.02),
        "met1", "met2")

    # ---- Output --------------------------------------------------------------

    column = 22.2
    out_head = via(drawing, box(feedback.last.left - 0.04, feedback.last.bottom,
                                feedback.last.right + 0.04, feedback.last.top), "met1", "met2")
    wire(drawing, "met2", [(out_head.center().x, out_head.top - 0.2), (out_head.center().x, 22.9),
                           (column, 22.9), (column, switch.drain.center().y)], 0.4)
    wire(drawing, "met2", [(switch.drain.center().x, switch.drain.center().y),
                           (column, switch.drain.center().y)], 0.32)
    wire(drawing, "met2", [(load.drain.center().x, load.drain.center().y),
                           (column, load.drain.center().y)], 0.32)
    wire(drawing, "met2", [(bypass.top.center().x, 15.2), (RIGHT_EDGE, 15.2)], 0.3)

    # ---- Bias ----------------------------------------------------------------

    vbn_y = source.gate.center().y
    wire(drawing, "met1", [(source.gate.right - 0.2, vbn_y), (RIGHT_EDGE, vbn_y)], 0.29)

    # ---- Ports ---------------------------------------------------------------

    pin(drawing, "met1", box(LEFT_EDGE, pd.bottom, LEFT_EDGE + 0.5, pd.top), "pd")
    pin(drawing, "met2", box(LEFT_EDGE, 14.35, LEFT_EDGE + 0.5, 14.65), "pdfb")
    pin(drawing, "met2", box(RIGHT_EDGE - 0.5, 15.05, RIGHT_EDGE, 15.35), "tia_out")
    pin(drawing, "met1", box(RIGHT_EDGE - 0.5, vbn_y - 0.145, RIGHT_EDGE, vbn_y + 0.145), "vbn")
    pin(drawing, "met1", box(RIGHT_EDGE - 0.5, 7.0, RIGHT_EDGE, 7.3), "vbp")
    pin(drawing, "met1", box(RIGHT_EDGE - 0.5, vdd.bottom, RIGHT_EDGE, vdd.top), "vdd")
    pin(drawing, "met1", box(RIGHT_EDGE - 0.5, vss.bottom, RIGHT_EDGE, vss.top), "vss")

    # ---- Light shield --------------------------------------------------------

    light_shield(drawing, [box(3.0, -1.6, 4.6, 0.0), box(20.0, -1.6, 21.6, 0.0)], bottom="met1")
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: prolux_tia.py OUTPUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    draw().write(sys.argv[1])
