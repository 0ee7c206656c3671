# =============================================================================
# model_agreement.py: model against transistors on the 40-bit frame
# =============================================================================

from .. import linecode, model_params, modelrun, receiver, spice, trim, waveform


def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    pedestal = spice.parameter(corner, "pedestal")
    header = open(corner["header"]).read()

    search = trim.search(header, corner["netlist"], folder)
    code = search[0]

    # transistors
    frame = linecode.frame_bits()
    bits, first = receiver.stream(frame)
    deck, starts, _ = receiver.deck(
        "model agreement bench", corner, bits, ipeak, pedestal, code,
        control="wrdata pulses.txt v(rx_pulse) v(rx_clk)")
    spice.run(deck, folder, "receiver")
    time, (pulse, clock) = spice.read_table(folder / "pulses.txt", 2)
    half = corner["vdd"] / 2
    pulse_rising, pulse_falling = waveform.crossings(time, pulse, half)
    clock_rising, _ = waveform.crossings(time, clock, half)

    # model, parameters from block runs at this corner
    params, quality = model_params.extract(corner, folder, ipeak, pedestal, search=search)
    record_path = modelrun.simulate(folder, params, bits, ipeak, pedestal, code, name="frame")
    record = modelrun.read_record(record_path, len(bits))

    sent = [int(bit) for bit in frame]
    window = starts[first:first + len(frame)]
    period = linecode.BIT_PERIOD
    measured = modelrun.bit_timing(sent, window, period, pulse_rising, pulse_falling,
                                   clock_rising)
    modelled = modelrun.bit_timing(sent, window, period, record["pulse_rising"],
                                   record["pulse_falling"], record["clock_rising"])
    width_error, width_missing = modelrun.worst_difference(measured, modelled, "width", period)
    td_error, td_missing = modelrun.worst_difference(measured, modelled, "delay", period)
    rise_error, _ = modelrun.worst_difference(measured, modelled, "rise", period)

    print("Every figure below compares the real-number model, with parameters from")
    print("block runs at this corner, against the transistor-level receiver with the")
    print("extracted TIA, stage 2 and delay line, bit by bit over the 40-bit frame.")
    model_params.print_figures(params, quality)
    print(f"width_missing_bits = {width_missing}")
    print(f"td_missing_bits = {td_missing}")
    print(f"rise_error_ns = {rise_error * 1e9:.1f}")
    print(f"td_error_ns = {td_error * 1e9:.1f}")
    print(f"width_error_ns = {width_error * 1e9:.1f}")


if __name__ == "__main__":
    spice.command_main("model_agreement", main)
