# =============================================================================
# receiver.py: whole-receiver transient decks
# =============================================================================

import bisect

from . import linecode, spice

RAMP_TIME = 2e-6
FIRST_PULSE = 4e-6
LIGHT_EDGE = 20e-9

# Ambient light comes up after the supply. A pedestal already present while
# the supply is below about 0.8 V pulls pd below ground and ngspice stops
# with a time step too small.
PEDESTAL_END = 3e-6

SETTLE_SYMBOLS = 3
TAIL_SYMBOLS = 2

# The synthesised decoder loads rx_clk with 31 flip-flop clock pins of about
# 1.8 fF and a clock inverter, and rx_data with a few data pins.
CLOCK_LOAD = "60f"
DATA_LOAD = "5f"


def light_pwl(bits, first, ipeak, pedestal, edge=LIGHT_EDGE):
    """Photocurrent of a bit string: one pulse a bit over a pedestal."""
    if pedestal < 0:
        raise ValueError("pedestal must not be negative")
    ambient = [(0.0, 0.0), (RAMP_TIME, 0.0), (PEDESTAL_END, pedestal)]
    return light_over_ambient(bits, first, ipeak, ambient, edge)


def light_over_ambient(bits, first, ipeak, ambient, edge=LIGHT_EDGE):
    """Photocurrent of a bit string over an ambient given as (time, current)
    points, both piecewise linear, so their sum changes slope only at the
    points of either."""
    if ipeak <= 0:
        raise ValueError("peak must be positive")
    if first < PEDESTAL_END:
        raise ValueError("the first pulse must follow the pedestal's rise")
    times = [time for time, _ in ambient]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("ambient points must rise in time")
    if any(current < 0 for _, current in ambient):
        raise ValueError("ambient must not be negative")
    if any(current > 0 for time, current in ambient if time <= RAMP_TIME):
        raise ValueError("ambient before the supply is up")

    pulses = [(0.0, 0.0)]
    starts = []
    for k, width in enumerate(linecode.pulse_widths(bits)):
        start = first + k * linecode.BIT_PERIOD
        starts.append(start)
        pulses += [(start, 0.0), (start + edge, ipeak),
                   (start + width, ipeak), (start + width + edge, 0.0)]

    def at(points, when):
        index = bisect.bisect_right([t for t, _ in points], when) - 1
        if index + 1 >= len(points):
            return points[-1][1]
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)

    instants = sorted(set(times) | {t for t, _ in pulses})
    text = " ".join(f"{t:.6e} {at(ambient, t) + at(pulses, t):.4e}" for t in instants)
    return text, starts


def stream(payload_bits):
    """Idle to settle, the payload, then idle for the logic to finish."""
    settle = linecode.IDLE * SETTLE_SYMBOLS
    bits = settle + payload_bits + linecode.IDLE * TAIL_SYMBOLS
    return bits, len(settle)


# Device bypass skips the evaluation of devices whose voltages have not
# moved. At tt it cuts a frame run's CPU by a quarter, moves the receiver's
# power by 0.06 % and rx_clk's edges by up to 4 ns, so the benches that count
# bits or power take it and the timing benches do not.
BYPASS = ".options bypass=1"


def instance(code):
    """The macro with its trim ties and the decoder's loads on its outputs."""
    trims = ["vdd" if (code >> k) & 1 else "0" for k in range(3)]
    return (f"xrx     vdd 0 pd {trims[0]} {trims[1]} {trims[2]} rx_pulse rx_clk rx_data prolux_rx\n"
            f"clogic_clk  rx_clk  0 {CLOCK_LOAD}\n"
            f"clogic_data rx_data 0 {DATA_LOAD}")


def deck(title, corner, bits, ipeak, pedestal, code, control, extra="", top=None, ambient=None):
    """Receiver, photodiode model, supply ramp, light and trim ties. An
    ambient given as (time, current) points takes the pedestal's place."""
    header = open(corner["header"]).read()
    top = top or spice.ROOT / "spice" / "prolux_rx.spice"
    if ambient is None:
        pwl, starts = light_pwl(bits, FIRST_PULSE, ipeak, pedestal)
    else:
        pwl, starts = light_over_ambient(bits, FIRST_PULSE, ipeak, ambient)
    stop = starts[-1] + linecode.BIT_PERIOD
    text = f"""* {title}
{header}
.include {corner['netlist']}
.include {top}

* supply ramp from 0
vdd     vdd 0 pwl(0 0 {RAMP_TIME:.3e} {{vdd}})

* photodiode model and light
xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
iph     pd 0 pwl({pwl})

* receiver
{instance(code)}
{extra}
.save v(rx_pulse) v(rx_clk) v(rx_data) i(vdd)

* Gear integration, because at reltol 1e-4 the trapezoidal rule let the
* flip-flop's static latches change state between two time points.
.option method=gear
.control
tran 10n {stop:.4e} 0 20n
{control}
.endc
.end
"""
    return text, starts, stop
