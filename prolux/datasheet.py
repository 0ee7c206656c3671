# =============================================================================
# datasheet.py: datasheet tables from sign-off run folders
# =============================================================================

"""Writes the generated tables of doc/datasheet.rst from the spec/values.csv
and command logs that signoff leaves in its run folders."""

import csv
import re
import sys
import tomllib
from pathlib import Path

from . import spice

# Benches on transistors simulate the drawn blocks extracted and the rest
# from schematics, the way the configuration lists them.
SOURCES = {
    "payload_model":   "model",
    "model_agreement": "model vs. transistors",
    "logic_bench":     "RTL and gates, Icarus",
    "logic_flow":      "routed logic, OpenROAD",
}
TRANSISTORS = "transistors"


# ---- Inputs --------------------------------------------------------------------

def read_values(path):
    """Rows of a spec/values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: columns {sorted(missing)} missing")
        rows = []
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: value {line['value']!r}") from error
            rows.append({"row": line["row"], "where": line["where"],
                         "value": value, "unit": line["unit"]})
    if not rows:
        raise ValueError(f"{path} holds no values")
    return rows


def read_specs(path):
    """The [[spec]] rows of a configuration and the files that it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    specs = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs.update(read_specs(spice.ROOT / name))
    for row in data.get("spec", []):
        specs[row["name"]] = row
    return specs


# ---- Electrical characteristics ------------------------------------------------

def margin(spec, value):
    """Distance from the nearer bound, positive when the value meets it."""
    bounds = []
    if "min" in spec:
        bounds.append(value - spec["min"])
    if "max" in spec:
        bounds.append(spec["max"] - value)
    if not bounds:
        raise ValueError(f"row {spec['name']} has no bound")
    return min(bounds)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"≥ {spec['min']:g}"
    return f"≤ {spec['max']:g}"


def summary(spec, values):
    """Worst, typical and best of one row; typical is the worst at tt."""
    if not values:
        raise ValueError(f"row {spec['name']} has no values")
    ranked = sorted(values, key=lambda item: margin(spec, item["value"]))
    if spec.get("samples"):
        # A statistic's two values are its bounds, not corners.
        return {"worst": ranked[0], "typical": None, "best": None}
    typical = [item for item in ranked if corner_of(item["where"]) == "tt"]
    return {
        "worst": ranked[0],
        "typical": typical[0] if typical else None,
        "best": ranked[-1],
    }


def corner_of(where):
    return re.split(r"[\s,]", where)[0]


def number(value):
    return f"{value:.4g}"


def characteristics(specs, values, source=None):
    """List-table rows for every spec row that has a bound."""
    lines = []
    for name, spec in specs.items():
        if "min" not in spec and "max" not in spec:
            continue
        found = [item for item in values if item["row"] == name]
        bench = spec["figure"].split(".")[0]
        origin = source or SOURCES.get(bench, TRANSISTORS)
        about = spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
        if not found:
            lines.append([about, limit_text(spec), "not run", "", "", spec.get("unit", ""), origin])
            continue
        picked = summary(spec, found)
        typical = picked["typical"]
        best = picked["best"]
        worst = picked["worst"]
        lines.append([about, limit_text(spec),
                      f"{number(worst['value'])} ({corner_of(worst['where'])})",
                      number(typical["value"]) if typical else "",
                      number(best["value"]) if best else "", spec.get("unit", ""), origin])
    return lines


# ---- Trim table ------------------------------------------------------------------

def trim_delays(log_text):
    """t_d of each code from a delay_line log, in ns, and the chosen code."""
    figures = spice.figures(log_text)
    delays = []
    for code in range(8):
        key = f"td_code{code}_ns"
        if key not in figures:
            raise ValueError(f"{key} missing from the delay_line log")
        delays.append(figures[key])
    if "trim_code" not in figures:
        raise ValueError("trim_code missing from the delay_line log")
    return delays, int(figures["trim_code"])


def run_corner(name, corners):
    """The corner of a run folder's name, the longest that fits."""
    fitting = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return max(fitting, key=len) if fitting else None


def trim_table(folder, corners):
    """Rows of code, then t_d at each corner; the chosen code is marked."""
    columns = []
    for corner in corners:
        logs = [log for log in Path(folder).glob("*/command.log")
                if run_corner(log.parent.name, corners) == corner
                and "_sample_" not in log.parent.name]
        if len(logs) != 1:
            raise ValueError(f"expected one delay_line log for {corner} in {folder}, "
                             f"found {len(logs)}")
        columns.append(trim_delays(logs[0].read_text()))
    rows = []
    for code in range(8):
        row = [str(code)]
        for delays, chosen in columns:
            row.append(f"**{delays[code]:.1f}**" if code == chosen else f"{delays[code]:.1f}")
        rows.append(row)
    return rows


# ---- Power ---------------------------------------------------------------------

POWER_SHARES = (
    ("bias", "prolux_bias: constant-gm core and delay reference resistors"),
    ("tia", "prolux_tia, photocurrent included"),
    ("stage2", "prolux_stage2 with its offset current"),
    ("limit", "prolux_limiter"),
    ("delay", "prolux_delay: reference, line, flip-flops and rx_clk load"),
    ("logic", "prolux_decoder as kit cells"),
)


