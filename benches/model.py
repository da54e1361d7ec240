#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import (LEVELS, RESET_CODE, DriftError, check_logic, nodesets, read_figures,  # noqa: E402
                          shifter_images)
from tarcab.measure import measure_step  # noqa: E402
from tarcab.model import (EDGES, SOURCE_RESISTANCE, ModelError, across_range, command_deck,  # noqa: E402
                          edge_figures, fit_input, fit_recovery, fit_slew, level_name, level_parameters, model_card,
                          parameter_names, ring_parameters, settle_error_pct)
from tarcab.operating import Bench, operating_point_lost  # noqa: E402
from tarcab.trim import (LOGIC_NODES, cold_start, measure_static, start_point,  # noqa: E402
                         static_parameters)
from tarcab.waveform import WaveformError, from_time, read_wrdata  # noqa: E402

MODEL_SOURCE = ROOT / "model/tarcab_buffer.va"
MODEL_BINARY = ROOT / "build/model/tarcab_buffer.osdi"
STEP_COLUMNS = ("time", "v(vsrc)", "v(vout)", "v(vin)")
SRE_MIRRORS = {"rise": "@n.xdut.xsre.xmml.nsg13_hv_nmos[ids]", "fall": "@n.xdut.xsre.xmmr.nsg13_hv_nmos[ids]"}
INPUT_FREQUENCY = 1e6  # Hz, where the loop still tracks, so vin sees its own capacitance only
LOGIC_COLUMNS = tuple(f"v({node})" for node in LOGIC_NODES)
RING_PASSES = 2

# STEPS FROM AN OPERATING POINT
# The step bench powers up for 3 us before its first edge. Our own steps start
# from an operating point at 0.2 V instead, with the edges 0.5 us in and the
# same 1.2 us after each, which saves half of every step run.
POWER_UP = "benches/include/powerup.sp"
# The step bench's steps are at most 0.5 ns, but the fits below read the ring
# that ends each edge, which moved with them (ff_cold: the pole at 0.2 V from
# 67.8 to 75.4 MHz, and model_settling from -0.09 to -13.2 percent), so every
# step here keeps steps of at most 0.2 ns.
STEP_LINES = {
    "Vsrc vsrc 0 pwl(0 0.2 3u 0.2 3.001u 1.7 4.2u 1.7 4.201u 0.2)":
        "Vsrc vsrc 0 pwl(0 0.2 0.5u 0.2 0.501u 1.7 1.7u 1.7 1.701u 0.2)",
    "tran 0.2n 5.4u 0 0.5n uic": "tran 0.2n 2.9u",
}
POWERED_LINES = {"tran 0.2n 5.4u 0 0.5n uic": "tran 0.2n 5.4u uic"}
# the step bench's first edge is at 3 us, so its trace from 2.5 us on has the
# edges where a step from an operating point has them
POWERED_SHIFT = 2.5e-6  # s
SUPPLIES = (ROOT / "benches/include/supplies.sp").read_text()
HINT_INCLUDE = "benches/include/nodeset.sp"
HINTS = "\n".join([".param vcm=0.2", (ROOT / HINT_INCLUDE).read_text()])

# The buffer model in place of the transistors, on the deck's own nodes and load
MODEL_DUT = """Nbuffer vin vout cmp_d bias_en_d slicer_en_d compare_d sre_en
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d vdda vddd 0 buffer
.include {card}
XCload vout 0 cap_cmim w=57.7u l=57.7u
* nothing drives ready_d without the transistors, so it gets a DC path
Rready ready_d 0 1meg"""


def run_step(bench, name, deck):
    bench.run(name, deck)
    written = bench.folder / "step.txt"
    if not written.is_file():
        raise ModelError(f"{name}: no waveform written")
    kept = bench.folder / f"{name}_wave.txt"
    written.replace(kept)
    return kept


