# =============================================================================
# test_ambient.py: stimulus and figures of the ambient step bench
# =============================================================================

import pytest

from prolux import linecode, receiver
from prolux.benches import ambient


def points(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_two_frames_with_a_gap():
    bits, frame, first, second = ambient.stream()
    assert bits[first:first + len(frame)] == frame
    assert bits[second:second + len(frame)] == frame
    assert second - first - len(frame) == 5 * ambient.GAP_SYMBOLS


def test_ambient_rises_under_the_pulses():
    ramp = ambient.ambient_points(10e-6, 4e-6, 2e-6)
    text, starts = receiver.light_over_ambient("0000", 4e-6, 1e-6, ramp)
    light = dict(points(text))
    assert light[10e-6] == pytest.approx(0.0)
    assert light[14e-6] == pytest.approx(2e-6)
    top = starts[2] + receiver.LIGHT_EDGE
    assert light[top] == pytest.approx(1e-6 + 2e-6 * (top - 10e-6) / 4e-6)
    assert light[starts[3]] == pytest.approx(2e-6 * (starts[3] - 10e-6) / 4e-6)


def test_ramp_before_the_supply_or_backwards_fails():
    with pytest.raises(ValueError):
        receiver.light_over_ambient("01", 4e-6, 1e-6, [(0.0, 0.0), (1e-6, 1e-6)])
    with pytest.raises(ValueError):
        receiver.light_over_ambient("01", 4e-6, 1e-6, [(0.0, 0.0), (5e-6, 0.0), (5e-6, 1e-6)])
    with pytest.raises(ValueError):
        ambient.ambient_points(10e-6, 0.0)


def test_frame_result_reads_only_its_window():
    sent = [int(bit) for bit in linecode.frame_bits()]
    starts = [k * linecode.BIT_PERIOD for k in range(len(sent))]
    events = [(start + 1e-6, bit) for start, bit in zip(starts, sent)]
    changes = {name: [(0.0, 0)] for name in ["d_clk", "d_data", "d_alive", "d_error",
                                             "d_end", "d_valid", "d_start"]}
    changes.update({f"d_byte{k}": [(0.0, 0)] for k in range(8)})
    # a code error before the window, start, two bytes and end inside it
    changes["d_error"] = [(0.0, 0), (1e-6, 1), (2e-6, 0)]
    changes["d_start"] = [(0.0, 0), (40e-6, 1), (43e-6, 0)]
    changes["d_end"] = [(0.0, 0), (120e-6, 1), (123e-6, 0)]
    changes["d_valid"] = [(0.0, 0), (70e-6, 1), (73e-6, 0), (100e-6, 1), (103e-6, 0)]
    for k in range(8):
        first, second = (0x07 >> k) & 1, (0x1E >> k) & 1
        changes[f"d_byte{k}"] = [(0.0, 0), (69e-6, first), (99e-6, second)]
    line, errors, result = ambient.frame_result(changes, sent, starts, events, 0, (10e-6, 130e-6))
    assert (line, errors) == (0, 0)
    assert result["bytes"] == [0x07, 0x1E]
    _, errors, _ = ambient.frame_result(changes, sent, starts, events, 0, (0.0, 130e-6))
    assert errors == 1
    _, errors, _ = ambient.frame_result(changes, sent, starts, events, 0, (80e-6, 130e-6))
    # no start, 0x1E read against 0x07 (3 bits) and 0x1E missing (8 bits)
    assert errors == 1 + 3 + 8
