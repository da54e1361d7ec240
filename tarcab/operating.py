import math
import os
import shutil
import subprocess
from pathlib import Path

from tarcab.drift import (BITS, DriftError, bit_parameter, check_log, check_logic, check_temperatures,
                          operating_point, sweep_end)

ROOT = Path(__file__).resolve().parents[1]
FSM = ROOT / "build/rtl/tarcab_cal.vvp"
COSIM_COPY = "tarcab_cal.vvp"

# ngspice's last way to an operating point, after the first iteration, gmin
# stepping and source stepping have failed, is a transient from the failed
# state, 10 us long by default. check_log refuses any log that took it, and at
# ff_cold it spent about 200 s of every lost point (trim, ff_cold, sample 19:
# 240 s against 44 s for the same lost point with this line). The first three
# fields keep ngspice's own ladder (first iteration, gmin stepping, source
# stepping); the last three cut the transient to 10 ns in 0.2 ns steps with no
# supply ramp.
SHORT_OPTRAN = "optran 1 1 1 2e-10 1e-8 0"

# KLU pivots otherwise than Sparse 1.3: from the same hints it solved merged
# runs whose first iteration Sparse lost (trim, ff_cold, sample 14: 14 s
# against about 530 s of fallbacks), each iteration is faster, and the points
# agree within 3 uV. It loses other points (drift, ss_hot, sample 25, whose
# cold start Sparse reaches by gmin stepping), so Bench.run tries a deck that
# KLU lost once more on Sparse before any fallback of the bench's own.
SPARSE_OPTIONS = ".option method=gear reltol=1e-4 itl1=1000"
KLU_OPTIONS = SPARSE_OPTIONS + " klu"


def cal_logic(folder):
    """The FSM subcircuit for a deck run in folder, with the compiled FSM copied beside it.

    ngspice lowercases the d_cosim model line, so a path to the FSM that holds
    capitals (a mktemp folder) loads nothing, and the FSM then shows no ports
    with only a warning. A copy under a lowercase name in the run folder
    avoids that.
    """
    if not FSM.is_file():
        raise FileNotFoundError(f"{FSM} is missing (make rtl)")
    shutil.copyfile(FSM, Path(folder) / COSIM_COPY)
    text = (ROOT / "benches/include/cal_logic.sp").read_text()
    if "$ROOT/build/rtl/tarcab_cal.vvp" not in text:
        raise ValueError("benches/include/cal_logic.sp no longer names $ROOT/build/rtl/tarcab_cal.vvp")
    return text.replace("$ROOT/build/rtl/tarcab_cal.vvp", f"./{COSIM_COPY}")


def load_code(text):
    """The 2-bit load code from a bench parameter (0 is 5 pF, 1 and 3 are 10 pF, 2 is 20 pF)."""
    value = float(text)
    if value not in (0, 1, 2, 3):
        raise ValueError(f"load must be 0, 1, 2 or 3, not {text}")
    return int(value)


def decoded_classes(load):
    """class10 and class20 as the FSM decodes a load code: 00 is 5 pF, 01 and 11 are 10 pF, 10 is 20 pF."""
    return load != 0, load == 2


def write_spiceinit(folder, pdk_root):
    """The kit's own start-up file beside a deck, which loads its OSDI models through PDK_ROOT and PDK."""
    kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\n" + kit_init.read_text())


