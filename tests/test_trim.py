import numpy as np
import pytest

from tarcab.drift import LEVELS, RESET_CODE, DriftError, shifter_images
from tarcab.drift import check_logic
from tarcab.trim import (LOGIC_NODES, bracket_threshold, code_from_levels, expected_code, first_positive_code,
                         level_name, model_parameters, read_decision, read_final, start_point, trim_offset,
                         toggled, weights_from, worst_after, Static)

# a DAC of 0.3 mV per code with a -2 mV offset at the reset code
STEP = 0.3e-3
PRETRIM = -2e-3


def linear_offset(code):
    return PRETRIM + STEP * (code - RESET_CODE)


def test_weights_from_single_bit_flips():
    offsets = {code: linear_offset(code) for code in [RESET_CODE] + [toggled(bit) for bit in range(6)]}
    weights = weights_from(offsets)
    assert weights == pytest.approx([STEP * 2 ** bit for bit in range(6)])


def test_weights_from_needs_every_flip():
    offsets = {RESET_CODE: PRETRIM, toggled(0): PRETRIM + STEP}
    with pytest.raises(DriftError):
        weights_from(offsets)


def test_trim_offset_steps_from_the_reset_code():
    weights = [STEP * 2 ** bit for bit in range(6)]
    for code in (0, 17, RESET_CODE, 63):
        assert trim_offset(PRETRIM, weights, code) == pytest.approx(linear_offset(code))
    with pytest.raises(DriftError):
        trim_offset(PRETRIM, weights, 64)


def test_static_offset_at_picks_its_level():
    static = Static({0.2: PRETRIM, 1.7: -PRETRIM}, {0.2: [STEP * 2 ** bit for bit in range(6)],
                                                    1.7: [2 * STEP * 2 ** bit for bit in range(6)]})
    assert static.offset_at(0.2)(RESET_CODE + 1) == pytest.approx(PRETRIM + STEP)
    assert static.offset_at(1.7)(RESET_CODE + 1) == pytest.approx(-PRETRIM + 2 * STEP)


def decisions_above(threshold):
    calls = []

    def decide(code):
        calls.append(code)
        return linear_offset(code) > threshold

    return decide, calls


@pytest.mark.parametrize("threshold", [0.25e-3, -0.7e-3, 1.1e-3])
def test_bracket_threshold_finds_the_change_from_either_side(threshold):
    start = first_positive_code(linear_offset)
    decide, calls = decisions_above(threshold)
    low, high = bracket_threshold(decide, start)
    assert high == low + 1
    assert linear_offset(low) <= threshold < linear_offset(high)


def test_bracket_threshold_fails_beyond_the_dac():
    decide, _ = decisions_above(-1.0)
    with pytest.raises(DriftError):
        bracket_threshold(decide, 3)


def test_bracket_threshold_counts_its_trials():
    decide, calls = decisions_above(2e-3)
    with pytest.raises(DriftError):
        bracket_threshold(decide, 0, trials=4)
    assert len(calls) == 4


def test_expected_code_follows_the_threshold():
    # -2 mV at code 32, 0.3 mV a code: zero lies between codes 38 and 39
    assert expected_code(linear_offset, 0.0) == 38
    assert expected_code(linear_offset, 0.35e-3) == 39
    assert expected_code(lambda code: 1.0, 0.0) == 0
    assert expected_code(lambda code: -1.0, 0.0) == 63


def test_model_parameters_negate_the_threshold():
    static = Static({level: PRETRIM for level in (0.2, 0.95, 1.7)},
                    {level: [STEP * 2 ** bit for bit in range(6)] for level in (0.2, 0.95, 1.7)})
    parameters = model_parameters(static, {0.2: 0.2e-3, 1.7: 0.4e-3})
    assert parameters["decision_020"] == pytest.approx(-0.2e-3)
    assert parameters["decision_170"] == pytest.approx(-0.4e-3)
    assert parameters["w5_095"] == pytest.approx(32 * STEP)
    assert parameters["vos_170"] == pytest.approx(PRETRIM)
    assert level_name(0.95) == "095"


def test_code_from_levels_reads_most_significant_first():
    assert code_from_levels([1.2, 0, 1.2, 0, 0, 1.2], 1.2) == 0b101001
    with pytest.raises(DriftError):
        code_from_levels([1.2, 0, 0.6, 0, 0, 1.2], 1.2)
    with pytest.raises(DriftError):
        code_from_levels([1.2, 0, 0], 1.2)


def test_read_final_and_garbled_lines():
    found = read_final("final_cal_done = 1.2\nfinal_trim5 = 0.000000e+00\nother = 3\n")
    assert found == {"cal_done": 1.2, "trim5": 0.0}
    with pytest.raises(DriftError):
        read_final("final_trim0 = garbage\n")


