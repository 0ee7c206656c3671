# =============================================================================
# test_layout.py: layout library geometry
# =============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# klayout.db lives in the EDA Python, which may not be the one running pytest.
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def run(code):
    """Run code against layout/sky130.py and return what it prints as JSON."""
    script = "import sys, json\nsys.path.insert(0, 'layout')\nimport sky130\n" + code
    done = subprocess.run([PYTHON, "-c", script], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "failed")
    return json.loads(done.stdout)


def test_mosfet_fingers():
    found = run("""
d = sky130.Drawing("t")
m = sky130.mosfet(d, "nfet_01v8_lvt", w=2, l=0.5, fingers=2, x=0, y=0)
print(json.dumps([m.diff.width(), m.diff.height(), len(m.sources), len(m.drains),
                  m.drain.center().y, m.gate.bottom > m.diff.top, m.source.top < m.diff.bottom]))
""")
    assert found[0] == pytest.approx(1.87)
    assert found[1] == pytest.approx(2.0)
    assert found[2:4] == [2, 1]
    assert found[4] == pytest.approx(1.0)
    assert found[5] and found[6]


def test_mosfet_flip_puts_gate_below():
    found = run("""
d = sky130.Drawing("t")
m = sky130.mosfet(d, "pfet_01v8", w=5, l=0.5, fingers=2, x=0, y=10, flip=True)
print(json.dumps([m.gate.top < m.diff.bottom, m.source.bottom > m.diff.top]))
""")
    assert found == [True, True]


def test_resistor_chain_ends():
    found = run("""
d = sky130.Drawing("t")
odd = sky130.res_high_po(d, w=0.35, l=84, segments=5, x=0, y=0)
even = sky130.res_high_po(d, w=0.35, l=84, segments=4, x=20, y=0)
print(json.dumps([odd.first.bottom, odd.last.bottom > 10, even.last.bottom < 10,
                  odd.last.left - odd.first.left]))
""")
    assert found[0] < 1
    assert found[1] and found[2]
    assert found[3] == pytest.approx(4 * 0.83)


def test_mim_landing_clears_bottom_plate():
    found = run("""
d = sky130.Drawing("t")
c = sky130.mim(d, w=5, l=5, x=0, y=0)
print(json.dumps([c.top.left - c.bottom_plate.right, c.bottom.right - c.bottom_plate.left]))
""")
    assert found[0] == pytest.approx(1.2)
    assert found[1] == pytest.approx(0.0)


@pytest.mark.parametrize("code", [
    "sky130.via(sky130.Drawing('t'), sky130.box(0, 0, 0.31, 2), 'met1', 'met2')",
    "sky130.via(sky130.Drawing('t'), sky130.box(0, 0, 1, 1), 'met2', 'met1')",
    "sky130.wire(sky130.Drawing('t'), 'met1', [(0, 0), (1, 1)], 0.3)",
    "sky130.wire(sky130.Drawing('t'), 'met3', [(0, 0), (1, 0)], 0.2)",
    "sky130.mosfet(sky130.Drawing('t'), 'nfet_01v8', w=0.3, l=0.5, fingers=1, x=0, y=0)",
    "sky130.mosfet(sky130.Drawing('t'), 'nfet_nokit', w=1, l=0.5, fingers=1, x=0, y=0)",
    "sky130.res_high_po(sky130.Drawing('t'), w=0.35, l=84.005, segments=3, x=0, y=0)",
    "sky130.tap(sky130.Drawing('t'), 'ptap', sky130.box(0, 0, 5, 0.4))",
])
def test_bad_geometry_fails(code):
    with pytest.raises(RuntimeError):
        run(code + "\nprint('[]')")
