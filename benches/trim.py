#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import BITS, LEVELS, DriftError, check_logic, nodesets  # noqa: E402
from tarcab.operating import FSM, Bench, cal_logic  # noqa: E402
from tarcab.trim import (COMPARE_AT, DECISION_DELAY, LOGIC_NODES, SEARCH_LEVELS, SLICER_AT,  # noqa: E402
                         bracket_threshold, code_from_levels, expected_code, first_positive_code,
                         level_name, measure_static, model_parameters, read_decision, read_final,
                         solve_trimmed, start_point, worst_after)
from tarcab.waveform import WaveformError, read_wrdata, value_at  # noqa: E402

MODEL = ROOT / "build/model/tarcab_buffer.osdi"
CALIBRATION_TIME = 26.5e-6  # s, cal_done rises on the edge at 26.125 us, 101 cycles after the reset release
TRACE = ["time", "v(vout)", "v(vin)", "v(cmp_d)"] + [f"v({node})" for node in LOGIC_NODES]


# DECISION ON TRANSISTORS

def decider(bench, static, level, outcomes):
    """A function that runs one COMPARE transient at a code and returns its decision."""
    bases = static.reset_points()

    def decide(code):
        name = f"decide_{level_name(level)}_{code:02d}"
        # The transient's own operating point takes the hints that a TRACK solve
        # at this code would take, and its first point is checked as that solve is.
        columns = " ".join(TRACE[1:])
        control = [
            f"save {columns}",
            f"tran 10n {COMPARE_AT + DECISION_DELAY + 20e-9:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt {columns}",
        ]
        text = bench.deck("Tarcab COMPARE decision from TRACK",
                          bench.logic(code, slicer_at=SLICER_AT, compare_at=COMPARE_AT), level,
                          nodesets(bases[level], code, static.images), control)
        bench.run(name, text)
        try:
            trace = read_wrdata(bench.folder / f"{name}.txt", TRACE)
            check_logic(start_point(trace, LOGIC_NODES), code, bench.vdd, bench.vddd)
            track = value_at(trace["time"], trace["v(vout)"] - trace["v(vin)"], 0)
            high = read_decision(trace, bench.vddd, COMPARE_AT + DECISION_DELAY)
        except (WaveformError, DriftError) as error:
            raise DriftError(f"{name}: {error}") from None
        outcomes[code] = (track, high)
        return high

    return decide


def threshold(bench, static, level):
    """vout - vin in TRACK between the highest code that decides low and the lowest that decides high."""
    outcomes = {}
    start = first_positive_code(static.offset_at(level))
    low, high = bracket_threshold(decider(bench, static, level, outcomes), start)
    return 0.5 * (outcomes[low][0] + outcomes[high][0]), outcomes


# CALIBRATION WITH THE MODEL

def model_deck(bench, parameters, level):
    logic = cal_logic(bench.folder)
    finals = ["cal_done"] + [f"trim{bit}" for bit in reversed(range(BITS))]
    model_card = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    vddd = bench.vddd
    return "\n".join([
        "* Tarcab model with its calibration FSM",
        f".include {bench.header}",
        f".include {bench.pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        logic,
        "",
        "* FORCE",
        bench.supplies,
        f"Vclk clk_src 0 pulse(0 {vddd:g} 125n 1n 1n 124n 250n)",
        "Rclk clk_src clk 100",
        f"Vrst rst_src 0 pwl(0 0 1u 0 1.001u {vddd:g})",
        "Rrst rst_src rst_n 1k",
        f"Ven en_src 0 pwl(0 0 1u 0 1.001u {vddd:g})",
        "Ren en_src en 1k",
        "Rready vddd ready 1k",
        f"Rload1 {'vddd' if bench.load >> 1 & 1 else '0'} load1 1k",
        f"Rload0 {'vddd' if bench.load & 1 else '0'} load0 1k",
        f"Vsrc vsrc 0 dc {level:g}",
        "Rsrc vsrc vin 10k",
        "Rsre vdda sre_en 1k",
        "",
        "* FSM AND BUFFER MODEL",
        "Xcal clk rst_n en ready cmp load1 load0 bias_en slicer_en compare trim5 trim4 trim3 trim2 trim1 trim0"
        " cal_done class10 class20 vddd tarcab_cal_logic",
        "Nbuffer vin vout cmp bias_en slicer_en compare sre_en trim5 trim4 trim3 trim2 trim1 trim0 vdda vddd 0"
        " buffer",
        f".model buffer tarcab_buffer {model_card}",
        "XCload vout 0 cap_cmim w=57.7u l=57.7u",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {MODEL}",
        "save " + " ".join(finals),
        f"tran 10n {CALIBRATION_TIME:g}",
        "let last = length(time) - 1",
        *[f"let final_{name} = v({name})[last]" for name in finals],
        "print " + " ".join(f"final_{name}" for name in finals),
        ".endc",
        ".end",
        "",
    ])


