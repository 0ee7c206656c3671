# =============================================================================
# test_decoder_replay.py: decoder replay through d_cosim
# =============================================================================

import pytest

from prolux import linecode, logic, spice

VDD = 1.8
FIRST_BIT = 5e-6

def ideal_record(data=(0x07, 0x1E)):
    """rx_clk and rx_data of a clean frame, 1 ns samples around each edge."""
    bits = linecode.IDLE * 2 + linecode.frame_bits(data) + linecode.IDLE * 2
    time, clock, level = [0.0], [0.0], [0.0]
    for k, bit in enumerate(bits):
        rise = FIRST_BIT + k * linecode.BIT_PERIOD + 1e-6
        fall = rise + 1e-6
        value = VDD if bit == "1" else 0.0
        time += [rise, rise + 2e-9, fall, fall + 2e-9]
        clock += [0.0, VDD, VDD, 0.0]
        level += [level[-1], value, value, value]
    stop = FIRST_BIT + len(bits) * linecode.BIT_PERIOD
    time.append(stop)
    clock.append(0.0)
    level.append(level[-1])
    return time, clock, level, stop


def replay(folder):
    time, clock, data, stop = ideal_record()
    changes, events = logic.replay_events(
        folder, folder / "decoder.vvp", time, clock, data, VDD, stop, "replay.vcd")
    assert [bit for _, bit in events][-10:] == [1] * 10
    return logic.decoded(changes)


def test_replay_in_a_folder_with_capitals_decodes(tmp_path):
    folder = tmp_path / "Run_Folder" / "TT"
    folder.mkdir(parents=True)
    logic.compile_decoder(folder)
    result = replay(folder)
    assert result["bytes"] == [0x07, 0x1E]
    assert result["start"] and result["end"] and not result["error"]


def test_replay_without_its_image_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not load"):
        replay(tmp_path)


def test_image_name_with_capitals_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic.cosim_lines(tmp_path / "Decoder.vvp")


def test_a_quiet_alive_bit_fails():
    changes = {"d_alive": [(0.0, 0)]}
    with pytest.raises(spice.SimulationError):
        logic.check_loaded("", changes)
    with pytest.raises(spice.SimulationError):
        logic.check_loaded("", {})
    logic.check_loaded("", {"d_alive": [(0.0, 0), (1e-9, 1)]})
