# =============================================================================
# loop.py: phase margin from a loop-gain sweep
# =============================================================================

import math
import os
import sys
from pathlib import Path


def unwrap(phases):
    """Continuous phase in degrees."""
    out = [phases[0]]
    for value in phases[1:]:
        step = value - out[-1]
        step -= 360.0 * round(step / 360.0)
        out.append(out[-1] + step)
    return out


def phase_margin(freq, magnitude, phase_deg):
    """Least margin over every unity crossing of the loop gain T.

    T is the return ratio, so negative feedback has a phase near 0 at low
    frequency. The margin is the distance of the phase at the crossing from
    +-180 degrees, so a leading phase counts as well as a lagging one."""
    if not len(freq) == len(magnitude) == len(phase_deg):
        raise ValueError("columns differ in length")
    if len(freq) < 3:
        raise ValueError("too few points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError("frequency must rise")
    if any(not m > 0 for m in magnitude):
        raise ValueError("magnitude must be positive")
    phase = unwrap(list(phase_deg))
    if abs(phase[0]) > 90.0:
        raise ValueError(f"low-frequency phase {phase[0]:.0f} deg: not a return "
                         "ratio of negative feedback")
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    margins = []
    for k in range(1, len(freq)):
        a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
        if (a > 0) != (b > 0) or b == 0:
            share = a / (a - b)
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            angle -= 360.0 * round(angle / 360.0)
            margins.append(180.0 - abs(angle))
    if not margins:
        raise ValueError("loop gain never crosses 1")
    return min(margins)


def read_sweep(path):
    """wrdata output of mag(T) and phase in degrees: f, |T|, f, phase."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no loop-gain file {path}")
    freq, magnitude, phase = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns")
        try:
            f, m, _, p = (float(field) for field in fields)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not numeric") from error
        freq.append(f)
        magnitude.append(m)
        phase.append(p)
    return freq, magnitude, phase


def main(argv):
    """Print the phase margin of a sweep that a loop deck wrote."""
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m prolux.loop FILE")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1]
    margin = phase_margin(*read_sweep(path))
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
