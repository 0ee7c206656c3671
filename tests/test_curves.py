# =============================================================================
# test_curves.py: datasheet curves from run folders
# =============================================================================

import pytest

from prolux import curves

SETTINGS = {
    "tt": ("tt", 1.8, 27),
    "tt_cold": ("tt", 1.8, -40),
    "tt_hot_low": ("tt", 1.62, 85),
    "ss_cold": ("ss", 1.62, -40),
}


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_folder_names():
    assert curves.folder_corner("tt_cold_one_width_1.4e-06", SETTINGS) == "tt_cold"
    assert curves.folder_corner("tt_one_width_1.4e-06", SETTINGS) == "tt"
    assert curves.folder_parameter("tt_ipeak_4.5e-07_pedestal_0", "ipeak") == 4.5e-7
    assert curves.folder_parameter("tt_ipeak_4.5e-07_pedestal_0", "pedestal") == 0
    with pytest.raises(ValueError):
        curves.folder_corner("ff_hot_x", SETTINGS)
    with pytest.raises(ValueError):
        curves.folder_parameter("tt_pedestal_0", "ipeak")


def test_delay_curves_sort_by_supply_and_temperature(tmp_path):
    write_run(tmp_path, "tt_one_width_1.4e-06", "td_ns = 1000.0\n")
    write_run(tmp_path, "tt_cold_one_width_1.4e-06", "td_ns = 960.0\n")
    write_run(tmp_path, "tt_hot_low_one_width_1.4e-06", "td_ns = 1040.0\n")
    write_run(tmp_path, "ss_cold_one_width_1.4e-06", "td_ns = 1100.0\n")
    found = curves.delay_curves(tmp_path, SETTINGS)
    assert found == {1.62: [(85, 1040.0)], 1.8: [(-40, 960.0), (27, 1000.0)]}


def test_width_curves_keep_zero_and_one_apart(tmp_path):
    write_run(tmp_path, "tt_ipeak_9e-07_pedestal_0",
              "widest_zero_ns = 560.0\nnarrowest_one_ns = 1480.0\nmissing_edges = 0\n")
    write_run(tmp_path, "tt_ipeak_4.5e-07_pedestal_0",
              "widest_zero_ns = 540.0\nnarrowest_one_ns = 1450.0\nmissing_edges = 0\n")
    found = curves.width_curves(tmp_path)
    assert found == {"tt": [(4.5e-7, 540.0, 1450.0), (9e-7, 560.0, 1480.0)]}


def test_lost_pulses_are_kept_as_lost(tmp_path):
    write_run(tmp_path, "ff_hot_ipeak_3e-07_pedestal_0",
              "widest_zero_ns = nan\nnarrowest_one_ns = nan\nmissing_edges = 13\n")
    write_run(tmp_path, "ff_hot_ipeak_9e-07_pedestal_0",
              "widest_zero_ns = 430.0\nnarrowest_one_ns = 1330.0\nmissing_edges = 0\n")
    found = curves.width_curves(tmp_path)
    assert found == {"ff_hot": [(3e-7, None, None), (9e-7, 430.0, 1330.0)]}


def test_widths_missing_with_every_pulse_received_fail(tmp_path):
    write_run(tmp_path, "tt_ipeak_9e-07_pedestal_0", "widest_zero_ns = 560.0\nmissing_edges = 0\n")
    with pytest.raises(ValueError):
        curves.width_curves(tmp_path)


def test_missing_figure_or_run_fails(tmp_path):
    with pytest.raises(ValueError):
        curves.delay_curves(tmp_path, SETTINGS)
    write_run(tmp_path, "tt_one_width_1.4e-06", "margin_ns = 300.0\n")
    with pytest.raises(ValueError):
        curves.delay_curves(tmp_path, SETTINGS)


def test_configuration_corners_are_read():
    settings = curves.corner_settings()
    assert settings["tt"] == ("tt", 1.8, 27)
    assert settings["tt_hot_low"] == ("tt", 1.62, 85)
