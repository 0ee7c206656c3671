# =============================================================================
# flow_report.py: figures from the stock flow's reports
# =============================================================================

import math
import re


class ReportError(ValueError):
    pass


# ---- Routing -------------------------------------------------------------------

def route_log_violations(log_text):
    """Violations left by the last detailed route pass of the log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("detailed route log holds no violation count")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Entries of the detailed router's DRC report; an empty report is clean."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    entries = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not entries:
        raise ReportError("DRC report holds text but no violation entry")
    return entries


def routing_violations(log_text, report_text):
    """Routing DRC violations, where the route log and its report agree."""
    logged = route_log_violations(log_text)
    reported = drc_report_violations(report_text)
    if logged != reported:
        raise ReportError(f"route log gives {logged} violations, "
                          f"its DRC report lists {reported}")
    return logged


def antenna_violations(text):
    """Violating nets and pins from the last check_antennas of a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError("log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


# ---- Timing --------------------------------------------------------------------

def time_unit(text):
    """Time unit of an OpenSTA report_units listing; only ns is accepted."""
    match = re.search(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if not match:
        raise ReportError("log holds no time unit")
    if match.group(1) != "1ns":
        raise ReportError(f"time unit is {match.group(1)}, expected 1ns")
    return match.group(1)


def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack; side is max or min."""
    if side not in ("max", "min"):
        raise ValueError(f"side must be max or min, not {side!r}")
    time_unit(text)
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one worst {side} slack, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise ReportError(f"worst {side} slack {found[0]!r} is not a number") from None
    # OpenSTA prints a huge or infinite slack where nothing is constrained.
    if not math.isfinite(slack) or abs(slack) >= 1e6:
        raise ReportError(f"worst {side} slack {found[0]} means no constrained path")
    return slack


def setup_check_issues(text):
    """Lines that check_setup printed between the script's markers."""
    match = re.search(r"^begin check_setup\n(.*?)^end check_setup$", text, re.M | re.S)
    if not match:
        raise ReportError("log holds no check_setup section")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


def worst_over_corners(slacks):
    """The lowest slack and its corner from {corner: slack}."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


# ---- Layout --------------------------------------------------------------------

def layout_figures(text):
    """Die area in um2 and logic cell count printed by final_timing.tcl."""
    die = re.findall(r"^die_um2 (\S+)\s*$", text, re.M)
    cells = re.findall(r"^logic_cells (\d+)\s*$", text, re.M)
    if len(die) != 1 or len(cells) != 1:
        raise ReportError("log holds no single die area and cell count")
    try:
        area = float(die[0])
    except ValueError:
        raise ReportError(f"die area {die[0]!r} is not a number") from None
    if area <= 0 or int(cells[0]) == 0:
        raise ReportError("empty die or no logic cell")
    return area, int(cells[0])
