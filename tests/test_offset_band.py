# =============================================================================
# test_offset_band.py: slicing offset band from the offset sweep
# =============================================================================

import re
from pathlib import Path

import pytest

from prolux import linecode, offset_band
from prolux.offset_band import band, read_points, received_widths, slicing_point

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def pulse_train(widths, delay=0.1e-6, step=10e-9):
    """rx_pulse of the pattern, each bit's pulse given its own width."""
    bits, starts = offset_band.pattern_starts()
    assert len(widths) == len(bits)
    end = starts[-1] + linecode.BIT_PERIOD + 1e-6
    time, value = [], []
    t = 0.0
    while t <= end:
        high = any(s + delay <= t < s + delay + w for s, w in zip(starts, widths))
        time.append(t)
        value.append(VDD if high else 0.0)
        t += step
    return time, value


def sent_widths(zero, one):
    return [one if bit == "1" else zero for bit in offset_band.PATTERN]


# ---- Received widths -------------------------------------------------------------

def test_widths_of_a_known_train():
    zero, one = received_widths(*pulse_train(sent_widths(0.55e-6, 1.45e-6)), VDD / 2)
    assert zero == pytest.approx(0.55e-6, abs=15e-9)
    assert one == pytest.approx(1.45e-6, abs=15e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_zero_and_narrowest_one_in_both_orders(order):
    widths = sent_widths(0.50e-6, 1.50e-6)
    zeros = [k for k, bit in enumerate(offset_band.PATTERN) if bit == "0"][::order]
    ones = [k for k, bit in enumerate(offset_band.PATTERN) if bit == "1"][::order]
    widths[zeros[0]] = 0.58e-6
    widths[ones[0]] = 1.41e-6
    zero, one = received_widths(*pulse_train(widths), VDD / 2)
    assert zero == pytest.approx(0.58e-6, abs=15e-9)
    assert one == pytest.approx(1.41e-6, abs=15e-9)


def test_inverted_train_is_refused():
    time, value = pulse_train(sent_widths(0.5e-6, 1.5e-6))
    with pytest.raises(ValueError):
        received_widths(time, [VDD - v for v in value], VDD / 2)


def test_missing_pulse_is_refused():
    widths = sent_widths(0.5e-6, 1.5e-6)
    widths[0] = 0.0
    with pytest.raises(ValueError, match="missing"):
        received_widths(*pulse_train(widths), VDD / 2)


def test_chatter_inside_a_bit_is_refused():
    time, value = pulse_train(sent_widths(0.5e-6, 1.5e-6))
    _, starts = offset_band.pattern_starts()
    value = [VDD if starts[0] + 2.0e-6 <= t < starts[0] + 2.1e-6 else v
             for t, v in zip(time, value)]
    with pytest.raises(ValueError, match="rising edges"):
        received_widths(time, value, VDD / 2)


def test_short_record_is_refused():
    time, value = pulse_train(sent_widths(0.5e-6, 1.5e-6))
    with pytest.raises(ValueError, match="ends before"):
        received_widths(time[: len(time) // 2], value[: len(value) // 2], VDD / 2)


# ---- Slicing point ---------------------------------------------------------------

def dc_sweep(flip_at, gain, drawn):
    sweep = [-0.05 + 0.001 * k for k in range(301)]
    s2_in = [1.3 + (v - flip_at) / (1 + gain) for v in sweep]
    pulse = [VDD if v > flip_at else 0.0 for v in sweep]
    current = [-drawn] * len(sweep)
    return sweep, s2_in, pulse, current


def test_offset_and_current_of_a_linear_stage():
    # I R2 of 45 mV over 1 + A2 of 9 is 5 mV at the input
    offset, drawn = slicing_point(*dc_sweep(0.0455, 8.0, 9.2e-9), VDD / 2)
    assert offset == pytest.approx(0.0455 / 9, rel=0.02)
    assert drawn == pytest.approx(9.2e-9)


def test_offset_below_the_rest_point_is_negative():
    offset, _ = slicing_point(*dc_sweep(-0.0205, 8.0, -4e-9), VDD / 2)
    assert offset == pytest.approx(-0.0205 / 9, rel=0.02)


def test_sweep_without_a_flip_is_refused():
    sweep, s2_in, pulse, current = dc_sweep(0.0455, 8.0, 9e-9)
    with pytest.raises(ValueError, match="crosses 0 times"):
        slicing_point(sweep, s2_in, [0.0] * len(pulse), current, VDD / 2)


def test_sweep_that_misses_zero_is_refused():
    sweep, s2_in, pulse, current = dc_sweep(0.0455, 8.0, 9e-9)
    with pytest.raises(ValueError, match="span"):
        slicing_point([v + 0.1 for v in sweep], s2_in, pulse, current, VDD / 2)


# ---- Band ------------------------------------------------------------------------

def sweep_points(offsets_mv):
    # w0 reaches 0.60 us at 5 mV and w1 reaches 1.40 us at 8 mV
    return [{"offset": mv * 1e-3, "current": mv * 1.5e-9,
             "zero": (0.65 - 0.010 * mv) * 1e-6, "one": (1.50 - 0.0125 * mv) * 1e-6}
            for mv in offsets_mv]


@pytest.mark.parametrize("order", [1, -1])
def test_band_edges_in_both_orders(order):
    low, high = band(sweep_points([2, 3, 4, 6, 7, 9, 10])[::order])
    assert low["offset"] == pytest.approx(5e-3)
    assert high["offset"] == pytest.approx(8e-3)
    assert low["current"] == pytest.approx(7.5e-9)
    assert low["one"] == pytest.approx(1.4375e-6)
    assert high["zero"] == pytest.approx(0.57e-6)


def test_band_beyond_the_sweep_is_refused():
    with pytest.raises(ValueError, match="narrowest one"):
        band(sweep_points([2, 3, 4, 6, 7]))
    with pytest.raises(ValueError, match="widest zero"):
        band(sweep_points([6, 7, 9]))
    with pytest.raises(ValueError):
        band(sweep_points([4]))


# ---- Files -----------------------------------------------------------------------

def test_empty_folder_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no sweep points"):
        read_points(tmp_path, VDD)


def test_garbled_slicing_file_is_refused(tmp_path):
    time, value = pulse_train(sent_widths(0.5e-6, 1.5e-6))
    (tmp_path / "pulses_1").write_text(
        "".join(f"{t} {v} {t} 1.3\n" for t, v in zip(time, value)))
    (tmp_path / "slicing_1").write_text("-0.05 1.3 -0.05\n")
    with pytest.raises(Exception):
        read_points(tmp_path, VDD)


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        offset_band.main()


def test_deck_light_matches_the_pattern():
    text = (ROOT / "benches" / "offset_sweep.sp").read_text()
    start = text.index("vlight   light")
    body = text[start:text.index(")", start)]
    values = re.findall(r"([0-9.]+)u\s+([01])", body)
    rises = [float(t) * 1e-6 for (t, v), (_, before) in zip(values[1:], values)
             if v == "1" and before == "0"]
    bits = offset_band.SETTLE_BITS + offset_band.PATTERN
    starts = [offset_band.FIRST_PULSE + k * linecode.BIT_PERIOD for k in range(len(bits))]
    assert len(rises) == len(bits)
    for rise, start in zip(rises, starts):
        assert rise == pytest.approx(start + 20e-9, abs=1e-12)
    _, pattern_starts = offset_band.pattern_starts()
    assert pattern_starts[0] == pytest.approx(starts[len(offset_band.SETTLE_BITS)])
