# =============================================================================
# power.py: supply power and logic checks from records
# =============================================================================

import math

from . import linecode, waveform


def check_record(time, values):
    if len(time) != len(values):
        raise ValueError("time and value differ in length")
    if len(time) < 2:
        raise ValueError("a record needs two points")
    for k, (when, value) in enumerate(zip(time, values)):
        if not (math.isfinite(when) and math.isfinite(value)):
            raise ValueError(f"point {k} is not a finite number")
        if k and when < time[k - 1]:
            raise ValueError(f"time runs backwards at point {k}")


def value_at(time, values, when):
    """Linear interpolation inside the record."""
    check_record(time, values)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:.4e} s lies outside the record")
    for k in range(1, len(time)):
        if time[k] >= when:
            span = time[k] - time[k - 1]
            if span == 0:
                return values[k]
            weight = (when - time[k - 1]) / span
            return values[k - 1] + weight * (values[k] - values[k - 1])
    return values[-1]


def time_average(time, values, start, stop):
    """Mean of a record over a window, from its integral by trapezoids.

    The integral is taken between the record's own points and interpolated
    linearly at the window's ends. A source current under the trapezoidal
    rule alternates in sign from point to point about its mean, so
    interpolating the current itself at an end inside a long step would add
    half a step of that swing."""
    check_record(time, values)
    if not stop > start:
        raise ValueError("the window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is not inside the record")

    integral = [0.0]
    for k in range(1, len(time)):
        integral.append(integral[-1] + 0.5 * (values[k - 1] + values[k]) * (time[k] - time[k - 1]))
    return (value_at(time, integral, stop) - value_at(time, integral, start)) / (stop - start)


def average_power(time, current, volts, start, stop):
    """Mean power delivered by a fixed-voltage source over a window.

    The current is the source's branch current as ngspice reports it, which
    is negative while the source delivers power."""
    return -volts * time_average(time, current, start, stop)


def edge_points(time, values, low, high, shortest=1e-9):
    """A logic record rebuilt from its edges, two PWL points an edge.

    Each crossing of the mid level becomes a ramp between the rails that
    passes the crossing with the record's own 10 to 90 % slope, taken
    between the neighbouring crossings. An edge that never reaches 10 or 90 %
    there (a glitch, or the supply ramp) gets the shortest ramp. A replay
    built from every recorded point makes ngspice take a time point at each
    of them."""
    check_record(time, values)
    if not high > low:
        raise ValueError("the high rail must lie above the low rail")
    swing = high - low
    middle = low + 0.5 * swing
    rising, falling = waveform.crossings(time, values, middle)
    rise10, fall10 = waveform.crossings(time, values, low + 0.1 * swing)
    rise90, fall90 = waveform.crossings(time, values, low + 0.9 * swing)
    edges = sorted([(when, 1) for when in rising] + [(when, 0) for when in falling])
    bounds = [time[0]] + [when for when, _ in edges] + [time[-1]]

    def span(index, starts, ends):
        when, before, after = bounds[index + 1], bounds[index], bounds[index + 2]
        start = max((t for t in starts if before <= t <= when), default=None)
        end = min((t for t in ends if when <= t <= after), default=None)
        if start is None or end is None:
            return shortest
        return max((end - start) / 0.8, shortest)

    level = 1 if values[0] >= middle else 0
    points = [(time[0], high if level else low)]
    for index, (when, new) in enumerate(edges):
        if new == level:
            raise ValueError(f"two {'rising' if new else 'falling'} edges in a row at {when:.4e} s")
        if new:
            duration = span(index, rise10, rise90)
        else:
            duration = span(index, fall90, fall10)
        start = max(when - duration / 2, points[-1][0] + 1e-12)
        end = max(when + duration / 2, start + 1e-12)
        points += [(start, high if level else low), (end, high if new else low)]
        level = new
    if time[-1] > points[-1][0]:
        points.append((time[-1], high if level else low))
    return points


def quiet_start(time, clock, target, level, guard=300e-9):
    """The moment target itself, which must find the clock low and still.

    A replay that starts there begins with its reset, so a clock edge close
    to it would reach the logic half reset."""
    check_record(time, clock)
    if not time[0] <= target <= time[-1]:
        raise ValueError(f"start {target:.4e} s lies outside the record")
    rising, falling = waveform.crossings(time, clock, level)
    near = [when for when in rising + falling if abs(when - target) < guard]
    if near or value_at(time, clock, target) > level:
        raise ValueError(f"the clock is not low and still at {target:.4e} s")
    return target


def shifted(time, values, start):
    """The record from a start on, with the start as time zero."""
    check_record(time, values)
    kept = [(when - start, value) for when, value in zip(time, values) if when > start]
    return [0.0] + [when for when, _ in kept], [value_at(time, values, start)] + [value for _, value in kept]


def pwl_text(points, per_line=4):
    """PWL source values with continuation lines."""
    pairs = [f"{t:.9e} {v:.5e}" for t, v in points]
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def sampled_bits(time, clock, data, level, after):
    """Data at each falling clock crossing after a time, as the decoder reads it."""
    check_record(time, data)
    _, falling = waveform.crossings(time, clock, level)
    return [int(value_at(time, data, when) > level) for when in falling if when > after]


def decode_stream(bits):
    """Start symbols, bytes, end and error flags of a received bit stream."""
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")
    result = {"starts": 0, "bytes": [], "end": False, "error": False}
    state = "search"
    window = ""
    symbol = ""
    low = None
    for bit in bits:
        window = (window + str(bit))[-10:]

        if state == "search":
            if window == linecode.START:
                result["starts"] += 1
                state, symbol, low = "data", "", None
            continue

        symbol += str(bit)
        if len(symbol) < 5:
            continue
        nibble = linecode.decode_symbol(symbol)
        if state == "data" and nibble is not None:
            if low is None:
                low = nibble
            else:
                result["bytes"].append(low | nibble << 4)
                low = None
        elif state == "data" and symbol == linecode.END[:5] and low is None:
            state = "tail"
        elif state == "tail" and symbol == linecode.END[5:]:
            result["end"] = True
            state = "search"
        else:
            result["error"] = True
            state = "search"
        symbol = ""
    return result


def strobed_bytes(time, valid, byte_bits, level):
    """Bytes on the byte_data lines, read in the middle of each byte_valid pulse."""
    if len(byte_bits) != 8:
        raise ValueError(f"expected 8 byte lines, got {len(byte_bits)}")
    rising, falling = waveform.crossings(time, valid, level)
    data = []
    for rise in rising:
        fall = next((when for when in falling if when > rise), None)
        if fall is None:
            raise ValueError(f"byte_valid rises at {rise:.4e} s and never falls")
        middle = 0.5 * (rise + fall)
        byte = 0
        for k, line in enumerate(byte_bits):
            byte |= int(value_at(time, line, middle) > level) << k
        data.append(byte)
    return data
