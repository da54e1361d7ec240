#!/usr/bin/env python3
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import DriftError  # noqa: E402
from tarcab.operating import cal_logic, run_deck, write_spiceinit  # noqa: E402
from tarcab.logic import (COMPARE_CYCLES, COMPARE_STARTS, DECISION_MARGIN, DONE_AT, FIRST_EDGE,  # noqa: E402
                          OUTPUTS, PERIOD, SLICER_OFF, WAIT_CYCLES, Buffer, Checks, LogicError, Trace,
                          clock_pwl, expected_walk, judge, phase, pwl_text, read_reset_log, steps_pwl)
from tarcab.waveform import WaveformError, read_wrdata  # noqa: E402

VVP = ROOT / "build/rtl/tarcab_cal.vvp"
VVP_SOURCES = (ROOT / "rtl/tarcab_cal.sv", ROOT / "rtl/tarcab_cal_cosim.sv")
OSDI = ROOT / "build/model/tarcab_buffer.osdi"
OSDI_SOURCES = (ROOT / "model/tarcab_buffer.va",)
RESET_BENCH = ROOT / "tests/cases/tarcab_cal_reset_tb.sv"

RELEASE = 2.0e-6  # s, rst_n and en rise half a cycle before an edge
HOLD = 2.0e-6  # s, length of every planned drop
AFTER_DONE = 2.0e-6  # s, run time kept after cal_done for the residual
CALIBRATION = (5 + DONE_AT) * PERIOD  # s, from an enable to cal_done at most

# edges from an enable that falls half a cycle before an edge to the rise of bias_en; for load, from a change
START_LATENCY = {"rst_n": 4, "en": 2, "ready": 2, "load": 3}
# load codes of successive changes: 10 pF, 11 read as 10 pF, 20 pF, 5 pF
LOAD_SEQUENCE = (0b01, 0b11, 0b10, 0b00)
LOAD_STATES = ("WAIT", "TRACK5", "COMPARE4", "COMPARE2", "TRACK0", "FINAL", "DONE")

COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(en)", "v(ready)", "v(load1)", "v(load0)", "v(cmp)") + tuple(
    f"v({name})" for name in OUTPUTS) + ("v(vin)", "v(vout)")


@dataclass
class Scenario:
    name: str
    stop: float
    buffer: Buffer
    level: float = 0.2  # V, at the source
    stuck: bool = None  # slicer output held high or low, or None for the model's own
    inputs: dict = field(default_factory=lambda: {"rst_n": [(0, 0), (RELEASE, 1)],
                                                  "en": [(0, 0), (RELEASE, 1)],
                                                  "ready": [(0, 1)]})
    pauses: list = field(default_factory=list)
    drops: list = field(default_factory=list)

    def drive(self, code):
        return self.stuck if self.stuck is not None else self.buffer.decides_high(code)


def edge(number):
    return FIRST_EDGE + number * PERIOD


def first_edge_after(time):
    number = 0
    while edge(number) <= time:
        number += 1
    return number


def mid_cycle(number):
    """Half a cycle after a rising edge, clear of both edges."""
    return edge(number) + PERIOD / 2


def load_inputs(codes):
    """load1 and load0 steps from (time, code) pairs, the first at time 0."""
    return {"load1": [(time, code >> 1 & 1) for time, code in codes],
            "load0": [(time, code & 1) for time, code in codes]}


