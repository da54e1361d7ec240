import numpy as np
import pytest

from tarcab.flow import FlowError, derate_pct, read_timing, route_violations, worst
from tarcab.logic import (Buffer, Checks, LogicError, Trace, applied, clock_edges, expected_walk, highest_low_code,
                          judge, phase, read_reset_log, steps_pwl)
from tarcab.operating import Bench, load_code
from tarcab.waveform import WaveformError

VDDD = 1.2
PERIOD = 250e-9
STEP = 5e-9
RELEASE = 2.0e-6


# BUFFER AND RULE

def test_residual_counts_from_the_reset_code():
    buffer = Buffer(2.1e-3)
    assert buffer.residual(0b100000) == pytest.approx(2.1e-3)
    assert buffer.residual(0b010111) == pytest.approx(2.1e-3 - 8e-3 + 4e-3 + 1e-3 + 0.5e-3 + 0.25e-3)
    assert buffer.residual(0b111111) == pytest.approx(2.1e-3 + 7.75e-3)


@pytest.mark.parametrize("offset, code", [
    (2.1e-3, 0b010111),    # -0.15 mV left
    (-3.4e-3, 45),         # -0.15 mV left
    (7.85e-3, 0),          # bottom code, still inside the range
    (8.1e-3, 0),           # beyond the range, every decision high
    (-20e-3, 63),          # beyond the range, every decision low
])
def test_highest_low_code(offset, code):
    assert highest_low_code(Buffer(offset).decides_high) == code


def test_decision_offset_moves_the_threshold():
    assert highest_low_code(Buffer(1.0e-3, decision=0.4e-3).decides_high) == 26


def test_walk_clears_a_bit_on_a_high_decision():
    walk = expected_walk(Buffer(2.1e-3).decides_high)
    assert walk == [(0b100000, True), (0b010000, False), (0b011000, True), (0b010100, False),
                    (0b010110, False), (0b010111, False)]


def test_applied_clears_the_judged_bit_and_sets_the_next():
    assert applied(0b100000, 5, True) == 0b010000
    assert applied(0b100000, 5, False) == 0b110000
    assert applied(0b010111, 0, True) == 0b010110


@pytest.mark.parametrize("cycle, name", [(0, "WAIT"), (15, "WAIT"), (16, "TRACK5"), (22, "COMPARE5"), (27, "COMPARE5"),
                                         (28, "TRACK4"), (82, "COMPARE0"), (88, "FINAL"), (95, "FINAL"), (96, "DONE")])
def test_phase(cycle, name):
    assert phase(cycle) == name


# STIMULUS

def test_clock_pause_holds_its_level():
    rising, falling = clock_edges(3e-6, pauses=[(2, 1e-6, True)])
    assert rising[:3] == pytest.approx([125e-9, 375e-9, 625e-9])
    assert falling[2] == pytest.approx(625e-9 + 125e-9 + 1e-6)
    assert rising[3] == pytest.approx(625e-9 + 250e-9 + 1e-6)


def test_steps_need_a_level_at_zero():
    with pytest.raises(LogicError):
        steps_pwl([(1e-6, 1)], VDDD)


def test_steps_refuse_overlapping_edges():
    with pytest.raises(LogicError):
        steps_pwl([(0, 0), (1e-6, 1), (1e-6 + 0.5e-9, 0)], VDDD)


# SYNTHETIC RUNS
# A calibration drawn by hand from the sequence table: bias_en four edges after
# the first enabled edge, COMPARE for six cycles every twelve from cycle 22, the
# slicer off at 88, cal_done at 96, and each code change one edge after a COMPARE.

