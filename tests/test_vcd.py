# =============================================================================
# test_vcd.py: value change reading
# =============================================================================

import pytest

from prolux import vcd

SAMPLE = """$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " data $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1!
#1500000
1"
#2000000
0!
#3000000
1!
"""


def test_edges_and_values(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(SAMPLE)
    changes = vcd.read(path)
    assert vcd.edges(changes["clk"]) == [pytest.approx(1e-6), pytest.approx(3e-6)]
    assert vcd.edges(changes["clk"], rising=False) == [pytest.approx(2e-6)]
    assert vcd.value_at(changes["data"], 1.2e-6) == 0
    assert vcd.value_at(changes["data"], 2e-6) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        vcd.read(tmp_path / "none.vcd")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "b.vcd"
    path.write_text(SAMPLE + "garbage\n")
    with pytest.raises(ValueError):
        vcd.read(path)


def test_no_timescale_fails(tmp_path):
    path = tmp_path / "c.vcd"
    path.write_text(SAMPLE.replace("$timescale 1 ps $end\n", ""))
    with pytest.raises(ValueError):
        vcd.read(path)


def test_edges_through_unknown():
    changes = [(0.0, 0), (1e-6, None), (1.2e-6, 1), (3e-6, None), (3.1e-6, 0),
               (4e-6, None), (4.1e-6, 0)]
    assert vcd.edges(changes) == [1.2e-6]
    assert vcd.edges(changes, rising=False) == [3.1e-6]


def test_window_keeps_the_level_at_its_start():
    changes = {"a": [(0.0, 0), (1.0, 1), (3.0, 0), (5.0, 1)], "b": [(2.5, 1)]}
    inside = vcd.window(changes, 2.0, 5.0)
    assert inside["a"] == [(2.0, 1), (3.0, 0)]
    assert inside["b"] == [(2.5, 1)]
    assert vcd.window(changes, 1.0, 2.0)["a"] == [(1.0, 1)]


def test_window_must_end_after_it_starts():
    with pytest.raises(ValueError):
        vcd.window({"a": [(0.0, 1)]}, 2.0, 2.0)
