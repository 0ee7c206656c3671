# =============================================================================
# test_model_params.py: measurements and fits of the model parameter runs
# =============================================================================

import pytest

from prolux import linecode, model_params, receiver, rxmodel, spice

PERIOD = 3.125e-6


def test_bit_edges_pair_each_bit_and_mark_missing_ones():
    starts = [0.0, PERIOD, 2 * PERIOD]
    rising = [0.2e-6, 2 * PERIOD + 0.2e-6]
    falling = [0.8e-6, 2 * PERIOD + 1.6e-6]
    found = model_params.bit_edges(starts, PERIOD, rising, falling)
    assert found == [(0.2e-6, 0.8e-6), None, (2 * PERIOD + 0.2e-6, 2 * PERIOD + 1.6e-6)]


def test_bit_edges_refuse_unordered_edges():
    with pytest.raises(ValueError):
        model_params.bit_edges([0.0], PERIOD, [0.5e-6, 0.2e-6], [1e-6])


def ramps(count=400):
    """Slow triangle at the input, fast steps between, so half are settled."""
    inputs = []
    for k in range(count):
        phase = k % 100
        inputs.append(1.27 + (0.02 if phase < 50 else -0.02) + 1e-5 * phase)
    return inputs


def test_static_gain_of_an_inverting_stage():
    inputs = ramps()
    outputs = [1.30 - 7.0 * (v - 1.27) for v in inputs]
    gain, intercept = model_params.static_gain(inputs, outputs, 5e-9)
    assert gain == pytest.approx(7.0)
    assert intercept - gain * 1.27 == pytest.approx(1.30)


def test_static_gain_refuses_a_stage_that_does_not_invert():
    inputs = ramps()
    with pytest.raises(ValueError):
        model_params.static_gain(inputs, [1.3 + 7.0 * (v - 1.27) for v in inputs], 5e-9)


def test_static_gain_refuses_a_waveform_that_never_settles():
    inputs = [1.27 + 0.01 * (k % 2) for k in range(100)]
    with pytest.raises(ValueError):
        model_params.static_gain(inputs, [-v for v in inputs], 5e-9)


def test_slice_threshold_is_the_mean_of_both_flips():
    found = model_params.slice_threshold(1.0, 2.0, lambda t: 0.04 if t < 1.5 else 0.06)
    assert found == pytest.approx(0.05)
    with pytest.raises(ValueError):
        model_params.slice_threshold(None, 2.0, lambda t: 0.0)
    with pytest.raises(ValueError):
        model_params.slice_threshold(2.0, 1.0, lambda t: 0.0)


def test_sweep_rises_then_falls_below_zero():
    start = 10e-6
    (_, _), (top_time, top), (low_time, low), (end_time, _) = model_params.SWEEP
    assert model_params.sweep_value(start, start) == 0.0
    assert model_params.sweep_value(start + top_time / 2, start) == pytest.approx(top / 2)
    assert model_params.sweep_value(start + top_time, start) == pytest.approx(top)
    assert model_params.sweep_value(start + low_time, start) == pytest.approx(low)
    assert top > 0 > low
    assert model_params.sweep_value(start + end_time + 1e-6, start) == 0.0


