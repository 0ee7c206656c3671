# =============================================================================
# biterrors.py: bit errors of a received frame
# =============================================================================

"""Each transmitted bit owns one bit period from its pulse's rising edge.
Exactly one sampling edge must fall in that window and carry the right bit,
so a missing or an extra clock edge is an error too."""


def check_bits(bits, unknown=False):
    for bit in bits:
        if bit is None and unknown:
            continue
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")


def recovered_bits(clock_rising, clock_falling, data_at_falling):
    """Sampling instants and the bit the logic reads at the next falling edge.

    An unknown data value (None) stays unknown and counts as an error."""
    if len(clock_falling) != len(data_at_falling):
        raise ValueError("one data value is needed for each falling edge")
    check_bits(data_at_falling, unknown=True)
    events = []
    fall_index = 0
    for k, rise in enumerate(clock_rising):
        if k and rise <= clock_rising[k - 1]:
            raise ValueError("rising edges out of order")
        while fall_index < len(clock_falling) and clock_falling[fall_index] <= rise:
            fall_index += 1
        if fall_index == len(clock_falling):
            break
        events.append((rise, data_at_falling[fall_index]))
    return events


def count_errors(sent, starts, period, events):
    """Frame bits not recovered correctly and in order."""
    check_bits(sent)
    if len(sent) != len(starts):
        raise ValueError("one start time is needed for each sent bit")
    if period <= 0:
        raise ValueError("period must be positive")
    check_bits([bit for _, bit in events], unknown=True)
    times = [time for time, _ in events]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("recovered events out of order")
    errors = 0
    for bit, start in zip(sent, starts):
        inside = [value for time, value in events if start <= time < start + period]
        if len(inside) != 1 or inside[0] != bit:
            errors += 1
    return errors


def byte_errors(sent, decoded):
    """Data bits of the decoded bytes that differ from the sent ones.

    Bytes are compared in order. Each byte missing from the end or decoded
    beyond the sent ones counts all of its 8 bits."""
    for value in list(sent) + list(decoded):
        if not isinstance(value, int) or not 0 <= value <= 0xFF:
            raise ValueError(f"not a byte: {value!r}")
    errors = sum(bin(a ^ b).count("1") for a, b in zip(sent, decoded))
    return errors + 8 * abs(len(sent) - len(decoded))


def frame_errors(line_errors, sent, result):
    """Everything a frame can lose, in bits.

    The recovered line bits, the decoded bytes against the sent ones, and one
    more for each missing frame_start or frame_end and for a code_error."""
    if not isinstance(line_errors, int) or line_errors < 0:
        raise ValueError(f"line errors must be a count, got {line_errors!r}")
    for flag in ("start", "end", "error"):
        if flag not in result:
            raise ValueError(f"decoder result has no {flag} flag")
    flags = (not result["start"]) + (not result["end"]) + bool(result["error"])
    return line_errors + byte_errors(sent, result["bytes"]) + flags