def test_worst_after_keeps_the_sign_in_both_orders():
    assert worst_after({0.2: {0.2: 0.1e-3, 1.7: -0.4e-3}, 1.7: {0.2: 0.3e-3}}) == pytest.approx(-0.4e-3)
    assert worst_after({1.7: {0.2: 0.3e-3}, 0.2: {1.7: 0.5e-3, 0.2: -0.4e-3}}) == pytest.approx(0.5e-3)
    with pytest.raises(DriftError):
        worst_after({})
    with pytest.raises(DriftError):
        worst_after({0.2: {0.2: float("nan")}})


def test_read_decision_needs_a_clean_level():
    time = np.linspace(0, 2e-6, 201)
    rising = {"time": time, "v(cmp_d)": np.where(time > 1e-6, 1.2, 0.0)}
    assert read_decision(rising, 1.2, 1.5e-6) is True
    assert read_decision(rising, 1.2, 0.5e-6) is False
    middle = {"time": time, "v(cmp_d)": np.full_like(time, 0.6)}
    with pytest.raises(DriftError):
        read_decision(middle, 1.2, 1.5e-6)


def logic_trace(code, vdd=3.3, vddd=1.2):
    """A COMPARE trace whose first point holds the TRACK logic of code, and which then changes."""
    time = np.array([0.0, 1e-6])
    levels = {"xdut.bias_en": vdd, "xdut.bias_enb": 0.0, "xdut.slicer_en": 0.0, "xdut.compare": 0.0,
              "ready_d": vddd}
    for bit in range(6):
        high = bool(code >> bit & 1)
        levels[f"xdut.trim{bit}"] = vdd if high else 0.0
        levels[f"xdut.trimb{bit}"] = 0.0 if high else vdd
    trace = {"time": time}
    for node, value in levels.items():
        trace[f"v({node})"] = np.array([value, vdd - value])
    return trace


def test_start_point_reads_the_first_point():
    trace = logic_trace(0b101001)
    point = start_point(trace, LOGIC_NODES)
    assert set(point) == set(LOGIC_NODES)
    assert point["xdut.trim0"] == pytest.approx(3.3)
    assert point["xdut.trim1"] == pytest.approx(0.0)
    check_logic(point, 0b101001, 3.3, 1.2)
    with pytest.raises(DriftError):
        check_logic(point, 0b101010, 3.3, 1.2)


def test_start_point_refuses_a_missing_node():
    trace = logic_trace(RESET_CODE)
    del trace["v(xdut.trimb3)"]
    with pytest.raises(DriftError):
        start_point(trace, LOGIC_NODES)


# STATIC FIGURES FROM A BENCH

class StaticBench:
    """Operating points whose vout - vin follows linear_offset, plus 0.1 mV a volt of input level."""

    def __init__(self, merged_fails=False, cold_fails=False):
        self.merged_fails = merged_fails
        self.cold_fails = cold_fails
        self.runs = []
        self.levels_apart = False
        self.cold_starts = {}

    @staticmethod
    def point(code, level):
        solution = {f"xdut.trim{bit}": 3.3 * (code >> bit & 1) for bit in range(6)}
        solution.update({f"xdut.trimb{bit}": 3.3 * (1 - (code >> bit & 1)) for bit in range(6)})
        solution.update({f"xdut.xsh_trim{bit}.a": 3.3 * (1 - (code >> bit & 1)) for bit in range(6)})
        solution.update(vin=level, vout=level + linear_offset(code) + 0.1e-3 * level)
        return solution

    def cold_hints(self, level):
        return []

    def solve(self, name, code, hints, points):
        self.runs.append(name)
        if self.cold_fails and name == "start_020":
            raise DriftError(f"{name}: no operating point written")
        return [self.point(code, level) for level, _ in points]

    def solve_codes(self, name, plan, hints):
        self.runs.append(name)
        if self.merged_fails:
            raise DriftError(f"{name}: no operating point written")
        return {code: [self.point(code, level) for level, _ in points] for code, points in plan}


@pytest.mark.parametrize("merged_fails", [False, True])
def test_static_figures_from_one_run_or_from_each_code(merged_fails):
    from tarcab.trim import measure_static

    bench = StaticBench(merged_fails)
    static = measure_static(bench)
    assert static.offsets[0.2] == pytest.approx(PRETRIM + 0.02e-3)
    assert static.weights[1.7] == pytest.approx([STEP * 2 ** bit for bit in range(6)])
    assert len(static.solutions) == 7 * 3
    # after a lost merged run, every code is solved one level a run
    apart = [f"code_{RESET_CODE:02d}_{level}" for level in ("095", "170")]
    apart += [f"code_{toggled(bit):02d}_{level}" for bit in range(6) for level in ("020", "095", "170")]
    assert bench.runs[:2] == ["start_020", "codes"]
    assert bench.runs[2:] == (apart if merged_fails else [])
    assert bench.levels_apart == merged_fails


