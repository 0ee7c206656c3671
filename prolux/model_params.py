# =============================================================================
# model_params.py: model parameters from block runs at a corner
# =============================================================================

from math import pi, sqrt

from . import fit, linecode, margin, receiver, rxmodel, spice, trim, waveform
from .benches import delay_line

# ---- Front-end run -------------------------------------------------------------

# Idle pulses while the bias and the coupling settle, a pattern that reaches
# both ends of the baseline wander, then the dark, where a break source
# between stage 2 and the limiter sweeps the limiter's input through its
# threshold and back.
SETTLE_BITS  = 8
PATTERN      = "0" + "1" * 8 + "000" + "1" + "01"
FIT_FROM_BIT = 6
DARK_SETTLE  = 2e-6
KICK_GUARD   = 0.3e-6

# Sweep corners, time from its start (s) and break source (V). The sweep ends
# above stage 2's own level, because the limiter's kick back into stage 2
# gives the loop some hysteresis.
SWEEP = ((0.0, 0.0), (6e-6, 0.15), (14e-6, -0.05), (15e-6, 0.0))

LINE_PATTERN = "01"

# ---- Fits -----------------------------------------------------------------------

TIA_TAU      = (1e-9, 300e-9)
FEEDBACK_TAU = (1e-6, 200e-6)
SLEW         = (0.1, 100.0)     # V/us
FIT_STEP     = 5e-9
STATIC_SLOPE = 0.05e6           # V/s, below which stage 2 counts as settled

FRONT_END_BLOCKS = ("prolux_bias", "prolux_tia", "prolux_stage2", "prolux_limiter",
                    "prolux_delay")


# =============================================================================
# Measurements
# =============================================================================

def bit_edges(starts, period, rising, falling):
    """(rise, fall) of the first pulse that rises inside each bit, or None."""
    if period <= 0:
        raise ValueError("period must be positive")
    for edges in (rising, falling):
        if any(later < earlier for earlier, later in zip(edges, edges[1:])):
            raise ValueError("edges out of order")
    result = []
    for start in starts:
        rise = next((t for t in rising if start <= t < start + period), None)
        fall = next((t for t in falling if rise is not None and t > rise), None)
        result.append((rise, fall) if rise is not None and fall is not None else None)
    return result


def static_gain(inputs, outputs, step, slope=STATIC_SLOPE):
    """Gain -d(output)/d(input) and the output at zero input, fitted where
    both move slower than the slope (V/s)."""
    if len(inputs) != len(outputs):
        raise ValueError("inputs and outputs differ in length")
    limit = slope * step
    chosen = [k for k in range(1, len(inputs) - 1)
              if all(abs(signal[j] - signal[j - 1]) < limit
                     for signal in (inputs, outputs) for j in (k, k + 1))]
    if len(chosen) < 20:
        raise ValueError(f"only {len(chosen)} settled points for the stage 2 gain")
    (slope_fit, rest), _ = fit.least_squares(
        [[inputs[k] for k in chosen], [1.0] * len(chosen)], [outputs[k] for k in chosen])
    if not slope_fit < 0:
        raise ValueError(f"stage 2 does not invert (slope {slope_fit:.3g})")
    return -slope_fit, rest


def slice_threshold(sweep_rise, sweep_fall, offset_at):
    """Limiter threshold below stage 2's output at rest (V), the mean of the
    two flips of the sweep, so that the lag of a slow sweep cancels."""
    if sweep_rise is None or sweep_fall is None:
        raise ValueError("the slicing sweep did not switch rx_pulse both ways")
    if not sweep_fall > sweep_rise:
        raise ValueError("rx_pulse fell before it rose in the slicing sweep")
    return (offset_at(sweep_rise) + offset_at(sweep_fall)) / 2.0


def spread(values):
    """Mean and rms deviation from it."""
    if not values:
        raise ValueError("no values")
    mean = sum(values) / len(values)
    return mean, sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def edge_differences(measured, modelled):
    """Rise and fall differences, measured less modelled, of the bits that
    have a pulse in both."""
    if len(measured) != len(modelled):
        raise ValueError("one pair of edges is needed for each bit in both")
    rises, falls = [], []
    for one, other in zip(measured, modelled):
        if one is not None and other is not None:
            rises.append(one[0] - other[0])
            falls.append(one[1] - other[1])
    return rises, falls


