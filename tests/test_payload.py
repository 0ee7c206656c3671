# =============================================================================
# test_payload.py: 4 kB payload and its baseline wander check
# =============================================================================

import importlib.util
from math import exp
from pathlib import Path

import pytest

from prolux import linecode

CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("make_payload", CASES / "make_payload.py")
make_payload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_payload)


def test_committed_payload_is_the_generated_one():
    assert make_payload.read() == make_payload.payload()
    assert len(make_payload.read()) == 4096


def test_payload_reaches_both_extremes():
    make_payload.check_extremes(make_payload.payload())


def test_runs_of_00_and_ff_fail_the_check():
    with pytest.raises(AssertionError):
        make_payload.check_extremes([0x00, 0xFF] * 2048)


def test_all_ones_mean_settles_at_its_fixed_point():
    tau = 1e-6
    rise = exp(-linecode.ONE_WIDTH / tau)
    fall = exp(-(linecode.BIT_PERIOD - linecode.ONE_WIDTH) / tau)
    low = fall * (1 - rise) / (1 - fall * rise)
    high = 1 - rise * (1 - low)
    measured = make_payload.baseline_range(linecode.IDLE * 40, tau)
    assert measured == pytest.approx((low, high), rel=1e-6)


def test_longer_pulses_raise_the_mean():
    tau = 2e-6
    ones = make_payload.baseline_range(linecode.IDLE * 40, tau)
    zeros = make_payload.baseline_range("0" * 200, tau)
    assert zeros[1] < ones[0]


def test_garbled_payload_file_fails(tmp_path):
    path = tmp_path / "payload.hex"
    path.write_text("0a\nzz\n")
    with pytest.raises(ValueError):
        make_payload.read(path)
    path.write_text("1ff\n")
    with pytest.raises(ValueError):
        make_payload.read(path)


def test_too_short_a_stream_fails():
    with pytest.raises(ValueError):
        make_payload.baseline_range("1" * 10, 1e-6)
