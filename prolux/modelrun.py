# =============================================================================
# modelrun.py: the real-number model in Icarus and its record
# =============================================================================

import re
import subprocess
from bisect import bisect_left
from math import isfinite

from . import linecode, receiver, rxmodel, spice
from .margin import count_in, first_in

SOURCES = ["benches/model/prolux_model_bench.sv", "model/prolux_rx_model.sv",
           "model/prolux_light.sv", "rtl/prolux_decoder.sv"]
PARAMETER_FILE = "prolux_model_parameters.svh"
PAYLOAD = spice.ROOT / "tests" / "cases" / "payload_4k.hex"


# ---- Inputs --------------------------------------------------------------------

def read_payload(path=PAYLOAD):
    """Bytes of a hex file, one a line, // comments allowed."""
    data = []
    for number, line in enumerate(open(path).read().splitlines(), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{1,2}", line):
            raise ValueError(f"{path}:{number}: not a byte: {line!r}")
        data.append(int(line, 16))
    if not data:
        raise ValueError(f"{path} holds no bytes")
    return data


def parameter_text(params):
    """Parameter overrides of prolux_rx_model, one a line."""
    unknown = sorted(set(params) - set(rxmodel.DEFAULTS))
    missing = sorted(set(rxmodel.DEFAULTS) - set(params))
    if unknown or missing:
        raise ValueError(f"model parameters unknown {unknown}, missing {missing}")
    lines = []
    for name in rxmodel.DEFAULTS:
        value = float(params[name])
        if not isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        lines.append(f"    .{name}({value:.9g})")
    return ",\n".join(lines) + "\n"


# ---- Run -----------------------------------------------------------------------

def simulate(folder, params, bits, ipeak, pedestal, code, name="model", timeout=600):
    """Compile the model bench with these parameters, stream the bits, and
    return the path of its record."""
    if not 0 <= code <= 7:
        raise ValueError(f"trim code {code} out of range")
    (folder / PARAMETER_FILE).write_text(parameter_text(params))
    bits_path = folder / f"{name}_bits.txt"
    bits_path.write_text(bits + "\n")
    record = folder / f"{name}_record.txt"
    image = folder / f"{name}.vvp"
    top = "prolux_model_bench"
    compile_command = (
        ["iverilog", "-g2012", "-o", str(image), "-I", str(folder), "-s", top,
         f"-P{top}.IPEAK={ipeak!r}", f"-P{top}.PEDESTAL={pedestal!r}",
         f"-P{top}.FIRST_NS={receiver.FIRST_PULSE * 1e9!r}", f"-P{top}.TRIM={code}"]
        + [str(spice.ROOT / source) for source in SOURCES])
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    try:
        result = subprocess.run(
            ["vvp", "-n", str(image), f"+bits={bits_path}", f"+record={record}"],
            capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"{name}: vvp timed out after {timeout} s") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise spice.SimulationError(f"{name}: vvp failed, see {folder / (name + '.log')}")
    return record


def read_record(path, bits_sent):
    """Edges, decoded bytes and strobes of a model bench record (times in s)."""
    found = {"pulse_rising": [], "pulse_falling": [], "clock_rising": [],
             "clock_falling": [], "data": [], "bytes": [], "start": [], "end": [],
             "error": [], "count": None}
    tags = {"S": "start", "E": "end", "X": "error"}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        fields = line.split()
        try:
            tag = fields[0]
            if tag in ("P", "C", "D"):
                level, time = fields[1], float(fields[2]) * 1e-9
                if len(fields) != 3 or level not in ("0", "1"):
                    raise ValueError
                if tag == "D":
                    found["data"].append((time, int(level)))
                elif time > 0:
                    kind = "pulse" if tag == "P" else "clock"
                    found[f"{kind}_{'rising' if level == '1' else 'falling'}"].append(time)
                elif level != "0":
                    raise ValueError
            elif tag == "B" and len(fields) == 3:
                found["bytes"].append(int(fields[1], 16))
            elif tag in tags and len(fields) == 2:
                found[tags[tag]].append(float(fields[1]) * 1e-9)
            elif tag == "N" and len(fields) == 3:
                found["count"] = int(fields[1])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not a record line: {line!r}") from None
    if found["count"] != bits_sent:
        raise ValueError(f"{path}: the bench sent {found['count']} bits, not {bits_sent}")
    return found


# ---- Results -------------------------------------------------------------------

def data_bit_errors(sent, received):
    """Payload bits not received in order. A missing byte, and each byte
    beyond the payload, counts eight."""
    for value in list(sent) + list(received):
        if not 0 <= value <= 0xFF:
            raise ValueError(f"not a byte: {value!r}")
    errors = 8 * abs(len(received) - len(sent))
    for one, other in zip(sent, received):
        errors += bin(one ^ other).count("1")
    return errors


def line_bit_errors(sent, starts, period, clock_rising, data):
    """Line bits not recovered: each bit's window needs exactly one rising
    rx_clk edge, and the rx_data read at the next falling edge must be the bit."""
    if len(sent) != len(starts):
        raise ValueError("one start time is needed for each sent bit")
    times = [time for time, _ in data]
    errors = 0
    for bit, start in zip(sent, starts):
        if bit not in (0, 1):
            raise ValueError(f"not a bit: {bit!r}")
        if count_in(clock_rising, start, start + period) != 1:
            errors += 1
            continue
        rise = first_in(clock_rising, start, start + period)
        k = bisect_left(times, rise)
        if k == len(times) or data[k][1] != bit:
            errors += 1
    return errors


def bit_timing(sent, starts, period, pulse_rising, pulse_falling, clock_rising):
    """Per bit: rx_pulse width, t_d (rise to rx_clk rising) and sampling
    margin, each None where an edge is missing."""
    results = []
    for bit, start in zip(sent, starts):
        rise = first_in(pulse_rising, start, start + period)
        fall = first_in(pulse_falling, rise, float("inf")) if rise is not None else None
        sample = first_in(clock_rising, start, start + period)
        width = fall - rise if fall is not None else None
        delay = sample - rise if sample is not None and rise is not None else None
        if width is None or sample is None:
            margin = None
        else:
            margin = fall - sample if bit == 1 else sample - fall
        results.append({"bit": bit, "rise": rise, "width": width, "delay": delay,
                        "margin": margin})
    return results


def stream_starts(bits):
    """Start of each bit's light pulse in the model bench."""
    return [receiver.FIRST_PULSE + k * linecode.BIT_PERIOD for k in range(len(bits))]


def worst_difference(measured, modelled, key, penalty):
    """Largest absolute difference of one per-bit figure, model against
    measurement, and the count of bits where either lacks it. Such a bit
    counts as the penalty."""
    if len(measured) != len(modelled) or not measured:
        raise ValueError("one result is needed for each bit in both")
    worst, missing = 0.0, 0
    for one, other in zip(measured, modelled):
        if one[key] is None or other[key] is None:
            worst, missing = max(worst, penalty), missing + 1
        else:
            worst = max(worst, abs(other[key] - one[key]))
    return worst, missing
