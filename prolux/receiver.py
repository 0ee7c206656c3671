# =============================================================================
# receiver.py: whole-receiver transient decks
# =============================================================================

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
    if ipeak <= 0 or pedestal < 0:
        raise ValueError("peak must be positive and pedestal not negative")
    if first < PEDESTAL_END:
        raise ValueError("the first pulse must follow the pedestal's rise")
    points = [(0.0, 0.0), (RAMP_TIME, 0.0), (PEDESTAL_END, pedestal)]
    starts = []
    for k, width in enumerate(linecode.pulse_widths(bits)):
        start = first + k * linecode.BIT_PERIOD
        starts.append(start)
        points += [(start, pedestal), (start + edge, pedestal + ipeak),
                   (start + width, pedestal + ipeak),
                   (start + width + edge, pedestal)]
    text = " ".join(f"{t:.6e} {i:.4e}" for t, i in points)
    return text, starts


def stream(payload_bits):
    """Idle to settle, the payload, then idle for the logic to finish."""
    settle = linecode.IDLE * SETTLE_SYMBOLS
    bits = settle + payload_bits + linecode.IDLE * TAIL_SYMBOLS
    return bits, len(settle)


def deck(title, corner, bits, ipeak, pedestal, code, control, extra="", top=None):
    """Receiver, photodiode model, supply ramp, light and trim ties."""
    header = open(corner["header"]).read()
    top = top or spice.ROOT / "spice" / "prolux_rx.spice"
    pwl, starts = light_pwl(bits, FIRST_PULSE, ipeak, pedestal)
    trims = ["vdd" if (code >> k) & 1 else "0" for k in range(3)]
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
xrx     vdd 0 pd {trims[0]} {trims[1]} {trims[2]} rx_pulse rx_clk rx_data prolux_rx
clogic_clk  rx_clk  0 {CLOCK_LOAD}
clogic_data rx_data 0 {DATA_LOAD}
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
