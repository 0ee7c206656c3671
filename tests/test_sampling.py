# =============================================================================
# test_sampling.py: slicing offset from the break-source sweep
# =============================================================================

import pytest

from prolux import spice
from prolux.benches.sampling import SWEEP, slicing_offset


def sweep_of(step_at, rising=True):
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    high = [1.8 if (v > step_at) == rising else 0.0 for v in sweep]
    return sweep, high


def test_positive_offset():
    sweep, level = sweep_of(0.040)
    assert slicing_offset(sweep, level, 0.9) == pytest.approx(0.040, abs=0.001)


def test_negative_offset_keeps_its_sign():
    sweep, level = sweep_of(-0.020, rising=False)
    assert slicing_offset(sweep, level, 0.9) == pytest.approx(-0.020, abs=0.001)


def test_no_crossing_fails():
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    with pytest.raises(spice.SimulationError):
        slicing_offset(sweep, [1.8] * len(sweep), 0.9)


def test_two_crossings_fail():
    sweep = [-SWEEP + 0.002 * k for k in range(round(SWEEP / 0.001) + 1)]
    level = [1.8 if -0.1 < v < 0.1 else 0.0 for v in sweep]
    with pytest.raises(spice.SimulationError):
        slicing_offset(sweep, level, 0.9)


def test_transient_in_place_of_sweep_fails():
    time = [1e-7 * k for k in range(100)]
    with pytest.raises(spice.SimulationError):
        slicing_offset(time, [1.8 * (k > 50) for k in range(100)], 0.9)


def test_short_level_column_fails():
    sweep, level = sweep_of(0.040)
    with pytest.raises(ValueError):
        slicing_offset(sweep, level[:-1], 0.9)


def test_held_top_breaks_the_limiter_input_and_holds_the_line(tmp_path):
    from prolux.benches.sampling import held_top
    text = held_top(tmp_path).read_text()
    assert "vslice  s2_out lim_in dc 0" in text
    assert "xlimit  lim_in rx_pulse" in text
    assert "xdelay  vss " in text
    assert "xdelay  rx_pulse" not in text


def test_held_top_fails_on_an_unknown_top(tmp_path, monkeypatch):
    from prolux.benches import sampling
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "prolux_rx.spice").write_text("xlimit  s2_out rx_pulse vdd\n")
    monkeypatch.setattr(sampling.spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        sampling.held_top(tmp_path)


def test_sweep_log_with_a_transient_fallback_fails():
    from prolux.benches.sampling import check_sweep_log
    check_sweep_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(spice.SimulationError):
        check_sweep_log("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_sweep_deck_is_dark_and_spans_the_break(tmp_path):
    from prolux.benches.sampling import sweep_deck
    deck = sweep_deck(".param vdd=1.8\n", tmp_path / "cells.spice", 5, tmp_path / "top.spice")
    assert f"dc v.xrx.vslice {-SWEEP} {SWEEP} 2m" in deck
    assert "iph" not in deck
    assert "xrx     vdd 0 pd vdd 0 vdd rx_pulse" in deck
