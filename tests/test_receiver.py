# =============================================================================
# test_receiver.py: light stimulus of the receiver decks
# =============================================================================

import pytest

from prolux import linecode
from prolux.receiver import PEDESTAL_END, light_pwl


def points(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_pulses_sit_on_the_pedestal():
    text, starts = light_pwl("10", 4e-6, 9e-7, 2e-6)
    light = points(text)
    assert starts == [4e-6, 4e-6 + linecode.BIT_PERIOD]
    assert (PEDESTAL_END, 2e-6) in light
    assert max(i for _, i in light) == pytest.approx(2.9e-6)
    widths = [b[0] - a[0] for a, b in zip(light, light[1:])
              if a[1] == pytest.approx(2.9e-6) and b[1] == pytest.approx(2.9e-6)]
    assert widths == pytest.approx([1.5e-6 - 20e-9, 0.5e-6 - 20e-9])


def test_time_rises():
    text, _ = light_pwl("0110", 4e-6, 9e-7, 0.0)
    times = [t for t, _ in points(text)]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_bad_light_fails():
    with pytest.raises(ValueError):
        light_pwl("1", 4e-6, -1e-7, 0.0)
    with pytest.raises(ValueError):
        light_pwl("1", 1e-6, 9e-7, 0.0)
    with pytest.raises(ValueError):
        light_pwl("12", 4e-6, 9e-7, 0.0)
