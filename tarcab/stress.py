"""Stress over every MOS and node of a simulated netlist: gate voltage, excursion beyond a rail, junction bias."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Worst:
    value: float
    where: str
    time: float
    how: str


# RAW FILE

def read_raw(path):
    """Vectors of the one real plot in an ngspice binary raw file, keyed by lowercase name without v()."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no Binary section (an ASCII or truncated raw file)")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header gives no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise StressError(f"{path}: {data.size} values, expected {count} x {points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: non-finite value")
    vectors = {plain_name(name): data[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(vectors.get("time", np.zeros(2))) < 0) or "time" not in vectors:
        raise StressError(f"{path}: no time vector, or time runs backwards")
    return vectors


def plain_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# NETLIST

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lowercase."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(*texts):
    """Subcircuits as name -> (ports, instances), each instance (name, nodes, cell)."""
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise StressError(f"subcircuit {current[0]} has no .ends before {tokens[1]}")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise StressError(".ends outside a subcircuit")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and tokens[0][0] == "x":
                positional = [token for token in tokens[1:] if "=" not in token]
                if len(positional) < 2:
                    raise StressError(f"instance {tokens[0]} has no nodes")
                current[2].append((tokens[0], positional[:-1], positional[-1]))
            elif current is not None and tokens[0][0] in "rc" and len(tokens) >= 3:
                current[2].append((tokens[0], tokens[1:3], None))
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return cells


def flatten(cells, cell, prefix, mapping):
    """Every MOS below a subcircuit instance and every net it holds, with flat node names."""
    if cell not in cells:
        raise StressError(f"no subcircuit {cell}")
    ports, instances = cells[cell]
    if len(ports) != len(mapping):
        raise StressError(f"{prefix}: {len(mapping)} nodes for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, mapping))

    def flat(net):
        if net in GROUND:
            return "0"
        return local.get(net, f"{prefix}.{net}")

    devices, nets = [], set(local.values())
    for name, nodes, model in instances:
        nodes = [flat(net) for net in nodes]
        nets.update(nodes)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise StressError(f"{prefix}.{name}: {len(nodes)} nodes, a MOS has four")
            devices.append(Device(f"{prefix}.{name}", MOS_MODELS[model], *nodes))
        elif model in cells:
            inner_devices, inner_nets = flatten(cells, model, f"{prefix}.{name}", nodes)
            devices += inner_devices
            nets |= inner_nets
    return devices, nets


def top_instance(lines, cell):
    """Name and nodes of the one top-level instance of a subcircuit."""
    found = []
    depth = 0
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0][0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            if positional and positional[-1] == cell:
                found.append((tokens[0], positional[:-1]))
    if len(found) != 1:
        raise StressError(f"{len(found)} top-level instances of {cell}, expected one")
    return found[0]


def netlist_of(folder, cell):
    """Every MOS and net of the one instance of cell in a sign-off run folder (run.sp and cells.spice)."""
    folder = Path(folder)
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise StressError(f"{path}: no such file")
        texts.append(path.read_text(errors="replace"))
    cells = read_subcircuits(*texts)
    instance, nodes = top_instance(logical_lines(texts[0]), cell)
    return flatten(cells, cell, instance, ["0" if node in GROUND else node for node in nodes])


# FIGURES

def voltage(vectors, node):
    if node == "0":
        return np.zeros_like(vectors["time"])
    if node not in vectors:
        raise StressError(f"node {node} is not in the waveform")
    return vectors[node]


def worst_of(candidates, time):
    """The largest of (name, how, trace) candidates, with the time of its peak."""
    best = None
    for where, how, trace in candidates:
        index = int(np.argmax(trace))
        if best is None or trace[index] > best.value:
            best = Worst(float(trace[index]), where, float(time[index]), how)
    if best is None:
        raise StressError("nothing to judge")
    return best


def device_traces(vectors, device, window):
    return {terminal: voltage(vectors, getattr(device, terminal))[window]
            for terminal in ("drain", "gate", "source", "body")}


def gate_candidates(vectors, devices, window):
    for device in devices:
        v = device_traces(vectors, device, window)
        yield device.name, "gate to source", np.abs(v["gate"] - v["source"])
        yield device.name, "gate to drain", np.abs(v["gate"] - v["drain"])


def junction_candidates(vectors, devices, window):
    """Forward bias of each source and drain junction to its body, and of each n-well to the substrate."""
    for device in devices:
        v = device_traces(vectors, device, window)
        sign = 1.0 if device.kind == "p" else -1.0
        yield device.name, "source junction", sign * (v["source"] - v["body"])
        yield device.name, "drain junction", sign * (v["drain"] - v["body"])
        if device.kind == "p":
            yield device.name, "well to substrate", -v["body"]


def rail_candidates(vectors, nets, supply, window):
    high = voltage(vectors, supply)[window]
    for net in sorted(nets):
        if net == "0":
            continue
        trace = voltage(vectors, net)[window]
        yield net, "above the supply", trace - high
        yield net, "below ground", -trace


def stress_figures(vectors, devices, nets, supply, start):
    """Worst gate voltage, rail excess and junction forward bias from start to the end of the run."""
    if not devices:
        raise StressError("no MOS in the netlist")
    time = vectors["time"]
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise StressError(f"fewer than two samples after {start:.6g} s")
    time = time[window]
    return {
        "gate": worst_of(gate_candidates(vectors, devices, window), time),
        "rail": worst_of(rail_candidates(vectors, nets, supply, window), time),
        "junction": worst_of(junction_candidates(vectors, devices, window), time),
    }


def ranking(candidates, time, count):
    """The count worst places, one entry per place."""
    peaks = {}
    for where, how, trace in candidates:
        index = int(np.argmax(trace))
        if where not in peaks or trace[index] > peaks[where].value:
            peaks[where] = Worst(float(trace[index]), where, float(time[index]), how)
    return sorted(peaks.values(), key=lambda worst: -worst.value)[:count]


def describe(worst):
    return f"{worst.value:.4f} V at {worst.where} ({worst.how}) at {worst.time * 1e6:.4f} us"


def main(argv=None):
    parser = argparse.ArgumentParser(description="stress over every MOS and node of a system run")
    parser.add_argument("folder", type=Path, help="a run folder with run.sp, cells.spice and system.raw")
    parser.add_argument("--cell", default="tarcab_analog")
    parser.add_argument("--supply", default="vdda")
    parser.add_argument("--start", type=float, default=0.0, help="s, start of the window")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        devices, nets = netlist_of(args.folder, args.cell)
        vectors = read_raw(args.folder / "system.raw")
        window = vectors["time"] >= args.start
        time = vectors["time"][window]
        print(f"{len(devices)} MOS and {len(nets)} nets from {args.start * 1e6:.3f} us")
        for name, candidates in (("gate", gate_candidates(vectors, devices, window)),
                                 ("rail", rail_candidates(vectors, nets, args.supply, window)),
                                 ("junction", junction_candidates(vectors, devices, window))):
            worst = ranking(candidates, time, args.top)
            if not worst:
                raise StressError(f"nothing to judge for {name}")
            print(f"{name}: {describe(worst[0])}")
            for entry in worst[1:]:
                print(f"  {describe(entry)}")
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
