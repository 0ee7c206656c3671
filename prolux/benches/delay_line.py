# =============================================================================
# delay_line.py: sampling margin of the delay line alone
# =============================================================================

from .. import linecode, margin, power, spice, trim, waveform

# A zero follows a one, and ones follow zeros, so that both widths meet the
# line in either state of the previous bit.
PATTERN = "01101001"
SHORT_WIDTH = 0.30e-6
SHORT_PULSES = 3
EDGE = 5e-9
FIRST = trim.LAUNCH

# The supply current of prolux_delay is averaged before the first pulse
# (idle) and over the pattern (active).
IDLE_WINDOW = (FIRST - 3e-6, FIRST - 0.5e-6)


def pulse_widths(bits, zero_width, one_width):
    """Received widths of a bit string; S marks a short pulse."""
    if not 0 < zero_width < one_width < linecode.BIT_PERIOD:
        raise ValueError("widths must rise from zero to one inside a bit")
    widths = {"0": zero_width, "1": one_width, "S": SHORT_WIDTH}
    try:
        return [widths[bit] for bit in bits]
    except KeyError as error:
        raise ValueError(f"not a bit: {error.args[0]!r}") from None


def drive_pwl(widths, first, period, vdd, edge=EDGE):
    """Input of the driving inverter: high at rest, low during each pulse."""
    if first <= edge:
        raise ValueError("the first pulse must start after the first edge")
    points = [(0.0, vdd)]
    starts = []
    for k, width in enumerate(widths):
        start = first + k * period
        starts.append(start)
        points += [(start, vdd), (start + edge, 0.0),
                   (start + width, 0.0), (start + width + edge, vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points), starts


def clocked(starts, period, clock_rising):
    """How many bit periods hold at least one rising clock edge."""
    return sum(margin.first_in(clock_rising, start, start + period) is not None
               for start in starts)


def average(time, value, start, end):
    """Time average of a sampled waveform between two instants."""
    if not time[0] <= start < end <= time[-1]:
        raise spice.SimulationError("averaging window outside the run")
    return power.time_average(time, value, start, end)


def deck(corner, code, widths):
    """The delay line at the corner, the supply of prolux_delay sensed."""
    vdd = corner["vdd"]
    pwl, starts = drive_pwl(widths, FIRST, linecode.BIT_PERIOD, vdd)
    stop = starts[-1] + linecode.BIT_PERIOD
    trims = "\n".join(f"vtrim{k}  trim{k} 0 {vdd if (code >> k) & 1 else 0}"
                      for k in range(3))
    circuit = trim.line_circuit("{vdd}", pwl, line_supply="vdd_line")
    text = f"""* delay line bench
{open(corner['header']).read()}
{trim.block_includes(corner['netlist'])}
{circuit}
vsense  vdd vdd_line 0
{trims}
.save v(rx_pulse) v(rx_clk) i(vsense)
.option method=gear
.control
tran 2n {stop:.4e} 0 10n
wrdata line.txt v(rx_pulse) v(rx_clk) i(vsense)
.endc
.end
"""
    return text, starts


def main():
    corner = spice.environment()
    folder = corner["dir"]
    zero_width = spice.parameter(corner, "zero_width")
    one_width = spice.parameter(corner, "one_width")
    header = open(corner["header"]).read()

    code, delays = trim.search(header, corner["netlist"], folder)

    bits = PATTERN + "S" * SHORT_PULSES
    widths = pulse_widths(bits, zero_width, one_width)
    text, starts = deck(corner, code, widths)
    spice.run(text, folder, "delay_line")

    time, (pulse, clock, supply) = spice.read_table(folder / "line.txt", 3)
    half = corner["vdd"] / 2
    pulse_rising, pulse_falling = waveform.crossings(time, pulse, half)
    clock_rising, _ = waveform.crossings(time, clock, half)

    count = len(PATTERN)
    sent = [int(bit) for bit in PATTERN]
    results = margin.bit_margins(
        sent, starts[:count], linecode.BIT_PERIOD,
        pulse_rising, pulse_falling, clock_rising)
    found = margin.summary(results, linecode.BIT_PERIOD)
    if found["delay"] is None:
        raise spice.SimulationError("no bit of the pattern got a clock edge")
    short = clocked(starts[count:], linecode.BIT_PERIOD, clock_rising)

    idle = average(time, supply, *IDLE_WINDOW)
    active = average(time, supply, starts[0], starts[count])

    for number, delay in enumerate(delays):
        print(f"td_code{number}_ns = {delay * 1e9:.1f}")
    print(f"trim_code = {code}")
    print(f"td_trim_ns = {delays[code] * 1e9:.1f}")
    print(f"td_ns = {found['delay'] * 1e9:.1f}")
    print(f"missing_edges = {found['missing']}")
    print(f"short_pulse_edges = {short}")
    print(f"line_idle_ua = {idle * 1e6:.3f}")
    print(f"line_active_ua = {active * 1e6:.3f}")
    print(f"margin_ns = {found['margin'] * 1e9:.1f}")


if __name__ == "__main__":
    spice.command_main("delay_line", main)
