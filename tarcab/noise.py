"""Noise figures and per-device budgets from ngspice's .noise output."""

import math
import re
from collections import defaultdict
from pathlib import Path

# SIGNAL PATH
# fold sinks, fold mirror, output pair and feedback gate. The input pair is read
# from the netlist (input_devices), because the extracted core numbers its
# devices finger by finger.
PATH_DEVICES = (
    "n.xdut.xfold.xmkl.nsg13_hv_nmos",
    "n.xdut.xfold.xmkr.nsg13_hv_nmos",
    "n.xdut.xfold.xmtl.nsg13_hv_pmos",
    "n.xdut.xfold.xmtr.nsg13_hv_pmos",
    "n.xdut.xclassab.xmop.nsg13_hv_pmos",
    "n.xdut.xclassab.xmon.nsg13_hv_nmos",
    "n.xdut.xswitch.xmfbn.nsg13_hv_nmos",
    "n.xdut.xswitch.xmfbp.nsg13_hv_pmos",
)

# a budget that misses the total by more than this has lost or doubled a source
BUDGET_TOLERANCE = 1e-3

# the kit's three-terminal resistors list their sources under names with words
# in them ("..._body 1/f noise", "..._end 1 resistance thermal noise")
LINE = re.compile(r"^\s*(\S+(?:\s+[^=\s]+)*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


# READERS

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = []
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
        values.append((name, value))
    if not values:
        raise NoiseError(f"{path}: empty")
    return values


def total(values, name, path="noise summary"):
    found = [value for key, value in values if key == name]
    if not found:
        raise NoiseError(f"{path}: no {name}")
    if len(found) > 1:
        raise NoiseError(f"{path}: {name} is listed {len(found)} times")
    if found[0] <= 0:
        raise NoiseError(f"{path}: {name} is {found[0]}, not positive")
    return found[0]


def read_spectrum(path, column="inoise_spectrum"):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = lines[0]
    if header[0] != "frequency" or column not in header:
        raise NoiseError(f"{path}: no frequency and {column} columns in {header}")
    index = header.index(column)
    frequencies, densities = [], []
    for number, fields in enumerate(lines[1:], 2):
        try:
            frequency, density = float(fields[0]), float(fields[index])
        except (IndexError, ValueError):
            raise NoiseError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density <= 0:
            raise NoiseError(f"{path}:{number}: {frequency} Hz, {density} V/rtHz")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequencies, densities


# FIGURES

def density_at(spectrum, frequency):
    frequencies, densities = spectrum
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise NoiseError(f"{frequency} Hz is outside the spectrum "
                         f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    for k in range(1, len(frequencies)):
        if frequencies[k] >= frequency:
            break
    low, high = frequencies[k - 1], frequencies[k]
    fraction = math.log(frequency / low) / math.log(high / low)
    return math.exp(math.log(densities[k - 1]) + fraction * math.log(densities[k] / densities[k - 1]))


def device_budget(values, prefix="onoise_total"):
    # ngspice 45 stores the integrated noise of a Verilog-A (OSDI) device in
    # rows one column too short, so the device's own total is summed together
    # with the input-referred value of its first source and reads high. The
    # budget is therefore rebuilt from the sources and never read from the
    # device totals.
    names = [key[len(prefix) + 1:] for key, _ in values if key.startswith(prefix + "_")]
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    squares = defaultdict(float)
    for key, value in values:
        if not key.startswith(prefix + "_"):
            continue
        name = key[len(prefix) + 1:]
        if name in devices:
            continue
        owners = [device for device in devices if name.startswith(device + "_")]
        owner = max(owners, key=len) if owners else name
        squares[owner] += value * value
    if not squares:
        raise NoiseError(f"no {prefix} contributions listed")
    return {device: math.sqrt(square) for device, square in squares.items()}


def check_budget(budget, expected):
    summed = math.sqrt(sum(value * value for value in budget.values()))
    if abs(summed / expected - 1) > BUDGET_TOLERANCE:
        raise NoiseError(f"the per-device budget adds up to {summed:.4g} V, not the {expected:.4g} V total")
    return summed


def check_path(budget, devices):
    # A device that is silent in .noise (a missing model flag, a negative
    # thermal term) would make the figure low without any error.
    for device in devices:
        if device not in budget:
            raise NoiseError(f"no noise contribution listed for {device}")
        if budget[device] <= 0:
            raise NoiseError(f"{device} gives {budget[device]} V of noise, not positive")


def input_devices(netlist, cell="tarcab_core", instance="n.xdut.xcore"):
    """Noise names of the MOS devices in cell whose gate is vin or vinn, schematic or extracted."""
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    inside, names = False, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and fields[2] in ("vin", "vinn"):
            model = fields[5]
            names.append(f"{instance}.{fields[0].lower()}.n{model}")
    if not names:
        raise NoiseError(f"{path}: no device of {cell} has its gate on vin or vinn")
    return names
