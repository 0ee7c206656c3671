# =============================================================================
# trim.py: delay trim search
# =============================================================================

from . import receiver, spice

TARGET_DELAY = 1.0e-6
CODES = range(8)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


def choose_code(delays, target=TARGET_DELAY):
    """The code whose delay lies nearest the target; the lower code on a tie."""
    if len(delays) != len(CODES):
        raise ValueError(f"expected {len(CODES)} delays, got {len(delays)}")
    for code, delay in enumerate(delays):
        if not delay > 0:
            raise ValueError(f"code {code}: delay {delay!r} is not positive")
    return min(CODES, key=lambda code: (abs(delays[code] - target), code))


def deck(header_text, netlist_path):
    """The delay line alone, fed from the bias, one transient per code."""
    runs = []
    for code in CODES:
        bits = [(code >> k) & 1 for k in range(3)]
        runs.append(
            f"alter vtrim0 dc = {bits[0] * TRIM_VDD}\n"
            f"alter vtrim1 dc = {bits[1] * TRIM_VDD}\n"
            f"alter vtrim2 dc = {bits[2] * TRIM_VDD}\n"
            "tran 2n 5.5u\n"
            f"meas tran td_rise trig v(rx_pulse) val={TRIM_VDD / 2} rise=1 "
            f"targ v(rx_clk) val={TRIM_VDD / 2} rise=1\n"
            f"echo \"td_code{code} = $&td_rise\"\n"
            "let td_rise = -1\n"
            "destroy all\n")
    return (
        "* delay trim search\n"
        + spice.trim_header(header_text, TRIM_TEMP, TRIM_VDD)
        + f".include {netlist_path}\n"
        + TRIM_CIRCUIT.replace("CLOCK_LOAD", receiver.CLOCK_LOAD)
        .replace("DATA_LOAD", receiver.DATA_LOAD)
        + ".control\n" + "".join(runs) + ".endc\n.end\n")


# The line input is driven by a kit-sized inverter from a source with 5 ns
# edges, as the limiter's last stage drives it in the receiver.
TRIM_CIRCUIT = """
vdd     vdd  0 {vdd}
vtrim0  trim0 0 0
vtrim1  trim1 0 0
vtrim2  trim2 0 0
vin     drive 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 4.5u 0 4.505u {vdd})
xdrvp   rx_pulse drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn   rx_pulse drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias   vdd 0 vbp vbn vbpd vbnd prolux_bias
xdelay  rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd 0 vbpd vbnd prolux_delay
clogic_clk  rx_clk  0 CLOCK_LOAD
clogic_data rx_data 0 DATA_LOAD
"""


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
