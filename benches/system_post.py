#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.system import system_figures  # noqa: E402
from tarcab.waveform import WaveformError, read_wrdata  # noqa: E402

INNER_NODES = ("v(xdut.vinn)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.cpi)", "v(xdut.cpo)",
               "v(xdut.cni)", "v(xdut.cno)", "v(xdut.fold_l)", "v(xdut.fold_r)")
STRESS_NODES = ("v(vout)",) + INNER_NODES
COLUMNS = ("time", "v(vsrc)", "v(vin)", "v(vout)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(vdda)") + INNER_NODES


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vddd = os.environ.get("SIGNOFF_VDDD")
    if not folder or not vddd:
        print("system_post: SIGNOFF_DIR and SIGNOFF_VDDD must be set", file=sys.stderr)
        return 2
    try:
        trace = read_wrdata(Path(folder) / "system.txt", COLUMNS)
        figures = system_figures(trace, float(vddd), STRESS_NODES)
    except WaveformError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
