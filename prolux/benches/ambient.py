# =============================================================================
# ambient.py: a frame through a rising ambient, then a second frame
# =============================================================================

from .. import biterrors, linecode, logic, receiver, spice, trim, vcd

AMBIENT = 2e-6
RAMP_FROM_BIT = 20           # the ambient starts rising at this bit of the first frame
GAP_SYMBOLS = 4              # idle between the frames, longer than the slowest rise


def stream():
    """Idle to settle, a frame, idle, a second frame, idle for the logic."""
    frame = linecode.frame_bits()
    settle = linecode.IDLE * receiver.SETTLE_SYMBOLS
    gap = linecode.IDLE * GAP_SYMBOLS
    bits = settle + frame + gap + frame + linecode.IDLE * receiver.TAIL_SYMBOLS
    first = len(settle)
    second = first + len(frame) + len(gap)
    return bits, frame, first, second


def ambient_points(start, rise, level=AMBIENT):
    if not rise > 0:
        raise ValueError("the rise time must be positive")
    return [(0.0, 0.0), (start, 0.0), (start + rise, level)]


def frame_result(changes, sent, starts, events, first, window):
    """Bit errors of one frame, decoded bytes included, and whether it decoded."""
    frame_starts = starts[first:first + len(sent)]
    line = biterrors.count_errors(sent, frame_starts, linecode.BIT_PERIOD, events)
    result = logic.decoded(vcd.window(changes, *window))
    errors = biterrors.frame_errors(line, list(linecode.TEST_FRAME_BYTES), result)
    return line, errors, result


def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    rise = spice.parameter(corner, "rise")
    header = open(corner["header"]).read()

    code, _ = trim.search(header, corner["netlist"], folder)
    image = logic.compile_decoder(folder)

    bits, frame, first, second = stream()
    ramp_start = receiver.FIRST_PULSE + (first + RAMP_FROM_BIT) * linecode.BIT_PERIOD
    ramp_end = ramp_start + rise
    second_start = receiver.FIRST_PULSE + second * linecode.BIT_PERIOD
    if ramp_end >= second_start:
        raise spice.SimulationError("the ambient is still rising when the second frame starts")
    deck, starts, stop = receiver.deck(
        "ambient step bench", corner, bits, ipeak, 0.0, code,
        control="wrdata outputs.txt v(rx_clk) v(rx_data)", extra=receiver.BYPASS,
        ambient=ambient_points(ramp_start, rise))
    spice.run(deck, folder, "ambient")

    time, (clock, data) = spice.read_table(folder / "outputs.txt", 2)
    changes, events = logic.replay_events(
        folder, image, time, clock, data, corner["vdd"], stop, "ambient.vcd")
    sent = [int(bit) for bit in frame]
    first_start = starts[first]
    one = frame_result(changes, sent, starts, events, first, (first_start, second_start))
    two = frame_result(changes, sent, starts, events, second, (second_start, stop))

    print(f"trim_code = {code}")
    print(f"rise_us = {rise * 1e6:g}")
    print(f"first_line_errors = {one[0]}")
    print(f"first_frame_errors = {one[1]}")
    print("first decoded: " + " ".join(f"0x{byte:02X}" for byte in one[2]["bytes"]))
    print(f"second_line_errors = {two[0]}")
    print(f"second_frame_errors = {two[1]}")
    print("second decoded: " + " ".join(f"0x{byte:02X}" for byte in two[2]["bytes"]))
    print(f"second_frame_decoded = {int(two[1] == 0)}")


if __name__ == "__main__":
    spice.command_main("ambient", main)