def delay_table(delays, code, corner_delay):
    """TD_CODE0_NS and TD_STEP_NS of a line that gives corner_delay at code,
    with the search's mean step scaled by the corner's ratio."""
    if len(delays) != len(trim.CODES) or not 0 <= code < len(delays):
        raise ValueError("one delay is needed for each code")
    if not corner_delay > 0 or not all(delay > 0 for delay in delays):
        raise ValueError("delays must be positive")
    step = (delays[-1] - delays[0]) / (len(delays) - 1) * corner_delay / delays[code]
    if not step > 0:
        raise ValueError("the trim search's delay does not rise with the code")
    return (corner_delay - code * step) * 1e9, step * 1e9


# =============================================================================
# Block runs
# =============================================================================

def front_end_deck(corner, bits, ipeak, pedestal, sweep_start):
    """Bias, TIA, stage 2, limiter and an idle delay line for its reference."""
    pwl, starts = receiver.light_pwl(bits, receiver.FIRST_PULSE, ipeak, pedestal)
    stop = sweep_start + SWEEP[-1][0] + 0.5e-6
    sweep = "0 0 " + " ".join(f"{sweep_start + t:.4e} {v:g}" for t, v in SWEEP)
    text = f"""* model parameter run: front end
{open(corner['header']).read()}
{trim.block_includes(corner['netlist'], FRONT_END_BLOCKS)}
vdd     vdd 0 pwl(0 0 {receiver.RAMP_TIME:.3e} {{vdd}})

* photodiode model and light
xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
iph     pd 0 pwl({pwl})

* front end as in prolux_rx, with a break source before the limiter
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xtia    pd pd tia_out vdd 0 vbp vbn prolux_tia
xstage2 tia_out s2_in s2_in s2_out vdd 0 vbn offset_line prolux_stage2
vslice  s2_out lim_in pwl({sweep})
xlimit  lim_in rx_pulse vdd 0 vbp vbn prolux_limiter

* The line only serves its reference here, so its input is held low and
* rx_pulse carries the line's input and wire loads instead.
xdelay  0 rx_clk rx_data 0 0 0 vdd 0 vbpd vbnd vsw vswn offset_line prolux_delay
cline   rx_pulse 0 10f
cw_vbp          vbp          0 5f
cw_vbn          vbn          0 5f
cw_vbpd         vbpd         0 5f
cw_vbnd         vbnd         0 5f
cw_vsw          vsw          0 5f
cw_vswn         vswn         0 5f
cw_offset_line  offset_line  0 5f
cw_tia_out      tia_out      0 3f
cw_s2_out       s2_out       0 3f
cw_rx_pulse     rx_pulse     0 5f

.save v(tia_out) v(s2_in) v(s2_out) v(rx_pulse)
.option method=gear
.control
tran 10n {stop:.4e} 0 20n
wrdata front_end.txt v(tia_out) v(s2_in) v(s2_out) v(rx_pulse)
.endc
.end
"""
    return text, pwl, starts, stop


def sweep_value(time, sweep_start):
    """Break source voltage of the slicing sweep at a time."""
    for (t0, v0), (t1, v1) in zip(SWEEP, SWEEP[1:]):
        if sweep_start + t0 <= time <= sweep_start + t1:
            return v0 + (v1 - v0) * (time - sweep_start - t0) / (t1 - t0)
    return 0.0


def pwl_points(text):
    values = [float(field) for field in text.split()]
    if len(values) % 2 or len(values) < 4:
        raise ValueError("a PWL needs time and value pairs")
    return values[0::2], values[1::2]


def line_run(corner, folder, code):
    """t_d and rx_clk high time of the delay line alone at the corner."""
    widths = delay_line.pulse_widths(LINE_PATTERN, linecode.ZERO_WIDTH, linecode.ONE_WIDTH)
    text, starts = delay_line.deck(corner, code, widths)
    spice.run(text, folder, "model_line")
    time, (pulse, clock, _) = spice.read_table(folder / "line.txt", 3)
    half = corner["vdd"] / 2
    pulse_rising, _ = waveform.crossings(time, pulse, half)
    clock_rising, clock_falling = waveform.crossings(time, clock, half)
    return line_timing(starts, linecode.BIT_PERIOD, pulse_rising, clock_rising, clock_falling)


def line_timing(starts, period, pulse_rising, clock_rising, clock_falling):
    """Mean delay from a pulse's rise to rx_clk rising, and mean rx_clk high
    time, over the bits; a bit without both edges fails."""
    delays, highs = [], []
    for start in starts:
        rise = margin.first_in(pulse_rising, start, start + period)
        clock = margin.first_in(clock_rising, start, start + period)
        fall = margin.first_after(clock_falling, clock) if clock is not None else None
        if rise is None or clock is None or fall is None or clock < rise:
            raise spice.SimulationError(
                f"delay line run: no launch and clock in the bit at {start:.4e} s")
        delays.append(clock - rise)
        highs.append(fall - clock)
    return spread(delays)[0], spread(highs)[0]


