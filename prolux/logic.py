# =============================================================================
# logic.py: decoder inside ngspice through d_cosim
# =============================================================================

import subprocess
from pathlib import Path

from . import biterrors, power, spice, vcd

SOURCES = ["rtl/prolux_decoder.sv", "benches/logic/prolux_decoder_cosim.sv"]
RESET_RELEASE = 3e-6
OUTPUTS = (["d_alive", "d_error", "d_end", "d_valid"]
           + [f"d_byte{k}" for k in range(7, -1, -1)] + ["d_start"])

# What ngspice says when the co-simulator did not load. It still exits 0 and
# holds every output low, which looks like a decoder that saw nothing.
LOAD_FAILURES = ("mismatched XSPICE/co-simulator", "Unable to open input file")


def compile_decoder(folder):
    """Icarus image of the decoder for ivlng."""
    image = folder / "decoder.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)]
        + [str(spice.ROOT / source) for source in SOURCES],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    return image


def cosim_lines(image):
    """Bridges and the decoder; ngspice lists a vector's bits MSB first.

    The bridge has one threshold, because an unknown level between two would
    reach the decoder as two clock edges (1 to x, x to 0). ngspice lowercases
    the .model line, so the image is named relative to the run folder and its
    name must be lowercase."""
    if image.name != image.name.lower():
        raise spice.SimulationError(f"decoder image name {image.name} holds capitals")
    return f"""
* decoder and its power-on reset
vreset  rst_n 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 10e-9:.4e} {{vdd}})
.model  logic_in adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}
abridge [rx_clk rx_data rst_n] [d_clk d_data d_rst_n] logic_in
adecode [d_rst_n d_data d_clk] [{' '.join(OUTPUTS)}] decoder
.model  decoder d_cosim simulation="ivlng" sim_args=["{image.name}"]
"""


def replay_deck(image, time, clock, data, vdd, stop, record):
    """The decoder alone, driven by the edges of recorded rx_clk and rx_data.

    The decoder loads the macro only through its clock and data pins, which
    the receiver deck models, so a second deck gives the same result at a
    fraction of the cost. Bridges in the receiver deck doubled its time
    points. The deck must run in the image's folder."""
    if not Path(image).is_file():
        # ngspice hangs in the transient when d_cosim finds no image
        raise spice.SimulationError(f"decoder image {image} is missing, so the decoder did not load")
    clock_points = power.edge_points(time, clock, 0.0, vdd)
    data_points = power.edge_points(time, data, 0.0, vdd)
    return f"""* decoder replay
.param vdd={vdd}
vclock  rx_clk  0 {power.pwl_text(clock_points)}
vdata   rx_data 0 {power.pwl_text(data_points)}
{cosim_lines(image)}
.control
tran 10n {stop:.4e} 0 100n
{record_command(record)}
.endc
.end
"""


def replay_events(folder, image, time, clock, data, vdd, stop, record):
    """Replay recorded rx_clk and rx_data into the decoder; return its value
    changes and the bits it took, each as (sampling instant, bit)."""
    log = spice.run(replay_deck(image, time, clock, data, vdd, stop, record), folder, "decoder")
    changes = vcd.read(folder / record)
    check_loaded(log, changes)
    rising = vcd.edges(changes["d_clk"])
    falling = vcd.edges(changes["d_clk"], rising=False)
    values = [vcd.value_at(changes["d_data"], when) for when in falling]
    return changes, biterrors.recovered_bits(rising, falling, values)


def record_command(name):
    return f"eprvcd d_clk d_data d_rst_n {' '.join(OUTPUTS)} > {name}"


def check_loaded(log_text, changes):
    """A replay whose decoder did not load fails."""
    for line in log_text.splitlines():
        if any(failure in line for failure in LOAD_FAILURES):
            raise spice.SimulationError(f"decoder did not load: {line.strip()}")
    if "d_alive" not in changes or not any(value == 1 for _, value in changes["d_alive"]):
        raise spice.SimulationError("decoder did not load: its alive output never rose")


def decoded(changes):
    """Bytes strobed by byte_valid, and whether start, end and error were seen."""
    for name in ["d_clk", "d_data"] + OUTPUTS:
        if name not in changes:
            raise ValueError(f"signal {name} missing from the record")
    data = []
    for time, value in changes["d_valid"]:
        if value != 1:
            continue
        byte = 0
        for k in range(8):
            bit = latest(changes[f"d_byte{k}"], time)
            if bit is None:
                raise ValueError(f"byte bit {k} unknown at {time:.3e} s")
            byte |= bit << k
        data.append(byte)
    return {
        "bytes": data,
        "start": any(value == 1 for _, value in changes["d_start"]),
        "end": any(value == 1 for _, value in changes["d_end"]),
        "error": any(value == 1 for _, value in changes["d_error"]),
    }


def latest(changes, time):
    """Value at a time, changes at that same time included."""
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    return value
