# =============================================================================
# test_flow_report.py: stock flow report parsing
# =============================================================================

import pytest

from prolux import flow_report
from prolux.flow_report import (ReportError, antenna_violations, drc_report_violations,
                                layout_figures, route_log_violations, routing_violations,
                                setup_check_issues, time_unit, worst_over_corners,
                                worst_slack)

UNITS = """ time 1ns
 capacitance 1pF
 resistance 1kohm
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_115_ net:low_nibble\\[1\\]
\tbbox = (20.8600, 33.4200) - (21.0000, 33.6200) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_064_ net:VSS
\tbbox = (18.2400, 32.8250) - (18.3200, 32.9100) on Layer met2
"""


def route_log(*counts):
    return "".join(f"    Completing 100% with {count} violations.\n"
                   f"[INFO DRT-0199]   Number of violations = {count}.\n"
                   for count in counts)


# ---- Routing -------------------------------------------------------------------

def test_last_route_pass_counts():
    assert route_log_violations(route_log(15, 0)) == 0
    assert route_log_violations(route_log(0, 15)) == 15


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        route_log_violations("[INFO DRT-0195] Start detail routing.\n")


def test_drc_report_entries():
    assert drc_report_violations(DRC_REPORT) == 2
    assert drc_report_violations("") == 0
    assert drc_report_violations("\n\n") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        drc_report_violations("bbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n")


def test_route_log_and_report_must_agree():
    assert routing_violations(route_log(44, 2), DRC_REPORT) == 2
    with pytest.raises(ReportError):
        routing_violations(route_log(2, 0), DRC_REPORT)
    with pytest.raises(ReportError):
        routing_violations(route_log(0), DRC_REPORT)


def test_antenna_nets_and_pins_apart():
    text = ("[INFO ANT-0002] Found 9 net violations.\n"
            "[INFO ANT-0001] Found 9 pin violations.\n"
            "[INFO ANT-0002] Found 3 net violations.\n"
            "[INFO ANT-0001] Found 4 pin violations.\n")
    assert antenna_violations(text) == (3, 4)


def test_missing_antenna_check_fails():
    with pytest.raises(ReportError):
        antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# ---- Timing --------------------------------------------------------------------

def test_slack_sides_and_sign():
    text = UNITS + "worst slack max 777.9694\nworst slack min -0.0123\n"
    assert worst_slack(text, "max") == pytest.approx(777.9694)
    assert worst_slack(text, "min") == pytest.approx(-0.0123)


@pytest.mark.parametrize("text", [
    UNITS + "worst slack min 0.5\n",
    UNITS + "worst slack max 1.0\nworst slack max 2.0\n",
    UNITS + "worst slack max INF\n",
    UNITS + "worst slack max 1e+30\n",
    UNITS + "worst slack max 1.0.2\n",
    "worst slack max 1.0\n",
    UNITS.replace("1ns", "1ps") + "worst slack max 1.0\n",
])
def test_unusable_slack_fails(text):
    with pytest.raises(ReportError):
        worst_slack(text, "max")


def test_unknown_side_fails():
    with pytest.raises(ValueError):
        worst_slack(UNITS + "worst slack max 1.0\n", "setup")


def test_time_unit():
    assert time_unit(UNITS) == "1ns"
    with pytest.raises(ReportError):
        time_unit(" capacitance 1pF\n")


def test_setup_check_section():
    assert setup_check_issues("begin check_setup\nend check_setup\n") == []
    text = ("begin check_setup\nWarning: There is 1 input port missing set_input_delay.\n"
            "  rst_n\nend check_setup\n")
    assert setup_check_issues(text) == [
        "Warning: There is 1 input port missing set_input_delay.", "rst_n"]
    with pytest.raises(ReportError):
        setup_check_issues("begin check_setup\n")


def test_worst_corner_in_both_orders():
    assert worst_over_corners({"slow": 0.62, "fast": 0.19}) == ("fast", 0.19)
    assert worst_over_corners({"slow": 0.19, "fast": 0.62}) == ("slow", 0.19)
    assert worst_over_corners({"slow": -0.3, "fast": 0.1}) == ("slow", -0.3)
    with pytest.raises(ReportError):
        worst_over_corners({})


# ---- Layout --------------------------------------------------------------------

def test_layout_figures():
    assert layout_figures("die_um2 4900.00\nlogic_cells 171\n") == (4900.0, 171)


@pytest.mark.parametrize("text", [
    "die_um2 4900.00\n",
    "logic_cells 171\n",
    "die_um2 0.00\nlogic_cells 171\n",
    "die_um2 4900.00\nlogic_cells 0\n",
    "die_um2 big\nlogic_cells 171\n",
])
def test_unusable_layout_figures_fail(text):
    with pytest.raises(ReportError):
        layout_figures(text)


# ---- Bench ---------------------------------------------------------------------

def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    from prolux import spice
    from prolux.benches import logic_flow
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(spice.SimulationError):
        logic_flow.make(tmp_path / "orfs", ["finish"], tmp_path / "flow.log", 10)


def fake_flow(monkeypatch, tmp_path, recipe):
    (tmp_path / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))


def test_failed_flow_step_fails(monkeypatch, tmp_path):
    from prolux import spice
    from prolux.benches import logic_flow
    fake_flow(monkeypatch, tmp_path, "exit 3")
    with pytest.raises(spice.SimulationError, match="exited"):
        logic_flow.make(tmp_path / "orfs", ["finish"], tmp_path / "flow.log", 10)


def test_flow_time_out_fails(monkeypatch, tmp_path):
    from prolux import spice
    from prolux.benches import logic_flow
    fake_flow(monkeypatch, tmp_path, "sleep 20")
    with pytest.raises(spice.SimulationError, match="timed out"):
        logic_flow.make(tmp_path / "orfs", ["finish"], tmp_path / "flow.log", 1)


def test_report_error_stops_the_bench():
    from prolux import spice

    def garbled():
        flow_report.worst_slack("worst slack max 1.0\n", "max")

    with pytest.raises(SystemExit) as stop:
        spice.command_main("logic_flow", garbled)
    assert stop.value.code == 1
