# =============================================================================
# test_sampling.py: slicing offset from the break-source sweep
# =============================================================================

import pytest

from prolux import spice
from prolux.benches.sampling import SWEEP, slicing_offset


def sweep_of(step_at, rising=True):
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    high = [1.8 if (v > step_at) == rising else 0.0 for v in sweep]
    return sweep, high


def test_positive_offset():
    sweep, level = sweep_of(0.040)
    assert slicing_offset(sweep, level, 0.9) == pytest.approx(0.040, abs=0.001)


def test_negative_offset_keeps_its_sign():
    sweep, level = sweep_of(-0.020, rising=False)
    assert slicing_offset(sweep, level, 0.9) == pytest.approx(-0.020, abs=0.001)


def test_no_crossing_fails():
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    with pytest.raises(spice.SimulationError):
        slicing_offset(sweep, [1.8] * len(sweep), 0.9)


def test_two_crossings_fail():
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    level = [1.8 if -0.1 < v < 0.1 else 0.0 for v in sweep]
    with pytest.raises(spice.SimulationError):
        slicing_offset(sweep, level, 0.9)


def test_transient_in_place_of_sweep_fails():
    time = [1e-7 * k for k in range(100)]
    with pytest.raises(spice.SimulationError):
        slicing_offset(time, [1.8 * (k > 50) for k in range(100)], 0.9)


def test_short_level_column_fails():
    sweep, level = sweep_of(0.040)
    with pytest.raises(ValueError):
        slicing_offset(sweep, level[:-1], 0.9)
