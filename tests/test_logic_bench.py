# =============================================================================
# test_logic_bench.py: result lines of the logic testbenches
# =============================================================================

import pytest

from prolux import rxmodel
from prolux.benches import logic_bench
from prolux.benches.logic_bench import count, failures, reset_unknowns

SELFCHECK = """FAIL at 8408.265 us: byte 120 is 0x5c, sent 0xc5
FAIL at 8439.515 us: byte 121 is 0x70, sent 0x07
benches/logic/prolux_logic_tb.sv:264: $finish called at 133125000000 (1ps)
frames_sent = 10
bytes_sent = 4191
bytes_checked = 4191
mote_restarts = 10
failures = 2
"""

RESET = """before reset: 12 of 12 outputs unknown (xxxxxxxxxxxx)
reset, clock idle: 8 of 12 outputs unknown in 4 samples (000111111110)
reset, clock running: 0 of 12 outputs unknown in 24 samples (000000000000)
reset_unknowns = 8
"""


# ---- Counts --------------------------------------------------------------------

def test_known_counts():
    assert count(SELFCHECK, "failures") == 2
    assert count(SELFCHECK, "bytes_sent") == 4191
    assert count(SELFCHECK, "frames_sent") == 10


def test_missing_line_fails():
    with pytest.raises(ValueError):
        count(SELFCHECK.replace("failures = 2\n", ""), "failures")


def test_garbled_line_fails():
    for line in ("failures = x", "failures = 2 3", "failures = -1", "failures =", "failures: 2"):
        with pytest.raises(ValueError):
            count(SELFCHECK.replace("failures = 2", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        count(SELFCHECK + "failures = 0\n", "failures")


def test_longer_name_is_another_count():
    text = "reset_unknowns_rtl = 3\nreset_unknowns = 5\n"
    assert count(text, "reset_unknowns") == 5


# ---- Self-check --------------------------------------------------------------------

def test_failures_agree_with_lines():
    assert failures(SELFCHECK) == 2


def test_unprinted_failures_add_up():
    text = SELFCHECK.replace("failures = 2", "3803 failure lines not printed\nfailures = 3805")
    assert failures(text) == 3805


def test_zero_with_a_failure_line_fails():
    with pytest.raises(ValueError):
        failures(SELFCHECK.replace("failures = 2", "failures = 0"))


def test_count_above_lines_fails():
    with pytest.raises(ValueError):
        failures(SELFCHECK.replace("failures = 2", "failures = 5"))


def test_crashed_run_fails():
    with pytest.raises(ValueError):
        failures(SELFCHECK.split("frames_sent")[0])


# ---- Reset test --------------------------------------------------------------------

def test_reset_unknowns_sum_the_phases():
    assert reset_unknowns(RESET) == 8
    swapped = (RESET.replace("idle: 8", "idle: 0").replace("running: 0", "running: 8"))
    assert reset_unknowns(swapped) == 8


def test_undecided_reset_counts():
    text = ("FAIL at 100 ns: no output unknown before reset, test undecided\n"
            + RESET.replace("reset_unknowns = 8", "reset_unknowns = 9"))
    assert reset_unknowns(text) == 9


def test_reset_total_against_phases_fails():
    with pytest.raises(ValueError):
        reset_unknowns(RESET.replace("reset_unknowns = 8", "reset_unknowns = 0"))


def test_missing_phase_fails():
    text = "\n".join(line for line in RESET.splitlines() if "running" not in line)
    with pytest.raises(ValueError):
        reset_unknowns(text)


def test_missing_reset_line_fails():
    with pytest.raises(ValueError):
        reset_unknowns(RESET.replace("reset_unknowns = 8\n", ""))


def test_typical_code_follows_the_model_delays():
    params = dict(rxmodel.DEFAULTS, TD_CODE0_NS=674.0, TD_STEP_NS=91.1)
    assert logic_bench.typical_code(params) == 4
    params = dict(rxmodel.DEFAULTS, TD_CODE0_NS=900.0, TD_STEP_NS=45.0)
    assert logic_bench.typical_code(params) == 2
    with pytest.raises(ValueError):
        logic_bench.typical_code(dict(rxmodel.DEFAULTS, TD_CODE0_NS=-900.0, TD_STEP_NS=45.0))
