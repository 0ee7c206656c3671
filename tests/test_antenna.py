# =============================================================================
# test_antenna.py: Magic antenna check reader
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from prolux import antenna

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

OUTPUT = """Extracting probe into probe.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
antennacheck finished.
"""

TWO = """Warning:  snap setting is also changing units.
ANTENNACHECK BEGIN
Cell: probe
Antenna violation detected at plane metal3
Effective antenna ratio 761.135 > limit 400
Gate rect (7738 4160) to (7768 4244)
Antenna rect (8110 6280) to (8210 6300)
Antenna violation detected at plane metal1
Effective antenna ratio 1516.27 > limit 400
Gate rect (2138 4160) to (2168 4244)
Antenna rect (2390 6110) to (2490 6130)
ANTENNACHECK END
"""

CLEAN = "ANTENNACHECK BEGIN\nANTENNACHECK END\n"


# ---- Reader ------------------------------------------------------------------

def test_two_violations_in_order():
    assert antenna.parse(OUTPUT, TWO) == [("metal3", 761.135, 400.0), ("metal1", 1516.27, 400.0)]


def test_clean_run():
    assert antenna.parse(OUTPUT, CLEAN) == []


def test_unknown_line_fails():
    garbled = TWO.replace("Effective antenna ratio 761.135", "Effective ratio 761.135")
    with pytest.raises(antenna.AntennaError):
        antenna.parse(OUTPUT, garbled)


def test_violation_without_ratio_fails():
    cut = CLEAN.replace("ANTENNACHECK END", "Antenna violation detected at plane metal2\nANTENNACHECK END")
    with pytest.raises(antenna.AntennaError):
        antenna.parse(OUTPUT, cut)


def test_unfinished_run_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse(OUTPUT.replace("antennacheck finished.\n", ""), CLEAN)
    with pytest.raises(antenna.AntennaError):
        antenna.parse(OUTPUT, CLEAN.replace("ANTENNACHECK END\n", ""))


def test_empty_output_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse("", "")


# ---- Magic on drawn probes ---------------------------------------------------

def probe(path, wire_length):
    """An NMOS whose gate is brought up to a met3 wire of wire_length um."""
    script = f"""
import sys
sys.path.insert(0, 'layout')
import sky130
d = sky130.Drawing("{path.stem}")
m = sky130.single(d, "nfet_01v8", 0.42, 0.15, 0, 0)
d.rect("poly", sky130.box(m.gate.left, m.gate.top - 0.05, m.gate.right, 1.2))
sky130.poly_contact(d, m.gate.center().x, 1.2)
sky130.via(d, sky130.box(m.gate.center().x - 0.2, 1.0, m.gate.center().x + 0.2, 1.4), "met1", "met3")
sky130.wire(d, "met3", [(m.gate.center().x, 1.2), (m.gate.center().x + {wire_length}, 1.2)], 0.3)
d.write("{path}")
"""
    done = subprocess.run([PYTHON, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_long_met3_on_a_gate_fails(tmp_path):
    gds = tmp_path / "probe.gds"
    probe(gds, 100)
    found = antenna.check(gds, tmp_path / "run")
    assert len(found) == 1
    assert found[0][0] == "metal3" and found[0][1] > 400


def test_short_wire_passes(tmp_path):
    gds = tmp_path / "probe.gds"
    probe(gds, 2)
    assert antenna.check(gds, tmp_path / "run") == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.check(tmp_path / "absent.gds", tmp_path / "run")


def test_command_fails_on_missing_layout(tmp_path):
    done = subprocess.run([sys.executable, "-m", "prolux.antenna", str(tmp_path),
                           str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no layout" in done.stdout


def test_command_fails_on_long_wire(tmp_path):
    gds = tmp_path / "probe.gds"
    probe(gds, 100)
    done = subprocess.run([sys.executable, "-m", "prolux.antenna", str(tmp_path / "run"), str(gds)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "probe: 1 violations" in done.stdout
