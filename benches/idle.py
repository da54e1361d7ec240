#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.drift import RESET_CODE, DriftError, nodesets, shifter_images  # noqa: E402
from tarcab.idle import (COLUMNS, LEVEL, check_rest, check_run_log, rest_control, rest_current,  # noqa: E402
                         rest_logic)
from tarcab.operating import Bench  # noqa: E402
from tarcab.trim import cold_start  # noqa: E402
from tarcab.waveform import WaveformError, read_wrdata  # noqa: E402


def main():
    try:
        bench = Bench.from_environment()
        cload = os.environ.get("SIGNOFF_CLOAD")
    except (KeyError, ValueError) as error:
        print(f"idle: signoff settings missing or unreadable: {error}", file=sys.stderr)
        return 2

    try:
        if cload is not None:
            bench.dut = bench.dut.replace(".param cload=5p", f".param cload={cload}")
        # the reset code's point at the idle level, from 27 C where the corner's own start fails
        _, solution = cold_start(bench, levels=(LEVEL,))
        hints = nodesets(solution, RESET_CODE, shifter_images(solution, RESET_CODE))
        text = bench.deck("Tarcab supply current at rest", rest_logic(bench.logic(RESET_CODE), bench.load, bench.vddd),
                          LEVEL, hints, rest_control())
        check_run_log(bench.run("idle", text))
        trace = read_wrdata(bench.folder / "idle.txt", COLUMNS)
        check_rest(trace, bench.vdd, bench.vddd)
        current = rest_current(trace)
    except (DriftError, WaveformError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1

    print(f"idd_ua = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
