import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
TEMPERATURES_C = (0, 27, 105)
WIDTH_UM = 10.0
LENGTHS_UM = (0.5, 0.6, 1.0, 1.5, 2.0, 4.0, 8.0)
DRAIN_VOLTAGES = (0.6, 1.2)
GATE_START = 0.2
GATE_STOP = 2.0
GATE_STEP = 0.01
DIFFUSION_UM = 0.34  # kit default z1, source and drain length of one finger

# Gat.a3 and Gat.a4 in the kit's KLayout rule table (sg13g2_tech_default.json)
MIN_LENGTH_UM = {"nmos": 0.45, "pmos": 0.40}

QUANTITIES = ("ids", "gm", "gds", "cgg", "vth", "vdss")
COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz",
           "vth", "vdsat", "cgg_per_w")


class GmidError(Exception):
    pass


# DECKS

def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / KIT / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOShv.lib").is_file():
        raise GmidError(f"no {KIT} ngspice models under {root}")
    return root, models


def instance_name(index):
    return f"x{index}"


def probe(device, index, quantity):
    return f"@n.{instance_name(index)}.n{DEVICES[device]}[{quantity}]"


def biases():
    return [(l_um, vds) for l_um in LENGTHS_UM for vds in DRAIN_VOLTAGES]


def diffusion(width_um):
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"


def write_deck(device, temp_c, models, output):
    for l_um in LENGTHS_UM:
        if l_um < MIN_LENGTH_UM[device]:
            raise GmidError(f"L = {l_um} um is below the kit minimum for {device}")

    lines = [f"gm/ID sweep {DEVICES[device]} {temp_c} C",
             f".lib {models}/models/cornerMOShv.lib mos_tt",
             f".temp {temp_c}",
             f"vg g 0 dc {GATE_START}"]

    # The PMOS has its gate at ground and its source and bulk on the swept
    # node, so the same sweep gives |VGS| and each drain source rides on it.
    for index, (l_um, vds) in enumerate(biases()):
        name = instance_name(index)
        size = f"w={WIDTH_UM:g}u l={l_um:g}u {diffusion(WIDTH_UM)}"
        if device == "nmos":
            lines.append(f"vd{index} d{index} 0 dc {vds:g}")
            lines.append(f"{name} d{index} g 0 0 {DEVICES[device]} {size}")
        else:
            lines.append(f"vd{index} d{index} g dc {-vds:g}")
            lines.append(f"{name} d{index} 0 g g {DEVICES[device]} {size}")

    probes = [probe(device, index, quantity)
              for index in range(len(biases())) for quantity in QUANTITIES]
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(probes),
              f"dc vg {GATE_START} {GATE_STOP} {GATE_STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {output} " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", probes


# RUNS

def read_sweep(path, probes):
    if not path.is_file():
        raise GmidError(f"{path}: ngspice wrote no sweep")
    text = path.read_text().splitlines()
    if not text:
        raise GmidError(f"{path}: empty")
    names = text[0].split()
    if names[1:] != probes:
        raise GmidError(f"{path}: unexpected columns {names[:3]}")
    data = np.array([[float(value) for value in line.split()] for line in text[1:] if line.strip()])
    points = round((GATE_STOP - GATE_START) / GATE_STEP) + 1
    if data.shape != (points, len(names)):
        raise GmidError(f"{path}: {data.shape} values, expected {(points, len(names))}")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite value")
    return data


def tabulate(data):
    rows = []
    vgs = np.round(data[:, 0], 4)
    for index, (l_um, vds) in enumerate(biases()):
        base = 1 + index * len(QUANTITIES)
        ids, gm, gds, cgg, vth, vdss = (np.abs(data[:, base + k]) for k in range(len(QUANTITIES)))
        if np.any(ids <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise GmidError(f"L = {l_um} um, VDS = {vds} V: zero current or conductance")
        for k in range(len(vgs)):
            rows.append((l_um, vds, vgs[k], ids[k] / WIDTH_UM, gm[k] / ids[k],
                         gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]),
                         vth[k], vdss[k], cgg[k] / WIDTH_UM))
    return rows


def table_path(folder, device, temp_c):
    return Path(folder) / f"{device}_{temp_c}C.csv"


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:g}" if k < 3 else f"{value:.6e}" for k, value in enumerate(row)])


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root, models = kit_models()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(root), PDK=KIT)

    for device in DEVICES:
        for temp_c in TEMPERATURES_C:
            stem = f"{device}_{temp_c}C"
            output = f"{stem}_sweep.txt"
            deck, probes = write_deck(device, temp_c, models, output)
            (folder / f"{stem}.cir").write_text(deck)
            (folder / output).unlink(missing_ok=True)
            with open(folder / f"{stem}.log", "w") as log:
                try:
                    result = subprocess.run(["ngspice", "-b", f"{stem}.cir"], cwd=folder, env=env,
                                            stdout=log, stderr=subprocess.STDOUT)
                except OSError as error:
                    raise GmidError(f"cannot run ngspice ({error})") from None
            if result.returncode != 0:
                raise GmidError(f"ngspice failed on {stem}.cir, see {folder / stem}.log")
            rows = tabulate(read_sweep(folder / output, probes))
            write_table(table_path(folder, device, temp_c), rows)
            print(f"wrote {table_path(folder, device, temp_c)} ({len(rows)} rows)")


