# =============================================================================
# power.py: active power of the receiver and its logic
# =============================================================================

import json
import os
import subprocess
from pathlib import Path

from .. import cells2spice, linecode, power, receiver, spice, trim, waveform

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__inv_1"
OUTPUT_LOAD = "3f"

# The logic is idle between clock edges, and ngspice caps its step at the
# print step, so a fine step costs CPU and no accuracy (100 ns and 1 us give
# 0.281 uW alike at tt). Device bypass, a truncation error factor of 40 and
# an abstol of 0.1 nA take about half off its CPU and read the logic about
# 4 % high (0.327 against 0.313 uW at tt), 0.1 % of the total. At a factor
# of 100, or at a reltol of 1e-3, the kit cells' flip-flops lose their state
# and the gate-level decoder misses every byte of the frame, so the project's
# reltol of 1e-4 stays.
LOGIC_STEP = "1u"
LOGIC_OPTIONS = "trtol=40 abstol=1e-10"

# The logic deck starts one idle symbol ahead of the window with its reset,
# so that it skips the supply ramp and the rest of the preamble.
LOGIC_LEAD_BITS = 5
RESET_HOLD = 100e-9
LOGIC_OUTPUTS = (["frame_start"] + [f"byte{k}" for k in range(8)]
                 + ["byte_valid", "frame_end", "code_error"])


# ---- Receiver ------------------------------------------------------------------

BLOCKS = ("bias", "tia", "stage2", "limit", "delay")


def metered(text, blocks=BLOCKS):
    """A top level's text with a 0 V source in each block's supply pin."""
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in {f"x{block}" for block in blocks}:
            block = fields[0][1:].lower()
            if fields.count("vdd") != 1:
                raise spice.SimulationError(f"instance {fields[0]} has no single vdd pin")
            lines.append(f"vmeter_{block} vdd vdd_{block} dc 0")
            line = " ".join(f"vdd_{block}" if field == "vdd" else field for field in fields)
            found.add(block)
        lines.append(line)
    if found != set(blocks):
        raise spice.SimulationError(f"blocks {sorted(set(blocks) - found)} not found in the top level")
    return "\n".join(lines) + "\n"


def metered_top(folder):
    path = folder / "prolux_rx_metered.spice"
    path.write_text(metered((spice.ROOT / "spice" / "prolux_rx.spice").read_text()))
    return path


def receiver_run(corner, code, ipeak, pedestal):
    frame = linecode.frame_bits()
    bits, first = receiver.stream(frame)
    meters = " ".join(f"i(v.xrx.vmeter_{block})" for block in BLOCKS)
    deck, starts, stop = receiver.deck(
        "power bench, receiver", corner, bits, ipeak, pedestal, code,
        control=f"wrdata receiver.txt v(rx_clk) v(rx_data) i(vdd) {meters}",
        extra=f".save {meters}\n{receiver.BYPASS}", top=metered_top(corner["dir"]))
    spice.run(deck, corner["dir"], "receiver")
    time, columns = spice.read_table(corner["dir"] / "receiver.txt", 3 + len(BLOCKS))
    clock, data, current = columns[:3]
    blocks = dict(zip(BLOCKS, columns[3:]))
    return time, clock, data, current, blocks, starts[first], stop


# ---- Logic as kit cells ----------------------------------------------------------

