# =============================================================================
# test_fit.py: filter fits of sampled waveforms
# =============================================================================

from math import exp, log

import pytest

from prolux import fit

STEP = 5e-9


def test_grid_includes_both_ends():
    assert fit.grid(0.0, 1e-8, STEP) == pytest.approx([0.0, 5e-9, 1e-8])
    with pytest.raises(ValueError):
        fit.grid(1e-8, 0.0, STEP)


def test_resample_interpolates_and_refuses_outside():
    time, value = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
    assert fit.resample(time, value, [0.5, 1.0, 2.0]) == pytest.approx([1.0, 2.0, 0.0])
    with pytest.raises(ValueError):
        fit.resample(time, value, [3.5])
    with pytest.raises(ValueError):
        fit.resample(time, value[:2], [0.5])


def test_lowpass_step_is_exact():
    tau = 15e-9
    inputs = [0.0] + [1.0] * 20
    output = fit.lowpass(inputs, tau, STEP)
    # the input ramps from 0 to 1 over the first step
    for k in range(2, 21):
        t = k * STEP
        exact = 1.0 - tau / STEP * (exp(-(t - STEP) / tau) - exp(-t / tau))
        assert output[k] == pytest.approx(exact, abs=1e-12)


def test_least_squares_recovers_a_combination():
    x = [float(k) for k in range(10)]
    target = [3.0 * v - 2.0 for v in x]
    (slope, offset), rms = fit.least_squares([x, [1.0] * 10], target)
    assert (slope, offset) == pytest.approx((3.0, -2.0))
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_least_squares_refuses_dependent_columns_and_few_points():
    x = [1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        fit.least_squares([x, [2 * v for v in x]], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        fit.least_squares([x, [1.0] * 3, [v * v for v in x]], [1.0, 2.0, 3.0])


def test_golden_finds_the_minimum_in_log_scale():
    found = fit.golden(lambda value: (log(value) - log(3e-6)) ** 2, 1e-9, 1e-3)
    assert found == pytest.approx(3e-6, rel=1e-4)
    with pytest.raises(ValueError):
        fit.golden(lambda value: value, 1.0, 0.5)


def light_steps(count=1200):
    """Light pulses of 0.5 and 1.5 us at 5 ns steps, 0.9 uA over 2 uA."""
    values = []
    for k in range(count):
        t = k * STEP
        phase = t % 3.125e-6
        width = 0.5e-6 if int(t / 3.125e-6) % 2 else 1.5e-6
        values.append(2.9e-6 if phase < width else 2.0e-6)
    return values


def test_lowpass_fit_recovers_gain_and_time_constant():
    light = light_steps()
    tia = [0.98 + 70e3 * v for v in fit.lowpass(light, 15e-9, STEP)]
    gain, tau, offset, rms = fit.lowpass_fit(light, tia, STEP, 1e-9, 300e-9)
    assert gain == pytest.approx(70e3, rel=1e-3)
    assert tau == pytest.approx(15e-9, rel=1e-2)
    assert offset == pytest.approx(0.98, abs=1e-4)
    assert rms < 1e-5


def loop_record(gain=0.95, tau=15e-6, stage2_gain=6.8, rests=(1.27, 1.32), steps=8000):
    """s2_in and s2_out of a coupled stage 2 loop driven by TIA steps."""
    decay = exp(-STEP / tau)
    ramp = tau / STEP * (1.0 - decay)
    tia = [0.0 if (k // 600) % 2 == 0 else 0.06 for k in range(steps)]
    node = output = 0.0
    nodes, outputs = [0.0], [0.0]
    for k in range(1, steps):
        node = output * (1 - decay) + decay * node + gain * ramp * (tia[k] - tia[k - 1])
        output = max(output - 0.01, min(output + 0.03, -stage2_gain * node))
        nodes.append(node)
        outputs.append(output)
    return tia, [rests[0] + v for v in nodes], [rests[1] + v for v in outputs]


def test_coupling_fit_recovers_gain_and_loop_time_constant():
    tia, node, feedback = loop_record()
    gain, tau, rest, rms = fit.coupling_fit(tia, node, feedback, STEP, 1e-6, 200e-6)
    assert gain == pytest.approx(0.95, rel=1e-3)
    assert tau == pytest.approx(15e-6, rel=1e-3)
    assert rest == pytest.approx(-0.05, abs=1e-5)
    assert rms < 1e-6


def test_coupling_fit_tells_two_gains_apart():
    for gain in (0.6, 0.9):
        tia, node, feedback = loop_record(gain=gain, tau=5e-6)
        found, tau, _, _ = fit.coupling_fit(tia, node, feedback, STEP, 1e-6, 200e-6)
        assert found == pytest.approx(gain, rel=1e-3)
        assert tau == pytest.approx(5e-6, rel=1e-3)


def test_coupling_fit_holds_a_gain_at_its_bound():
    tia, node, feedback = loop_record(gain=1.02)
    free, _, _, _ = fit.coupling_fit(tia, node, feedback, STEP, 1e-6, 200e-6)
    held, tau, _, rms = fit.coupling_fit(tia, node, feedback, STEP, 1e-6, 200e-6, max_gain=1.0)
    assert free == pytest.approx(1.02, rel=1e-3)
    assert held == 1.0
    assert rms > 1e-5
    tia, node, feedback = loop_record(gain=0.9)
    below, _, _, _ = fit.coupling_fit(tia, node, feedback, STEP, 1e-6, 200e-6, max_gain=1.0)
    assert below == pytest.approx(0.9, rel=1e-3)


def test_coupling_fit_refuses_bad_records():
    tia, node, feedback = loop_record(steps=100)
    with pytest.raises(ValueError):
        fit.coupling_fit(tia, node[:-1], feedback, STEP, 1e-6, 200e-6)
    with pytest.raises(ValueError):
        fit.coupling_fit(tia[:5], node[:5], feedback[:5], STEP, 1e-6, 200e-6)

