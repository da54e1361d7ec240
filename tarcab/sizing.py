"""Device sizes from the gm/ID tables, against the widths drawn in spice/."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tarcab.gmid import GmidError, load_table, lookup

# BUDGETS
# tt, 27 C; currents follow the block budgets of the buffer
CC = 1.1e-12  # F, Miller capacitance in all
UGB_TARGET = 20e6  # Hz, leaves 10 MHz at ss_hot
IREF = 10e-6  # A


@dataclass
class Device:
    cell: str
    instance: str
    kind: str  # nmos or pmos
    current: float  # A
    l_um: float
    gm_id: float  # 1/V
    vds: float  # |VDS| of the table, V
    reason: str


def input_pair_gm_id():
    gm1 = 2 * math.pi * UGB_TARGET * CC
    return gm1 / 15e-6


DEVICES = (
    Device("tarcab_core", "XM1l", "pmos", 15e-6, 1.0, 0.0, 1.2,
           "gm1 = 2 pi UGB Cc sets gm/ID; 40 um2 keeps the tail's coupling into vin small"),
    Device("tarcab_core", "XMtail", "pmos", 30e-6, 2.0, 7.0, 0.6,
           "tail of 30 uA at the bias diode density, strong enough inversion to match the diode"),
    Device("tarcab_core", "XMstail", "pmos", 20e-6, 2.0, 7.0, 0.6, "SRE tail I_1 = 20 uA"),
    Device("tarcab_core", "XMsl", "pmos", 10e-6, 2.0, 3.5, 1.2,
           "strong inversion, so the rectifiers cut the SRE off about 0.2 V before the target"),
    Device("tarcab_bias", "XMbp", "pmos", IREF, 2.0, 7.0, 0.6, "PMOS bias diode, 10 uA"),
    Device("tarcab_bias", "XMref", "nmos", IREF, 2.0, 11.0, 0.6, "NMOS reference diode, 10 uA"),
    Device("tarcab_fold", "XMkl", "nmos", 35e-6, 4.0, 10.4, 0.6,
           "fold sink: 15 uA of the pair plus 20 uA of cascode branch, 4 um against mismatch"),
    Device("tarcab_fold", "XMcl", "nmos", 20e-6, 1.0, 11.5, 1.2, "NMOS cascode, low VGS for gn headroom"),
    Device("tarcab_fold", "XMtl", "pmos", 20e-6, 1.0, 7.0, 0.6,
           "mirror: gate area kept small so its pole sits near 5 x UGB"),
    Device("tarcab_fold", "XMpl", "pmos", 20e-6, 1.0, 9.5, 1.2, "PMOS cascode"),
    Device("tarcab_sre", "XMzl", "nmos", 12e-6, 2.0, 11.0, 0.6, "dead-zone sink, I_1/2 + 0.1 I_1"),
    Device("tarcab_classab", "XMop", "pmos", 150e-6, 0.5, 9.7, 1.2,
           "output PMOS, gm near 1.8 mS for the second pole"),
    Device("tarcab_classab", "XMon", "nmos", 150e-6, 0.6, 12.4, 0.6,
           "output NMOS, moderate inversion so it stays saturated at vout 0.2 V"),
    Device("tarcab_classab", "XMdp1", "pmos", 10e-6, 0.5, 9.7, 1.2, "translinear diode, Mop / 15"),
    Device("tarcab_classab", "XMdn1", "nmos", 10e-6, 0.6, 12.4, 0.6, "translinear diode, Mon / 15"),
)

WIDTH = re.compile(r"\bw=([0-9.]+)u\b")
LENGTH = re.compile(r"\bl=([0-9.]+)u\b")


def drawn(cell, instance, folder="spice"):
    path = Path(folder) / f"{cell}.spice"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return float(WIDTH.search(line).group(1)), float(LENGTH.search(line).group(1))
    raise KeyError(f"{instance} not found in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarcab.sizing")
    parser.add_argument("--gmid", default="build/gmid")
    args = parser.parse_args(argv)

    tables = {kind: load_table(kind, 27, args.gmid) for kind in ("nmos", "pmos")}
    print(f"{'cell':15} {'device':8} {'I uA':>6} {'L um':>5} {'gm/ID':>6} {'W um':>7} {'drawn':>11} {'VGS':>6}  reason")
    worst = 0.0
    for device in DEVICES:
        gm_id = device.gm_id or input_pair_gm_id()
        try:
            point = lookup(tables[device.kind], device.l_um, device.vds, gm_id)
        except GmidError as error:
            print(f"sizing: {device.instance}: {error}", file=sys.stderr)
            return 1
        width_um = device.current / point["id_per_w"]
        drawn_w, drawn_l = drawn(device.cell, device.instance)
        ratio = drawn_w / width_um if drawn_l == device.l_um else float("nan")
        if math.isfinite(ratio):
            worst = max(worst, abs(math.log(ratio)))
        print(f"{device.cell:15} {device.instance:8} {device.current * 1e6:6.1f} {device.l_um:5.2g} {gm_id:6.1f} "
              f"{width_um:7.1f} {drawn_w:5.1f}/{drawn_l:<4.2g} {point['vgs']:6.3f}  {device.reason}")
    print(f"largest ratio of drawn to computed width: {math.exp(worst):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
