#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import (BITS, HOLD_TEMPERATURES, LEVELS, RESET_CODE, SEARCH_LEVEL,  # noqa: E402
                          TRIM_TEMPERATURE, DriftError, check_log, check_logic, check_temperatures,
                          nodesets, operating_point, search_code, shifter_images, trim_step,
                          worst_change, worst_offset)


class Bench:
    def __init__(self, folder, header, netlist, vdd, vddd, pdk_root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vddd = vddd
        self.pdk_root = pdk_root
        self.dut = (ROOT / "benches/include/dut.sp").read_text().replace("$ROOT", str(ROOT))
        self.supplies = (ROOT / "benches/include/supplies.sp").read_text()
        self.start_hints = (ROOT / "benches/include/nodeset.sp").read_text()
        # the kit's own start-up file loads its OSDI models through PDK_ROOT and PDK
        kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text("set ng_nomodcheck\n" + kit_init.read_text())

    def deck(self, code, hints, points):
        logic = ["Rbias_en vddd bias_en_d 1k", "Rslicer_en slicer_en_d 0 1k", "Rcompare compare_d 0 1k"]
        for bit in range(BITS):
            logic.append(f"Rtrim{bit} vddd trim{bit}_d 1k" if code >> bit & 1 else f"Rtrim{bit} trim{bit}_d 0 1k")
        logic += ["XCready ready_d 0 cparasitic c=5f", "XCcmp cmp_d 0 cparasitic c=5f"]

        control = [".control", "set num_threads=1", "set filetype=ascii"]
        for number, (level, temperature) in enumerate(points):
            control += [f"option temp={temperature:g}", f"alter vsrc dc={level:g}", "op",
                        f"write point_{number}.raw"]
        control += [".endc"]

        return "\n".join([
            "* Tarcab operating points for the drift bench",
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            "* FORCE",
            self.supplies,
            *logic,
            f"Vsrc vsrc 0 dc {points[0][0]:g}",
            "Rsrc vsrc vin 10k",
            "Rsre vdda sre_en 1k",
            "",
            self.dut,
            "",
            "* OPERATING-POINT HINTS",
            *hints,
            ".option method=gear reltol=1e-4 itl1=1000",
            "",
            *control,
            ".end",
            "",
        ])

    def cold_hints(self, level):
        return [f".param vcm={level:g}", self.start_hints]

    def solve(self, name, code, hints, points):
        """Operating points of one code, each checked, in the order given."""
        for stale in self.folder.glob("point_*.raw"):
            stale.unlink()
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(code, hints, points))
        environment = dict(os.environ, PDK_ROOT=self.pdk_root, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise DriftError(f"{name}: ngspice exited with {result.returncode}")
        try:
            check_log(log)
            check_temperatures(result.stdout, [temperature for _, temperature in points])
            solutions = []
            for number, (level, temperature) in enumerate(points):
                raw = self.folder / f"point_{number}.raw"
                if not raw.is_file():
                    raise DriftError(f"no operating point written at {level} V, {temperature} C")
                solution = operating_point(raw.read_text())
                check_logic(solution, code, self.vdd, self.vddd)
                if abs(solution["vsrc"] - level) > 1e-9:
                    raise DriftError(f"source at {solution['vsrc']} V, expected {level} V")
                solutions.append(solution)
        except DriftError as error:
            raise DriftError(f"{name}: {error}") from None
        return solutions


def offset(solution):
    return solution["vout"] - solution["vin"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]),
                      os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (KeyError, ValueError) as error:
        print(f"drift: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    try:
        # COLD START AT THE RESET CODE
        # The shared hints hold the reset code only, so every later point starts
        # from a whole solved point with its shifters put in the new state.
        [start] = bench.solve("start", RESET_CODE, bench.cold_hints(SEARCH_LEVEL),
                              [(SEARCH_LEVEL, TRIM_TEMPERATURE)])
        images = shifter_images(start, RESET_CODE)

        # PRE-TRIM OFFSET
        others = [level for level in LEVELS if level != SEARCH_LEVEL]
        solved = bench.solve("pretrim", RESET_CODE, nodesets(start, RESET_CODE, images),
                             [(level, TRIM_TEMPERATURE) for level in others])
        pretrim = {SEARCH_LEVEL: offset(start)}
        pretrim.update({level: offset(solution) for level, solution in zip(others, solved)})

        # TRIM SEARCH AT 27 C
        trials = {RESET_CODE: start}
        latest = [start]

        def offset_at(code):
            if code not in trials:
                [trials[code]] = bench.solve(f"trial_{code:02d}", code, nodesets(latest[0], code, images),
                                             [(SEARCH_LEVEL, TRIM_TEMPERATURE)])
                latest[0] = trials[code]
            return offset(trials[code])

        code, steps = search_code(offset_at)

        # CODE HELD AT EVERY TEMPERATURE
        temperatures = (TRIM_TEMPERATURE,) + HOLD_TEMPERATURES
        points = [(level, temperature) for temperature in temperatures for level in LEVELS]
        seed = trials.get(code, latest[0])
        solved = bench.solve("held", code, nodesets(seed, code, images), points)
        held = {temperature: {} for temperature in temperatures}
        for (level, temperature), solution in zip(points, solved):
            held[temperature][level] = offset(solution)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    with open(folder / "drift.txt", "w") as record:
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
