# =============================================================================
# sampling.py: sampling margin on a worst-case pattern
# =============================================================================

from .. import linecode, margin, receiver, spice, trim, waveform

# Eight long pulses pull the coupled baseline one way, three short ones the
# other, and the lone pulses on either side see the largest distortion.
PATTERN = "0" + "1" * 8 + "000" + "1"
SWEEP = 0.2


def held_top(folder):
    """The top level with a 0 V source between stage 2 and the limiter, and
    the delay line's input tied low, so that its flip-flops keep one state
    through the slicing sweep."""
    text = (spice.ROOT / "spice" / "prolux_rx.spice").read_text()
    for old, new in (("xlimit  s2_out rx_pulse", "vslice  s2_out lim_in dc 0\nxlimit  lim_in rx_pulse"),
                     ("xdelay  rx_pulse ", "xdelay  vss ")):
        if text.count(old) != 1:
            raise spice.SimulationError(f"'{old.strip()}' not found once in prolux_rx")
        text = text.replace(old, new)
    path = folder / "prolux_rx_held.spice"
    path.write_text(text)
    return path


def sweep_deck(header, netlist, code, top):
    """Dark receiver at its final supply, swept at the break source."""
    return f"""* sampling bench, slicing sweep
{header}
.include {netlist}
.include {top}

vdd     vdd 0 dc {{vdd}}
xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
{receiver.instance(code)}
.save v(rx_pulse)

.control
dc v.xrx.vslice {-SWEEP} {SWEEP} 2m
wrdata slicing.txt v(rx_pulse)
.endc
.end
"""


def check_sweep_log(text):
    """A sweep point whose operating point failed falls back to a transient
    one, which can leave the receiver in another state, so such a sweep is
    refused."""
    if "Transient op started" in text:
        raise spice.SimulationError("slicing sweep fell back to a transient operating point")


def slicing_offset(sweep, output, threshold):
    """Stage 2 rest level less the limiter's input threshold, from a sweep of
    the break source (positive holds rx_pulse low in the dark)."""
    if not sweep or abs(sweep[0] + SWEEP) > 1e-9 or abs(sweep[-1] - SWEEP) > 1e-9:
        raise spice.SimulationError("slicing sweep does not span the break source range")
    rising, falling = waveform.crossings(sweep, output, threshold)
    found = rising + falling
    if len(found) != 1:
        raise spice.SimulationError(
            f"rx_pulse crosses {len(found)} times in the slicing sweep")
    return found[0]


def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    pedestal = spice.parameter(corner, "pedestal")
    vdd = corner["vdd"]
    header = open(corner["header"]).read()

    code, delays = trim.search(header, corner["netlist"], folder)

    settle = linecode.IDLE * receiver.SETTLE_SYMBOLS
    bits = settle + PATTERN
    deck, starts, _ = receiver.deck(
        "sampling bench", corner, bits, ipeak, pedestal, code,
        control="wrdata pulses.txt v(rx_pulse) v(rx_clk)")
    spice.run(deck, folder, "sampling")

    # The sweep runs alone. After the transient, a failed sweep point fell
    # back to a transient operating point with the line's flip-flops free,
    # and rx_pulse crossed several times at fast transistors and -40 C.
    log = spice.run(sweep_deck(header, corner["netlist"], code, held_top(folder)), folder, "slicing")
    check_sweep_log(log)

    time, (pulse, clock) = spice.read_table(folder / "pulses.txt", 2)
    pulse_rising, pulse_falling = waveform.crossings(time, pulse, vdd / 2)
    clock_rising, _ = waveform.crossings(time, clock, vdd / 2)
    sent = [int(bit) for bit in PATTERN]
    results = margin.bit_margins(
        sent, starts[len(settle):], linecode.BIT_PERIOD,
        pulse_rising, pulse_falling, clock_rising)
    found = margin.summary(results, linecode.BIT_PERIOD)

    sweep, (output,) = spice.read_table(folder / "slicing.txt", 1)
    offset = slicing_offset(sweep, output, vdd / 2)

    def ns(value):
        return "nan" if value is None else f"{value * 1e9:.1f}"

    print(f"trim_code = {code}")
    print(f"td_trim_ns = {delays[code] * 1e9:.1f}")
    print(f"td_ns = {ns(found['delay'])}")
    print(f"widest_zero_ns = {ns(found['widest_zero'])}")
    print(f"narrowest_one_ns = {ns(found['narrowest_one'])}")
    print(f"missing_edges = {found['missing']}")
    print(f"slicing_offset_mv = {offset * 1e3:.2f}")
    print(f"margin_ns = {found['margin'] * 1e9:.1f}")


if __name__ == "__main__":
    spice.command_main("sampling", main)
