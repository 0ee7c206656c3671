# =============================================================================
# waveform.py: threshold crossings of sampled waveforms
# =============================================================================


def crossings(time, value, level):
    """Rising and falling crossing times of a level, linearly interpolated."""
    if len(time) != len(value):
        raise ValueError("time and value differ in length")
    if len(time) < 2:
        raise ValueError("a waveform needs two points")
    rising, falling = [], []
    for k in range(1, len(time)):
        if time[k] < time[k - 1]:
            raise ValueError(f"time runs backwards at point {k}")
        before, after = value[k - 1] - level, value[k] - level
        if before < 0 <= after or before >= 0 > after:
            span = value[k] - value[k - 1]
            t = time[k - 1] + (time[k] - time[k - 1]) * (level - value[k - 1]) / span
            (rising if after >= 0 else falling).append(t)
    return rising, falling
