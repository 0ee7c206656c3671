# =============================================================================
# test_trim.py: trim code choice
# =============================================================================

import re

import pytest

from prolux.trim import (block_includes, choose_code, deck, defined_blocks, launch_time,
                         line_circuit, trim_pwl)
from prolux.spice import ROOT, trim_header, SimulationError


def test_nearest_code_is_chosen():
    delays = [0.72e-6 + 0.08e-6 * code for code in range(8)]
    assert choose_code(delays) == 3  # 0.96 us against 1.04 us


def test_choice_does_not_depend_on_direction():
    falling = [1.40e-6 - 0.08e-6 * code for code in range(8)]
    assert choose_code(falling) == 5  # 1.00 us exactly


@pytest.mark.parametrize("near, far", [(0.98e-6, 1.05e-6), (1.05e-6, 0.98e-6)])
def test_unequal_candidates_in_both_orders(near, far):
    delays = [2e-6] * 8
    delays[2], delays[6] = near, far
    best = choose_code(delays)
    assert delays[best] == 0.98e-6


def test_tie_takes_the_lower_code():
    delays = [2e-6] * 8
    delays[4], delays[1] = 1.05e-6, 0.95e-6
    assert choose_code(delays) == 1


@pytest.mark.parametrize("delays", [
    [1e-6] * 7,
    [1e-6] * 7 + [-1.0],
    [1e-6] * 7 + [float("nan")],
])
def test_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        choose_code(delays)


def test_trim_header_moves_temperature_and_supply():
    header = "* ss\n.include models.spice\n.temp -40\n.param vdd=1.62\n"
    text = trim_header(header, 27.0, 1.8)
    assert ".temp 27.0" in text and ".param vdd=1.8" in text
    assert "-40" not in text and "1.62" not in text
    assert text.rstrip().endswith(".param mc_mm_switch=0")


def test_trim_header_without_temperature_fails():
    with pytest.raises(SimulationError):
        trim_header("* nokit\n.param vdd=1.8\n", 27.0, 1.8)


def test_blocks_left_out_of_the_netlist_are_included(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT prolux_delay a b\n.ends\n")
    text = block_includes(netlist)
    assert f".include {netlist}" in text
    assert "spice/prolux_bias.spice" in text
    assert "prolux_delay.spice" not in text


def test_nothing_added_when_every_block_is_defined(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prolux_bias a\n.ends\n  .subckt prolux_delay b\n.ends\n")
    assert block_includes(netlist).strip() == f".include {netlist}"


def test_netlist_without_subcircuits_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nokit\nr1 a b 1k\n")
    with pytest.raises(SimulationError):
        block_includes(netlist)


def test_defined_blocks_ignore_comments():
    text = "* .subckt prolux_bias\n.subckt prolux_delay a\n.ends\n"
    assert defined_blocks(text) == {"prolux_delay"}


def test_trim_deck_measures_each_code_after_its_launch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prolux_bias a\n.ends\n.subckt prolux_delay b\n.ends\n")
    header = "* tt\n.temp 27\n.param vdd=1.8\n"
    text = deck(header, netlist)
    assert text.count("meas tran td_code") == 8
    assert text.count("td=1.100e-05") == 2
    assert text.count("td=4.600e-05") == 2
    assert text.count("tran 2n") == 1
    assert "tran 2n 5.200e-05" in text


def level_at(pwl, when):
    values = [float(field) for field in pwl.split()]
    points = list(zip(values[::2], values[1::2]))
    return [level for time, level in points if time <= when][-1]


def test_trim_lines_hold_each_code_at_its_launch():
    for code in range(8):
        launch = launch_time(code)
        for bit in range(3):
            expected = 1.8 if (code >> bit) & 1 else 0.0
            assert level_at(trim_pwl(bit), launch - 1e-6) == expected
            assert level_at(trim_pwl(bit), launch + 2e-6) == expected


def pins(block):
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    found = re.search(rf"^\.subckt\s+{block}\s+(.*)$", text, re.M)
    return found.group(1).split()


def connections(circuit, name, block):
    nodes = next(line.split() for line in circuit.splitlines() if line.startswith(name))
    assert nodes[-1] == block
    return dict(zip(pins(block), nodes[1:-1], strict=True))


def test_line_shares_the_reference_nets_with_the_bias():
    circuit = line_circuit("1.8", "0 1.8", line_supply="vdd_line")
    bias = connections(circuit, "xbias", "prolux_bias")
    line = connections(circuit, "xdelay", "prolux_delay")
    for pin in ("vbpd", "vbnd", "vsw", "vswn"):
        assert bias[pin] == line[pin] == pin
    assert line["vdd"] == "vdd_line" and bias["vdd"] == "vdd"