def test_static_figures_after_a_cold_start_at_another_level():
    from tarcab.trim import measure_static

    bench = StaticBench(cold_fails=True)
    static = measure_static(bench)
    assert static.offsets[0.95] == pytest.approx(PRETRIM + 0.095e-3)
    assert static.weights[0.2] == pytest.approx([STEP * 2 ** bit for bit in range(6)])
    assert bench.runs == ["start_020", "start_095", f"code_{RESET_CODE:02d}", "codes"]


@pytest.mark.parametrize("merged_fails", [False, True])
def test_trimmed_offsets_once_for_each_code(merged_fails):
    from tarcab.trim import measure_static, solve_trimmed

    bench = StaticBench(merged_fails)
    static = measure_static(bench)
    bench.runs.clear()
    trimmed = solve_trimmed(bench, [0b100111, 0b100110, 0b100111], static)
    assert list(trimmed) == [0b100111, 0b100110]
    assert trimmed[0b100110][1.7] == pytest.approx(linear_offset(0b100110) + 0.17e-3)
    apart = [f"after_{code:02d}_{level}" for code in (39, 38) for level in ("020", "095", "170")]
    assert bench.runs == ["after"] + (apart if merged_fails else [])


class FailingLevelBench(StaticBench):
    """A bench on which the named runs fail, as an operating point that does not converge."""

    def __init__(self, failing):
        super().__init__()
        self.failing = set(failing)
        self.sweeps = []

    def solve(self, name, code, hints, points):
        self.runs.append(name)
        self.hints = hints
        if name in self.failing:
            raise DriftError(f"{name}: no operating point written")
        return [self.point(code, level) for level, _ in points]

    def sweep(self, name, code, hints, start, level, temperature=None):
        self.runs.append(name)
        self.sweeps.append((start, level, hints))
        if name in self.failing:
            raise DriftError(f"{name}: no sweep written")
        return self.point(code, level)


def test_level_that_fails_alone_is_swept_from_its_nearest_level():
    from tarcab.trim import solve_levels

    bench = FailingLevelBench(["code_00", "code_00_170"])
    bases = {level: bench.point(RESET_CODE, level) for level in LEVELS}
    images = shifter_images(bases[0.2], RESET_CODE)
    solved = solve_levels(bench, "code_00", 0, list(LEVELS), bases, images)
    assert [point["vin"] for point in solved] == list(LEVELS)
    assert solved[2]["vout"] == pytest.approx(1.7 + linear_offset(0) + 0.17e-3)
    assert bench.runs == ["code_00", "code_00_020", "code_00_095", "code_00_170", "code_00_170_sweep",
                          "code_00_170_swept"]
    [(start, level, hints)] = bench.sweeps
    assert (start, level) == (0.95, 1.7)
    assert ".nodeset v(vin)=0.95" in hints
    assert ".nodeset v(vin)=1.7" in bench.hints


def test_level_whose_sweep_fails_is_solved_with_the_shunt():
    from tarcab.trim import solve_levels

    bench = FailingLevelBench(["code_00", "code_00_170", "code_00_170_sweep"])
    bases = {level: bench.point(RESET_CODE, level) for level in LEVELS}
    images = shifter_images(bases[0.2], RESET_CODE)
    solved = solve_levels(bench, "code_00", 0, list(LEVELS), bases, images)
    assert solved[2]["vout"] == pytest.approx(1.7 + linear_offset(0) + 0.17e-3)
    assert bench.runs == ["code_00", "code_00_020", "code_00_095", "code_00_170", "code_00_170_sweep",
                          "code_00_170_shunt"]
    assert bench.hints[-1] == ".option rshunt=1e12"
    assert ".nodeset v(vin)=0.95" in bench.hints


def test_levels_that_all_fail_fail_the_search():
    from tarcab.trim import solve_levels

    bench = FailingLevelBench(["code_00", "code_00_020", "code_00_095", "code_00_170"])
    bases = {level: bench.point(RESET_CODE, level) for level in LEVELS}
    with pytest.raises(DriftError, match="code_00_020"):
        solve_levels(bench, "code_00", 0, list(LEVELS), bases, shifter_images(bases[0.2], RESET_CODE))


def test_after_one_merged_run_fails_later_codes_run_one_level_a_run():
    from tarcab.trim import solve_levels

    bench = FailingLevelBench(["code_00"])
    bases = {level: bench.point(RESET_CODE, level) for level in LEVELS}
    images = shifter_images(bases[0.2], RESET_CODE)
    solve_levels(bench, "code_00", 0, list(LEVELS), bases, images)
    solve_levels(bench, "code_01", 1, list(LEVELS), bases, images)
    assert bench.runs == ["code_00", "code_00_020", "code_00_095", "code_00_170",
                          "code_01_020", "code_01_095", "code_01_170"]