def synthesise(folder):
    if not os.environ.get("PDK_ROOT"):
        raise spice.SimulationError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY
    if not library.exists():
        raise spice.SimulationError(f"no cell library {library}")
    environment = dict(os.environ, SYNTH_OUT=str(folder), TMPDIR="/tmp")
    result = subprocess.run(
        ["yosys", "-q", "-c", str(spice.ROOT / "synth" / "prolux_decoder.tcl")],
        cwd=spice.ROOT, env=environment, capture_output=True, text=True, timeout=600)
    (folder / "synth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"yosys exited {result.returncode}, see {folder / 'synth.log'}")

    netlist = json.loads((folder / "prolux_decoder.json").read_text())
    ports_of = cells2spice.cell_ports(library.read_text())
    cells = folder / "prolux_decoder.spice"
    cells.write_text(cells2spice.convert(netlist, ports_of, "prolux_decoder"))
    return library, cells


def driver(name, source_points, node):
    """A recorded waveform through two kit inverters.

    The first inverter runs from its own supply. The second runs from the
    logic supply, so logic_uw includes charging the decoder's input pins,
    which the receiver outputs would do in the macro."""
    return (f"v{name}  {name}_source 0 {power.pwl_text(source_points)}\n"
            f"x{name}_a {name}_source 0 0 vdrive vdrive {name}_inverted {DRIVER}\n"
            f"x{name}_b {name}_inverted 0 0 vlogic vlogic {node} {DRIVER}\n")


def logic_deck(corner, library, cells, time, clock, data, begin, stop):
    """The decoder from begin to stop, with begin as its time zero."""
    header = open(corner["header"]).read()
    vdd = corner["vdd"]
    stop = stop - begin
    release = [(0.0, 0.0), (RESET_HOLD, 0.0), (RESET_HOLD + 10e-9, vdd), (stop, vdd)]
    clock_points = power.edge_points(*power.shifted(time, clock, begin), 0.0, vdd)
    data_points = power.edge_points(*power.shifted(time, data, begin), 0.0, vdd)
    loads = "".join(f"cload_{name} {name} 0 {OUTPUT_LOAD}\n" for name in LOGIC_OUTPUTS)
    saves = " ".join(f"v({name})" for name in LOGIC_OUTPUTS)
    return f"""* power bench, decoder as kit cells
{header}
.include {library}
.include {cells}

* supplies
vlogic  vlogic 0 {{vdd}}
vdrive  vdrive 0 {{vdd}}

* recorded receiver outputs and power-on reset
{driver("clock", clock_points, "rx_clk")}
{driver("data", data_points, "rx_data")}
{driver("reset", release, "rst_n")}
* decoder
xdecoder rx_clk rx_data rst_n {' '.join(LOGIC_OUTPUTS)} vlogic 0 prolux_decoder
{loads}
{receiver.BYPASS}
.options {LOGIC_OPTIONS}
.save i(vlogic) {saves}
.control
tran {LOGIC_STEP} {stop + 10e-9:.6e} 0 {LOGIC_STEP}
wrdata logic.txt i(vlogic) {saves}
.endc
.end
"""


# ---- Bench ---------------------------------------------------------------------

def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    pedestal = spice.parameter(corner, "pedestal")
    vdd = corner["vdd"]
    level = vdd / 2
    header = open(corner["header"]).read()

    code, _ = trim.search(header, corner["netlist"], folder)

    time, clock, data, current, blocks, start, stop = receiver_run(corner, code, ipeak, pedestal)
    analog = power.average_power(time, current, vdd, start, stop)

    # The meters carry the supply into each block, so their sum must give the
    # supply's own figure; the wire loads between blocks draw nothing from vdd.
    shares = {block: vdd * power.time_average(time, blocks[block], start, stop)
              for block in BLOCKS}
    if abs(sum(shares.values()) - analog) > 0.01 * analog:
        raise spice.SimulationError(
            f"block powers add to {sum(shares.values()) * 1e6:.3f} uW, "
            f"the supply gives {analog * 1e6:.3f} uW")
    clock_rising, _ = waveform.crossings(time, clock, level)
    clock_edges = sum(1 for when in clock_rising if start <= when <= stop)
    if clock_edges == 0:
        raise spice.SimulationError("rx_clk has no edge in the window")
    begin = power.quiet_start(time, clock, start - LOGIC_LEAD_BITS * linecode.BIT_PERIOD, level)
    expected = power.decode_stream(
        power.sampled_bits(time, clock, data, level, after=begin + RESET_HOLD))
    if expected["starts"] == 0:
        raise spice.SimulationError("no start symbol in the received stream, "
                                    "so the logic was never exercised")

    library, cells = synthesise(folder)
    spice.run(logic_deck(corner, library, cells, time, clock, data, begin, stop), folder, "logic")
    logic_time, columns = spice.read_table(folder / "logic.txt", 1 + len(LOGIC_OUTPUTS))
    traces = dict(zip(LOGIC_OUTPUTS, columns[1:]))
    digital = power.average_power(logic_time, columns[0], vdd, start - begin, stop - begin)

    # gate-level outputs against the record
    starts_seen, _ = waveform.crossings(logic_time, traces["frame_start"], level)
    found = power.strobed_bytes(logic_time, traces["byte_valid"],
                                [traces[f"byte{k}"] for k in range(8)], level)
    if len(starts_seen) != expected["starts"] or found != expected["bytes"]:
        raise spice.SimulationError(
            f"gate-level decoder gave {len(starts_seen)} starts and bytes {found}, "
            f"the received stream holds {expected['starts']} and {expected['bytes']}")

    print(f"trim_code = {code}")
    print(f"rx_clk_edges = {clock_edges}")
    print(f"logic_bytes = {len(found)}")
    print("logic decoded: " + " ".join(f"0x{byte:02X}" for byte in found))
    print(f"window_us = {(stop - start) * 1e6:.3f}")
    for block in BLOCKS:
        print(f"{block}_uw = {shares[block] * 1e6:.3f}")
    print(f"analog_uw = {analog * 1e6:.3f}")
    print(f"logic_uw = {digital * 1e6:.3f}")
    print(f"active_uw = {(analog + digital) * 1e6:.3f}")


if __name__ == "__main__":
    spice.command_main("power", main, errors=(subprocess.SubprocessError,))