def synthetic(decide, wait=16, invert=False, done=True, stop=30e-6, load=0, classes=None):
    time = np.arange(0.0, stop, STEP)
    edges = np.arange(125e-9, stop, PERIOD)
    first = int(np.argmax(edges > RELEASE))
    rise = first + 4
    states = []
    code = 0b100000
    for index in range(len(edges)):
        cycle = index - rise
        state = {"bias_en": 0, "slicer_en": 0, "compare": 0, "cal_done": 0, "code": 0b100000, "cmp": 0,
                 "class10": 0, "class20": 0}
        if cycle >= 0:
            state["class10"], state["class20"] = classes(cycle) if classes else (int(load != 0), int(load == 2))
            starts = [wait + 6 + 12 * number for number in range(6)]
            state["bias_en"] = 1
            state["slicer_en"] = int(cycle < starts[-1] + 6)
            state["compare"] = int(any(start <= cycle < start + 6 for start in starts))
            state["cal_done"] = int(done and cycle >= starts[-1] + 6 + 8)
            for number, start in enumerate(starts):
                if cycle == start + 7:
                    bit = 5 - number
                    high = decide(code) != invert
                    code = applied(code, bit, high)
            state["code"] = code
            trial = [start for start in starts if start <= cycle <= start + 6]
            if trial:
                state["cmp"] = int(decide(code))
        states.append(state)

    last = np.searchsorted(edges, time - 2e-9, side="right") - 1
    columns = {"time": time, "v(clk)": VDDD * (((time - 125e-9) % PERIOD) < PERIOD / 2) * (time >= 125e-9)}
    inputs = VDDD * (time >= RELEASE)
    columns.update({"v(rst_n)": inputs, "v(en)": inputs, "v(ready)": np.full_like(time, VDDD),
                    "v(load1)": np.full_like(time, VDDD * (load >> 1 & 1)),
                    "v(load0)": np.full_like(time, VDDD * (load & 1))})

    def level(key):
        values = np.array([states[index][key] if index >= 0 else 0 for index in last], dtype=float)
        return VDDD * values

    for name in ("bias_en", "slicer_en", "compare", "cal_done", "class10", "class20"):
        columns[f"v({name})"] = level(name)
    codes = np.array([states[index]["code"] if index >= 0 else 0b100000 for index in last])
    for bit in range(6):
        columns[f"v(trim{bit})"] = VDDD * ((codes >> bit) & 1)
    # the slicer reads the code set at the last edge, so it follows the FSM's state
    cmp_state = np.array([states[index]["cmp"] if index >= 0 else 0 for index in last], dtype=float)
    columns["v(cmp)"] = VDDD * cmp_state
    return columns


def failures(columns, drive):
    checks = Checks()
    judge(Trace(columns, VDDD), checks, "synthetic", drive)
    return checks


def test_correct_calibration_passes():
    drive = Buffer(2.1e-3).decides_high
    checks = failures(synthetic(drive), drive)
    assert checks.failures == 0, checks.lines()
    assert len(checks.entries) > 20


def test_inverted_decision_fails_on_the_first_bit():
    drive = Buffer(2.1e-3).decides_high
    checks = failures(synthetic(drive, invert=True), drive)
    failed = [name for name, passed, _ in checks.entries if not passed]
    assert any("decision on bit 5 applied" in name for name in failed)


def test_short_wait_fails_the_sequence():
    drive = Buffer(2.1e-3).decides_high
    checks = failures(synthetic(drive, wait=15), drive)
    failed = [name for name, passed, _ in checks.entries if not passed]
    assert any("phase sequence" in name for name in failed)


def test_missing_cal_done_fails():
    drive = Buffer(-3.4e-3).decides_high
    checks = failures(synthetic(drive, done=False), drive)
    failed = [name for name, passed, _ in checks.entries if not passed]
    assert any("ends with cal_done" in name for name in failed)


def test_stuck_slicer_expects_the_rail_code():
    high = failures(synthetic(lambda code: True), lambda code: True)
    assert high.failures == 0, high.lines()
    wrong = failures(synthetic(lambda code: True), lambda code: False)
    assert wrong.failures > 0


@pytest.mark.parametrize("load", [0b00, 0b01, 0b10, 0b11])
def test_classes_taken_on_the_entry_into_wait_pass(load):
    drive = Buffer(2.1e-3).decides_high
    checks = failures(synthetic(drive, load=load), drive)
    assert checks.failures == 0, checks.lines()
    assert any(f"takes load {load:02b}" in name for name, _, _ in checks.entries)


def test_eleven_read_as_twenty_fails():
    drive = Buffer(2.1e-3).decides_high
    checks = failures(synthetic(drive, load=0b11, classes=lambda cycle: (1, 1)), drive)
    failed = [name for name, passed, _ in checks.entries if not passed]
    assert any("takes load 11" in name for name in failed)


def test_class_change_while_done_fails():
    drive = Buffer(2.1e-3).decides_high
    columns = synthetic(drive, load=0b10, classes=lambda cycle: (1, int(cycle >= 100)))
    checks = failures(columns, drive)
    failed = [name for name, passed, _ in checks.entries if not passed]
    assert any("within half a cycle of cal_done high" in name for name in failed)
    assert any("only on the edge that enters WAIT" in name for name in failed)


@pytest.mark.parametrize("text, code", [("0", 0), ("2", 2), ("3.0", 3)])
def test_load_code_from_a_parameter(text, code):
    assert load_code(text) == code


@pytest.mark.parametrize("text", ["4", "1.5", "-1"])
def test_load_code_refuses_other_values(text):
    with pytest.raises(ValueError):
        load_code(text)