def loop_figures(bench, level):
    """Crossover (Hz) and phase margin (degrees) of the amplifier's gain from its own pins, and the input
    capacitance (F), at one level.

    The model holds the tail's coupling into vin apart from its two poles, so
    the poles come from vinn / (vin - vinn) with the loop closed and driven from
    the source, not from the loop bench's return ratio, which holds both.
    """
    # the loop bench's own injections are left out, since the model does not read them
    control = [
        "alter @vsrc[acmag]=1",
        "ac dec 50 1k 1g",
        "let amplifier_gain = v(xdut.vinn) / (v(vin) - v(xdut.vinn))",
        "let amplifier_db = db(amplifier_gain)",
        "let amplifier_phase = 180 / pi * cph(amplifier_gain)",
        "meas ac ugb_hz when amplifier_db=0 fall=1",
        "meas ac phase_at_ugb find amplifier_phase when amplifier_db=0 fall=1",
        "let ugb_mhz = ugb_hz / 1e6",
        "let pm_deg = 180 + phase_at_ugb",
        "print ugb_mhz pm_deg",
        f"let input_pf = 1e12 * imag((1 - v(vin)) / ({SOURCE_RESISTANCE:g} * v(vin))) / (2 * pi * frequency)",
        f"meas ac cin_pf find input_pf at={INPUT_FREQUENCY:g}",
    ]
    deck = command_deck(ROOT / "benches/loop.sp", bench.header, bench.netlist, parameters={"vcm": level},
                        control=control, own_control=True)
    name = f"loop_{level_name(level)}"
    # once the shared hints have lost one loop deck, the others start from the
    # reset code's solved point at once
    log = None
    if None not in bench.cold_starts:
        try:
            log = bench.run(name, deck)
        except DriftError as error:
            if not operating_point_lost((bench.folder / f"{name}.log").read_text()):
                raise
            print(f"model: {error}; hinting it from the reset code's own point", file=sys.stderr)
    if log is None:
        deck = command_deck(ROOT / "benches/loop.sp", bench.header, bench.netlist, parameters={"vcm": level},
                            control=control, own_control=True,
                            replace={HINT_INCLUDE: "\n".join(solved_hints(bench, level))})
        log = bench.run(f"{name}_solved", deck)
    figures = read_figures(log)
    missing = [name for name in ("ugb_mhz", "pm_deg", "cin_pf") if name not in figures]
    if missing:
        raise ModelError(f"loop at {level} V printed no {', '.join(missing)}")
    return figures["ugb_mhz"] * 1e6, figures["pm_deg"], figures["cin_pf"] * 1e-12


def solved_hints(bench, level):
    """Hints for a deck at level from the reset code's own solved point there, swept to it if need be."""
    first, start = cold_start(bench, levels=[level] + [other for other in LEVELS if other != level])
    images = shifter_images(start, RESET_CODE)
    if first != level:
        start = bench.sweep(f"start_sweep_{level_name(level)}", RESET_CODE, nodesets(start, RESET_CODE, images),
                            first, level)
    return nodesets(start, RESET_CODE, images)


def transistor_step(bench, name, extra=()):
    """One step deck on transistors from its operating point, with the logic checked at the start.

    Where that operating point is lost, the deck is run as the step bench runs
    it, powered up from zero, and read from 0.5 us before its first edge.
    """
    columns = tuple(extra) + LOGIC_COLUMNS
    deck = command_deck(ROOT / f"benches/{name}.sp", bench.header, bench.netlist,
                        replace={POWER_UP: "\n".join([SUPPLIES, HINTS])}, lines=STEP_LINES,
                        save=columns, columns=columns)
    try:
        trace = read_wrdata(run_step(bench, name, deck), STEP_COLUMNS + columns)
    except DriftError as error:
        if not operating_point_lost((bench.folder / f"{name}.log").read_text()):
            raise
        print(f"model: {error}; running {name} from a power-up instead", file=sys.stderr)
        deck = command_deck(ROOT / f"benches/{name}.sp", bench.header, bench.netlist, save=columns, columns=columns,
                            lines=POWERED_LINES)
        trace = from_time(read_wrdata(run_step(bench, f"{name}_powered", deck), STEP_COLUMNS + columns),
                          POWERED_SHIFT)
    try:
        check_logic(start_point(trace, LOGIC_NODES), RESET_CODE, bench.vdd, bench.vddd)
    except DriftError as error:
        raise ModelError(f"{name}: {error}") from None
    return trace


def transistor_figures(bench):
    """Steps with and without the SRE and the loop at each level, on transistors."""
    with_sre = transistor_step(bench, "step", SRE_MIRRORS.values())
    without_sre = transistor_step(bench, "nosre")
    loop = {level: loop_figures(bench, level) for level in LEVELS}
    return with_sre, without_sre, loop


