# =============================================================================
# margin.py: sampling margins of received pulses
# =============================================================================

"""The margin of a bit is the time from its received pulse's falling edge to
its sampling edge (rx_clk rising), positive on the correct side: for a one
the pulse must still be high when sampled, for a zero it must have ended.
Edge times are crossings in time order, so they are searched by bisection,
which keeps a 4 kB payload's 41,000 bits fast."""

from bisect import bisect_left, bisect_right


def first_in(times, start, end):
    """First of sorted times inside [start, end), or None."""
    k = bisect_left(times, start)
    return times[k] if k < len(times) and times[k] < end else None


def first_after(times, start):
    """First of sorted times after start, or None."""
    k = bisect_right(times, start)
    return times[k] if k < len(times) else None


def count_in(times, start, end):
    """How many of sorted times lie inside [start, end)."""
    return bisect_left(times, end) - bisect_left(times, start)


def bit_margins(sent, starts, period, pulse_rising, pulse_falling, clock_rising):
    """Per-bit margin, received width and delay; None where an edge is missing."""
    for bit in sent:
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")
    if len(sent) != len(starts):
        raise ValueError("one start time is needed for each sent bit")
    results = []
    for bit, start in zip(sent, starts):
        rise = first_in(pulse_rising, start, start + period)
        fall = first_after(pulse_falling, rise) if rise is not None else None
        sample = first_in(clock_rising, start, start + period)
        width = fall - rise if fall is not None else None
        if width is None or sample is None:
            results.append({"bit": bit, "margin": None, "width": width, "delay": None})
            continue
        margin = fall - sample if bit == 1 else sample - fall
        results.append({"bit": bit, "margin": margin, "width": width,
                        "delay": sample - rise})
    return results


def summary(results, period):
    """Least margin (a missing edge counts as minus one period), widths, delay."""
    if not results:
        raise ValueError("no bits")
    margins = [r["margin"] if r["margin"] is not None else -period for r in results]
    zeros = [r["width"] for r in results if r["bit"] == 0 and r["width"] is not None]
    ones = [r["width"] for r in results if r["bit"] == 1 and r["width"] is not None]
    delays = [r["delay"] for r in results if r["delay"] is not None]
    return {
        "margin": min(margins),
        "missing": sum(r["margin"] is None for r in results),
        "widest_zero": max(zeros) if zeros else None,
        "narrowest_one": min(ones) if ones else None,
        "delay": sum(delays) / len(delays) if delays else None,
    }
