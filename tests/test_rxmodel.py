# =============================================================================
# test_rxmodel.py: model step equations against known answers and Icarus
# =============================================================================

import re
from math import exp

import pytest

from prolux import linecode, modelrun, receiver, rxmodel, spice

PARAMS = dict(rxmodel.DEFAULTS)


def test_staircase_light_of_one_zero():
    changes = rxmodel.staircase_light("0", 1e-6, 0.8e-6, 2e-6)
    assert changes[0] == (0.0, 2e-6)
    times = [time for time, _ in changes[1:]]
    values = [value for _, value in changes[1:]]
    assert times == pytest.approx([1.005e-6, 1.010e-6, 1.015e-6, 1.020e-6,
                                   1.505e-6, 1.510e-6, 1.515e-6, 1.520e-6])
    assert values == pytest.approx([2.2e-6, 2.4e-6, 2.6e-6, 2.8e-6,
                                    2.6e-6, 2.4e-6, 2.2e-6, 2.0e-6])


def test_staircase_light_refuses_bad_input():
    with pytest.raises(ValueError):
        rxmodel.staircase_light("01x", 1e-6, 0.9e-6, 0.0)
    with pytest.raises(ValueError):
        rxmodel.staircase_light("01", 1e-6, 0.0, 0.0)


def test_sampling_holds_the_latest_change():
    changes = [(0.0, 1.0), (1e-8, 2.0), (3e-8, 3.0)]
    assert rxmodel.sample(changes, [5e-9, 1e-8, 2.9e-8, 4e-8]) == [1.0, 2.0, 2.0, 3.0]


def test_samples_never_fall_on_whole_nanoseconds():
    times = rxmodel.sample_times(1e-6, 10e-9)
    assert times[0] == pytest.approx(0.25e-9)
    assert all(abs(t * 1e9 - round(t * 1e9)) > 0.2 for t in times)


def test_tia_step_follows_its_time_constant():
    params = dict(PARAMS, STEP_NS=10.0, TIA_TAU_NS=20.0, TRANSIMPEDANCE_OHM=70e3)
    outputs = rxmodel.tia([0.0] + [1e-6] * 300, params)
    assert outputs[0] == 0.0
    assert outputs[300] == pytest.approx(0.07, rel=1e-6)
    # a linear ramp over the first step, then the pole
    assert 0.07 - outputs[3] == pytest.approx((0.07 - outputs[1]) * exp(-20 / 20), rel=1e-6)


def test_stage2_loop_decays_with_the_loop_time_constant():
    # With fast slews the loop is linear, and the input decays with
    # R2 C / (1 + A), not with R2 C.
    params = dict(PARAMS, STEP_NS=10.0, FEEDBACK_TAU_NS=16000.0, STAGE2_GAIN=7.0,
                  COUPLING_GAIN=0.9, FALL_SLEW_V_PER_US=1e3, RISE_SLEW_V_PER_US=1e3)
    tia_outputs = [0.0] + [0.06] * 400
    inputs, outputs = rxmodel.stage2(tia_outputs, params)
    assert inputs[1] == pytest.approx(0.9 * 0.06, rel=1e-3)
    assert inputs[400] / inputs[200] == pytest.approx(exp(-2000 / 2000), rel=5e-3)
    assert outputs[300] == pytest.approx(-7.0 * inputs[300], rel=1e-9)


def test_slewing_stage2_pulls_its_input_back_slower():
    fast = dict(PARAMS, STEP_NS=10.0, FALL_SLEW_V_PER_US=1e3, RISE_SLEW_V_PER_US=1e3)
    slow = dict(fast, FALL_SLEW_V_PER_US=0.5)
    tia_outputs = [0.0] + [0.06] * 100
    fast_inputs, _ = rxmodel.stage2(tia_outputs, fast)
    slow_inputs, _ = rxmodel.stage2(tia_outputs, slow)
    assert slow_inputs[100] > fast_inputs[100]


def test_stage2_slews_at_each_edge_rate():
    params = dict(PARAMS, STEP_NS=10.0, STAGE2_GAIN=5.0, COUPLING_GAIN=1.0,
                  FEEDBACK_TAU_NS=1e12)
    tia_outputs = [0.0] + [0.1] * 100 + [-0.1] * 100
    _, outputs = rxmodel.stage2(tia_outputs, params, fall_slew=1.0, rise_slew=4.0)
    # falling at 1 V/us is 10 mV a step, rising at 4 V/us is 40 mV
    assert outputs[1] == pytest.approx(-0.01)
    assert outputs[10] == pytest.approx(-0.10)
    assert outputs[100] == pytest.approx(-0.5)
    assert outputs[102] - outputs[101] == pytest.approx(0.04)
    with pytest.raises(ValueError):
        rxmodel.stage2(tia_outputs, params, fall_slew=0.0, rise_slew=1.0)


def test_coupling_above_one_is_refused():
    with pytest.raises(ValueError):
        rxmodel.stage2([0.0, 0.1], dict(PARAMS, COUPLING_GAIN=1.03))


def test_slicing_edges_are_placed_inside_the_step():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    outputs = [0.0, -0.1, -0.3, -0.1, 0.1]
    starts, ends = rxmodel.slicing_edges(times, outputs, -0.2)
    assert starts == pytest.approx([1.5])
    assert ends == pytest.approx([2.5])


def test_pulse_edges_take_their_own_delays_and_drop_narrow_pulses():
    rising, falling = rxmodel.pulse_edges([1.0, 5.0], [3.0, 5.05], 0.2, 0.1)
    # the second slicing pulse is shorter than the delay difference
    assert rising == pytest.approx([1.2])
    assert falling == pytest.approx([3.1])
    rising, falling = rxmodel.pulse_edges([1.0], [3.0], 0.1, 0.2)
    assert (rising, falling) == (pytest.approx([1.1]), pytest.approx([3.2]))


def sv_defaults():
    text = (spice.ROOT / "model" / "prolux_rx_model.sv").read_text()
    found = re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", text)
    return {name: float(value) for name, value in found}


def test_python_defaults_are_the_model_defaults():
    assert sv_defaults() == pytest.approx(rxmodel.DEFAULTS)


def test_icarus_model_gives_the_python_edges(tmp_path):
    params = dict(PARAMS, PULSE_RISE_DELAY_NS=150.0, PULSE_FALL_DELAY_NS=190.0)
    frame = linecode.frame_bits()
    bits, _ = receiver.stream(frame)
    record_path = modelrun.simulate(tmp_path, params, bits, 0.9e-6, 2e-6, 4)
    record = modelrun.read_record(record_path, len(bits))
    rising, falling = rxmodel.receive(bits, receiver.FIRST_PULSE, 0.9e-6, 2e-6, params)
    assert len(rising) == len(bits)
    assert record["pulse_rising"] == pytest.approx(rising, abs=2e-12)
    assert record["pulse_falling"] == pytest.approx(falling, abs=2e-12)
    assert record["bytes"] == list(linecode.TEST_FRAME_BYTES)