# =============================================================================
# Fits
# =============================================================================

def fit_slews(params, tia_outputs, times, starts, measured):
    """Stage 2 slew rates and limiter delays that bring the model's pulse
    edges nearest the measured ones, bit by bit. Each slew rate is searched
    for the least spread of its own edges, the delays are the mean
    differences."""
    level = rxmodel.slice_level(params)
    period = linecode.BIT_PERIOD

    def differences(fall, rise):
        _, outputs = rxmodel.stage2(tia_outputs, params, fall, rise)
        begins, ends = rxmodel.slicing_edges(times, outputs, level)
        modelled = bit_edges(starts, period, begins, ends)
        rises, falls = edge_differences(measured, modelled)
        if len(rises) < len(starts) // 2:
            return None
        return rises, falls

    def rise_spread(fall, rise):
        found = differences(fall, rise)
        return float("inf") if found is None else spread(found[0])[1]

    def fall_spread(fall, rise):
        found = differences(fall, rise)
        return float("inf") if found is None else spread(found[1])[1]

    fall = params["FALL_SLEW_V_PER_US"]
    rise = params["RISE_SLEW_V_PER_US"]
    for _ in range(3):
        fall = fit.golden(lambda value: rise_spread(value, rise), *SLEW, iterations=30)
        rise = fit.golden(lambda value: fall_spread(fall, value), *SLEW, iterations=30)
    found = differences(fall, rise)
    if found is None:
        raise spice.SimulationError("the model's pulses cannot be paired with the block run's")
    rise_delay, rise_rms = spread(found[0])
    fall_delay, fall_rms = spread(found[1])
    return {
        "FALL_SLEW_V_PER_US": fall,
        "RISE_SLEW_V_PER_US": rise,
        "PULSE_RISE_DELAY_NS": rise_delay * 1e9,
        "PULSE_FALL_DELAY_NS": fall_delay * 1e9,
    }, {"rise_fit_rms_ns": rise_rms * 1e9, "fall_fit_rms_ns": fall_rms * 1e9,
        "fitted_bits": len(found[0])}


def front_end_params(corner, folder, ipeak, pedestal):
    """Run the front end once and fit the model's front-end parameters."""
    bits = "1" * SETTLE_BITS + PATTERN
    pattern_end = receiver.FIRST_PULSE + len(bits) * linecode.BIT_PERIOD
    sweep_start = pattern_end + DARK_SETTLE
    text, pwl, starts, stop = front_end_deck(corner, bits, ipeak, pedestal, sweep_start)
    spice.run(text, folder, "model_front_end")
    time, columns = spice.read_table(folder / "front_end.txt", 4)
    if time[-1] < stop * 0.999:
        raise spice.SimulationError("front-end run stopped early")
    light = pwl_points(pwl)
    return front_end_fit(time, columns, light, bits, starts, ipeak, pedestal,
                         sweep_start, corner["vdd"] / 2)