def drop_targets():
    """A cycle in the middle of every state, counted from the rise of bias_en."""
    targets = [WAIT_CYCLES // 2]
    for start in COMPARE_STARTS:
        targets += [start - COMPARE_CYCLES // 2, start + COMPARE_CYCLES // 2]
    targets += [SLICER_OFF + 4, DONE_AT + 4]
    return targets


def check_margin(scenario):
    """Each trial code leaves a clear decision, so that the expected walk is not a coin toss."""
    if scenario.stuck is not None:
        return
    for code, _ in expected_walk(scenario.buffer.decides_high):
        margin = abs(scenario.buffer.residual(code) + scenario.buffer.decision)
        if margin < DECISION_MARGIN:
            raise LogicError(f"{scenario.name}: code {code:06b} leaves {margin * 1e6:.0f} uV to decide")


# SCENARIOS

def offsets():
    binary = Buffer(0.0).weights
    uneven = (0.26e-3, 0.51e-3, 1.03e-3, 2.05e-3, 4.1e-3, 8.15e-3)
    cases = [
        ("offset_plus_0p1", 0.2, Buffer(0.1e-3)),
        ("offset_minus_0p1", 0.2, Buffer(-0.1e-3)),
        ("offset_plus_2p1", 0.2, Buffer(2.1e-3)),
        ("offset_minus_3p4", 0.2, Buffer(-3.4e-3)),
        ("offset_plus_7p85_bottom_code", 0.2, Buffer(7.85e-3)),
        ("offset_minus_7p85_top_code", 0.2, Buffer(-7.85e-3)),
        ("offset_plus_8p1_beyond", 0.2, Buffer(8.1e-3)),
        ("offset_plus_20_beyond", 0.2, Buffer(20e-3)),
        ("offset_minus_8p1_beyond", 0.2, Buffer(-8.1e-3)),
        ("offset_minus_20_beyond", 0.2, Buffer(-20e-3)),
        ("offset_plus_3p6_at_1p7", 1.7, Buffer(3.6e-3)),
        ("offset_minus_5p1_at_1p7", 1.7, Buffer(-5.1e-3)),
        ("offset_with_decision_offset", 0.2, Buffer(1.0e-3, binary, decision=0.4e-3)),
        ("offset_uneven_weights_at_1p7", 1.7, Buffer(-3.2e-3, uneven)),
    ]
    stop = RELEASE + CALIBRATION + AFTER_DONE
    return [Scenario(name, stop, buffer, level=level) for name, level, buffer in cases]


def stuck_slicer():
    stop = RELEASE + CALIBRATION + AFTER_DONE
    return [Scenario(f"slicer_stuck_{'high' if level else 'low'}", stop, Buffer(2.1e-3), stuck=level)
            for level in (True, False)]


def drop_chain(signal):
    """A drop of one input in the middle of every state, each followed by a new calibration."""
    inputs = {"rst_n": [(0, 0), (RELEASE, 1)], "en": [(0, 0), (RELEASE, 1)], "ready": [(0, 1)]}
    drops = []
    rise = first_edge_after(RELEASE) + START_LATENCY["rst_n"]
    for target in drop_targets():
        number = rise + target
        down = mid_cycle(number)
        up = down + HOLD
        inputs[signal] += [(down, 0), (up, 1)]
        drops.append((down, phase(target)))
        rise = first_edge_after(up) + START_LATENCY[signal]
    stop = edge(rise + DONE_AT) + AFTER_DONE
    return Scenario(f"{signal}_drops", stop, Buffer(2.1e-3), inputs=inputs, drops=drops)


def load_chain():
    """A load change in some of the states, each followed by a new calibration.

    A new code takes the FSM's en drop path, which en_drops covers in every
    state, so only LOAD_STATES are visited here, to keep the run short. The
    codes step through LOAD_SEQUENCE, so 01 to 11 restarts with no class
    change, and the last change, 11 to 10, lands in DONE with cal_done high.
    """
    inputs = {"rst_n": [(0, 0), (RELEASE, 1)], "en": [(0, 0), (RELEASE, 1)], "ready": [(0, 1)]}
    codes = [(0, 0)]
    drops = []
    rise = first_edge_after(RELEASE) + START_LATENCY["rst_n"]
    targets = [target for target in drop_targets() if phase(target) in LOAD_STATES]
    for number, target in enumerate(targets):
        change = mid_cycle(rise + target)
        codes.append((change, LOAD_SEQUENCE[number % len(LOAD_SEQUENCE)]))
        drops.append((change, phase(target)))
        rise = first_edge_after(change) + START_LATENCY["load"]
    stop = edge(rise + DONE_AT) + AFTER_DONE
    inputs.update(load_inputs(codes))
    return Scenario("load_changes", stop, Buffer(2.1e-3), inputs=inputs, drops=drops)


def load_held(code):
    """A code held from power-up, a reset in DONE and an en drop in DONE, each calibrating again.

    The classes must read 0 through each reset and take the code on the next
    entry into WAIT, and hold it while en is low.
    """
    rise = first_edge_after(RELEASE) + START_LATENCY["rst_n"]
    reset = mid_cycle(rise + DONE_AT + 4)
    rise = first_edge_after(reset + HOLD) + START_LATENCY["rst_n"]
    drop = mid_cycle(rise + DONE_AT + 4)
    rise = first_edge_after(drop + HOLD) + START_LATENCY["en"]
    inputs = {"rst_n": [(0, 0), (RELEASE, 1), (reset, 0), (reset + HOLD, 1)],
              "en": [(0, 0), (RELEASE, 1), (drop, 0), (drop + HOLD, 1)], "ready": [(0, 1)]}
    inputs.update(load_inputs([(0, code)]))
    stop = edge(rise + DONE_AT) + AFTER_DONE
    return Scenario(f"load_{code:02b}_held", stop, Buffer(-3.4e-3), inputs=inputs,
                    drops=[(reset, "DONE"), (drop, "DONE")])


def load_glitches():
    """Load glitches after a calibration at 20 pF.

    A pulse between two edges is never sampled and changes nothing. A pulse
    across one edge is sampled once, so it restarts the calibration with the
    code held before it. A change of both bits whose edges straddle a clock
    edge passes through 11 for one edge and restarts once, on the code it ends on.
    """
    between = 100e-9
    across = 150e-9
    rise = first_edge_after(RELEASE) + START_LATENCY["rst_n"]
    load1 = [(0, 1)]
    load0 = [(0, 0)]
    drops = []

    start = edge(rise + DONE_AT + 4) + 50e-9
    load0 += [(start, 1), (start + between, 0)]

    start = edge(rise + DONE_AT + 8) - across / 2
    load1 += [(start, 0), (start + across, 1)]
    drops.append((start, "DONE"))
    rise = rise + DONE_AT + 8 + START_LATENCY["load"]

    skewed = mid_cycle(rise + DONE_AT + 4)
    load0.append((skewed, 1))
    load1.append((skewed + PERIOD, 0))
    drops.append((skewed, "DONE"))
    rise = first_edge_after(skewed) + START_LATENCY["load"]

    stop = edge(rise + DONE_AT) + AFTER_DONE
    inputs = {"rst_n": [(0, 0), (RELEASE, 1)], "en": [(0, 0), (RELEASE, 1)], "ready": [(0, 1)],
              "load1": load1, "load0": load0}
    return Scenario("load_glitches", stop, Buffer(2.1e-3), inputs=inputs, drops=drops)


def clock_pauses():
    """The clock stops low in TRACK4 and high in COMPARE2, then runs on."""
    rise = first_edge_after(RELEASE) + START_LATENCY["rst_n"]
    pauses = [(rise + COMPARE_STARTS[1] - COMPARE_CYCLES // 2, 3.0e-6, False),
              (rise + COMPARE_STARTS[3] + COMPARE_CYCLES // 2, 2.0e-6, True)]
    stop = RELEASE + CALIBRATION + AFTER_DONE + sum(duration for _, duration, _ in pauses)
    return Scenario("clock_pauses", stop, Buffer(-3.4e-3), pauses=pauses)


def en_pulses():
    """en pulses shorter than the synchroniser, between edges and across one edge.

    A pulse between two edges is never sampled and must change nothing. A pulse
    across one edge is sampled once, so a low one is a drop and ends the
    calibration, and a high one from rest starts nothing that lasts.
    """
    between = 100e-9
    across = 150e-9
    en = [(0, 0)]
    drops = []

    def pulse(number, level, over_edge):
        start = edge(number) - across / 2 if over_edge else edge(number) + 50e-9
        en.extend([(start, level), (start + (across if over_edge else between), 1 - level)])
        return start

    pulse(first_edge_after(RELEASE) + 4, 1, False)
    pulse(first_edge_after(RELEASE) + 8, 1, True)

    enable = mid_cycle(first_edge_after(RELEASE) + 16)
    en.append((enable, 1))
    rise = first_edge_after(enable) + START_LATENCY["en"]
    pulse(rise + COMPARE_STARTS[2] + 2, 0, False)
    pulse(rise + DONE_AT + 2, 0, False)
    start = pulse(rise + DONE_AT + 6, 0, True)
    drops.append((start, "DONE"))

    rise = rise + DONE_AT + 6 + 1 + START_LATENCY["en"]
    start = pulse(rise + COMPARE_STARTS[2] + 2, 0, True)
    drops.append((start, "COMPARE3"))

    rise = rise + COMPARE_STARTS[2] + 2 + 1 + START_LATENCY["en"]
    stop = edge(rise + DONE_AT) + AFTER_DONE
    inputs = {"rst_n": [(0, 0), (RELEASE, 1)], "en": sorted(en), "ready": [(0, 1)]}
    return Scenario("en_pulses", stop, Buffer(2.1e-3), inputs=inputs, drops=drops)


def scenarios():
    found = offsets() + stuck_slicer() + [clock_pauses(), en_pulses()]
    found += [drop_chain(signal) for signal in ("en", "rst_n", "ready")]
    found += [load_chain(), load_held(0b10), load_glitches()]
    for scenario in found:
        check_margin(scenario)
    return found


# DECK

def deck(scenario, logic, header, vdd, vddd, pdk_root):
    parameters = " ".join(f"{name}={value:.6g}" for name, value in scenario.buffer.parameters().items())
    slicer = "cmp" if scenario.stuck is None else "slicer"
    controls = []
    inputs = {"load1": [(0, 0)], "load0": [(0, 0)], **scenario.inputs}
    for name, steps in inputs.items():
        controls += [f"V{name} {name}_src 0 {pwl_text(steps_pwl(steps, vddd))}",
                     f"R{name} {name}_src {name} 1k",
                     f"XC{name} {name} 0 cparasitic c=5f"]
    if scenario.stuck is not None:
        controls.append(f"Rstuck cmp {'vddd' if scenario.stuck else '0'} 1k")
    clock = pwl_text(clock_pwl(scenario.stop, vddd, scenario.pauses))
    saved = " ".join(column for column in COLUMNS[1:])
    return "\n".join([
        f"* Tarcab calibration FSM around the buffer model, {scenario.name}",
        f".include {header}",
        f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        logic,
        "* SUPPLIES",
        f"Vdda vdda 0 {vdd:g}",
        f"Vddd vddd 0 {vddd:g}",
        "",
        "* CLOCK AND CONTROLS",
        f"Vclk clk 0 {clock}",
        *controls,
        "",
        "* SIGNAL",
        f"Vsrc vsrc 0 {scenario.level:g}",
        "Rsrc vsrc vin 10k",
        "Rsre vdda sre_en 1k",
        "",
        "* FSM AND BUFFER MODEL",
        "Xcal clk rst_n en ready cmp load1 load0 bias_en slicer_en compare trim5 trim4 trim3 trim2 trim1 trim0"
        " cal_done class10 class20 vddd tarcab_cal_logic",
        f"Nbuf vin vout {slicer} bias_en slicer_en compare sre_en trim5 trim4 trim3 trim2 trim1 trim0"
        " vdda vddd 0 tarcab_model",
        f".model tarcab_model tarcab_buffer {parameters}",
        "XCload vout 0 cap_cmim w=57.7u l=57.7u",
        "",
        ".option method=gear reltol=1e-4",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        f"save {saved}",
        f"tran 1n {scenario.stop:.9g} 0 20n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {scenario.name}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


# RUNS

def fresh(target, sources):
    if not target.is_file():
        raise LogicError(f"{target.relative_to(ROOT)} is missing, build it first")
    for source in sources:
        if source.stat().st_mtime > target.stat().st_mtime:
            raise LogicError(f"{target.relative_to(ROOT)} is older than {source.relative_to(ROOT)}")


def simulate(scenario, folder, settings):
    try:
        run_deck(folder, scenario.name, deck(scenario, cal_logic(folder), *settings), settings[3])
    except DriftError as error:
        raise LogicError(str(error)) from None
    return read_wrdata(folder / f"{scenario.name}.txt", COLUMNS)


def reset_test(folder, checks):
    program = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(RESET_BENCH),
                               str(ROOT / "rtl/tarcab_cal.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"reset test does not compile: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"reset test exited with {result.returncode}")
    entries, unknown = read_reset_log(result.stdout)
    for name, passed, detail in entries:
        checks.add(f"reset test: {name}", passed, detail)
    return unknown


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        settings = (os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_VDDD"]), os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (KeyError, ValueError) as error:
        print(f"logic: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    checks = Checks()
    try:
        fresh(VVP, VVP_SOURCES)
        fresh(OSDI, OSDI_SOURCES)
        write_spiceinit(folder, settings[3])
        unknown = reset_test(folder, checks)

        for scenario in scenarios():
            columns = simulate(scenario, folder, settings)
            trace = Trace(columns, settings[2])
            judge(trace, checks, scenario.name, scenario.drive,
                  buffer=scenario.buffer if scenario.stuck is None else None,
                  drops=scenario.drops, pauses=scenario.pauses)
    except (LogicError, WaveformError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    (folder / "checks.log").write_text("\n".join(checks.lines()) + "\n")
    for line in checks.lines():
        if line.startswith("FAIL"):
            print(f"logic: {line}", file=sys.stderr)
    print(f"checks = {len(checks.entries)}")
    print(f"failures = {checks.failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
