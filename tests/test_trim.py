# =============================================================================
# test_trim.py: trim code choice
# =============================================================================

import pytest

from prolux.trim import choose_code
from prolux.spice import trim_header, SimulationError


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
