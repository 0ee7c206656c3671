# =============================================================================
# antenna.py: Magic's antenna check on drawn blocks
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

TIMEOUT = 600
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic prints its progress on stdout and each violation's details on
# stderr, so the two streams are read apart. The script marks the check on
# stderr, and any line there between the marks that is not a known part of a
# violation fails the check.
START = "Running antenna checks."
END = "antennacheck finished."
BEGIN_MARK = "ANTENNACHECK BEGIN"
END_MARK = "ANTENNACHECK END"
PROGRESS = re.compile(r"^\s*\d+ gates analyzed\.$")
CELL = re.compile(r"^Cell: \S+$")
PLANE = re.compile(r"^Antenna violation detected at plane (\S+)$")
RATIO = re.compile(r"^Effective antenna ratio ([-+0-9.eE]+|inf|nan) > limit ([-+0-9.eE]+)$")
RECT = re.compile(r"^(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$")


class AntennaError(RuntimeError):
    pass


def script(gds, cell):
    """Magic batch commands: read, extract, then the check with its details."""
    return "\n".join([
        "crashbackups stop",
        "snap internal",
        f"gds read {gds}",
        f"load {cell} -dereference",
        "select top cell",
        "extract do local",
        "extract all",
        "antennacheck debug",
        f"puts stderr \"{BEGIN_MARK}\"",
        "antennacheck",
        f"puts stderr \"{END_MARK}\"",
        "quit -noprompt",
    ]) + "\n"


def between(text, first, last):
    """Stripped lines strictly between the single lines first and last."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(first) != 1 or lines.count(last) != 1 or lines.index(first) > lines.index(last):
        raise AntennaError(f"no single {first!r} ... {last!r} in Magic's output")
    return lines[lines.index(first) + 1:lines.index(last)]


def parse(output, errors):
    """Violations in Magic's antennacheck run, each (plane, ratio, limit).

    output and errors are Magic's stdout and stderr."""
    between(output, START, END)
    body = between(errors, BEGIN_MARK, END_MARK)

    violations = []
    plane = None
    for line in body:
        if not line or PROGRESS.match(line) or CELL.match(line) or RECT.match(line):
            continue
        found = PLANE.match(line)
        if found:
            if plane is not None:
                raise AntennaError(f"violation at {plane} without its ratio")
            plane = found.group(1)
            continue
        found = RATIO.match(line)
        if found and plane is not None:
            violations.append((plane, float(found.group(1)), float(found.group(2))))
            plane = None
            continue
        raise AntennaError(f"unexpected line in antennacheck output: {line!r}")
    if plane is not None:
        raise AntennaError(f"violation at {plane} without its ratio")
    return violations


def devices(ext_text):
    """Transistor count of Magic's extract file."""
    return sum(1 for line in ext_text.splitlines()
               if line.startswith("device ") and "fet" in line)


def check(gds, folder):
    """Run Magic on one GDS whose top cell is named as the file; violations."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"no layout {gds}")
    cell = gds.stem
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / MAGICRC).is_file():
        raise AntennaError("no sky130A magicrc under $PDK_ROOT")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.ext"):
        stale.unlink()
    (folder / "antenna.tcl").write_text(script(gds, cell))
    try:
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(kit) / MAGICRC), "antenna.tcl"],
            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"{cell}: Magic timed out after {TIMEOUT} s") from error
    (folder / "antenna.log").write_text(done.stdout)
    (folder / "antenna.err").write_text(done.stderr)
    if done.returncode != 0:
        raise AntennaError(f"{cell}: Magic exited {done.returncode}")

    # A cell name that the GDS does not hold loads an empty cell, which
    # would pass with nothing checked.
    extracted = folder / f"{cell}.ext"
    if not extracted.is_file() or devices(extracted.read_text()) == 0:
        raise AntennaError(f"{cell}: no transistor extracted")
    return parse(done.stdout, done.stderr)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m prolux.antenna FOLDER LAYOUT.gds ...")
    folder, layouts = Path(argv[1]), argv[2:]
    total, failed = 0, False
    for gds in layouts:
        name = Path(gds).stem
        try:
            found = check(gds, folder / name)
        except AntennaError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        for plane, ratio, limit in found:
            print(f"{name}: {plane} ratio {ratio:g} against {limit:g}")
        print(f"{name}: {len(found)} violations")
        total += len(found)
    print(f"antenna violations: {total}")
    if failed or total:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
