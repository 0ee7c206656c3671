# =============================================================================
# prolux_tia.py: layout of the NMOS-starved inverter TIA
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sky130 import Drawing, box, mim, mosfet, pin, res_high_po, tap, via, wire  # noqa: E402

RIGHT = 25.8


def draw():
    drawing = Drawing("prolux_tia")

    # ---- Devices -------------------------------------------------------------

    source = mosfet(drawing, "nfet_01v8", w=7.5, l=4, fingers=2, x=16.0, y=2.0)
    switch = mosfet(drawing, "nfet_01v8_lvt", w=2, l=0.5, fingers=2, x=19.5, y=11.1)
    load = mosfet(drawing, "pfet_01v8", w=5, l=0.5, fingers=2, x=19.5, y=14.7, flip=True)
    feedback = res_high_po(drawing, w=0.35, l=84, segments=5, x=1.6, y=1.5)
    bypass = mim(drawing, w=5, l=5, x=7.5, y=12.0)

    # ---- Supplies and ties ---------------------------------------------------

    vss = drawing.rect("met1", box(0, 0, RIGHT, 0.6))
    tap(drawing, "ptap", box(0.2, 0.08, RIGHT - 0.2, 0.52))
    tap(drawing, "ptap", box(14.9, 0.52, 15.4, 12.8))
    drawing.rect("met1", box(source.source.left, 0.3, source.source.right, source.source.top))

    vdd = drawing.rect("met1", box(17.5, 20.55, RIGHT, 21.15))
    tap(drawing, "ntap", box(18.7, 20.6, 24.8, 21.1))
    drawing.rect("nwell", box(18.6, load.diff.bottom - 0.3, 24.98, 21.3))
    drawing.rect("met1", box(load.source.left, load.source.bottom, load.source.right, 20.85))

    # ---- Input ---------------------------------------------------------------

    # The gate straps of the switch and the load face each other.
    drawing.rect("met1", switch.gate + load.gate)
    pd = wire(drawing, "met1", [(0.0, 13.85), (switch.gate.left + 0.1, 13.85)], 0.3)[0]

    pdfb_head = via(drawing, box(feedback.first.left - 0.04, feedback.first.bottom,
                                 feedback.first.right + 0.04, feedback.first.top), "met1", "met2")
    wire(drawing, "met2", [(pdfb_head.center().x, 2.6), (0.6, 2.6), (0.6, 14.5),
                           (bypass.bottom.center().x, 14.5)], 0.3)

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
    wire(drawing, "met2", [(bypass.top.center().x, 15.2), (RIGHT, 15.2)], 0.3)

    # ---- Bias ----------------------------------------------------------------

    wire(drawing, "met1", [(source.gate.right - 0.2, source.gate.center().y),
                           (RIGHT, source.gate.center().y)], 0.29)

    # ---- Ports ---------------------------------------------------------------

    pin(drawing, "met1", box(0.0, pd.bottom, 0.9, pd.top), "pd")
    pin(drawing, "met2", box(0.0, 14.35, 0.9, 14.65), "pdfb")
    pin(drawing, "met2", box(RIGHT - 0.9, 15.05, RIGHT, 15.35), "tia_out")
    pin(drawing, "met1", box(RIGHT - 0.9, source.gate.center().y - 0.145, RIGHT,
                             source.gate.center().y + 0.145), "vbn")
    pin(drawing, "met1", box(RIGHT - 0.6, 7.0, RIGHT, 7.3), "vbp")
    pin(drawing, "met1", vdd, "vdd")
    pin(drawing, "met1", vss, "vss")
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: prolux_tia.py OUTPUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    draw().write(sys.argv[1])
