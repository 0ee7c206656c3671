# =============================================================================
# test_waveform.py: threshold crossings
# =============================================================================

import pytest

from prolux.waveform import crossings


def test_pulse_edges_are_interpolated():
    time = [0, 1, 2, 3, 4, 5]
    value = [0, 0, 1.8, 1.8, 0, 0]
    rising, falling = crossings(time, value, 0.9)
    assert rising == [pytest.approx(1.5)]
    assert falling == [pytest.approx(3.5)]


def test_level_sets_the_instant():
    time = [0, 1]
    value = [0, 1.8]
    assert crossings(time, value, 0.45)[0] == [pytest.approx(0.25)]


def test_backwards_time_fails():
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_short_or_uneven_input_fails():
    with pytest.raises(ValueError):
        crossings([0], [0], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1], [0], 0.5)
