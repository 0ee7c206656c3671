# =============================================================================
# payload_model.py: 4 kB payload through the real-number model
# =============================================================================

from .. import linecode, model_params, modelrun, receiver, spice


def worst(values, pick):
    found = [value for value in values if value is not None]
    return pick(found) if found else None


def ns(value):
    return "nan" if value is None else f"{value * 1e9:.1f}"


def main():
    corner = spice.environment()
    folder = corner["dir"]
    ipeak = spice.parameter(corner, "ipeak")
    pedestal = spice.parameter(corner, "pedestal")

    params, quality = model_params.extract(corner, folder, ipeak, pedestal)

    data = modelrun.read_payload()
    frame = linecode.frame_bits(data)
    bits, first = receiver.stream(frame)
    record_path = modelrun.simulate(folder, params, bits, ipeak, pedestal,
                                    quality["trim_code"], name="payload")
    record = modelrun.read_record(record_path, len(bits))

    sent = [int(bit) for bit in bits]
    starts = modelrun.stream_starts(bits)
    errors = modelrun.data_bit_errors(data, record["bytes"])
    line_errors = modelrun.line_bit_errors(
        sent, starts, linecode.BIT_PERIOD, record["clock_rising"], record["data"])
    timing = modelrun.bit_timing(
        sent[first:first + len(frame)], starts[first:first + len(frame)],
        linecode.BIT_PERIOD, record["pulse_rising"], record["pulse_falling"],
        record["clock_rising"])
    zeros = [bit["width"] for bit in timing if bit["bit"] == 0]
    ones = [bit["width"] for bit in timing if bit["bit"] == 1]
    margins = [bit["margin"] for bit in timing]
    missing = sum(margin is None for margin in margins)

    print("Every figure below comes from the real-number model, whose parameters")
    print("come from block runs at this corner (TIA, stage 2 and delay line extracted).")
    model_params.print_figures(params, quality)
    print(f"payload_bits_model = {8 * len(data)}")
    print(f"bytes_decoded_model = {len(record['bytes'])}")
    print(f"frame_start_seen_model = {len(record['start'])}")
    print(f"frame_end_seen_model = {len(record['end'])}")
    print(f"code_errors_model = {len(record['error'])}")
    print(f"line_bit_errors_model = {line_errors}")
    print(f"missing_edges_model = {missing}")
    print(f"widest_zero_model_ns = {ns(worst(zeros, max))}")
    print(f"narrowest_one_model_ns = {ns(worst(ones, min))}")
    print(f"margin_model_ns = {ns(worst(margins, min)) if not missing else 'nan'}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    spice.command_main("payload_model", main)
