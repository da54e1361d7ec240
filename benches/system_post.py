#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.system import system_figures  # noqa: E402
from tarcab.waveform import WaveformError, read_wrdata  # noqa: E402

INNER_NODES = ("v(xdut.vinn)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.cpi)", "v(xdut.cpo)",
               "v(xdut.cni)", "v(xdut.cno)", "v(xdut.fold_l)", "v(xdut.fold_r)",
               "v(xdut.xslicer.s2)", "v(xdut.xslicer.d1)", "v(xdut.xslicer.d2)", "v(xdut.xslicer.tail)")
SHIFTERS = ("bias", "slicer", "compare", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5")
SHIFTER_NODES = tuple(f"v(xdut.xsh_{name}.{side})" for name in SHIFTERS for side in ("a", "b"))
SWITCH_GATES = tuple(f"v(xdut.xswitch.{name})" for name in ("fb", "fb_b", "sh", "sh_b", "mi", "mi_b"))
STRESS_NODES = ("v(vout)",) + INNER_NODES + SHIFTER_NODES + SWITCH_GATES
COLUMNS = (("time", "v(vsrc)", "v(vin)", "v(vout)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(vdda)",
            "v(xdut.bias_en)") + INNER_NODES + SHIFTER_NODES + SWITCH_GATES)

# gate, then the two channel nodes, of the output pair and every switch on the signal path
DEVICES = {
    "xclassab.xmop": ("xdut.gp", "vdda", "vout"),
    "xclassab.xmon": ("xdut.gn", "vss", "vout"),
    "xswitch.xmfbn": ("xdut.xswitch.fb", "vout", "xdut.vinn"),
    "xswitch.xmfbp": ("xdut.xswitch.fb_b", "vout", "xdut.vinn"),
    "xswitch.xmshn": ("xdut.xswitch.sh", "vin", "xdut.vinn"),
    "xswitch.xmshp": ("xdut.xswitch.sh_b", "vin", "xdut.vinn"),
    "xswitch.xmgpn": ("xdut.xswitch.mi", "xdut.gp", "xdut.cpi"),
    "xswitch.xmgpp": ("xdut.xswitch.mi_b", "xdut.gp", "xdut.cpi"),
    "xswitch.xmopn": ("xdut.xswitch.mi", "vout", "xdut.cpo"),
    "xswitch.xmopp": ("xdut.xswitch.mi_b", "vout", "xdut.cpo"),
    "xswitch.xmgnn": ("xdut.xswitch.mi", "xdut.gn", "xdut.cni"),
    "xswitch.xmgnp": ("xdut.xswitch.mi_b", "xdut.gn", "xdut.cni"),
    "xswitch.xmonn": ("xdut.xswitch.mi", "vout", "xdut.cno"),
    "xswitch.xmonp": ("xdut.xswitch.mi_b", "vout", "xdut.cno"),
    "xswitch.xmcpn": ("xdut.xswitch.sh", "xdut.cpi", "xdut.cpo"),
    "xswitch.xmcpp": ("xdut.xswitch.sh_b", "xdut.cpi", "xdut.cpo"),
    "xswitch.xmcnn": ("xdut.xswitch.sh", "xdut.cni", "xdut.cno"),
    "xswitch.xmcnp": ("xdut.xswitch.sh_b", "xdut.cni", "xdut.cno"),
}

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vddd = os.environ.get("SIGNOFF_VDDD")
    if not folder or not vddd:
        print("system_post: SIGNOFF_DIR and SIGNOFF_VDDD must be set", file=sys.stderr)
        return 2
    try:
        trace = read_wrdata(Path(folder) / "system.txt", COLUMNS)
        figures = system_figures(trace, float(vddd), STRESS_NODES, DEVICES)
    except WaveformError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"system_post: {name} is {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