def power_table(log_text):
    """Rows of block, power in uW and share of the total."""
    figures = spice.figures(log_text)
    missing = [f"{name}_uw" for name, _ in POWER_SHARES + (("active", ""),)
               if f"{name}_uw" not in figures]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from the power log")
    total = figures["active_uw"]
    parts = sum(figures[f"{name}_uw"] for name, _ in POWER_SHARES)
    if abs(parts - total) > 0.01 * total:
        raise ValueError(f"shares add to {parts:.3f} uW, the total is {total:.3f} uW")
    rows = [[label, f"{figures[f'{name}_uw']:.2f}", f"{100 * figures[f'{name}_uw'] / total:.0f} %"]
            for name, label in POWER_SHARES]
    rows.append(["total", f"{total:.2f}", "100 %"])
    return rows


# ---- Ambient step --------------------------------------------------------------

def ambient_cell(log_text):
    """First-frame bit errors and the second frame's fate, as one cell."""
    figures = spice.figures(log_text)
    needed = ("first_frame_errors", "second_frame_errors")
    if any(name not in figures for name in needed):
        return "run failed"
    first = int(figures["first_frame_errors"])
    second = int(figures["second_frame_errors"])
    fate = "decoded" if second == 0 else f"lost ({second} bits)"
    return f"{first} / {fate}"


def ambient_table(folder, corners):
    """Rows of rise time, then first-frame errors and the second frame at
    each corner, from the run folders of the ambient bench."""
    cells = {}
    for log in Path(folder).glob("*/command.log"):
        corner = run_corner(log.parent.name, corners)
        rise = re.search(r"_rise_([-+0-9.eE]+)", log.parent.name)
        if corner is None or rise is None:
            raise ValueError(f"run folder {log.parent.name} names no corner and rise")
        key = (corner, float(rise.group(1)))
        if key in cells:
            raise ValueError(f"two runs for {corner} at {rise.group(1)} s")
        cells[key] = ambient_cell(log.read_text())
    rises = sorted({rise for _, rise in cells})
    if not rises:
        raise ValueError(f"no ambient runs in {folder}")
    rows = []
    for rise in rises:
        row = [f"{rise * 1e6:g}"]
        for corner in corners:
            if (corner, rise) not in cells:
                raise ValueError(f"no ambient run for {corner} at {rise:g} s")
            row.append(cells[(corner, rise)])
        rows.append(row)
    return rows


# ---- Output --------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise ValueError(f"row {row!r} has {len(row)} cells, the header {len(header)}")
        lines.append("   * - " + (row[0] or " "))
        lines += [f"     - {cell or ' '}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def splice(text, name, body):
    """Replace what lies between the named markers."""
    begin = f".. generated: {name}"
    end = f".. end of generated: {name}"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"markers of {name} missing or repeated")
    return pattern.sub(lambda _: f"{begin}\n\n{body}\n{end}", text)


CORNERS = ("tt", "ss_cold", "ff_hot")
CHARACTERISTICS = ["Parameter", "Limit", "Worst", "Typical", "Best", "Unit", "Source"]


def main(argv):
    if len(argv) == 4 and argv[1] == "--ambient":
        sheet, folder = Path(argv[2]), Path(argv[3])
        table = list_table(["Rise (us)"] + list(CORNERS),
                           ambient_table(folder / "spec" / "ambient", CORNERS))
        sheet.write_text(splice(sheet.read_text(), "ambient", table))
        return
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m prolux.datasheet [--ambient] DATASHEET FOLDER")
    sheet, build = Path(argv[1]), Path(argv[2])
    text = sheet.read_text()

    rows = characteristics(read_specs(spice.ROOT / "signoff" / "prolux.toml"),
                           read_values(build / "prolux" / "spec" / "values.csv"))
    text = splice(text, "characteristics",
                  list_table(CHARACTERISTICS, rows, [34, 12, 9, 9, 9, 7, 20]))

    drawn = []
    for block in ("prolux_tia", "prolux_stage2", "prolux_delay"):
        drawn += characteristics(read_specs(spice.ROOT / "signoff" / f"{block}.toml"),
                                 read_values(build / block / "spec" / "values.csv"),
                                 source=f"{block}, extracted")
    text = splice(text, "drawn", list_table(CHARACTERISTICS, drawn, [34, 12, 9, 9, 9, 7, 20]))

    corners = CORNERS
    text = splice(text, "trim", list_table(
        ["Code"] + [f"t_d at {corner} process (ns)" for corner in corners],
        trim_table(build / "prolux" / "spec" / "delay_line", corners)))

    logs = sorted((build / "prolux" / "spec" / "power").glob("tt_*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one power log at tt, found {len(logs)}")
    text = splice(text, "power", list_table(["Consumer", "Power (uW)", "Share"],
                                            power_table(logs[0].read_text())))
    sheet.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        raise SystemExit(f"datasheet: {error}")
