# =============================================================================
# logic_flow.py: decoder through the stock OpenROAD flow
# =============================================================================

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .. import flow_report, spice

CONFIG = spice.ROOT / "flow" / "prolux_decoder" / "config.mk"
TIMING_SCRIPT = spice.ROOT / "flow" / "prolux_decoder" / "final_timing.tcl"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT = 12 * 60
TIMING_TIMEOUT = 60


def make(work, arguments, log, timeout, cores=CORES):
    """One make call into the stock flow; its output goes to log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise spice.SimulationError("FLOW_HOME does not hold the stock flow")
    if not os.environ.get("PDK_ROOT"):
        raise spice.SimulationError("PDK_ROOT is not set")
    # abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"] + arguments
    # make runs in a session of its own, so that a time-out ends the tools it
    # started as well as make itself.
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise spice.SimulationError(f"{' '.join(arguments)} timed out after "
                                        f"{timeout} s, see {log}") from None
    if returncode != 0:
        raise spice.SimulationError(f"{' '.join(arguments)} exited "
                                    f"{returncode}, see {log}")
    return Path(log).read_text()


def corner_timing(work, folder, corner):
    """Worst setup and hold slack of the final layout at one corner."""
    text = make(work, ["run", f"RUN_SCRIPT={TIMING_SCRIPT}",
                       f"RUN_LOG_NAME_STEM=timing_{corner}", f"PROLUX_CORNER={corner}"],
                folder / f"timing_{corner}.log", TIMING_TIMEOUT, cores=1)
    if f"corner {corner}" not in text.splitlines():
        raise flow_report.ReportError(f"timing log of {corner} names no corner")
    issues = flow_report.setup_check_issues(text)
    if issues:
        raise flow_report.ReportError(f"check_setup at {corner}: " + "; ".join(issues))
    return (flow_report.worst_slack(text, "max"), flow_report.worst_slack(text, "min"), text)


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise spice.SimulationError("no work folder: give one or run under signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    # The stock flow skips a stage whose results look newer than its inputs,
    # so a kept work folder could hide a changed RTL or SDC.
    if work.exists():
        shutil.rmtree(work)

    start = time.monotonic()
    make(work, ["finish"], folder / "flow.log", FLOW_TIMEOUT)
    flow_seconds = time.monotonic() - start

    name = "sky130hd/prolux_decoder/base"
    route_log = work / "logs" / name / "5_2_route.log"
    drc_report = work / "reports" / name / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.exists():
            raise flow_report.ReportError(f"flow left no {path}")
    drc = flow_report.routing_violations(route_log.read_text(), drc_report.read_text())

    # Sign-off timing: final_timing.tcl on 6_final.odb and 6_final.spef, one
    # Liberty corner a session, clocks propagated, 5 % derate on every delay.
    setup, hold, logs = {}, {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner], logs[corner] = corner_timing(work, folder, corner)
    antenna_nets, antenna_pins = flow_report.antenna_violations(logs["slow"])
    die_area, cells = flow_report.layout_figures(logs["slow"])
    setup_corner, setup_worst = flow_report.worst_over_corners(setup)
    hold_corner, hold_worst = flow_report.worst_over_corners(hold)

    print(f"violations = {drc + antenna_nets}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"logic_cells = {cells}")
    print(f"die_area_um2 = {die_area:.1f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"flow_s = {flow_seconds:.0f}")
    print(f"logic_flow: worst setup at {setup_corner}, worst hold at {hold_corner}")


if __name__ == "__main__":
    spice.command_main("logic_flow", main, errors=(subprocess.SubprocessError,))
