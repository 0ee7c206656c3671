# =============================================================================
# rxmodel.py: the receiver model's step equations in Python
# =============================================================================

"""The discrete-time front end of model/prolux_rx_model.sv, step for step,
so that its slew rates and limiter delays can be fitted to a block run. The
light is the staircase of model/prolux_light.sv."""

from math import exp

from . import linecode

# Parameter names and typical values, as in the SystemVerilog model
DEFAULTS = {
    "STEP_NS":             10.0,
    "TRANSIMPEDANCE_OHM":  71.9e3,
    "TIA_TAU_NS":          15.7,
    "COUPLING_GAIN":       0.96,
    "FEEDBACK_TAU_NS":     16300.0,
    "STAGE2_GAIN":         6.96,
    "FALL_SLEW_V_PER_US":  1.10,
    "RISE_SLEW_V_PER_US":  3.26,
    "SLICE_OFFSET_MV":     6.98,
    "PULSE_RISE_DELAY_NS": 142.0,
    "PULSE_FALL_DELAY_NS": 194.0,
    "TD_CODE0_NS":         771.0,
    "TD_STEP_NS":          90.3,
    "CLOCK_HIGH_NS":       936.0,
}

LIGHT_EDGE = 20e-9
SAMPLE_PHASE = 0.25e-9
EDGE_STEPS = 4


# ---- Light -------------------------------------------------------------------

def staircase_light(bits, first, ipeak, pedestal, period=linecode.BIT_PERIOD):
    """Change points (time, current) of the model's light: the pedestal from
    time zero, then each edge in EDGE_STEPS equal steps over LIGHT_EDGE."""
    if ipeak <= 0 or pedestal < 0:
        raise ValueError("peak must be positive and pedestal not negative")
    if first < 0:
        raise ValueError("first pulse before time zero")
    changes = [(0.0, pedestal)]
    rise = LIGHT_EDGE / EDGE_STEPS
    for k, width in enumerate(linecode.pulse_widths(bits)):
        start = first + k * period
        for step in range(1, EDGE_STEPS + 1):
            changes.append((start + step * rise, pedestal + ipeak * step / EDGE_STEPS))
        for step in range(1, EDGE_STEPS + 1):
            changes.append((start + width + step * rise,
                            pedestal + ipeak * (EDGE_STEPS - step) / EDGE_STEPS))
    return changes


def sample_times(stop, step):
    """The model's sampling instants, a quarter of a nanosecond off the grid."""
    if step <= 0 or stop <= 0:
        raise ValueError("step and stop must be positive")
    count = int((stop - SAMPLE_PHASE) / step) + 1
    return [SAMPLE_PHASE + k * step for k in range(count)]


def sample(changes, times):
    """Value of a piecewise constant signal at each (rising) time."""
    values = []
    index = 0
    value = changes[0][1]
    for time in times:
        while index < len(changes) and changes[index][0] <= time:
            value = changes[index][1]
            index += 1
        values.append(value)
    return values


# ---- Front end ---------------------------------------------------------------

def tia(currents, params):
    """TIA output (V) at each sample of the light."""
    step = params["STEP_NS"]
    decay = exp(-step / params["TIA_TAU_NS"])
    ramp = params["TIA_TAU_NS"] / step * (1.0 - decay)
    light = output = params["TRANSIMPEDANCE_OHM"] * currents[0]
    outputs = [output]
    for current in currents[1:]:
        target = params["TRANSIMPEDANCE_OHM"] * current
        output = target + (output - light) * decay - (target - light) * ramp
        light = target
        outputs.append(output)
    return outputs


def stage2(tia_outputs, params, fall_slew=None, rise_slew=None):
    """Stage 2 input and output (V, from their dark rest) in its own loop.

    The input follows the TIA through the coupling capacitor and is pulled
    towards the output through R2, and the output follows -A times the input,
    slew limited each way. While stage 2 slews, its output lags and R2
    pulls the input back more slowly than a fixed high-pass would."""
    step = params["STEP_NS"]
    fall = (params["FALL_SLEW_V_PER_US"] if fall_slew is None else fall_slew) * 1e-3 * step
    rise = (params["RISE_SLEW_V_PER_US"] if rise_slew is None else rise_slew) * 1e-3 * step
    if fall <= 0 or rise <= 0:
        raise ValueError("slew rates must be positive")
    coupling = params["COUPLING_GAIN"]
    if not 0 < coupling <= 1:
        raise ValueError(f"coupling gain {coupling} is not that of a capacitor divider")
    decay = exp(-step / params["FEEDBACK_TAU_NS"])
    ramp = params["FEEDBACK_TAU_NS"] / step * (1.0 - decay)
    gain = params["STAGE2_GAIN"]
    s2_in = output = 0.0
    inputs, outputs = [0.0], [0.0]
    for before, after in zip(tia_outputs, tia_outputs[1:]):
        s2_in = output + (s2_in - output) * decay + coupling * (after - before) * ramp
        change = -gain * s2_in - output
        if change > rise:
            change = rise
        elif change < -fall:
            change = -fall
        output += change
        inputs.append(s2_in)
        outputs.append(output)
    return inputs, outputs


def slice_level(params):
    return -params["STAGE2_GAIN"] * params["SLICE_OFFSET_MV"] * 1e-3


def slicing_edges(times, outputs, level):
    """Instants where stage 2's output falls below the level (pulse starts)
    and returns above it (pulse ends), placed inside the step."""
    if len(times) != len(outputs):
        raise ValueError("times and outputs differ in length")
    starts, ends = [], []
    below = outputs[0] < level
    for k in range(1, len(outputs)):
        now = outputs[k] < level
        if now != below:
            before = outputs[k - 1]
            share = (level - before) / (outputs[k] - before)
            crossing = times[k - 1] + (times[k] - times[k - 1]) * share
            (starts if now else ends).append(crossing)
            below = now
    return starts, ends


def pulse_edges(starts, ends, rise_delay, fall_delay):
    """rx_pulse rising and falling instants: each slicing edge delayed, and an
    edge due no later than the one before it cancels that one."""
    events = sorted([(time, 1) for time in starts] + [(time, 0) for time in ends])
    queue = []
    for time, level in events:
        due = time + (rise_delay if level else fall_delay)
        if queue and due <= queue[-1][0]:
            queue.pop()
        else:
            queue.append((due, level))
    rising = [time for time, level in queue if level]
    falling = [time for time, level in queue if not level]
    return rising, falling


def receive(bits, first, ipeak, pedestal, params, stop=None):
    """rx_pulse edges of the model for a bit string, in seconds."""
    step = params["STEP_NS"] * 1e-9
    if stop is None:
        stop = first + (len(bits) + 1) * linecode.BIT_PERIOD
    times = sample_times(stop, step)
    changes = staircase_light(bits, first, ipeak, pedestal)
    _, outputs = stage2(tia(sample(changes, times), params), params)
    starts, ends = slicing_edges(times, outputs, slice_level(params))
    return pulse_edges(starts, ends, params["PULSE_RISE_DELAY_NS"] * 1e-9,
                       params["PULSE_FALL_DELAY_NS"] * 1e-9)