def calibrate(bench, parameters, level):
    """The code that the FSM finds around the model with the input at level."""
    name = f"model_{level_name(level)}"
    log = bench.run(name, model_deck(bench, parameters, level))
    final = read_final(log)
    missing = [key for key in ["cal_done"] + [f"trim{bit}" for bit in range(BITS)] if key not in final]
    if missing:
        raise DriftError(f"{name}: no final level of {', '.join(missing)}")
    if final["cal_done"] < 0.9 * bench.vddd:
        raise DriftError(f"{name}: cal_done at {final['cal_done']:.3f} V at the end of the run")
    return code_from_levels([final[f"trim{bit}"] for bit in reversed(range(BITS))], bench.vddd)


def main():
    for built in (MODEL, FSM):
        if not built.is_file():
            print(f"trim: {built} is missing (make model rtl)", file=sys.stderr)
            return 2
    try:
        bench = Bench.from_environment()
    except (KeyError, ValueError) as error:
        print(f"trim: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    try:
        static = measure_static(bench)

        thresholds = {}
        outcomes = {}
        for level in SEARCH_LEVELS:
            thresholds[level], outcomes[level] = threshold(bench, static, level)

        parameters = model_parameters(static, thresholds)
        codes = {}
        for level in SEARCH_LEVELS:
            codes[level] = calibrate(bench, parameters, level)
            expected = expected_code(static.offset_at(level), thresholds[level])
            if codes[level] != expected:
                raise DriftError(f"the model calibrated to {codes[level]:06b} at {level:g} V, "
                                 f"where its rule gives {expected:06b}")
        trimmed = solve_trimmed(bench, list(codes.values()), static)
        after = {level: trimmed[codes[level]] for level in SEARCH_LEVELS}
    except DriftError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    with open(bench.folder / "trim.txt", "w") as record:
        for level in LEVELS:
            record.write(f"pretrim {level:g} V {static.offsets[level] * 1e3:+.4f} mV weights "
                         + " ".join(f"{weight * 1e3:.4f}" for weight in static.weights[level]) + " mV\n")
        for level in SEARCH_LEVELS:
            for code, (track, high) in sorted(outcomes[level].items()):
                record.write(f"decision {level:g} V code {code:06b} track {track * 1e3:+.4f} mV "
                             f"{'high' if high else 'low'}\n")
            record.write(f"calibrated {level:g} V code {codes[level]:06b} "
                         + " ".join(f"{point:g} V {value * 1e3:+.4f} mV" for point, value in after[level].items())
                         + "\n")

    print(f"offset_after_mv = {worst_after(after) * 1e3:.4f}")
    for level in SEARCH_LEVELS:
        name = level_name(level)
        print(f"offset_after_{name}_mv = {worst_after({level: after[level]}) * 1e3:.4f}")
        print(f"code_{name} = {codes[level]}")
        print(f"decision_{name}_mv = {thresholds[level] * 1e3:.4f}")
    print(f"offset_pretrim_mv = {max(static.offsets.values(), key=abs) * 1e3:.4f}")
    print(f"trim_step_mv = {min(static.weights[level][0] for level in LEVELS) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
