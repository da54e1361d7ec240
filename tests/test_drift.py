import math

import pytest

from tarcab.drift import (RESET_CODE, sweep_end, DriftError, check_log, check_logic, check_temperatures, nodesets,
                          operating_point, read_ascii_raw, search_code, seed_record, seed_result,
                          shifter_images, switched_nodesets, trim_step, worst_change, worst_offset)

VDD = 3.3
VDDD = 1.2
LSB = 0.33e-3  # V a code


# SEARCH

def linear_dac(base):
    """vout - vin that rises by one LSB a code, as a set bit raises it."""
    return lambda code: base + LSB * code


@pytest.mark.parametrize("base, expected", [
    (-10.0e-3, 30),   # 30 codes make -0.1 mV, 31 make +0.23 mV
    (-1.0e-3, 3),
    (-20.7e-3, 62),
    (-0.1e-3, 0),
    (+2.0e-3, 0),     # beyond the range below
    (-25.0e-3, 63),   # beyond the range above
])
def test_search_ends_on_highest_code_not_positive(base, expected):
    code, _ = search_code(linear_dac(base))
    assert code == expected


def test_search_starts_from_reset_code_and_tries_six_bits():
    code, trials = search_code(linear_dac(-10.0e-3))
    assert trials[0][0] == RESET_CODE
    assert [trial for trial, _ in trials] == [0b100000, 0b010000, 0b011000, 0b011100, 0b011110, 0b011111]
    assert code == 0b011110


def test_search_keeps_bit_at_exactly_zero():
    code, _ = search_code(lambda code: 0.0 if code == RESET_CODE else LSB * (code - RESET_CODE))
    assert code == RESET_CODE


def test_search_with_inverted_dac_misses_the_zero():
    # a DAC wired with the wrong sense walks away from zero, so the residual is large
    falling = lambda code: 5e-3 - LSB * code  # noqa: E731
    code, _ = search_code(falling)
    assert abs(falling(code)) > 4 * LSB


@pytest.mark.parametrize("base", [-10.0e-3, 2.0e-3])
def test_trim_step_is_one_lsb_whichever_way_the_first_bit_goes(base):
    _, trials = search_code(linear_dac(base))
    assert trim_step(trials) == pytest.approx(LSB)


def test_trim_step_fails_without_two_codes():
    with pytest.raises(DriftError):
        trim_step([(RESET_CODE, 1e-3)])
    with pytest.raises(DriftError):
        trim_step([(RESET_CODE, 1e-3), (RESET_CODE, 2e-3)])


def test_search_fails_on_nan():
    with pytest.raises(DriftError, match="nan"):
        search_code(lambda code: math.nan)


# WORST CASES

@pytest.mark.parametrize("offsets, expected", [
    ({0.2: 1e-3, 0.95: -3e-3, 1.7: 2e-3}, -3e-3),
    ({0.2: -3e-3, 0.95: 1e-3, 1.7: 2e-3}, -3e-3),
    ({0.2: 2e-3, 0.95: 1e-3, 1.7: -0.5e-3}, 2e-3),
    ({0.2: -0.5e-3, 0.95: 1e-3, 1.7: 2e-3}, 2e-3),
])
def test_worst_offset_keeps_sign_in_any_order(offsets, expected):
    assert worst_offset(offsets) == expected


def test_worst_offset_fails_on_empty_or_nan():
    with pytest.raises(DriftError):
        worst_offset({})
    with pytest.raises(DriftError, match="nan"):
        worst_offset({0.2: 1e-3, 0.95: math.nan})


def test_worst_change_is_the_largest_shift_with_sign():
    reference = {0.2: -0.1e-3, 0.95: -0.2e-3, 1.7: -0.3e-3}
    cold = {0.2: -0.15e-3, 0.95: -0.6e-3, 1.7: -0.35e-3}
    hot = {0.2: 0.3e-3, 0.95: 0.1e-3, 1.7: -0.1e-3}
    assert worst_change(reference, cold) == pytest.approx(-0.4e-3)
    assert worst_change(reference, hot) == pytest.approx(0.4e-3)
    assert worst_change(cold, reference) == pytest.approx(0.4e-3)


