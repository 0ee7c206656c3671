# =============================================================================
# test_delay_line.py: delay line bench stimulus and measurements
# =============================================================================

import pytest

from prolux import spice, waveform
from prolux.benches.delay_line import (
    SHORT_WIDTH, average, clocked, drive_pwl, pulse_widths)

PERIOD = 3.125e-6


def parse(pwl):
    values = [float(field) for field in pwl.split()]
    return values[0::2], values[1::2]


def test_widths_follow_the_bits():
    assert pulse_widths("01S", 0.6e-6, 1.4e-6) == [0.6e-6, 1.4e-6, SHORT_WIDTH]


@pytest.mark.parametrize("zero, one", [(1.4e-6, 0.6e-6), (0.6e-6, 0.6e-6),
                                       (0.0, 1.4e-6), (0.6e-6, 4e-6)])
def test_swapped_or_impossible_widths_fail(zero, one):
    with pytest.raises(ValueError):
        pulse_widths("01", zero, one)


def test_unknown_bit_fails():
    with pytest.raises(ValueError):
        pulse_widths("01x", 0.6e-6, 1.4e-6)


def test_drive_is_low_for_each_pulse_width():
    pwl, starts = drive_pwl([0.6e-6, 1.4e-6], 12e-6, PERIOD, 1.8)
    assert starts == pytest.approx([12e-6, 12e-6 + PERIOD])
    time, level = parse(pwl)
    rising, falling = waveform.crossings(time, level, 0.9)
    # the driving inverter turns each low of its input into a pulse
    widths = [up - down for down, up in zip(falling, rising)]
    assert widths == pytest.approx([0.6e-6, 1.4e-6])
    assert level[0] == 1.8 and level[-1] == 1.8


def test_drive_before_its_first_edge_fails():
    with pytest.raises(ValueError):
        drive_pwl([0.6e-6], 1e-9, PERIOD, 1.8)


def test_clock_edges_counted_per_period():
    starts = [10e-6, 10e-6 + PERIOD, 10e-6 + 2 * PERIOD]
    edges = [10.9e-6, 10e-6 + PERIOD + 0.9e-6]
    assert clocked(starts, PERIOD, edges) == 2
    # two edges in one period still clock one bit
    assert clocked(starts[:1], PERIOD, [10.5e-6, 11e-6]) == 1


def test_edge_before_the_pulse_does_not_count():
    assert clocked([10e-6], PERIOD, [9.9e-6, 10e-6 + PERIOD]) == 0


def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 4.0]
    assert average(time, value, 0.5, 1.5) == pytest.approx(2.0)
    assert average(time, value, 0.0, 2.0) == pytest.approx(2.0)


def test_average_of_unequal_halves():
    time = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    value = [1.0, 1.0, 4.0, 4.0]
    assert average(time, value, 0.0, 3.0) == pytest.approx(3.0, rel=1e-6)


def test_average_outside_the_run_fails():
    with pytest.raises(spice.SimulationError):
        average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