def fit_dynamics(trace, full, bare, parameters):
    """Slew, overload recovery and input coupling, in that order, on the poles already in parameters."""
    ugb = [parameters[f"ugb_{level_name(level)}"] for level in LEVELS]
    parameters.update(fit_slew(full, bare, lambda level: 2 * math.pi * across_range(*ugb, level)))
    for edge, recovery in fit_recovery(trace, parameters).items():
        parameters[f"recover_{edge}"] = recovery
    parameters["cin_rise"], parameters["cin_fall"], parameters["qin_fall"] = fit_input(trace, parameters)


def fit(trace, bare_trace, loop, static):
    """Model parameters from the transistor figures."""
    full = edge_figures(trace, {edge: trace[column] for edge, column in SRE_MIRRORS.items()})
    bare = edge_figures(bare_trace)
    parameters = level_parameters({level: figures[:2] for level, figures in loop.items()})
    parameters["cin"] = sum(figures[2] for figures in loop.values()) / len(loop)
    fit_dynamics(trace, full, bare, parameters)

    # Two poles fitted to the loop gain ring about 9 % slower than the step's
    # tail at tt, so the poles at 0.2 and 1.7 V are refitted to the tail of the
    # edge that ends there, where it rings. The ring is read from the step without the SRE,
    # where the loop settles with the SRE pair off, so the poles are not fitted
    # to the step that the model is compared with. No edge ends at 0.95 V,
    # which keeps the loop's. The second pass settles the couplings that the
    # ring fit depends on.
    for _ in range(RING_PASSES):
        parameters.update(ring_parameters(bare_trace, parameters))
        fit_dynamics(trace, full, bare, parameters)
    parameters.update(static_parameters(static))
    return parameters


def model_step(bench, parameters):
    """The model's step on the step bench's own source and load."""
    card = bench.folder / "buffer_model.sp"
    card.write_text(model_card("buffer", parameters, parameter_names(MODEL_SOURCE.read_text())) + "\n")
    deck = command_deck(ROOT / "benches/step.sp", bench.header, None,
                        replace={"benches/include/dut.sp": MODEL_DUT.format(card=card), POWER_UP: SUPPLIES},
                        lines=STEP_LINES, control=[f"pre_osdi {MODEL_BINARY}"])
    return read_wrdata(run_step(bench, "model_step", deck), STEP_COLUMNS)


def main():
    try:
        bench = Bench.from_environment()
    except (KeyError, ValueError) as error:
        print(f"model: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    try:
        trace, bare_trace, loop = transistor_figures(bench)
        parameters = fit(trace, bare_trace, loop, measure_static(bench))
        model_trace = model_step(bench, parameters)
        transistor = measure_step(trace["time"], trace["v(vsrc)"], trace["v(vout)"])
        model = measure_step(model_trace["time"], model_trace["v(vsrc)"], model_trace["v(vout)"])
        error_pct, edge = settle_error_pct({edge: model[f"settle_{edge}_ns"] for edge in EDGES},
                                           {edge: transistor[f"settle_{edge}_ns"] for edge in EDGES})
    except (DriftError, ModelError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"settle_error_pct = {error_pct:.3f}")
    print(f"slower_edge_rising = {int(edge == 'rise')}")
    for edge in EDGES:
        for name, unit in (("settle", "ns"), ("sr", "vus"), ("overshoot", "mv")):
            print(f"transistor_{name}_{edge}_{unit} = {transistor[f'{name}_{edge}_{unit}']:.3f}")
            print(f"model_{name}_{edge}_{unit} = {model[f'{name}_{edge}_{unit}']:.3f}")
    for name, value in sorted(parameters.items()):
        if name.startswith(("ugb_", "f2_")):
            print(f"{name}_mhz = {value * 1e-6:.4f}")
        elif name.startswith("sr_"):
            print(f"{name}_vus = {value * 1e-6:.4f}")
        elif name.startswith("recover_"):
            print(f"{name}_ns = {value * 1e9:.2f}")
        elif name.startswith("cin"):
            print(f"{name}_pf = {value * 1e12:.4f}")
        elif name.startswith("qin"):
            print(f"{name}_fc = {value * 1e15:.2f}")
        elif name.startswith("sre_scale"):
            print(f"{name}_mv = {value * 1e3:.2f}")
        elif name.startswith("sre_dead"):
            print(f"{name} = {value:.4f}")
        elif name.startswith(("vos_", "w")):
            print(f"{name}_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
