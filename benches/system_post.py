#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.stress import StressError, netlist_of, read_raw  # noqa: E402
from tarcab.system import system_figures  # noqa: E402
from tarcab.waveform import WaveformError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vddd = os.environ.get("SIGNOFF_VDDD")
    if not folder or not vddd:
        print("system_post: SIGNOFF_DIR and SIGNOFF_VDDD must be set", file=sys.stderr)
        return 2
    try:
        devices, nets = netlist_of(folder, "tarcab_analog")
        trace = read_raw(Path(folder) / "system.raw")
        figures = system_figures(trace, float(vddd), devices, nets)
    except (WaveformError, StressError) as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    print(f"system_post: {len(devices)} MOS and {len(nets)} nets of tarcab_analog read", file=sys.stderr)
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"system_post: {name} is {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
