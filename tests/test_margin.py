# =============================================================================
# test_margin.py: sampling margin extraction
# =============================================================================

import pytest

from prolux.margin import bit_margins, summary

PERIOD = 3.125e-6


def received(sent, widths, delay):
    starts = [5e-6 + k * PERIOD for k in range(len(sent))]
    rising = [start + 0.05e-6 for start in starts]
    falling = [rise + width for rise, width in zip(rising, widths)]
    clock = [rise + delay for rise in rising]
    return starts, rising, falling, clock


def test_nominal_margins():
    sent = [1, 0]
    starts, rising, falling, clock = received(sent, [1.5e-6, 0.5e-6], 1.0e-6)
    results = bit_margins(sent, starts, PERIOD, rising, falling, clock)
    assert results[0]["margin"] == pytest.approx(0.5e-6)
    assert results[1]["margin"] == pytest.approx(0.5e-6)
    assert results[0]["delay"] == pytest.approx(1.0e-6)


def test_sign_follows_the_bit():
    sent = [1, 0]
    # the one ends before the sample, the zero is still high at it
    starts, rising, falling, clock = received(sent, [0.9e-6, 1.2e-6], 1.0e-6)
    results = bit_margins(sent, starts, PERIOD, rising, falling, clock)
    assert results[0]["margin"] == pytest.approx(-0.1e-6)
    assert results[1]["margin"] == pytest.approx(-0.2e-6)


@pytest.mark.parametrize("widths, worst", [
    ([1.5e-6, 0.7e-6], 0.3e-6),
    ([1.2e-6, 0.5e-6], 0.2e-6),
])
def test_least_margin_in_both_orders(widths, worst):
    for order in (1, -1):
        sent = [1, 0][::order]
        w = widths[::order]
        starts, rising, falling, clock = received(sent, w, 1.0e-6)
        result = summary(bit_margins(sent, starts, PERIOD, rising, falling, clock), PERIOD)
        assert result["margin"] == pytest.approx(worst)


def test_widest_zero_and_narrowest_one():
    sent = [0, 0, 1, 1]
    widths = [0.55e-6, 0.62e-6, 1.45e-6, 1.38e-6]
    starts, rising, falling, clock = received(sent, widths, 1.0e-6)
    result = summary(bit_margins(sent, starts, PERIOD, rising, falling, clock), PERIOD)
    assert result["widest_zero"] == pytest.approx(0.62e-6)
    assert result["narrowest_one"] == pytest.approx(1.38e-6)


def test_missing_clock_edge_counts_as_minus_one_period():
    sent = [1, 0]
    starts, rising, falling, clock = received(sent, [1.5e-6, 0.5e-6], 1.0e-6)
    results = bit_margins(sent, starts, PERIOD, rising, falling, clock[:1])
    result = summary(results, PERIOD)
    assert result["missing"] == 1
    assert result["margin"] == pytest.approx(-PERIOD)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        bit_margins([1, 3], [0, PERIOD], PERIOD, [], [], [])
    with pytest.raises(ValueError):
        bit_margins([1, 0], [0], PERIOD, [], [], [])
    with pytest.raises(ValueError):
        summary([], PERIOD)


def test_width_kept_when_the_clock_edge_is_missing():
    sent = [0, 1]
    starts, rising, falling, clock = received(sent, [0.45e-6, 1.5e-6], 1.0e-6)
    found = summary(bit_margins(sent, starts, PERIOD, rising, falling, clock[1:]), PERIOD)
    assert found["widest_zero"] == pytest.approx(0.45e-6)
    assert found["missing"] == 1


def test_edge_search_in_sorted_times():
    from prolux.margin import count_in, first_after, first_in
    times = [1.0, 2.0, 2.0, 5.0]
    assert first_in(times, 2.0, 5.0) == 2.0
    assert first_in(times, 2.5, 5.0) is None
    assert first_after(times, 2.0) == 5.0
    assert first_after(times, 5.0) is None
    assert count_in(times, 1.0, 5.0) == 3
