# =============================================================================
# test_loop.py: phase margin extraction
# =============================================================================

import cmath
import math

import pytest

from prolux.loop import phase_margin, read_sweep


def sweep(gain, poles):
    freq = [10 ** (k / 50) for k in range(0, 501)]  # 1 Hz to 10 GHz
    magnitude, phase = [], []
    for f in freq:
        value = gain
        for pole in poles:
            value /= 1 + 1j * f / pole
        magnitude.append(abs(value))
        phase.append(math.degrees(cmath.phase(value)))
    return freq, magnitude, phase


def two_pole_margin(gain, p1, p2):
    # unity crossing solved numerically for the reference answer
    low, high = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        value = gain / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        low, high = (mid, high) if value > 1 else (low, mid)
    fc = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_single_pole_has_ninety_degrees():
    assert phase_margin(*sweep(1000, [1e3])) == pytest.approx(90, abs=0.5)


def test_two_poles_match_the_closed_form():
    expected = two_pole_margin(4000, 1e3, 2e6)
    assert 35 < expected < 50
    assert phase_margin(*sweep(4000, [1e3, 2e6])) == pytest.approx(expected, abs=0.5)


def test_third_pole_lowers_the_margin():
    two = phase_margin(*sweep(1000, [1e3, 2e6]))
    three = phase_margin(*sweep(1000, [1e3, 2e6, 3e6]))
    assert three < two - 10


def test_inverted_sign_is_refused():
    freq, magnitude, phase = sweep(1000, [1e3])
    with pytest.raises(ValueError):
        phase_margin(freq, magnitude, [p + 180 for p in phase])


def test_no_crossing_is_refused():
    freq, magnitude, phase = sweep(0.5, [1e3])
    with pytest.raises(ValueError):
        phase_margin(freq, magnitude, phase)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        read_sweep(bad)
    bad.write_text("1 x 1 3\n")
    with pytest.raises(ValueError):
        read_sweep(bad)


def test_leading_phase_counts_its_distance_to_180():
    freq = [1e3 * 2 ** k for k in range(12)]
    magnitude = [100.0 / 2 ** k for k in range(12)]
    phase = [0.0] + [170.0] * 11
    assert phase_margin(freq, magnitude, phase) == pytest.approx(10.0, abs=0.5)