def test_static_bench_drives_the_classes_as_decoded(tmp_path):
    bench = Bench(tmp_path, "header.spice", "netlist.spice", 3.3, 1.2, "/opt/pdk", load=3)
    lines = bench.logic(0b100000)
    assert "Rclass10 vddd class10_d 1k" in lines
    assert "Rclass20 0 class20_d 1k" in lines


def test_trace_without_a_column_fails():
    columns = synthetic(Buffer(2.1e-3).decides_high)
    del columns["v(trim3)"]
    with pytest.raises(WaveformError, match="trim3"):
        Trace(columns, VDDD)


def test_trace_with_a_non_finite_sample_fails():
    columns = synthetic(Buffer(2.1e-3).decides_high)
    columns["v(cmp)"][100] = np.nan
    with pytest.raises(WaveformError):
        Trace(columns, VDDD)


# RESET TEST LOG

RESET_LOG = """check power-up: pass
check 10 cycles after release, en 0 ready x cmp z, asserted: FAIL outputs 000100000x, expected 0001000000
checks = 2
failures = 1
unknown_outputs = 1
reset test done
"""


def test_reset_log_known_answer():
    entries, unknown = read_reset_log(RESET_LOG)
    assert unknown == 1
    assert [passed for _, passed, _ in entries] == [True, False]
    assert entries[1][0] == "10 cycles after release, en 0 ready x cmp z, asserted"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("reset test done\n", ""), "did not finish"),
    (lambda text: text.replace("unknown_outputs = 1\n", ""), "no unknown_outputs"),
    (lambda text: text.replace("unknown_outputs = 1", "unknown_outputs = x"), "as 'x'"),
    (lambda text: text.replace("checks = 2", "checks = 3"), "counts 3 checks"),
    (lambda text: text.replace("failures = 1", "failures = 0"), "disagrees"),
    (lambda text: "", "did not finish"),
])
def test_reset_log_garbled(change, message):
    with pytest.raises(LogicError, match=message):
        read_reset_log(change(RESET_LOG))


# FLOW

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 43.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_route_violations_take_the_last_count():
    assert route_violations(ROUTE_LOG, '{"detailedroute__route__drc_errors": 0}') == 0
    assert route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n",
                            '{"detailedroute__route__drc_errors": 7}') == 7


@pytest.mark.parametrize("log, report, message", [
    ("", '{"detailedroute__route__drc_errors": 0}', "no DRT-0199"),
    (ROUTE_LOG, '{"detailedroute__route__drc_errors": 2}', "ends on 0"),
    (ROUTE_LOG, "{}", "has no"),
    (ROUTE_LOG, "{not json", "unreadable"),
])
def test_route_violations_fail_on_bad_input(log, report, message):
    with pytest.raises(FlowError, match=message):
        route_violations(log, report)


TIMING = """worst slack max 19.634
setup_slack_ns = 19.6343
hold_slack_ns = 0.3378
late_derate_pct = 5.0000
early_derate_pct = 4.9000
timing done
"""


def test_timing_known_answer():
    figures = read_timing(TIMING)
    assert figures == {"setup_slack_ns": 19.6343, "hold_slack_ns": 0.3378, "late_derate_pct": 5.0,
                       "early_derate_pct": 4.9}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing done\n", ""), "did not finish"),
    (lambda text: text.replace("hold_slack_ns = 0.3378\n", ""), "no hold_slack_ns"),
    (lambda text: text.replace("0.3378", "nan"), "as nan"),
    (lambda text: text.replace("0.3378", "0.33.78"), "as '0.33.78'"),
    (lambda text: text + "setup_slack_ns = 1.0\n", "twice"),
    (lambda text: "Error: timing.tcl, 5 cannot read\n" + text, "cannot read"),
])
def test_timing_garbled(change, message):
    with pytest.raises(FlowError, match=message):
        read_timing(change(TIMING))


@pytest.mark.parametrize("slow, fast, expected, corner", [(0.34, 0.11, 0.11, "fast"), (0.11, 0.34, 0.11, "slow")])
def test_worst_slack_in_both_orders(slow, fast, expected, corner):
    by_corner = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert worst(by_corner, "hold_slack_ns") == (expected, corner)


@pytest.mark.parametrize("late, early", [(5.0, 4.9), (4.9, 5.0)])
def test_derate_takes_the_smaller_side_in_both_orders(late, early):
    by_corner = {"slow": {"late_derate_pct": late, "early_derate_pct": early},
                 "fast": {"late_derate_pct": 5.0, "early_derate_pct": 5.0}}
    assert derate_pct(by_corner) == 4.9


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst({}, "setup_slack_ns")
    with pytest.raises(FlowError):
        derate_pct({})
