# =============================================================================
# trim.py: delay trim search
# =============================================================================

import re

from . import receiver, spice

TARGET_DELAY = 1.0e-6
CODES = range(8)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# The delay line reference starts from the bias start path, so the supply ramps
# from 0 and the first pulse waits for the line bias to settle.
RAMP_TIME = 2e-6
LAUNCH = 12e-6

# One run settles the bias once and then launches a pulse for each code. The
# trim lines change halfway between launches, with the line at rest.
SPACING = 5e-6

LINE_BLOCKS = ("prolux_bias", "prolux_delay")


def choose_code(delays, target=TARGET_DELAY):
    """The code whose delay lies nearest the target; the lower code on a tie."""
    if len(delays) != len(CODES):
        raise ValueError(f"expected {len(CODES)} delays, got {len(delays)}")
    for code, delay in enumerate(delays):
        if not delay > 0:
            raise ValueError(f"code {code}: delay {delay!r} is not positive")
    return min(CODES, key=lambda code: (abs(delays[code] - target), code))


def defined_blocks(netlist_text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in
            re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}


def block_includes(netlist_path, blocks=LINE_BLOCKS):
    """Include lines for the netlist and for each block it leaves out."""
    text = open(netlist_path).read()
    found = defined_blocks(text)
    if not found:
        raise spice.SimulationError(f"{netlist_path} defines no subcircuit")
    lines = [f".include {netlist_path}"]
    for block in blocks:
        if block not in found:
            path = spice.ROOT / "spice" / f"{block}.spice"
            if not path.exists():
                raise spice.SimulationError(f"no schematic for {block}")
            lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def line_circuit(vdd, drive, line_supply="vdd"):
    """Bias, delay line and decoder load, the input from a kit-sized inverter
    driven by a PWL source with 5 ns edges, as the limiter's last stage. The
    unit current sent to stage 2's offset mirror runs to ground, so the
    line's supply carries it as in the receiver."""
    return f"""
vdd     vdd  0 pwl(0 0 {RAMP_TIME:.3e} {vdd})
vin     drive 0 pwl({drive})
xdrvp   rx_pulse drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn   rx_pulse drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xdelay  rx_pulse rx_clk rx_data trim0 trim1 trim2 {line_supply} 0 vbpd vbnd vsw vswn 0 prolux_delay
clogic_clk  rx_clk  0 {receiver.CLOCK_LOAD}
clogic_data rx_data 0 {receiver.DATA_LOAD}
"""


def launch_time(code):
    return LAUNCH + code * SPACING


def trim_pwl(bit):
    """One trim line over the run, stepping halfway between launches."""
    points = [(0.0, (CODES[0] >> bit) & 1)]
    for code in CODES[1:]:
        step = launch_time(code) - SPACING / 2
        points += [(step, points[-1][1]), (step + 5e-9, (code >> bit) & 1)]
    return " ".join(f"{time:.4e} {level * TRIM_VDD}" for time, level in points)


def deck(header_text, netlist_path):
    """The delay line alone, fed from the bias, one launch per code."""
    half = TRIM_VDD / 2
    drive = [f"0 {TRIM_VDD}"]
    measures = []
    for code in CODES:
        launch = launch_time(code)
        drive.append(f"{launch:.4e} {TRIM_VDD} {launch + 5e-9:.4e} 0 "
                     f"{launch + 1.5e-6:.4e} 0 {launch + 1.505e-6:.4e} {TRIM_VDD}")
        measures.append(
            f"meas tran td_code{code} trig v(rx_pulse) val={half} rise=1 td={launch - 1e-6:.3e} "
            f"targ v(rx_clk) val={half} rise=1 td={launch - 1e-6:.3e}\n"
            f"echo \"td_code{code} = $&td_code{code}\"\n")
    stop = launch_time(CODES[-1]) + SPACING
    # The drive is inverted once, so the line input rises when vin falls.
    return (
        "* delay trim search\n"
        + spice.trim_header(header_text, TRIM_TEMP, TRIM_VDD)
        + block_includes(netlist_path)
        + line_circuit("{vdd}", " ".join(drive))
        + "".join(f"vtrim{bit}  trim{bit} 0 pwl({trim_pwl(bit)})\n" for bit in range(3))
        + ".save v(rx_pulse) v(rx_clk)\n"
        + ".option method=gear\n"
        + f".control\ntran 2n {stop:.3e} 0 10n\n" + "".join(measures) + ".endc\n.end\n")


def search(header_text, netlist_path, folder):
    """Delays of every code and the chosen code."""
    log = spice.run(deck(header_text, netlist_path), folder, "trim")
    found = spice.figures(log)
    delays = []
    for code in CODES:
        name = f"td_code{code}"
        if name not in found:
            raise spice.SimulationError(f"trim search: {name} not printed")
        delays.append(found[name])
    return choose_code(delays), delays
