#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import (BITS, HOLD_TEMPERATURES, LEVELS, RESET_CODE, SEARCH_LEVEL,  # noqa: E402
                          TRIM_TEMPERATURE, DriftError, bit_parameter, check_temperatures, nodesets,
                          search_code, shifter_images, switched_nodesets, trim_step, worst_change,
                          worst_offset)
from tarcab.operating import Bench, offset, point_commands, search_control  # noqa: E402
from tarcab.trim import cold_start  # noqa: E402

TEMPERATURES = (TRIM_TEMPERATURE,) + HOLD_TEMPERATURES
HELD_POINTS = [(level, temperature) for temperature in TEMPERATURES for level in LEVELS]


def search_in_one_run(bench, start, images, pretrim_points):
    """The pre-trim points, the search after the reset code and the held points, from one ngspice run.

    ngspice takes each decision itself, so every trial is checked against the
    code that the search here gives before its offset is used.
    """
    point = (SEARCH_LEVEL, TRIM_TEMPERATURE)
    bits = list(reversed(range(BITS - 1)))
    first = (RESET_CODE if offset(start) <= 0 else 0) | 1 << bits[0]
    control = point_commands(pretrim_points, "pretrim")
    control += [f"alterparam {bit_parameter(bit)}={first >> bit & 1}" for bit in range(BITS)] + ["reset"]
    control += search_control(first, bits, point, HELD_POINTS)
    log = bench.run_switched("search", RESET_CODE, pretrim_points[0][0], switched_nodesets(start, images), control)
    try:
        check_temperatures(log, [temperature for _, temperature in pretrim_points] + [TRIM_TEMPERATURE] * len(bits)
                           + [temperature for _, temperature in HELD_POINTS])
        pretrim = bench.read_points(RESET_CODE, pretrim_points, "pretrim")
        trials = {RESET_CODE: start}

        def offset_at(code):
            if code not in trials:
                [trials[code]] = bench.read_points(code, [point], f"trial_{len(trials) - 1}")
            return offset(trials[code])

        code, steps = search_code(offset_at)
        if len(trials) != BITS:
            raise DriftError(f"the search used {len(trials)} trials, expected {BITS}")
        held = bench.read_points(code, HELD_POINTS, "held")
    except DriftError as error:
        raise DriftError(f"search: {error}") from None
    return pretrim, code, steps, held


def search_apart(bench, start, images):
    """The search and the held points, with one run a trial."""
    trials = {RESET_CODE: start}
    latest = [start]

    def offset_at(code):
        if code not in trials:
            [trials[code]] = bench.solve(f"trial_{code:02d}", code, nodesets(latest[0], code, images),
                                         [(SEARCH_LEVEL, TRIM_TEMPERATURE)])
            latest[0] = trials[code]
        return offset(trials[code])

    code, steps = search_code(offset_at)
    seed = trials.get(code, latest[0])
    held = bench.solve("held", code, nodesets(seed, code, images), HELD_POINTS)
    return code, steps, held


def main():
    try:
        bench = Bench.from_environment()
    except (KeyError, ValueError) as error:
        print(f"drift: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    try:
        # COLD START AT THE RESET CODE
        # The shared hints hold the reset code only, so every later point starts
        # from a whole solved point with its shifters put in the new state.
        # cold_start tries the shared hints, then with the translinear loops hinted
        _, start = cold_start(bench, TRIM_TEMPERATURE, levels=[SEARCH_LEVEL])
        images = shifter_images(start, RESET_CODE)

        # PRE-TRIM OFFSET, TRIM SEARCH AT 27 C AND CODE HELD AT EVERY TEMPERATURE
        others = [level for level in LEVELS if level != SEARCH_LEVEL]
        pretrim_points = [(level, TRIM_TEMPERATURE) for level in others]
        try:
            solved, code, steps, held_solved = search_in_one_run(bench, start, images, pretrim_points)
        except DriftError as error:
            print(f"drift: {error}; solving with one run a step", file=sys.stderr)
            solved = bench.solve("pretrim", RESET_CODE, nodesets(start, RESET_CODE, images), pretrim_points)
            code, steps, held_solved = search_apart(bench, start, images)
        pretrim = {SEARCH_LEVEL: offset(start)}
        pretrim.update({level: offset(solution) for level, solution in zip(others, solved)})
        held = {temperature: {} for temperature in TEMPERATURES}
        for (level, temperature), solution in zip(HELD_POINTS, held_solved):
            held[temperature][level] = offset(solution)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    with open(bench.folder / "drift.txt", "w") as record:
        for trial, value in steps:
            record.write(f"trial {trial:06b} {value * 1e3:+.4f} mV\n")
        for temperature, offsets in held.items():
            for level, value in offsets.items():
                record.write(f"code {code:06b} {temperature:g} C {level:g} V {value * 1e3:+.4f} mV\n")

    reference = held[TRIM_TEMPERATURE]
    print(f"offset_pretrim_mv = {worst_offset(pretrim) * 1e3:.4f}")
    for level, value in pretrim.items():
        print(f"offset_pretrim_{level * 100:03.0f}_mv = {value * 1e3:.4f}")
    print(f"code = {code}")
    print(f"trim_step_mv = {trim_step(steps) * 1e3:.4f}")
    print(f"residual_mv = {worst_offset(reference) * 1e3:.4f}")
    print(f"drift_0c_mv = {worst_change(reference, held[0.0]) * 1e3:.4f}")
    print(f"drift_105c_mv = {worst_change(reference, held[105.0]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