def run_deck(folder, name, text, pdk_root):
    """Run one deck in folder, and return its log once ngspice and the log are clean."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DriftError(f"{name}: ngspice exited with {result.returncode}")
    try:
        check_log(log)
    except DriftError as error:
        raise DriftError(f"{name}: {error}") from None
    return log


def operating_point_lost(log):
    """ngspice fell back from its first Newton iteration and ended with no operating point."""
    lowered = log.lower()
    return "gmin stepping failed" in lowered and ("transient op" in lowered or "aborted" in lowered)


class Bench:
    """Decks of the whole buffer with its logic held by resistors, run one ngspice process each."""

    def __init__(self, folder, header, netlist, vdd, vddd, pdk_root, temperature=None, load=0):
        self.folder = Path(folder)
        self.load = load
        # set once a run of several levels from one level's hints has failed
        self.levels_apart = False
        # the reset code's cold start found at each temperature (None: the corner's), as (level, point)
        self.cold_starts = {}
        self.temperature = temperature
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vddd = vddd
        self.pdk_root = pdk_root
        self.dut = (ROOT / "benches/include/dut.sp").read_text().replace("$ROOT", str(ROOT))
        self.supplies = (ROOT / "benches/include/supplies.sp").read_text()
        self.start_hints = (ROOT / "benches/include/nodeset.sp").read_text()
        self.loop_hints = (ROOT / "benches/include/loop_hints.sp").read_text()
        write_spiceinit(self.folder, pdk_root)

    @classmethod
    def from_environment(cls):
        """The bench of a signoff command run, from the settings it is given."""
        return cls(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VDDD"]), os.environ.get("PDK_ROOT", "/opt/pdk"),
                   float(os.environ["SIGNOFF_TEMP"]), load_code(os.environ.get("SIGNOFF_LOAD", "0")))

    def logic(self, code, slicer_at=None, compare_at=None):
        """Control levels through 1 kOhm; slicer_at and compare_at raise those inputs during a transient."""
        lines = ["Rbias_en vddd bias_en_d 1k"]
        for name, rise in (("slicer_en", slicer_at), ("compare", compare_at)):
            if rise is not None:
                # the FSM's output buffers give an edge of about 1 ns
                lines += [f"V{name} {name}_src 0 pwl(0 0 {rise:g} 0 {rise + 1e-9:g} {self.vddd:g})",
                          f"R{name} {name}_src {name}_d 1k"]
            else:
                lines.append(f"R{name} {name}_d 0 1k")
        for bit in range(BITS):
            lines.append(f"Rtrim{bit} vddd trim{bit}_d 1k" if code >> bit & 1 else f"Rtrim{bit} trim{bit}_d 0 1k")
        class10, class20 = decoded_classes(self.load)
        lines += [f"Rclass10 {'vddd' if class10 else '0'} class10_d 1k",
                  f"Rclass20 {'vddd' if class20 else '0'} class20_d 1k"]
        lines += ["XCready ready_d 0 cparasitic c=5f", "XCcmp cmp_d 0 cparasitic c=5f"]
        return lines

    def switched_logic(self, code):
        """Control levels as logic() sets them, with each trim bit driven from its bit parameter, set to code."""
        lines = []
        for line in self.logic(code):
            if line.startswith("Rtrim"):
                continue
            lines.append(line)
        for bit in range(BITS):
            flag = bit_parameter(bit)
            lines += [f".param {flag}={code >> bit & 1}",
                      f"Vtrim{bit} trim{bit}_s 0 dc {{vddd*{flag}}}",
                      f"Rtrim{bit} trim{bit}_s trim{bit}_d 1k"]
        return lines

    def deck(self, title, logic, level, hints, control):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            "* FORCE",
            self.supplies,
            *logic,
            f"Vsrc vsrc 0 dc {level:g}",
            "Rsrc vsrc vin 10k",
            "Rsre vdda sre_en 1k",
            "",
            self.dut,
            "",
            "* OPERATING-POINT HINTS",
            *hints,
            KLU_OPTIONS,
            "",
            ".control",
            "set num_threads=1",
            SHORT_OPTRAN,
            *control,
            ".endc",
            ".end",
            "",
        ])

    def cold_hints(self, level, loops=False):
        """The shared hints at one level; loops adds those of the translinear loops, for a second try."""
        return [f".param vcm={level:g} load={self.load}", self.start_hints] + ([self.loop_hints] if loops else [])

    def run(self, name, text):
        """The log of one deck, run on KLU and, where KLU lost its operating point, again on Sparse 1.3.

        A caller that reads name's log after a failure reads the KLU run's.
        """
        try:
            return run_deck(self.folder, name, text, self.pdk_root)
        except DriftError:
            lines = text.splitlines()
            log = self.folder / f"{name}.log"
            if KLU_OPTIONS not in lines or not log.is_file() or not operating_point_lost(log.read_text()):
                raise
        sparse = [SPARSE_OPTIONS if line == KLU_OPTIONS else line for line in lines]
        return run_deck(self.folder, f"{name}_sparse", "\n".join(sparse) + "\n", self.pdk_root)

    def solve(self, name, code, hints, points):
        """Operating points of one code, each checked, in the order given.

        points holds (level, temperature) pairs; a temperature of None leaves
        the corner's own.
        """
        self.clear_points()
        control = ["set filetype=ascii"] + point_commands(points, "point_0")
        text = self.deck("Tarcab operating points", self.logic(code), points[0][0], hints, control)
        log = self.run(name, text)
        try:
            self.check_temperatures(log, points)
            return self.read_points(code, points, "point_0")
        except DriftError as error:
            raise DriftError(f"{name}: {error}") from None

    def sweep(self, name, code, hints, start, level, temperature=None, step=0.05):
        """The point at level reached by a DC sweep of the source from start, where hints hold a point solved.

        Each point of a sweep starts from the one before, where an operating
        point at level starts from hints made at start.
        """
        self.clear_points()
        count = max(1, math.ceil(abs(level - start) / step))
        control = ["set filetype=ascii"]
        if temperature is not None:
            control.append(f"option temp={temperature:g}")
        control += [f"dc vsrc {start!r} {level!r} {(level - start) / count!r}", f"write {name}.raw"]
        self.run(name, self.deck("Tarcab DC sweep of the source", self.logic(code), start, hints, control))
        raw = self.folder / f"{name}.raw"
        if not raw.is_file():
            raise DriftError(f"{name}: no sweep written")
        solution = sweep_end(raw.read_text())
        if abs(solution.get("vsrc", math.inf) - level) > 1e-6:
            raise DriftError(f"{name}: the sweep ended at {solution.get('vsrc')} V, expected {level} V")
        return solution

    def solve_codes(self, name, plan, hints):
        """The points of solve() for several codes in one ngspice run, as a dictionary by code.

        plan holds (code, points) pairs, and hints must come from
        switched_nodesets(). Each code after the first is set with alterparam
        and a reset, which builds the circuit again with its shifter hints but
        keeps the sample's mismatch.
        """
        control = []
        for number, (code, points) in enumerate(plan):
            if number:
                control += [f"alterparam {bit_parameter(bit)}={code >> bit & 1}" for bit in range(BITS)]
                control.append("reset")
            control += point_commands(points, f"point_{number}")
        first, points = plan[0]
        log = self.run_switched(name, first, points[0][0], hints, control)
        try:
            self.check_temperatures(log, [point for _, points in plan for point in points])
            return {code: self.read_points(code, points, f"point_{number}")
                    for number, (code, points) in enumerate(plan)}
        except DriftError as error:
            raise DriftError(f"{name}: {error}") from None

    def run_switched(self, name, code, level, hints, control):
        """Run a deck of switched_logic() set to code with the given control lines, and return its log.

        hints must come from switched_nodesets().
        """
        self.clear_points()
        text = self.deck("Tarcab operating points of several codes", self.switched_logic(code), level, hints,
                         ["set filetype=ascii"] + control)
        return self.run(name, text)

    def clear_points(self):
        for stale in self.folder.glob("*.raw"):
            stale.unlink()

    def check_temperatures(self, log, points):
        temperatures = [temperature for _, temperature in points]
        if all(temperature is not None for temperature in temperatures):
            check_temperatures(log, temperatures)

    def read_points(self, code, points, prefix):
        solutions = []
        for number, (level, _) in enumerate(points):
            raw = self.folder / f"{prefix}_{number}.raw"
            if not raw.is_file():
                raise DriftError(f"no operating point written at {level} V for code {code:06b}")
            solution = operating_point(raw.read_text())
            check_logic(solution, code, self.vdd, self.vddd)
            if abs(solution["vsrc"] - level) > 1e-9:
                raise DriftError(f"source at {solution['vsrc']} V, expected {level} V")
            solutions.append(solution)
        return solutions


def point_commands(points, prefix):
    """Control lines that solve and write each (level, temperature) point."""
    control = []
    for number, (level, temperature) in enumerate(points):
        if temperature is not None:
            control.append(f"option temp={temperature:g}")
        control += [f"alter vsrc dc={level:g}", "op", f"write {prefix}_{number}.raw"]
    return control


def search_control(code, bits, point, held_points):
    """Control lines of a successive approximation in one run, then the held points at the code it ends on.

    The deck starts at code, with the first bit of bits set. After each trial
    the bit stays set unless vout - vin is positive, and the next bit is set.
    Trial K is written to trial_K_0.raw and held point N to held_N.raw.
    """
    if not bits or not code >> bits[0] & 1:
        raise DriftError(f"code {code:06b} does not set the first trial bit")
    control = []
    for number, bit in enumerate(bits):
        if number:
            control.append("reset")
        control += point_commands([point], f"trial_{number}")
        control += ["let trial_offset = v(vout) - v(vin)", "if trial_offset > 0",
                    f"alterparam {bit_parameter(bit)}=0", "end"]
        if number + 1 < len(bits):
            control.append(f"alterparam {bit_parameter(bits[number + 1])}=1")
    control.append("reset")
    return control + point_commands(held_points, "held")


def offset(solution):
    return solution["vout"] - solution["vin"]
