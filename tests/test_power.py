# =============================================================================
# test_power.py: supply power and logic checks
# =============================================================================

import pytest

from prolux import linecode, power
from prolux.power import (average_power, decode_stream, edge_points, pwl_text,
                          sampled_bits, strobed_bytes, value_at)


# ---- Average power -------------------------------------------------------------

def test_steady_draw():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    current = [-5e-6] * 4
    assert average_power(time, current, 1.8, 0.5e-6, 2.5e-6) == pytest.approx(9e-6)


def test_sourced_current_is_negative_power():
    time = [0.0, 1e-6]
    assert average_power(time, [2e-6, 2e-6], 1.8, 0.0, 1e-6) == pytest.approx(-3.6e-6)


def test_pulse_inside_window():
    # 10 uA for a quarter of the window over a 1 uA floor
    time = [0.0, 1e-6, 1e-6, 2e-6, 2e-6, 4e-6]
    current = [-1e-6, -1e-6, -11e-6, -11e-6, -1e-6, -1e-6]
    assert average_power(time, current, 2.0, 0.0, 4e-6) == pytest.approx(7e-6)


def test_window_edges_inside_steps():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    current = [0.0, -2e-6, -4e-6, -6e-6]
    # mean current of the ramp from 0.5 us to 2.5 us is 3 uA
    assert average_power(time, current, 1.0, 0.5e-6, 2.5e-6) == pytest.approx(3e-6)
    assert average_power(time, current, 1.0, 1e-6, 3e-6) == pytest.approx(4e-6)


def test_trapezoidal_ringing_averages_out_at_any_window_edge():
    # a 37 uA swing of alternate sign about a 1 uA draw, as a supply current
    # shows under the trapezoidal rule
    time = [k * 1e-6 for k in range(11)]
    current = [-1e-6 + 37e-6 * (-1) ** k for k in range(11)]
    for start, stop in [(0.5e-6, 9.5e-6), (0.2e-6, 7.9e-6), (1.7e-6, 4.1e-6)]:
        assert average_power(time, current, 1.8, start, stop) == pytest.approx(1.8e-6)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1e-6], [-1e-6], 0.0, 1e-6),
    ([0.0], [-1e-6], 0.0, 1e-6),
    ([0.0, 1e-6], [-1e-6, -1e-6], 0.0, 2e-6),
    ([0.0, 1e-6], [-1e-6, -1e-6], 1e-6, 0.5e-6),
    ([0.0, 2e-6, 1e-6], [-1e-6] * 3, 0.0, 1e-6),
    ([0.0, 1e-6], [-1e-6, float("nan")], 0.0, 1e-6),
])
def test_bad_record_or_window_fails(time, current, start, stop):
    with pytest.raises(ValueError):
        average_power(time, current, 1.8, start, stop)


# ---- PWL text -----------------------------------------------------------

def test_pwl_text_is_continued():
    text = pwl_text([(k * 1e-9, 0.0) for k in range(6)], per_line=4)
    assert text.startswith("pwl(") and text.endswith(")")
    assert text.count("\n+ ") == 1


# ---- Reference decode --------------------------------------------------------------

def test_frame_decodes_to_its_bytes():
    bits = [int(bit) for bit in linecode.IDLE * 3 + linecode.frame_bits() + linecode.IDLE]
    result = decode_stream(bits)
    assert result == {"starts": 1, "bytes": list(linecode.TEST_FRAME_BYTES),
                      "end": True, "error": False}


def test_low_nibble_comes_first():
    data = (0x1E, 0x07)
    bits = [int(bit) for bit in linecode.IDLE + linecode.frame_bits(data)]
    assert decode_stream(bits)["bytes"] == [0x1E, 0x07]


def test_bad_symbol_is_an_error():
    bits = [int(bit) for bit in linecode.IDLE + linecode.START + "00000" + linecode.IDLE]
    result = decode_stream(bits)
    assert result["error"] and result["bytes"] == [] and not result["end"]


def test_idle_has_no_start():
    assert decode_stream([1] * 40)["starts"] == 0


def test_garbled_bit_fails():
    with pytest.raises(ValueError):
        decode_stream([1, 0, None])


def test_data_is_read_at_falling_clock():
    time = [k * 1e-6 for k in range(9)]
    clock = [0, 1.8, 0, 1.8, 0, 1.8, 0, 1.8, 0]
    data = [1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8]
    # falls at 1.5, 3.5, 5.5 and 7.5 us; the first is before the reset release
    assert sampled_bits(time, clock, data, 0.9, after=2e-6) == [0, 0, 1]


# ---- Gate-level strobes --------------------------------------------------------------

def test_bytes_read_at_strobe():
    time = [0.0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 3e-6]
    valid = [0, 0, 1.8, 1.8, 0, 0]
    lines = [[1.8] * 6 if (0xA5 >> k) & 1 else [0.0] * 6 for k in range(8)]
    assert strobed_bytes(time, valid, lines, 0.9) == [0xA5]


def test_strobe_that_never_falls_fails():
    time = [0.0, 1e-6, 2e-6]
    with pytest.raises(ValueError):
        strobed_bytes(time, [0, 0, 1.8], [[0.0] * 3] * 8, 0.9)


def test_missing_byte_line_fails():
    with pytest.raises(ValueError):
        strobed_bytes([0.0, 1e-6], [0, 0], [[0.0, 0.0]] * 7, 0.9)


# ---- Supply meters -----------------------------------------------------------------

