# =============================================================================
# test_biterrors.py: frame bit error counting
# =============================================================================

import pytest

from prolux.biterrors import byte_errors, count_errors, frame_errors, recovered_bits

PERIOD = 3.125e-6
SENT = [1, 1, 0, 0, 0, 1, 0, 0, 0, 1]
STARTS = [10e-6 + k * PERIOD for k in range(len(SENT))]


def perfect_events(latency=1.1e-6):
    return [(start + latency, bit) for start, bit in zip(STARTS, SENT)]


def test_clean_frame_has_no_errors():
    assert count_errors(SENT, STARTS, PERIOD, perfect_events()) == 0


def test_one_flipped_bit_is_one_error():
    events = perfect_events()
    time, bit = events[3]
    events[3] = (time, 1 - bit)
    assert count_errors(SENT, STARTS, PERIOD, events) == 1


def test_missing_edge_is_an_error():
    events = perfect_events()
    del events[4]
    assert count_errors(SENT, STARTS, PERIOD, events) == 1


def test_extra_edge_is_an_error():
    events = perfect_events()
    events.insert(6, (STARTS[5] + 2.9e-6, SENT[5]))
    assert count_errors(SENT, STARTS, PERIOD, events) == 1


def test_nothing_recovered_counts_every_bit():
    assert count_errors(SENT, STARTS, PERIOD, []) == len(SENT)


def test_late_clock_shifts_every_bit_out_of_its_window():
    late = perfect_events(latency=PERIOD + 1.1e-6)
    assert count_errors(SENT, STARTS, PERIOD, late) >= 5


def test_recovered_bits_read_at_next_falling_edge():
    rising = [1e-6, 4e-6, 7e-6]
    falling = [2e-6, 5e-6, 8e-6]
    data = [1, 0, 1]
    assert recovered_bits(rising, falling, data) == [(1e-6, 1), (4e-6, 0), (7e-6, 1)]


def test_falling_edge_before_rising_is_skipped():
    rising = [1e-6, 4e-6]
    falling = [0.5e-6, 2e-6, 5e-6]
    data = [0, 1, 0]
    assert recovered_bits(rising, falling, data) == [(1e-6, 1), (4e-6, 0)]


@pytest.mark.parametrize("events", [
    [(11e-6, 2)],
    [(14e-6, 1), (11e-6, 1)],
])
def test_garbled_events_fail(events):
    with pytest.raises(ValueError):
        count_errors(SENT, STARTS, PERIOD, events)


def test_mismatched_start_list_fails():
    with pytest.raises(ValueError):
        count_errors(SENT, STARTS[:-1], PERIOD, perfect_events())


def test_unknown_bit_is_an_error():
    events = perfect_events()
    time, _ = events[2]
    events[2] = (time, None)
    assert count_errors(SENT, STARTS, PERIOD, events) == 1


# ---- Decoded bytes -----------------------------------------------------------

GOOD = {"bytes": [0x07, 0x1E], "start": True, "end": True, "error": False}


def test_same_bytes_have_no_errors():
    assert byte_errors([0x07, 0x1E], [0x07, 0x1E]) == 0


def test_byte_errors_count_bits_in_either_order():
    assert byte_errors([0x07, 0x1E], [0x06, 0x1E]) == 1
    assert byte_errors([0x06, 0x1E], [0x07, 0x1E]) == 1
    assert byte_errors([0x07, 0x1E], [0x07, 0xE1]) == 8


def test_missing_and_extra_bytes_count_eight_bits():
    assert byte_errors([0x07, 0x1E], [0x07]) == 8
    assert byte_errors([0x07], [0x07, 0x1E]) == 8
    assert byte_errors([0x07, 0x1E], []) == 16


def test_garbled_byte_fails():
    with pytest.raises(ValueError):
        byte_errors([0x07], [256])
    with pytest.raises(ValueError):
        byte_errors([None], [0x07])


def test_frame_errors_add_line_bytes_and_flags():
    assert frame_errors(0, [0x07, 0x1E], GOOD) == 0
    assert frame_errors(2, [0x07, 0x1E], GOOD) == 2
    lost = dict(GOOD, bytes=[0x07], end=False, error=True)
    assert frame_errors(0, [0x07, 0x1E], lost) == 10
    silent = {"bytes": [], "start": False, "end": False, "error": False}
    assert frame_errors(0, [0x07, 0x1E], silent) == 18


def test_frame_errors_need_flags_and_a_count():
    with pytest.raises(ValueError):
        frame_errors(0, [0x07], {"bytes": [0x07], "start": True})
    with pytest.raises(ValueError):
        frame_errors(-1, [0x07], GOOD)
