# =============================================================================
# fit.py: filter fits of sampled waveforms
# =============================================================================

from math import exp, log, sqrt

GOLDEN = (sqrt(5.0) - 1.0) / 2.0


# ---- Sampling ------------------------------------------------------------------

def grid(start, stop, step):
    if not step > 0 or not stop > start:
        raise ValueError("a grid needs a positive step and stop after start")
    count = int((stop - start) / step + 1e-9) + 1
    return [start + k * step for k in range(count)]


def resample(time, value, instants):
    """Linear interpolation of a waveform at rising instants inside it."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("a waveform needs two points and one value per time")
    if not instants:
        raise ValueError("no instants to sample")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("instants outside the waveform")
    result = []
    k = 1
    for instant in instants:
        while time[k] < instant:
            k += 1
        span = time[k] - time[k - 1]
        if span <= 0:
            result.append(value[k])
        else:
            share = (instant - time[k - 1]) / span
            result.append(value[k - 1] + share * (value[k] - value[k - 1]))
    return result


# ---- Filters -------------------------------------------------------------------

# The filters are exact for an input that ramps linearly between samples.

def lowpass(inputs, tau, step):
    decay = exp(-step / tau)
    ramp = tau / step * (1.0 - decay)
    output = inputs[0]
    result = [output]
    for before, after in zip(inputs, inputs[1:]):
        output = after + (output - before) * decay - (after - before) * ramp
        result.append(output)
    return result


def feedback_coupling(drive, feedback, tau, step):
    """Node driven through a capacitor and pulled towards a feedback voltage
    through a resistor, from zero: the response to the drive's steps plus the
    response to the feedback alone, each with unit gain."""
    if len(drive) != len(feedback):
        raise ValueError("drive and feedback differ in length")
    decay = exp(-step / tau)
    ramp = tau / step * (1.0 - decay)
    coupled = pulled = 0.0
    coupled_result, pulled_result = [0.0], [0.0]
    for k in range(1, len(drive)):
        coupled = coupled * decay + (drive[k] - drive[k - 1]) * ramp
        pulled = pulled * decay + feedback[k - 1] * (1.0 - decay)
        coupled_result.append(coupled)
        pulled_result.append(pulled)
    return coupled_result, pulled_result


# ---- Least squares ---------------------------------------------------------------

def least_squares(columns, target):
    """Coefficients c minimising |sum c_i columns_i - target|, and the rms error."""
    size = len(columns)
    if any(len(column) != len(target) for column in columns):
        raise ValueError("columns and target differ in length")
    if len(target) <= size:
        raise ValueError("too few points for the fit")
    matrix = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(size)]
              for i in range(size)]
    vector = [sum(a * b for a, b in zip(columns[i], target)) for i in range(size)]
    # Gaussian elimination with partial pivoting
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        if abs(matrix[pivot][col]) < 1e-300:
            raise ValueError("fit columns are not independent")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            for j in range(col, size):
                matrix[row][j] -= factor * matrix[col][j]
            vector[row] -= factor * vector[col]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(matrix[row][j] * coefficients[j] for j in range(row + 1, size))
        coefficients[row] = (vector[row] - rest) / matrix[row][row]
    error = [sum(c * column[k] for c, column in zip(coefficients, columns)) - target[k]
             for k in range(len(target))]
    rms = sqrt(sum(e * e for e in error) / len(error))
    return coefficients, rms


def golden(cost, low, high, iterations=40):
    """Minimum of a unimodal cost on [low, high], searched in log scale."""
    if not 0 < low < high:
        raise ValueError("bounds must be positive and rising")
    a, b = log(low), log(high)
    c = b - GOLDEN * (b - a)
    d = a + GOLDEN * (b - a)
    cost_c, cost_d = cost(exp(c)), cost(exp(d))
    for _ in range(iterations):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - GOLDEN * (b - a)
            cost_c = cost(exp(c))
        else:
            a, c, cost_c = c, d, cost_d
            d = a + GOLDEN * (b - a)
            cost_d = cost(exp(d))
    return exp((a + b) / 2.0)


# ---- Filter fits ---------------------------------------------------------------

def lowpass_fit(inputs, outputs, step, low, high):
    """Gain, time constant, offset and rms of outputs = offset + gain
    lowpass(inputs), the time constant searched between low and high."""
    ones = [1.0] * len(inputs)

    def error(tau):
        return least_squares([lowpass(inputs, tau, step), ones], outputs)[1]

    tau = golden(error, low, high)
    (gain, offset), rms = least_squares([lowpass(inputs, tau, step), ones], outputs)
    return gain, tau, offset, rms


def coupling_fit(drive, node, feedback, step, low, high, max_gain=None):
    """Coupling gain, time constant, rest levels' difference and rms of a node
    fed from the drive through a capacitor and from the feedback through a
    resistor: node = rest + gain coupled(drive) + pulled(feedback - rest') +
    a decaying start term, tau between low and high. A gain that comes out
    above max_gain is held there and the rest fitted again."""
    if not (len(drive) == len(node) == len(feedback)):
        raise ValueError("drive, node and feedback differ in length")
    if len(drive) < 10:
        raise ValueError("too few samples for a coupling fit")
    ones = [1.0] * len(drive)

    def parts(tau, fixed):
        coupled, pulled = feedback_coupling(drive, feedback, tau, step)
        decay = exp(-step / tau)
        target = [value - pull for value, pull in zip(node, pulled)]
        starts = [decay ** k for k in range(len(drive))]
        if fixed is None:
            return [coupled, starts, ones], target
        return [starts, ones], [value - fixed * part for value, part in zip(target, coupled)]

    def solve(fixed):
        tau = golden(lambda value: least_squares(*parts(value, fixed))[1], low, high)
        coefficients, rms = least_squares(*parts(tau, fixed))
        if fixed is None:
            gain, _, rest = coefficients
        else:
            gain, (_, rest) = fixed, coefficients
        return gain, tau, rest, rms

    found = solve(None)
    if max_gain is not None and found[0] > max_gain:
        found = solve(max_gain)
    return found