TOP = """.subckt prolux_rx vdd vss pd rx_pulse
xbias   vdd vss vbp vbn prolux_bias
xtia    pd pd tia_out vdd vss vbp vbn prolux_tia
cw_vbp  vbp vss 5f
.ends prolux_rx
"""


def test_each_block_gets_its_own_supply_meter():
    from prolux.benches.power import metered
    text = metered(TOP, blocks=("bias", "tia"))
    assert "vmeter_bias vdd vdd_bias dc 0" in text
    assert "xtia pd pd tia_out vdd_tia vss vbp vbn prolux_tia" in text
    assert "xbias vdd_bias vss vbp vbn prolux_bias" in text
    assert "cw_vbp  vbp vss 5f" in text


def test_meter_needs_every_block():
    from prolux.benches.power import metered
    from prolux.spice import SimulationError
    with pytest.raises(SimulationError):
        metered(TOP, blocks=("bias", "tia", "delay"))
    with pytest.raises(SimulationError):
        metered(TOP.replace("xtia    pd pd tia_out vdd", "xtia    pd vdd tia_out vdd"),
                blocks=("bias", "tia"))


# ---- Edge replay ---------------------------------------------------------------


def pulse_record(rise=10e-9, fall=4e-9, high=1.8):
    """A pulse sampled every nanosecond, rising at 100 ns and falling at 300 ns."""
    time = [k * 1e-9 for k in range(501)]

    def level(t):
        if t < 100e-9:
            return 0.0
        if t < 100e-9 + rise:
            return high * (t - 100e-9) / rise
        if t < 300e-9:
            return high
        if t < 300e-9 + fall:
            return high * (1 - (t - 300e-9) / fall)
        return 0.0
    return time, [level(t) for t in time]


def test_edges_keep_their_times_and_slopes():
    time, values = pulse_record()
    points = edge_points(time, values, 0.0, 1.8)
    assert len(points) == 6
    assert points[1] == pytest.approx((100e-9, 0.0), abs=1e-10)
    assert points[2] == pytest.approx((110e-9, 1.8), abs=1e-10)
    assert points[3] == pytest.approx((300e-9, 1.8), abs=1e-10)
    assert points[4] == pytest.approx((304e-9, 0.0), abs=1e-10)


def test_swapped_slopes_are_seen():
    time, values = pulse_record(rise=4e-9, fall=10e-9)
    points = edge_points(time, values, 0.0, 1.8)
    assert points[2][0] - points[1][0] == pytest.approx(4e-9, abs=1e-10)
    assert points[4][0] - points[3][0] == pytest.approx(10e-9, abs=1e-10)


def test_a_record_that_starts_high_falls_first():
    time, values = pulse_record()
    inverted = [1.8 - value for value in values]
    points = edge_points(time, inverted, 0.0, 1.8)
    assert points[0][1] == 1.8
    assert points[2][1] == 0.0


def test_a_quiet_record_is_two_points():
    assert edge_points([0.0, 1e-6], [0.0, 0.01], 0.0, 1.8) == [(0.0, 0.0), (1e-6, 0.0)]


def test_a_garbled_record_fails():
    with pytest.raises(ValueError):
        edge_points([0.0], [0.0], 0.0, 1.8)
    with pytest.raises(ValueError):
        edge_points([0.0, 2e-9, 1e-9], [0.0, 1.8, 0.0], 0.0, 1.8)
    with pytest.raises(ValueError):
        edge_points([0.0, 1e-9], [0.0, float("nan")], 0.0, 1.8)
    with pytest.raises(ValueError):
        edge_points([0.0, 1e-9], [0.0, 1.8], 1.8, 0.0)


def test_an_edge_that_stops_short_gets_the_shortest_ramp():
    # rises to 1.0 V only (above the middle, short of 90 %), then falls
    time = [0.0, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9]
    values = [0.0, 1.0, 1.0, 0.0, 0.0, 0.0]
    points = edge_points(time, values, 0.0, 1.8)
    times = [t for t, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[2][0] - points[1][0] == pytest.approx(1e-9, abs=1e-12)
    assert points[2][0] < 20e-9


# ---- Late start of the logic replay ---------------------------------------------

CLOCK_TIME = [0.0, 1.0e-6, 1.001e-6, 2.0e-6, 2.001e-6, 4.0e-6]
CLOCK_LEVEL = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]


def test_quiet_start_takes_a_low_and_still_clock():
    assert power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 3.0e-6, 0.9) == 3.0e-6
    assert power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 0.5e-6, 0.9) == 0.5e-6


def test_quiet_start_refuses_a_high_clock_or_a_near_edge():
    with pytest.raises(ValueError):
        power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 1.5e-6, 0.9)
    with pytest.raises(ValueError):
        power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 0.9e-6, 0.9)
    with pytest.raises(ValueError):
        power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 2.1e-6, 0.9)
    with pytest.raises(ValueError):
        power.quiet_start(CLOCK_TIME, CLOCK_LEVEL, 5.0e-6, 0.9)


def test_shifted_record_starts_at_zero_with_the_level_there():
    time, values = power.shifted([0.0, 1e-6, 2e-6, 3e-6], [0.0, 1.0, 3.0, 3.0], 1.5e-6)
    assert time == pytest.approx([0.0, 0.5e-6, 1.5e-6])
    assert values == pytest.approx([2.0, 3.0, 3.0])


def test_shifted_refuses_a_garbled_record():
    with pytest.raises(ValueError):
        power.shifted([0.0, 1e-6], [0.0], 0.5e-6)
