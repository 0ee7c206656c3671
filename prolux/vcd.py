# =============================================================================
# vcd.py: single-bit value changes from ngspice's eprvcd
# =============================================================================

import re
from pathlib import Path


def read(path):
    """Changes of each one-bit signal as (time in s, value) lists."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no value change file {path}")
    scale = None
    names = {}
    changes = {}
    time = 0.0
    in_header = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("$dumpvars") or line == "$end":
            continue
        if in_header:
            timescale = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
            if timescale:
                unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                scale = int(timescale.group(1)) * unit[timescale.group(2)]
                continue
            var = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
            if var:
                names[var.group(1)] = var.group(2)
                changes[var.group(2)] = []
                continue
            if line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: bad time {line!r}") from error
            continue
        if line[0] in "01xzXZ" and line[1:] in names:
            value = {"0": 0, "1": 1}.get(line[0])
            changes[names[line[1:]]].append((time, value))
            continue
        raise ValueError(f"{path}:{number}: unparsed line {line!r}")
    if scale is None or not names:
        raise ValueError(f"{path}: no timescale or no signals")
    return changes


def value_at(changes, time):
    """Value of a signal just before a time (None before its first change)."""
    value = None
    for when, level in changes:
        if when >= time:
            break
        value = level
    return value


def edges(changes, rising=True):
    """Times of rising (0 to 1) or falling (1 to 0) edges.

    An unknown stretch between two known values is part of the edge, which is
    dated where the new value is reached."""
    found = []
    previous = None
    for time, value in changes:
        if value is None:
            continue
        if previous is not None and value != previous:
            if (rising and value == 1) or (not rising and value == 0):
                found.append(time)
        previous = value
    return found


def window(changes, start, stop):
    """Every signal's changes inside [start, stop), each led by the value it
    held at the start."""
    if not stop > start:
        raise ValueError("the window must end after it starts")
    result = {}
    for name, signal in changes.items():
        inside = [(time, value) for time, value in signal if start <= time < stop]
        before = [value for time, value in signal if time < start]
        if before and not (inside and inside[0][0] == start):
            inside.insert(0, (start, before[-1]))
        result[name] = inside
    return result
