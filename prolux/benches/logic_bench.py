# =============================================================================
# logic_bench.py: decoder self-check and reset test in Icarus
# =============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .. import rxmodel, trim
from ..spice import ROOT, SimulationError, command_main

LOGIC_SOURCES = ["model/prolux_light.sv", "model/prolux_rx_model.sv",
                 "rtl/prolux_decoder.sv", "benches/logic/prolux_logic_tb.sv"]
RESET_BENCH = "benches/logic/prolux_reset_tb.sv"
PAYLOAD = "tests/cases/payload_4k.hex"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Functional cell models with a unit delay, so that a flip-flop's output
# never changes in the same time step as the clock edge that it feeds.
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

TALLIES = ("frames_sent", "bytes_sent", "bytes_checked", "mote_restarts")
SELFCHECK_SECONDS = 1200
RESET_SECONDS = 120


# ---- Result lines ----------------------------------------------------------------

def count(text, name):
    """The one 'name = N' line of a run, N a count."""
    found = []
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\b", line):
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
        if not match:
            raise ValueError(f"garbled result line: {line.strip()!r}")
        found.append(int(match.group(1)))
    if not found:
        raise ValueError(f"no '{name} = N' line in the output")
    if len(found) > 1:
        raise ValueError(f"{len(found)} '{name}' lines in the output")
    return found[0]


def failures(text):
    """The self-check's failure count, held against the lines that list them."""
    total = count(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    unlisted = 0
    match = re.search(r"^(\d+) failure lines not printed$", text, re.M)
    if match:
        unlisted = int(match.group(1))
    if listed + unlisted != total:
        raise ValueError(f"failures = {total} but {listed} failure lines "
                         f"and {unlisted} unprinted")
    return total


def reset_unknowns(text):
    """Unknown outputs after reset, held against the per-phase lines."""
    total = count(text, "reset_unknowns")
    phases = [int(value) for value in
              re.findall(r"^reset, clock \w+: (\d+) of 12 outputs unknown", text, re.M)]
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if len(phases) != 2:
        raise ValueError(f"{len(phases)} reset phases reported, expected 2")
    if sum(phases) + listed != total:
        raise ValueError(f"reset_unknowns = {total} but the phases give {sum(phases)} "
                         f"and {listed} undecided")
    return total


# ---- Tools -------------------------------------------------------------------------

def run(command, folder, log, timeout):
    """One tool run, its output kept in the folder."""
    if shutil.which(command[0]) is None:
        raise SimulationError(f"{command[0]} not found")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{log}: {command[0]} timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited {result.returncode}, see {folder / log}")
    for line in text.splitlines():
        if line.startswith("sorry:") or ": sorry:" in line:
            raise SimulationError(f"{log}: {line.strip()}")
    return text


def typical_code(params=rxmodel.DEFAULTS):
    """The trim code that the search picks on the model's typical delays."""
    delays = [(params["TD_CODE0_NS"] + code * params["TD_STEP_NS"]) * 1e-9
              for code in trim.CODES]
    return trim.choose_code(delays)


def compile_bench(folder, name, top, sources, defines=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image),
         *[str(source) for source in sources]], folder, f"{name}.compile.log", 300)
    return image


def synthesise(folder):
    """The decoder as kit cells, by the project's own synthesis script."""
    if shutil.which("yosys") is None:
        raise SimulationError("yosys not found")
    environment = dict(os.environ, SYNTH_OUT=str(folder), TMPDIR="/tmp")
    result = subprocess.run(
        ["yosys", "-q", "-c", str(ROOT / "synth" / "prolux_decoder.tcl")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    (folder / "synth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"yosys exited {result.returncode}, see {folder / 'synth.log'}")
    netlist = folder / "prolux_decoder.v"
    if not netlist.exists():
        raise SimulationError(f"synthesis wrote no {netlist}")
    return netlist


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.exists():
            raise SimulationError(f"no cell model {path}")
    return models


# ---- Bench -----------------------------------------------------------------------

def selfcheck(folder):
    code = typical_code()
    image = compile_bench(folder, "selfcheck", "prolux_logic_tb",
                          [ROOT / source for source in LOGIC_SOURCES],
                          [f"-Pprolux_logic_tb.TRIM={code}"])
    text = run(["vvp", "-n", str(image), f"+payload={ROOT / PAYLOAD}"],
               folder, "selfcheck.log", SELFCHECK_SECONDS)
    tallies = {name: count(text, name) for name in TALLIES}
    tallies["trim_code"] = code
    return failures(text), tallies


def reset_test(folder):
    rtl = compile_bench(folder, "reset_rtl", "prolux_reset_tb",
                        [ROOT / "rtl/prolux_decoder.sv", ROOT / RESET_BENCH])
    rtl_unknowns = reset_unknowns(run(["vvp", "-n", str(rtl)], folder,
                                      "reset_rtl.log", RESET_SECONDS))

    netlist = synthesise(folder)
    cells = compile_bench(folder, "reset_netlist", "prolux_reset_tb",
                          [*cell_models(), netlist, ROOT / RESET_BENCH], CELL_DEFINES)
    netlist_unknowns = reset_unknowns(run(["vvp", "-n", str(cells)], folder,
                                          "reset_netlist.log", RESET_SECONDS))
    return rtl_unknowns, netlist_unknowns


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SimulationError("no output folder: give one or run under signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl_unknowns, netlist_unknowns = reset_test(folder)
    failed, tallies = selfcheck(folder)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in tallies.items():
        print(f"{name} = {value}")
    print(f"reset_unknowns_rtl = {rtl_unknowns}")
    print(f"reset_unknowns_netlist = {netlist_unknowns}")
    print(f"reset_unknowns = {rtl_unknowns + netlist_unknowns}")
    print(f"cpu_seconds = {seconds:.1f}")
    print(f"failures = {failed}")


if __name__ == "__main__":
    command_main("logic_bench", main)
