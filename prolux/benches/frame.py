# =============================================================================
# frame.py: 40-bit frame through the receiver and decoder
# =============================================================================

from .. import biterrors, linecode, logic, receiver, spice, trim


def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    pedestal = spice.parameter(corner, "pedestal")
    header = open(corner["header"]).read()

    code, delays = trim.search(header, corner["netlist"], folder)
    image = logic.compile_decoder(folder)

    frame = linecode.frame_bits()
    bits, first = receiver.stream(frame)
    deck, starts, stop = receiver.deck(
        "frame bench", corner, bits, ipeak, pedestal, code,
        control="wrdata outputs.txt v(rx_clk) v(rx_data)", extra=receiver.BYPASS)
    spice.run(deck, folder, "frame")

    time, (clock, data) = spice.read_table(folder / "outputs.txt", 2)
    changes, events = logic.replay_events(
        folder, image, time, clock, data, corner["vdd"], stop, "frame.vcd")
    sent = [int(bit) for bit in frame]
    line_errors = biterrors.count_errors(
        sent, starts[first:first + len(frame)], linecode.BIT_PERIOD, events)
    result = logic.decoded(changes)
    errors = biterrors.frame_errors(line_errors, list(linecode.TEST_FRAME_BYTES), result)

    print(f"trim_code = {code}")
    print(f"td_trim_ns = {delays[code] * 1e9:.1f}")
    print(f"bytes_decoded = {len(result['bytes'])}")
    print("decoded: " + " ".join(f"0x{byte:02X}" for byte in result["bytes"]))
    print(f"frame_start_seen = {int(result['start'])}")
    print(f"frame_end_seen = {int(result['end'])}")
    print(f"code_error_seen = {int(result['error'])}")
    print(f"line_bit_errors = {line_errors}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    spice.command_main("frame", main)
