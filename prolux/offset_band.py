# =============================================================================
# offset_band.py: usable band of the slicing offset
# =============================================================================

import os
from pathlib import Path

from . import linecode, margin, spice, waveform

# Light pattern of benches/offset_sweep.sp
SETTLE_BITS = "1" * 15
PATTERN = "0" + "1" * 8 + "000" + "1"
FIRST_PULSE = 4e-6

WIDEST_ZERO = 0.60e-6
NARROWEST_ONE = 1.40e-6


def pattern_starts():
    """Sent bits and their start times, settling bits left out."""
    first = FIRST_PULSE + len(SETTLE_BITS) * linecode.BIT_PERIOD
    bits = [int(bit) for bit in PATTERN]
    starts = [first + k * linecode.BIT_PERIOD for k in range(len(bits))]
    return bits, starts


def received_widths(time, pulse, threshold):
    """Widest received zero and narrowest received one of the pattern.

    A pulse that is missing, or a second rising edge inside a bit, makes the
    point unusable, because the widths would then belong to other pulses."""
    bits, starts = pattern_starts()
    if time[-1] < starts[-1] + linecode.BIT_PERIOD:
        raise ValueError("pulse record ends before the pattern does")
    rising, falling = waveform.crossings(time, pulse, threshold)
    for start in starts:
        inside = [t for t in rising if start <= t < start + linecode.BIT_PERIOD]
        if len(inside) > 1:
            raise ValueError(f"{len(inside)} rising edges in the bit at {start * 1e6:.2f} us")
    results = margin.bit_margins(bits, starts, linecode.BIT_PERIOD, rising, falling, [])
    missing = [r for r in results if r["width"] is None]
    if missing:
        raise ValueError(f"{len(missing)} received pulses missing")
    zeros = [r["width"] for r in results if r["bit"] == 0]
    ones = [r["width"] for r in results if r["bit"] == 1]
    return max(zeros), min(ones)


def slicing_point(sweep, s2_in, pulse, current, threshold):
    """Offset referred to s2_in and the total offset current, from a DC sweep
    of the break source between s2_in and the feedback end of R2."""
    if not len(sweep) == len(s2_in) == len(pulse) == len(current):
        raise ValueError("slicing columns differ in length")
    if not sweep[0] < 0 < sweep[-1]:
        raise ValueError("slicing sweep does not span 0 V")
    rest = interpolate(sweep, s2_in, 0.0)
    drawn = -interpolate(sweep, current, 0.0)
    rising, falling = waveform.crossings(sweep, pulse, threshold)
    found = rising + falling
    if len(found) != 1:
        raise ValueError(f"rx_pulse crosses {len(found)} times in the slicing sweep")
    flip = interpolate(sweep, s2_in, found[0])
    return flip - rest, drawn


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k] <= xs[k - 1]:
            raise ValueError("sweep must rise")
        if xs[k - 1] <= x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise ValueError(f"{x} outside the sweep")


def crossing(points, key, limit):
    """Offset at which points[key] passes limit, between neighbouring points."""
    for low, high in zip(points, points[1:]):
        a, b = low[key] - limit, high[key] - limit
        if a == 0:
            return low
        if (a < 0) != (b < 0):
            share = a / (a - b)
            return {name: low[name] + share * (high[name] - low[name]) for name in low}
    return None


def band(points):
    """Lowest and highest offset that still meet both widths.

    The received widths fall as the offset rises, so the low edge is where
    the widest zero comes down to its limit and the high edge is where the
    narrowest one does."""
    if len(points) < 2:
        raise ValueError("a band needs two sweep points")
    points = sorted(points, key=lambda point: point["offset"])
    low = crossing(points, "zero", WIDEST_ZERO)
    high = crossing(points, "one", NARROWEST_ONE)
    if low is None:
        raise ValueError("widest zero never crosses its limit in the sweep")
    if high is None:
        raise ValueError("narrowest one never crosses its limit in the sweep")
    return low, high


def read_points(folder, vdd):
    points = []
    index = 1
    while (Path(folder) / f"pulses_{index}").exists():
        time, (pulse, _) = spice.read_table(Path(folder) / f"pulses_{index}", 2)
        sweep, (s2_in, pulse_dc, current) = spice.read_table(
            Path(folder) / f"slicing_{index}", 3)
        offset, drawn = slicing_point(sweep, s2_in, pulse_dc, current, vdd / 2)
        try:
            zero, one = received_widths(time, pulse, vdd / 2)
        except ValueError as error:
            print(f"point {index}: {error}")
            zero = one = None
        points.append({"index": index, "offset": offset, "current": drawn,
                       "zero": zero, "one": one})
        index += 1
    if index == 1:
        raise ValueError(f"no sweep points in {folder}")
    return points


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ValueError("not run by signoff, SIGNOFF_DIR or SIGNOFF_VDD missing")
    points = read_points(folder, float(vdd))
    for point in points:
        widths = ("unusable" if point["zero"] is None else
                  f"{point['zero'] * 1e6:.3f} / {point['one'] * 1e6:.3f} us")
        print(f"point {point['index']}: {point['offset'] * 1e3:.2f} mV, "
              f"{point['current'] * 1e9:.2f} nA, widths {widths}")
    usable = [{name: point[name] for name in ("offset", "current", "zero", "one")}
              for point in points if point["zero"] is not None]
    low, high = band(usable)
    print(f"band_low_mv = {low['offset'] * 1e3:.3f}")
    print(f"band_high_mv = {high['offset'] * 1e3:.3f}")
    print(f"band_low_na = {low['current'] * 1e9:.3f}")
    print(f"band_high_na = {high['current'] * 1e9:.3f}")
    print(f"low_edge_one_us = {low['one'] * 1e6:.4f}")
    print(f"high_edge_zero_us = {high['zero'] * 1e6:.4f}")


if __name__ == "__main__":
    spice.command_main("offset_band", main)