# LOOKUP

class Table:
    def __init__(self, columns):
        missing = [name for name in COLUMNS if name not in columns]
        if missing:
            raise GmidError(f"table lacks columns {missing}")
        self.columns = {name: np.asarray(columns[name], dtype=float) for name in COLUMNS}

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"{path}: no such table, run make gmid")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
        if not records:
            raise GmidError(f"{path}: empty table")
        try:
            columns = {name: [float(record[name]) for record in records] for name in COLUMNS}
        except (KeyError, TypeError, ValueError) as error:
            raise GmidError(f"{path}: unreadable table ({error})") from None
        return cls(columns)

    def curve(self, l_um, vds):
        chosen = (np.isclose(self.columns["l_um"], l_um, atol=1e-6)
                  & np.isclose(self.columns["vds"], vds, atol=1e-6))
        if not np.any(chosen):
            lengths = sorted(set(self.columns["l_um"]))
            drains = sorted(set(self.columns["vds"]))
            raise GmidError(f"no curve for L = {l_um} um, VDS = {vds} V "
                            f"(L in {lengths}, VDS in {drains})")
        curve = {name: values[chosen] for name, values in self.columns.items()}
        order = np.argsort(curve["vgs"])
        return {name: values[order] for name, values in curve.items()}


def load_table(device, temp_c, folder="build/gmid"):
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}")
    return Table.load(table_path(folder, device, temp_c))


def lookup(table, l_um, vds, gm_id):
    curve = table.curve(l_um, vds)

    # Only the branch from the gm/ID peak upward in VGS is used, where gm/ID
    # falls with VGS and one value gives one bias point.
    peak = int(np.argmax(curve["gm_id"]))
    branch = {name: values[peak:] for name, values in curve.items()}
    if len(branch["gm_id"]) < 2 or np.any(np.diff(branch["gm_id"]) >= 0):
        raise GmidError(f"gm/ID is not monotonic above its peak at L = {l_um} um, VDS = {vds} V")
    low, high = branch["gm_id"][-1], branch["gm_id"][0]
    if not low <= gm_id <= high:
        raise GmidError(f"gm/ID = {gm_id} 1/V is outside {low:.3g} to {high:.3g} 1/V "
                        f"at L = {l_um} um, VDS = {vds} V")

    rising = branch["gm_id"][::-1]

    def at(values):
        return float(np.interp(gm_id, rising, values[::-1]))

    return {"id_per_w": math.exp(at(np.log(branch["id_per_w"]))),
            "gm_gds": at(branch["gm_gds"]),
            "ft_hz": at(branch["ft_hz"]),
            "vgs": at(branch["vgs"])}


# COMMAND LINE

def show(folder, device, temp_c, l_um, vds, step):
    curve = load_table(device, temp_c, folder).curve(l_um, vds)
    print(f"{device} {temp_c} C, L = {l_um:g} um, |VDS| = {vds:g} V")
    print(f"{'vgs':>6} {'gm_id':>7} {'id_per_w':>10} {'gm_gds':>8} {'ft_hz':>10} {'vth':>6} {'vdsat':>6}")
    for k in range(0, len(curve["vgs"]), step):
        print(f"{curve['vgs'][k]:6.2f} {curve['gm_id'][k]:7.2f} {curve['id_per_w'][k]:10.3e} "
              f"{curve['gm_gds'][k]:8.1f} {curve['ft_hz'][k]:10.3e} {curve['vth'][k]:6.3f} "
              f"{curve['vdsat'][k]:6.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarcab.gmid")
    parser.add_argument("--dir", default="build/gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run")
    view = commands.add_parser("show")
    view.add_argument("device", choices=sorted(DEVICES))
    view.add_argument("--temp", type=int, default=27)
    view.add_argument("--l", type=float, default=1.0)
    view.add_argument("--vds", type=float, default=1.2)
    view.add_argument("--step", type=int, default=10)
    find = commands.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("gm_id", type=float)
    find.add_argument("--temp", type=int, default=27)
    find.add_argument("--l", type=float, default=1.0)
    find.add_argument("--vds", type=float, default=1.2)
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            run(args.dir)
        elif args.command == "show":
            show(args.dir, args.device, args.temp, args.l, args.vds, args.step)
        else:
            point = lookup(load_table(args.device, args.temp, args.dir), args.l, args.vds, args.gm_id)
            for name, value in point.items():
                print(f"{name} = {value:.6g}")
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