def test_worst_change_fails_on_missing_level():
    with pytest.raises(DriftError, match="levels"):
        worst_change({0.2: 0.0, 0.95: 0.0, 1.7: 0.0}, {0.2: 0.0, 0.95: 0.0})


# RAW FILES

def raw_text(variables, values, points=1):
    lines = ["Title: test", "Date: now", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(variables)]
    lines += ["Values:"]
    for point in range(points):
        row = values[point * len(variables):(point + 1) * len(variables)]
        lines.append(f" {point}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_operating_point_reads_nodes_and_drops_internal_and_currents():
    text = raw_text(["v(vout)", "v(vin)", "v(n.xdut.m1#di)", "i(vdda)", "vdda#branch"],
                    ["9.503000e-01", "9.500000e-01", "1.0", "-3e-4", "-3e-4"])
    solution = operating_point(text)
    assert solution == {"vout": 0.9503, "vin": 0.95}


def test_raw_reader_keeps_points_in_order():
    vectors = read_ascii_raw(raw_text(["v(a)", "v(b)"], ["1", "2", "3", "4"], points=2))
    assert vectors == {"v(a)": [1.0, 3.0], "v(b)": [2.0, 4.0]}


@pytest.mark.parametrize("text", [
    "",
    raw_text(["v(a)", "v(b)"], ["1", "2"]).replace("Values:\n", ""),
    raw_text(["v(a)", "v(b)"], ["1", "2"]).replace("\t2\n", "\n"),
    raw_text(["v(a)", "v(b)"], ["1", "oops"]),
    raw_text(["v(a)", "v(b)"], ["1", "nan"]),
    raw_text(["v(a)", "v(b)"], ["1", "2", "3", "4"], points=2),
])
def test_garbled_raw_fails(text):
    with pytest.raises(DriftError):
        operating_point(text)


def test_sweep_end_takes_the_last_point_without_the_sweep_vector():
    text = raw_text(["v(v-sweep)", "v(vsrc)", "v(vout)", "v(n.xdut.m1#di)"],
                    ["0.95", "0.95", "0.951", "1", "1.7", "1.7", "1.7004", "2"], points=2)
    assert sweep_end(text) == {"vsrc": 1.7, "vout": 1.7004}


@pytest.mark.parametrize("text", [
    raw_text(["v(vsrc)", "v(vout)"], ["0.95", "0.951", "1.7", "1.7004"], points=2),
    raw_text(["v(v-sweep)", "v(vout)"], ["0.95", "0.951", "1.7", "nan"], points=2),
    raw_text(["v(v-sweep)", "v(vout)"], ["0.95", "0.951", "1.7"], points=2),
])
def test_sweep_end_fails_without_a_sweep_or_on_a_garbled_point(text):
    with pytest.raises(DriftError):
        sweep_end(text)


# LOG AND TEMPERATURE

def test_log_with_stepping_notes_passes():
    check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: True gmin stepping completed\nDoing analysis at TEMP = 27.000000\n")


@pytest.mark.parametrize("line", [
    "Error: The operating point could not be simulated successfully.",
    "Note: Transient op started",
    "op simulation(s) aborted",
    "v(vout) = nan",
])
def test_log_failures(line):
    with pytest.raises(DriftError):
        check_log("Note: fine\n" + line + "\n")


def test_temperatures_must_match_in_order():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.0\nDoing analysis at TEMP = 105.000000 and TNOM = 27.0\n"
    check_temperatures(text, [27, 105])
    with pytest.raises(DriftError):
        check_temperatures(text, [105, 27])
    with pytest.raises(DriftError):
        check_temperatures(text, [27, 105, 0])


# LOGIC STATE

def logic_solution(code):
    solution = {"xdut.bias_en": VDD, "xdut.bias_enb": 0.0, "xdut.slicer_en": 0.0,
                "xdut.compare": 0.0, "ready_d": VDDD}
    for bit in range(6):
        high = code >> bit & 1
        solution[f"trim{bit}_d"] = VDDD if high else 0.0
        solution[f"xdut.trim{bit}"] = VDD if high else 0.0
        solution[f"xdut.trimb{bit}"] = 0.0 if high else VDD
        solution[f"xdut.xsh_trim{bit}.a"] = 0.0 if high else VDD
        solution[f"xdut.xsh_trim{bit}.b"] = VDD if high else 0.0
    solution["vout"] = 0.95
    return solution


def test_logic_as_set_passes():
    check_logic(logic_solution(0b100110), 0b100110, VDD, VDDD)


@pytest.mark.parametrize("node, value", [
    ("xdut.trim1", 0.0),
    ("xdut.trimb5", VDD),
    ("xdut.bias_en", 1.5),
    ("xdut.compare", VDD),
    ("ready_d", 0.0),
])
def test_logic_not_as_set_fails(node, value):
    solution = logic_solution(0b100110)
    solution[node] = value
    with pytest.raises(DriftError, match=node.replace(".", r"\.")):
        check_logic(solution, 0b100110, VDD, VDDD)


def test_logic_fails_on_missing_node():
    solution = logic_solution(RESET_CODE)
    del solution["xdut.trim3"]
    with pytest.raises(DriftError, match="missing"):
        check_logic(solution, RESET_CODE, VDD, VDDD)


# NODESETS

def test_nodesets_put_each_shifter_in_its_new_state():
    start = logic_solution(RESET_CODE)
    images = shifter_images(start, RESET_CODE)
    lines = nodesets(start, 0b010001, images)
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert values["xdut.trim5"] == 0.0 and values["xdut.trimb5"] == VDD
    assert values["xdut.trim4"] == VDD and values["xdut.trimb4"] == 0.0
    assert values["xdut.xsh_trim4.b"] == VDD and values["trim4_d"] == VDDD
    assert values["xdut.trim0"] == VDD and values["xdut.trimb0"] == 0.0
    assert values["xdut.trim2"] == 0.0
    assert values["vout"] == 0.95
    assert len(lines) == len(start)


def switched_values(lines, code):
    """Nodeset values with each bit parameter set as in code, evaluated as numparam would."""
    values = {}
    for line in lines:
        node, value = line[len(".nodeset v("):].split(")=", 1)
        if value.startswith("{"):
            flags = {f"trim_bit{bit}": code >> bit & 1 for bit in range(6)}
            value = eval(value.strip("{}"), {}, flags)
        values[node] = float(value)
    return values


@pytest.mark.parametrize("code", [0b100001, 0b100010, 0b000000, 0b111111])
def test_switched_nodesets_match_nodesets_for_every_code(code):
    start = logic_solution(RESET_CODE)
    start["xdut.xsh_trim5.a"] = 0.123
    images = shifter_images(start, RESET_CODE)
    lines = switched_nodesets(start, images)
    expected = {line[len(".nodeset v("):].split(")=")[0]: float(line.split(")=")[1])
                for line in nodesets(start, code, images)}
    assert switched_values(lines, code) == expected


def test_switched_nodesets_leave_other_nodes_plain():
    start = logic_solution(RESET_CODE)
    lines = switched_nodesets(start, shifter_images(start, RESET_CODE))
    assert ".nodeset v(vout)=0.95" in lines
    assert ".nodeset v(xdut.bias_en)=3.3" in lines
    assert all("trim_bit" in line for line in lines if "trim" in line)


def test_switched_nodesets_fail_on_missing_shifter_node():
    start = logic_solution(RESET_CODE)
    images = shifter_images(start, RESET_CODE)
    del start["xdut.xsh_trim2.b"]
    with pytest.raises(DriftError, match="xsh_trim2"):
        switched_nodesets(start, images)


def test_images_need_both_states():
    with pytest.raises(DriftError):
        shifter_images(logic_solution(0), 0)


# SYSTEM SEEDS

def system_run(folder, seed, post=None, run="Note: fine\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} \n.temp 27\n")
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_seed_result_reads_cycles_and_offset(tmp_path):
    folder = system_run(tmp_path / "tt_sample_3", 3, "cal_cycles = 101\noffset_after_mv = -0.2734\n")
    assert seed_result(folder) == {"seed": 3, "cycles": 101, "offset_mv": -0.2734, "failure": None}


@pytest.mark.parametrize("post, run, reason", [
    ("cal_cycles = 101\noffset_after_mv = 1.2500\n", "", "offset beyond"),
    ("cal_cycles = 300\noffset_after_mv = 0.1\n", "", "more than 256"),
    (None, "Error: Transient op failed, timestep too small\n", "timestep too small"),
    ("system_post: cal_done never rises after the reset release\n", "", "cal_done never rises"),
    ("cal_cycles = 101\n", "", "no cycle count or offset"),
])
def test_seed_result_gives_the_reason(tmp_path, post, run, reason):
    folder = system_run(tmp_path / "tt_sample_1", 1, post, run)
    assert reason in seed_result(folder)["failure"]


def test_seed_record_lists_every_seed_and_counts_missing(tmp_path):
    system_run(tmp_path / "tt_sample_2", 2, "cal_cycles = 101\noffset_after_mv = 0.3\n")
    system_run(tmp_path / "tt_sample_10", 10, "cal_cycles = 101\noffset_after_mv = -0.5\n")
    system_run(tmp_path / "tt_sample_1", 1, None, "Error: no convergence\n")
    record = seed_record(tmp_path, 4, "abc1234", ["tarcab_core"])
    rules = [number for number, line in enumerate(record.splitlines()) if line.startswith("=======  ")]
    rows = record.splitlines()[rules[1] + 1:rules[2]]
    assert [row.split()[0] for row in rows] == ["1", "2", "10"]
    assert "-0.5000 mV" in record and "2 of 4 seeds failed" in record
    assert "tarcab_core extracted" in record


def test_seed_record_fails_without_runs(tmp_path):
    with pytest.raises(DriftError):
        seed_record(tmp_path, 10, "abc1234", [])


# SEARCH IN ONE RUN

def follow_control(lines, code, offset_at):
    """Codes at each op of search_control() lines, with the ngspice commands that they use played back."""
    from tarcab.drift import bit_parameter

    flags = {bit_parameter(bit): code >> bit & 1 for bit in range(6)}
    solved = []
    skipping = False
    for line in lines:
        current = sum(flags[bit_parameter(bit)] << bit for bit in range(6))
        if skipping:
            skipping = line != "end"
        elif line == "op":
            solved.append(current)
        elif line.startswith("let trial_offset"):
            value = offset_at(current)
        elif line == "if trial_offset > 0":
            skipping = not value > 0
        elif line.startswith("alterparam "):
            name, level = line.split()[1].split("=")
            flags[name] = int(level)
    return solved


@pytest.mark.parametrize("base", [-10.0e-3, -1.0e-3, -0.1e-3, +2.0e-3, -25.0e-3, -13.0e-3])
def test_search_control_tries_the_codes_of_search_code(base):
    from tarcab.operating import search_control

    dac = linear_dac(base)
    code, trials = search_code(dac)
    first = trials[1][0]
    held = [(0.2, 27.0), (0.95, 0.0)]
    lines = search_control(first, [4, 3, 2, 1, 0], (0.2, 27.0), held)
    solved = follow_control(lines, first, dac)
    assert solved == [trial for trial, _ in trials[1:]] + [code] * len(held)
    assert lines.count("reset") == 5
    assert "write trial_4_0.raw" in lines and "write held_1.raw" in lines


def test_search_control_needs_the_first_bit_set():
    from tarcab.operating import search_control

    with pytest.raises(DriftError):
        search_control(0b100000, [4, 3, 2, 1, 0], (0.2, 27.0), [])
    with pytest.raises(DriftError):
        search_control(0b110000, [], (0.2, 27.0), [])
