# =============================================================================
# test_modelrun.py: model bench inputs, record and results
# =============================================================================

import random

import pytest

from prolux import biterrors, modelrun, rxmodel

PERIOD = 3.125e-6


def test_payload_reader(tmp_path):
    path = tmp_path / "data.hex"
    path.write_text("// header\n0a\nFF // last\n")
    assert modelrun.read_payload(path) == [0x0A, 0xFF]
    path.write_text("0a\n1g\n")
    with pytest.raises(ValueError):
        modelrun.read_payload(path)
    path.write_text("// nothing\n")
    with pytest.raises(ValueError):
        modelrun.read_payload(path)


def test_committed_payload_is_4_kB():
    assert len(modelrun.read_payload()) == 4096


def test_parameter_text_lists_every_parameter_once():
    text = modelrun.parameter_text(rxmodel.DEFAULTS)
    lines = text.strip().split(",\n")
    assert len(lines) == len(rxmodel.DEFAULTS)
    assert lines[0].strip() == ".STEP_NS(10)"


@pytest.mark.parametrize("change", [{"EXTRA": 1.0}, {"STAGE2_GAIN": float("nan")}])
def test_parameter_text_refuses_unknown_or_broken_values(change):
    with pytest.raises(ValueError):
        modelrun.parameter_text(dict(rxmodel.DEFAULTS, **change))


def test_parameter_text_refuses_a_missing_parameter():
    params = dict(rxmodel.DEFAULTS)
    del params["TD_STEP_NS"]
    with pytest.raises(ValueError):
        modelrun.parameter_text(params)


RECORD = """P 0 0.000
C 0 0.000
P 1 4180.500
C 1 5200.000
P 0 5700.250
C 0 6100.000
D 1 6100.000
B 1e 6100.000
S 6100.000
N 1 7125.000
"""


def test_record_reader(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    found = modelrun.read_record(path, 1)
    assert found["pulse_rising"] == pytest.approx([4.1805e-6])
    assert found["pulse_falling"] == pytest.approx([5.70025e-6])
    assert found["clock_rising"] == pytest.approx([5.2e-6])
    assert found["data"] == [(pytest.approx(6.1e-6), 1)]
    assert found["bytes"] == [0x1E]
    assert len(found["start"]) == 1 and not found["end"]


@pytest.mark.parametrize("broken", ["P x 4180.5\n", "Q 1 2\n", "B 1e\n", "P 1\n"])
def test_record_reader_refuses_garbled_lines(tmp_path, broken):
    path = tmp_path / "record.txt"
    path.write_text(RECORD + broken)
    with pytest.raises(ValueError):
        modelrun.read_record(path, 1)


def test_record_reader_refuses_an_unfinished_run(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD.replace("N 1 7125.000\n", ""))
    with pytest.raises(ValueError):
        modelrun.read_record(path, 1)
    path.write_text(RECORD)
    with pytest.raises(ValueError):
        modelrun.read_record(path, 2)


def test_data_bit_errors():
    assert modelrun.data_bit_errors([0x07, 0x1E], [0x07, 0x1E]) == 0
    assert modelrun.data_bit_errors([0x07, 0x1E], [0x06, 0x1F]) == 2
    assert modelrun.data_bit_errors([0x07, 0x1E], [0x07]) == 8
    assert modelrun.data_bit_errors([0x07], [0x07, 0x00]) == 8
    assert modelrun.data_bit_errors([0x07] * 4096, []) == 32768
    with pytest.raises(ValueError):
        modelrun.data_bit_errors([0x100], [0x00])


def test_line_bit_errors_count_missing_doubled_and_wrong_bits():
    starts = [k * PERIOD for k in range(4)]
    clock = [1e-6, PERIOD + 1e-6, 2 * PERIOD + 0.9e-6, 2 * PERIOD + 1.1e-6]
    data = [(t + 1e-6, bit) for t, bit in zip(clock, [1, 1, 0, 0])]
    # bit 1 is read wrong, bit 2 has two edges, bit 3 none
    assert modelrun.line_bit_errors([1, 0, 0, 1], starts, PERIOD, clock, data) == 3
    assert modelrun.line_bit_errors([1, 1], starts[:2], PERIOD, clock[:2], data[:2]) == 0
    with pytest.raises(ValueError):
        modelrun.line_bit_errors([1, 2], starts[:2], PERIOD, clock, data)


def test_line_bit_errors_agree_with_the_frame_count():
    generator = random.Random(7)
    sent = [generator.randrange(2) for _ in range(60)]
    starts = [k * PERIOD for k in range(60)]
    rising, falling, data = [], [], []
    for start, bit in zip(starts, sent):
        if generator.random() < 0.1:
            continue
        rising.append(start + 1e-6)
        falling.append(start + 2e-6)
        data.append(bit if generator.random() > 0.1 else 1 - bit)
    events = biterrors.recovered_bits(rising, falling, data)
    expected = biterrors.count_errors(sent, starts, PERIOD, events)
    records = list(zip(falling, data))
    assert modelrun.line_bit_errors(sent, starts, PERIOD, rising, records) == expected


def test_bit_timing_signs_for_ones_and_zeros():
    starts = [0.0, PERIOD]
    found = modelrun.bit_timing(
        [1, 0], starts, PERIOD, [0.2e-6, PERIOD + 0.2e-6], [1.6e-6, PERIOD + 0.75e-6],
        [1.2e-6, PERIOD + 1.2e-6])
    assert found[0]["width"] == pytest.approx(1.4e-6)
    assert found[0]["delay"] == pytest.approx(1.0e-6)
    assert found[0]["margin"] == pytest.approx(0.4e-6)
    assert found[1]["width"] == pytest.approx(0.55e-6)
    assert found[1]["margin"] == pytest.approx(0.45e-6)


def test_bit_timing_marks_missing_edges():
    found = modelrun.bit_timing([1], [0.0], PERIOD, [], [], [1e-6])
    assert found[0]["width"] is None and found[0]["margin"] is None


def bits_with(key, values):
    return [{key: value} for value in values]


def test_worst_difference_in_both_orders():
    one = bits_with("width", [1.0e-6, 0.5e-6])
    other = bits_with("width", [1.03e-6, 0.45e-6])
    assert modelrun.worst_difference(one, other, "width", PERIOD) == (pytest.approx(0.05e-6), 0)
    assert modelrun.worst_difference(other, one, "width", PERIOD) == (pytest.approx(0.05e-6), 0)


def test_worst_difference_counts_a_missing_bit_as_the_penalty():
    one = bits_with("width", [1.0e-6, None])
    other = bits_with("width", [1.0e-6, 0.5e-6])
    assert modelrun.worst_difference(one, other, "width", PERIOD) == (PERIOD, 1)
    with pytest.raises(ValueError):
        modelrun.worst_difference([], [], "width", PERIOD)
    with pytest.raises(ValueError):
        modelrun.worst_difference(one, other[:1], "width", PERIOD)
