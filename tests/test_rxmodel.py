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


def test_front_end_step_follows_both_time_constants():
    params = dict(PARAMS, STEP_NS=10.0, TIA_TAU_NS=20.0, HIGHPASS_TAU_NS=2000.0,
                  TRANSIMPEDANCE_OHM=70e3, COUPLING_GAIN=0.9)
    currents = [0.0] + [1e-6] * 300
    inputs = rxmodel.front_end(currents, params)
    # after the TIA has settled the coupling decays alone
    assert inputs[300] / inputs[200] == pytest.approx(exp(-1000 / 2000), rel=1e-3)
    peak = max(inputs)
    assert peak == pytest.approx(0.9 * 70e3 * 1e-6, rel=0.05)


def test_stage2_slews_at_each_edge_rate():
    params = dict(PARAMS, STEP_NS=10.0, STAGE2_GAIN=5.0)
    inputs = [0.0] + [0.1] * 100 + [-0.1] * 100
    outputs = rxmodel.stage2(inputs, params, fall_slew=1.0, rise_slew=4.0)
    # falling at 1 V/us is 10 mV a step, rising at 4 V/us is 40 mV
    assert outputs[1] == pytest.approx(-0.01)
    assert outputs[10] == pytest.approx(-0.10)
    assert outputs[100] == pytest.approx(-0.5)
    assert outputs[102] - outputs[101] == pytest.approx(0.04)
    with pytest.raises(ValueError):
        rxmodel.stage2(inputs, params, fall_slew=0.0, rise_slew=1.0)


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

