"""Integrated noise summary from ngspice's noise2 plot."""

import math
import re
from pathlib import Path

# SIGNAL PATH
# input pair, fold sinks, fold mirror, output pair and feedback gate
PATH_DEVICES = (
    "xdut.xcore.xm1l.nsg13_hv_pmos",
    "xdut.xcore.xm1r.nsg13_hv_pmos",
    "xdut.xfold.xmkl.nsg13_hv_nmos",
    "xdut.xfold.xmkr.nsg13_hv_nmos",
    "xdut.xfold.xmtl.nsg13_hv_pmos",
    "xdut.xfold.xmtr.nsg13_hv_pmos",
    "xdut.xclassab.xmop.nsg13_hv_pmos",
    "xdut.xclassab.xmon.nsg13_hv_nmos",
    "xdut.xswitch.xmfbn.nsg13_hv_nmos",
    "xdut.xswitch.xmfbp.nsg13_hv_pmos",
)

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_noise_summary(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    summary = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unparsed line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {name} is {text}")
        summary[name] = value
    for name in ("inoise_total", "onoise_total"):
        if name not in summary:
            raise NoiseError(f"{path}: no {name}")
        if summary[name] <= 0:
            raise NoiseError(f"{path}: {name} is {summary[name]}, not positive")
    return summary


def check_path(summary, devices):
    # A device that is silent in .noise (a missing model flag, a negative
    # thermal term) would make the figure low without any error.
    for device in devices:
        key = f"inoise_total_n.{device}"
        if key not in summary:
            raise NoiseError(f"no noise contribution listed for {device}")
        if summary[key] <= 0:
            raise NoiseError(f"{device} gives {summary[key]} V of noise, not positive")
