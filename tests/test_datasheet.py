# =============================================================================
# test_datasheet.py: datasheet tables from run folders
# =============================================================================

import pytest

from prolux import datasheet

VALUES = """row,where,value,unit,netlist
margin,tt ipeak=9e-07,372.9,ns,schematic
margin,ss_cold ipeak=9e-07,434.6,ns,schematic
margin,ff_hot ipeak=9e-07,343.4,ns,schematic
power,tt,12.4,uW,schematic
spread,"tt, 3sigma of 30 samples",278.0,ns,schematic
spread,"tt, 3sigma of 30 samples",449.1,ns,schematic
"""

SPECS = {
    "margin": {"name": "margin", "figure": "sampling.margin_ns", "min": 150, "unit": "ns"},
    "power": {"name": "power", "figure": "power.active_uw", "max": 20, "unit": "uW"},
    "spread": {"name": "spread", "figure": "sampling.margin_ns", "min": 150,
               "samples": 30, "unit": "ns"},
    "payload": {"name": "payload", "figure": "payload_model.errors", "max": 0},
}


def values(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return datasheet.read_values(path)


def test_worst_typical_and_best_of_a_min_row(tmp_path):
    rows = datasheet.characteristics(SPECS, values(tmp_path))
    margin = rows[0]
    assert margin[1:5] == ["≥ 150", "343.4 (ff_hot)", "372.9", "434.6"]
    assert margin[6] == "transistors"


def test_worst_of_a_max_row_is_the_largest():
    spec = {"name": "power", "max": 20}
    for order in ([5.0, 12.0], [12.0, 5.0]):
        found = [{"row": "power", "where": f"c{k} x", "value": v} for k, v in enumerate(order)]
        assert datasheet.summary(spec, found)["worst"]["value"] == 12.0
        assert datasheet.summary(spec, found)["best"]["value"] == 5.0


def test_range_row_worst_is_nearest_a_bound():
    spec = {"name": "td", "min": 800, "max": 1200}
    for order in ([1120.0, 870.0], [870.0, 1120.0]):
        found = [{"row": "td", "where": "tt", "value": v} for v in order]
        assert datasheet.summary(spec, found)["worst"]["value"] == 870.0


def test_statistic_row_gives_its_bound_alone(tmp_path):
    rows = datasheet.characteristics(SPECS, values(tmp_path))
    assert rows[2][2:5] == ["278 (tt)", "", ""]


def test_row_without_values_says_not_run(tmp_path):
    rows = datasheet.characteristics(SPECS, values(tmp_path))
    assert rows[3][2] == "not run"
    assert rows[3][6] == "model"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        values(tmp_path, "row,where,value,unit\nmargin,tt,abc,ns\n")
    with pytest.raises(ValueError):
        values(tmp_path, "row,value\nmargin,1\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "missing.csv")


def test_trim_delays_need_every_code():
    log = "\n".join(f"td_code{code}_ns = {600 + 90 * code}" for code in range(8))
    delays, chosen = datasheet.trim_delays(log + "\ntrim_code = 4\n")
    assert delays[4] == 960 and chosen == 4
    with pytest.raises(ValueError):
        datasheet.trim_delays(log.replace("td_code7_ns", "td_code9_ns") + "\ntrim_code = 4\n")
    with pytest.raises(ValueError):
        datasheet.trim_delays(log)


def test_run_corner_takes_the_longest_name():
    corners = ["tt", "tt_cold", "ss_cold"]
    assert datasheet.run_corner("tt_cold_one_width_1e-06", corners) == "tt_cold"
    assert datasheet.run_corner("tt_one_width_1e-06", corners) == "tt"
    assert datasheet.run_corner("ff_hot", corners) is None


def test_splice_needs_one_pair_of_markers():
    text = "a\n.. generated: x\nold\n.. end of generated: x\nb\n"
    assert "new" in datasheet.splice(text, "x", "new")
    assert "old" not in datasheet.splice(text, "x", "new")
    with pytest.raises(ValueError):
        datasheet.splice("no markers", "x", "new")


def test_list_table_rejects_a_short_row():
    with pytest.raises(ValueError):
        datasheet.list_table(["a", "b"], [["1"]])


POWER_LOG = """bias_uw = 1.381
tia_uw = 4.373
stage2_uw = 2.023
limit_uw = 1.357
delay_uw = 2.993
analog_uw = 12.126
logic_uw = 0.309
active_uw = 12.435
"""


def test_power_table_adds_up():
    rows = datasheet.power_table(POWER_LOG)
    assert rows[1] == ["prolux_tia, photocurrent included", "4.37", "35 %"]
    assert rows[-1] == ["total", "12.44", "100 %"]


def test_power_table_fails_on_a_missing_or_wrong_share():
    with pytest.raises(ValueError):
        datasheet.power_table(POWER_LOG.replace("tia_uw = 4.373\n", ""))
    with pytest.raises(ValueError):
        datasheet.power_table(POWER_LOG.replace("tia_uw = 4.373", "tia_uw = 8.746"))


# ---- Ambient step ------------------------------------------------------------------

def ambient_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_ambient_table_orders_rises_and_keeps_failures(tmp_path):
    corners = ["tt", "ss_cold"]
    ambient_run(tmp_path, "tt_ipeak_9e-07_rise_1e-06",
                "first_frame_errors = 3\nsecond_frame_errors = 0\n")
    ambient_run(tmp_path, "tt_ipeak_9e-07_rise_2e-05",
                "first_frame_errors = 0\nsecond_frame_errors = 0\n")
    ambient_run(tmp_path, "ss_cold_ipeak_9e-07_rise_1e-06",
                "first_frame_errors = 40\nsecond_frame_errors = 18\n")
    ambient_run(tmp_path, "ss_cold_ipeak_9e-07_rise_2e-05", "ambient: ngspice exited 1\n")
    rows = datasheet.ambient_table(tmp_path, corners)
    assert rows == [["1", "3 / decoded", "40 / lost (18 bits)"],
                    ["20", "0 / decoded", "run failed"]]


def test_ambient_table_needs_every_corner(tmp_path):
    ambient_run(tmp_path, "tt_ipeak_9e-07_rise_1e-06",
                "first_frame_errors = 0\nsecond_frame_errors = 0\n")
    with pytest.raises(ValueError):
        datasheet.ambient_table(tmp_path, ["tt", "ss_cold"])
    with pytest.raises(ValueError):
        datasheet.ambient_table(tmp_path / "missing", ["tt"])