def front_end_fit(time, columns, light, bits, starts, ipeak, pedestal, sweep_start, half):
    """Model parameters from the front-end run's waveforms: tia_out, s2_in,
    s2_out and rx_pulse, with the light's PWL points."""
    tia, s2_in, s2_out, pulse = columns
    pattern_end = starts[-1] + linecode.BIT_PERIOD

    # TIA against its light, at the pedestal and the peak
    fit_start = starts[FIT_FROM_BIT] - 0.2e-6
    instants = fit.grid(fit_start, pattern_end, FIT_STEP)
    light_time, light_value = light
    light_time, light_value = light_time + [time[-1]], light_value + [light_value[-1]]
    lit = fit.resample(light_time, light_value, instants)
    tia_out = fit.resample(time, tia, instants)
    zt, tia_tau, _, tia_rms = fit.lowpass_fit(lit, tia_out, FIT_STEP, *TIA_TAU)
    if not zt > 0:
        raise spice.SimulationError(f"TIA output falls with light (Zt {zt:.3g})")

    # Coupling into stage 2 with its own loop: s2_in is driven from tia_out
    # through Cc and pulled towards s2_out through R2. R2's own distributed
    # capacitance delays that pull a little, which a free fit can take for a
    # gain above 1 (1.012 at ss_cold), so the gain is held at 1 at most.
    inputs = fit.resample(time, s2_in, instants)
    outputs = fit.resample(time, s2_out, instants)
    free_gain, _, _, _ = fit.coupling_fit(tia_out, inputs, outputs, FIT_STEP, *FEEDBACK_TAU)
    gain, feedback_tau, rest_difference, pass_rms = fit.coupling_fit(
        tia_out, inputs, outputs, FIT_STEP, *FEEDBACK_TAU, max_gain=1.0)
    if not gain > 0:
        raise spice.SimulationError(f"coupling gain {gain:.4f} fitted, s2_in does not follow tia_out")

    # Stage 2 gain, and its output at rest. The offset current through R2
    # holds the input rest_difference from the output at rest.
    stage2_gain, intercept = static_gain(inputs, outputs, FIT_STEP)
    output_rest = (intercept - stage2_gain * rest_difference) / (1.0 + stage2_gain)

    # Limiter threshold from the sweep, below stage 2's output at rest. Stage 2
    # is read a little before each flip, because the limiter's switching kicks
    # it back.
    rising, falling = waveform.crossings(time, pulse, half)
    turn = sweep_start + SWEEP[1][0]
    sweep_rise = next((t for t in rising if sweep_start < t <= turn), None)
    sweep_fall = next((t for t in falling if t > turn), None)

    def offset_at(instant):
        before = fit.resample(time, s2_out, [instant - KICK_GUARD])[0]
        return output_rest - (before - sweep_value(instant, sweep_start))

    threshold = slice_threshold(sweep_rise, sweep_fall, offset_at)

    params = dict(rxmodel.DEFAULTS)
    params.update({
        "TRANSIMPEDANCE_OHM": zt,
        "TIA_TAU_NS": tia_tau * 1e9,
        "COUPLING_GAIN": gain,
        "FEEDBACK_TAU_NS": feedback_tau * 1e9,
        "STAGE2_GAIN": stage2_gain,
        "SLICE_OFFSET_MV": threshold / stage2_gain * 1e3,
    })

    # slew rates and limiter delays, fitted to the pattern's pulse edges
    step = params["STEP_NS"] * 1e-9
    model_times = rxmodel.sample_times(pattern_end, step)
    changes = rxmodel.staircase_light(bits, receiver.FIRST_PULSE, ipeak, pedestal)
    model_tia = rxmodel.tia(rxmodel.sample(changes, model_times), params)
    fitted = starts[FIT_FROM_BIT:]
    measured = bit_edges(fitted, linecode.BIT_PERIOD, rising, falling)
    slews, quality = fit_slews(params, model_tia, model_times, fitted, measured)
    params.update(slews)
    quality.update({"tia_fit_rms_mv": tia_rms * 1e3, "coupling_fit_rms_mv": pass_rms * 1e3,
                    "coupling_free_gain": free_gain,
                    "limiter_threshold_mv": threshold * 1e3})
    return params, quality


def hold_delays(params):
    """Hold each limiter delay at two model steps or more, the least the
    model runs with; return the fitted delays as fit figures.

    The limiter cannot switch before its input crosses, so a shorter fit
    means that the model's stage 2 crosses late, as with a broken front end.
    The model then runs on, and its payload shows the disagreement."""
    shortest = 2 * params["STEP_NS"]
    free = {}
    for name in ("PULSE_RISE_DELAY_NS", "PULSE_FALL_DELAY_NS"):
        free[f"{name.lower()}_free"] = params[name]
        params[name] = max(params[name], shortest)
    return free


def extract(corner, folder, ipeak, pedestal, search=None):
    """Model parameters at the corner: trim search at 27 C and 1.8 V (unless
    given), the delay line at the corner at the chosen code, and the front
    end at the row's pedestal and peak."""
    header = open(corner["header"]).read()
    code, delays = search or trim.search(header, corner["netlist"], folder)
    params, quality = front_end_params(corner, folder, ipeak, pedestal)
    line_delay, clock_high = line_run(corner, folder, code)
    code0, step = delay_table(delays, code, line_delay)
    params.update({"TD_CODE0_NS": code0, "TD_STEP_NS": step, "CLOCK_HIGH_NS": clock_high * 1e9})
    quality.update(hold_delays(params))
    quality.update({"trim_code": code, "td_ns": line_delay * 1e9,
                    "tia_bandwidth_mhz": 1e3 / (2 * pi * params["TIA_TAU_NS"])})
    return params, quality


def print_figures(params, quality):
    """The model's parameters and fit figures, each named as the model's."""
    for name, value in params.items():
        print(f"param_{name.lower()}_model = {value:.6g}")
    for name, value in quality.items():
        print(f"{name}_model = {value:.6g}")
