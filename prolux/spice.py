# =============================================================================
# spice.py: ngspice runs for the command benches
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    corner = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    corner["dir"] = Path(corner["dir"])
    for name, value in os.environ.items():
        if name.startswith("SIGNOFF_") and name[8:].lower() not in corner:
            corner[name[8:].lower()] = value
    return corner


def parameter(corner, name, default=None):
    """A row condition (at = {...}) as a float."""
    value = corner.get(name.lower())
    if value in (None, ""):
        if default is None:
            raise SimulationError(f"row condition {name} not set")
        return default
    return float(value)


def trim_header(header_text, temp, vdd):
    """The corner's models at another temperature and supply, mismatch off."""
    lines = []
    seen_temp = seen_vdd = False
    for line in header_text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            line, seen_temp = f".temp {temp}", True
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            line, seen_vdd = f".param vdd={vdd}", True
        lines.append(line)
    if not (seen_temp and seen_vdd):
        raise SimulationError("header has no .temp or vdd line to replace")
    lines.append(".param mc_mm_switch=0")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name, timeout=1800):
    """Run one deck in batch mode on one thread; return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) and "error(s)" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


def figures(log_text):
    """Lines printed as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$",
                             log_text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def read_table(path, columns):
    """Columns of a wrdata file (time and value pairs) as lists."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not numeric") from error
        if len(values) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(values)} fields, "
                                  f"expected {2 * columns}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path} is empty")
    time = [row[0] for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(columns)]


def command_main(name, main, errors=()):
    """Entry point of a command bench: a failed run prints why and exits 1."""
    try:
        main()
    except (SimulationError, ValueError, OSError) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