def test_spread_and_edge_differences():
    assert model_params.spread([1.0, 3.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(ValueError):
        model_params.spread([])
    rises, falls = model_params.edge_differences(
        [(1.0, 2.0), None, (5.0, 7.0)], [(0.8, 2.1), (3.0, 4.0), (4.9, 6.5)])
    assert rises == pytest.approx([0.2, 0.1])
    assert falls == pytest.approx([-0.1, 0.5])
    with pytest.raises(ValueError):
        model_params.edge_differences([(1.0, 2.0)], [])


def test_delay_table_scales_the_search_to_the_corner():
    delays = [600e-9 + 100e-9 * code for code in range(8)]
    code0, step = model_params.delay_table(delays, 4, 1100e-9)
    # the corner is 10 % slower than the search at code 4
    assert step == pytest.approx(110.0)
    assert code0 == pytest.approx(1100.0 - 4 * 110.0)


def test_delay_table_refuses_bad_searches():
    with pytest.raises(ValueError):
        model_params.delay_table([1e-6] * 7, 0, 1e-6)
    with pytest.raises(ValueError):
        model_params.delay_table([1e-6 - 1e-8 * k for k in range(8)], 0, 1e-6)
    with pytest.raises(ValueError):
        model_params.delay_table([1e-6] * 8, 8, 1e-6)


def test_line_timing_of_known_edges():
    starts = [0.0, PERIOD]
    delay, high = model_params.line_timing(
        starts, PERIOD, [0.1e-6, PERIOD + 0.1e-6], [1.1e-6, PERIOD + 1.2e-6],
        [2.0e-6, PERIOD + 2.2e-6])
    assert delay == pytest.approx(1.05e-6)
    assert high == pytest.approx(0.95e-6)


def test_line_timing_fails_without_a_clock():
    with pytest.raises(spice.SimulationError):
        model_params.line_timing([0.0, PERIOD], PERIOD, [0.1e-6, PERIOD + 0.1e-6],
                                 [1.1e-6], [2.0e-6])


def synthetic_edges(params, bits):
    """The model's own pulse edges, for a fit that must find its parameters."""
    rising, falling = rxmodel.receive(bits, receiver.FIRST_PULSE, 0.9e-6, 2e-6, params)
    starts = [receiver.FIRST_PULSE + k * PERIOD for k in range(len(bits))]
    return starts, model_params.bit_edges(starts, PERIOD, rising, falling)


def test_slew_fit_recovers_known_slews_and_delays():
    bits = "11111" + model_params.PATTERN
    truth = dict(rxmodel.DEFAULTS, FALL_SLEW_V_PER_US=1.1, RISE_SLEW_V_PER_US=3.5,
                 PULSE_RISE_DELAY_NS=140.0, PULSE_FALL_DELAY_NS=200.0)
    starts, measured = synthetic_edges(truth, bits)
    step = truth["STEP_NS"] * 1e-9
    stop = starts[-1] + PERIOD
    times = rxmodel.sample_times(stop, step)
    changes = rxmodel.staircase_light(bits, receiver.FIRST_PULSE, 0.9e-6, 2e-6)
    inputs = rxmodel.tia(rxmodel.sample(changes, times), truth)
    guess = dict(truth, FALL_SLEW_V_PER_US=2.2, RISE_SLEW_V_PER_US=1.75)
    fitted, quality = model_params.fit_slews(guess, inputs, times, starts[3:], measured[3:])
    assert fitted["FALL_SLEW_V_PER_US"] == pytest.approx(1.1, rel=0.05)
    assert fitted["RISE_SLEW_V_PER_US"] == pytest.approx(3.5, rel=0.05)
    assert fitted["PULSE_RISE_DELAY_NS"] == pytest.approx(140.0, abs=1.0)
    assert fitted["PULSE_FALL_DELAY_NS"] == pytest.approx(200.0, abs=1.0)
    assert quality["rise_fit_rms_ns"] < 1.0
    assert quality["fitted_bits"] == len(bits) - 3


def test_slew_fit_fails_without_measured_pulses():
    bits = "11111" + model_params.PATTERN
    starts = [receiver.FIRST_PULSE + k * PERIOD for k in range(len(bits))]
    params = dict(rxmodel.DEFAULTS)
    step = params["STEP_NS"] * 1e-9
    times = rxmodel.sample_times(starts[-1] + PERIOD, step)
    changes = rxmodel.staircase_light(bits, receiver.FIRST_PULSE, 0.9e-6, 2e-6)
    inputs = rxmodel.tia(rxmodel.sample(changes, times), params)
    with pytest.raises(spice.SimulationError):
        model_params.fit_slews(params, inputs, times, starts, [None] * len(starts))


def test_pwl_points_need_pairs():
    assert model_params.pwl_points("0 1 2 3") == ([0.0, 2.0], [1.0, 3.0])
    with pytest.raises(ValueError):
        model_params.pwl_points("0 1 2")


def test_front_end_light_is_the_receiver_light():
    bits = "1" * model_params.SETTLE_BITS + model_params.PATTERN
    assert set(bits) == {"0", "1"}
    assert model_params.FIT_FROM_BIT < model_params.SETTLE_BITS
    # the pattern holds runs of eight ones and three zeros
    assert "1" * 8 in model_params.PATTERN and "000" in model_params.PATTERN
    assert len(bits) * linecode.BIT_PERIOD < 100e-6


# ---- Limiter delays held at two steps ------------------------------------------

def test_delays_above_two_steps_pass_unchanged():
    params = {"STEP_NS": 10.0, "PULSE_RISE_DELAY_NS": 150.0, "PULSE_FALL_DELAY_NS": 20.0}
    free = model_params.hold_delays(params)
    assert params["PULSE_RISE_DELAY_NS"] == 150.0
    assert params["PULSE_FALL_DELAY_NS"] == 20.0
    assert free == {"pulse_rise_delay_ns_free": 150.0, "pulse_fall_delay_ns_free": 20.0}


def test_short_or_negative_delays_are_held_and_reported():
    params = {"STEP_NS": 10.0, "PULSE_RISE_DELAY_NS": -203.0, "PULSE_FALL_DELAY_NS": 19.0}
    free = model_params.hold_delays(params)
    assert params["PULSE_RISE_DELAY_NS"] == 20.0
    assert params["PULSE_FALL_DELAY_NS"] == 20.0
    assert free["pulse_rise_delay_ns_free"] == -203.0
    assert free["pulse_fall_delay_ns_free"] == 19.0
