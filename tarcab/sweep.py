import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tarcab.drift import first_error, read_figures

SRE_CELL = "tarcab_sre"
CORE_CELL = "tarcab_core"
CELLS = ("tarcab_bias", "tarcab_core", "tarcab_fold", "tarcab_sre", "tarcab_classab", "tarcab_switch",
         "tarcab_slicer", "tarcab_shift")  # the library of signoff/tarcab.toml, each written to every variant
MIRRORS = {"XMml": "XMdl", "XMmr": "XMdr"}  # each M mirror and the rectifier diode it copies
CLASS_LEGS = {1: ("XMmla",), 2: ("XMmla", "XMmlb")}  # rising-side SRE legs each load code switches in
SINKS = ("XMzl", "XMzr")  # dead-zone sinks, rising and falling
SRE_TAIL = "XMstail"
DESIGN_TAIL_UA = 20.0  # I_1 of the drawn SRE tail

# Junction geometry of a multi-finger device as drawn in spice/, checked
# against the drawn lines by the tests
END_DIFFUSION_UM = 0.34
SHARED_DIFFUSION_UM = 0.38

STEP_FIGURES = ("sr_rise_vus", "sr_fall_vus", "settle_rise_ns", "settle_fall_ns", "overshoot_rise_mv",
                "overshoot_fall_mv")
IDLE_FIGURE = "idd_ua"
LOOP_FIGURES = ("ugb_mhz", "pm_deg")
CORNERS = ("tt", "ss_cold")
LOADS = {0: "5p", 1: "10p", 2: "20p"}  # load code and the C_L of its class


class SweepError(Exception):
    pass


# DEVICE LINES

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)
    comment: str = ""

    @classmethod
    def parse(cls, line):
        """An instance line of a kit device: nodes, then the model, then key=value parameters."""
        text, _, comment = line.partition(";")
        fields = text.split()
        if not fields or not fields[0].upper().startswith("X"):
            raise SweepError(f"not an instance line: '{line.strip()}'")
        positional = 1
        while positional < len(fields) and "=" not in fields[positional]:
            positional += 1
        model = fields[positional - 1] if positional > 1 else ""
        nodes = fields[1:positional - 1]
        if model.startswith("sg13_hv_") and len(nodes) != 4 or model == "cap_cmim" and len(nodes) != 2:
            raise SweepError(f"{model} with {len(nodes)} nodes in '{line.strip()}'")
        if not model.startswith("sg13_hv_") and model != "cap_cmim":
            raise SweepError(f"no kit MOS or MIM in '{line.strip()}'")
        params = {}
        for item in fields[positional:]:
            key, equals, value = item.partition("=")
            if not equals:
                raise SweepError(f"unreadable parameter '{item}' in '{line.strip()}'")
            params[key] = value
        return cls(fields[0], nodes, model, params, comment.strip())

    def line(self):
        text = " ".join([self.name, *self.nodes, self.model] + [f"{key}={value}" for key, value in self.params.items()])
        return f"{text}  ; {self.comment}" if self.comment else text

    def micrometres(self, key):
        match = re.fullmatch(r"([0-9.]+)u", self.params.get(key, ""))
        if not match:
            raise SweepError(f"{self.name}: {key} is not given in um")
        return float(match.group(1))


def finger_junctions(width_um, fingers):
    """as, ad, ps and pd of a device whose fingers alternate source and drain from a source end."""
    finger = width_um / fingers
    sources, drains = [], []
    for index in range(fingers + 1):
        length = END_DIFFUSION_UM if index in (0, fingers) else SHARED_DIFFUSION_UM
        (sources if index % 2 == 0 else drains).append(length)

    def area(lengths):
        return sum(finger * length for length in lengths)

    def perimeter(lengths):
        return sum(2 * (finger + length) for length in lengths)

    return {"as": f"{area(sources):.3g}p", "ad": f"{area(drains):.3g}p",
            "ps": f"{perimeter(sources):.3g}u", "pd": f"{perimeter(drains):.3g}u"}


def scaled(device, factor):
    """The device with its width and finger count times factor, at the same finger width.

    A MIM capacitor has only its width scaled, which scales its value by about
    the same factor.
    """
    width = device.micrometres("w")
    if device.model == "cap_cmim":
        return Device(device.name, list(device.nodes), device.model, {**device.params, "w": f"{width * factor:g}u"})
    fingers = int(device.params.get("ng", "1"))
    new_fingers = fingers * factor
    if abs(new_fingers - round(new_fingers)) > 1e-9 or round(new_fingers) < 1:
        raise SweepError(f"{device.name}: {fingers} fingers times {factor:g} is not a whole number")
    new_fingers = round(new_fingers)
    new_width = width * factor
    params = dict(device.params)
    params["w"] = f"{new_width:g}u"
    if new_fingers > 1:
        params["ng"] = str(new_fingers)
    else:
        params.pop("ng", None)
    params.update(finger_junctions(new_width, new_fingers))
    return Device(device.name, list(device.nodes), device.model, params)


# CELL TEXT

def find_device(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            return Device.parse(line)
    raise SweepError(f"no instance {name}")


def replace_device(text, name, lines):
    """The cell text with the line of instance name replaced by lines (none removes it)."""
    out, found = [], 0
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            out.extend(lines)
            found += 1
        else:
            out.append(line)
    if found != 1:
        raise SweepError(f"instance {name} found {found} times, expected once")
    return "\n".join(out) + "\n"


def design_factor(sre_text):
    """M of a cell whose mirrors are single devices: mirror width over rectifier diode width."""
    factors = set()
    for mirror, diode in MIRRORS.items():
        mirror_device, diode_device = find_device(sre_text, mirror), find_device(sre_text, diode)
        if mirror_device.params.get("l") != diode_device.params.get("l"):
            raise SweepError(f"{mirror} and {diode} differ in length")
        ratio = mirror_device.micrometres("w") / diode_device.micrometres("w")
        if abs(ratio - round(ratio)) > 1e-6:
            raise SweepError(f"{mirror} is {ratio:g} times {diode}, not a whole factor")
        factors.add(round(ratio))
    if len(factors) != 1:
        raise SweepError(f"the two mirrors have different factors {sorted(factors)}")
    return factors.pop()


def class_factor(sre_text, load, base=None):
    """M of a load class: the fixed mirrors' factor (base, else read from the cell) plus the
    diodes' worth of the legs that the class switches in."""
    factor = design_factor(sre_text) if base is None else base
    diode = find_device(sre_text, "XMdl").micrometres("w")
    for leg in CLASS_LEGS.get(load, ()):
        ratio = find_device(sre_text, leg).micrometres("w") / diode
        if abs(ratio - round(ratio)) > 1e-6:
            raise SweepError(f"{leg} is {ratio:g} times XMdl, not a whole factor")
        factor += round(ratio)
    return factor


def with_factor(sre_text, factor):
    """tarcab_sre with each M mirror as factor separate instances of its rectifier diode's size."""
    if factor < 0:
        raise SweepError(f"M = {factor} is negative")
    text = sre_text
    for mirror, diode in MIRRORS.items():
        unit = find_device(sre_text, diode)
        template = find_device(sre_text, mirror)
        copies = [Device(f"{mirror}{index}", list(template.nodes), unit.model, dict(unit.params)).line()
                  for index in range(factor)]
        text = replace_device(text, mirror, copies)
    return re.sub(r"^\* M = \d+ MIRRORS$", f"* M = {factor} MIRRORS", text, flags=re.MULTILINE)


def with_tail(core_text, sre_text, tail_ua):
    """tarcab_core and tarcab_sre with I_1 at tail_ua, the dead-zone sinks scaled with it."""
    factor = tail_ua / DESIGN_TAIL_UA
    core_text = replace_device(core_text, SRE_TAIL, [scaled(find_device(core_text, SRE_TAIL), factor).line()])
    for sink in SINKS:
        sre_text = replace_device(sre_text, sink, [scaled(find_device(sre_text, sink), factor).line()])
    return core_text, sre_text


def with_scales(text, scales):
    """The cell text with each named instance scaled in width by its factor."""
    for name, factor in scales.items():
        text = replace_device(text, name, [scaled(find_device(text, name), factor).line()])
    return text


# POINTS

@dataclass
class Setting:
    """What one point changes against the drawn cells and the benches' own parameters."""
    name: str
    factor: int = None  # SRE mirror copies of the rectifier diode, None keeps the drawn mirrors
    tail_ua: float = DESIGN_TAIL_UA
    load: int = 0
    cload: str = None  # the bench's own 5 pF unless given
    scales: dict = field(default_factory=dict)  # cell -> {instance: width factor}
    corners: tuple = CORNERS
    schematic: bool = False  # run the core's schematic even where the point keeps it

    def changes_core(self):
        return self.tail_ua != DESIGN_TAIL_UA or CORE_CELL in self.scales

    def options(self):
        """signoff sim options of the point. A point that changes the drawn core runs its schematic."""
        options = ["--corner", ",".join(self.corners)]
        if self.schematic or self.changes_core():
            options.append("--schematic")
        # every point names its class and load, since the configuration's rows run
        # every class and an --at overrides them all into one run a bench and corner
        return options + ["--at", f"load={self.load}", "--at", f"cload={self.cload or LOADS[self.load]}"]


def parse_point(name):
    """(M or None for the drawn mirrors, I_1 in uA) of a point name: design, m<M> or i<I_1>."""
    if name == "design":
        return None, DESIGN_TAIL_UA
    match = re.fullmatch(r"([mi])(\d+)", name)
    if not match:
        raise SweepError(f"point '{name}' is none of design, m<M>, i<I_1 in uA>")
    value = int(match.group(2))
    return (value, DESIGN_TAIL_UA) if match.group(1) == "m" else (None, float(value))


def named_setting(name):
    """The setting of an M-sweep point name. The tail points run at tt only, all on the core's schematic."""
    factor, tail_ua = parse_point(name)
    if name.startswith("i"):
        return Setting(name, factor, tail_ua, corners=("tt",), schematic=True)
    return Setting(name, factor, tail_ua)


POINT_KEYS = {"name", "factor", "tail_ua", "load", "cload", "scale", "corners"}


def table_settings(text):
    """Settings of a point table (TOML): corners at the top, and one [[point]] each.

    A point gives its name and any of factor (M), tail_ua, load, cload, corners
    and scale, a table of cells whose entries are instance = width factor.
    """
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"point table: {error}") from None
    unknown = set(data) - {"corners", "point"}
    if unknown:
        raise SweepError(f"point table: unknown keys {sorted(unknown)}")
    corners = tuple(data.get("corners", CORNERS))
    settings = []
    for entry in data.get("point", []):
        unknown = set(entry) - POINT_KEYS
        if unknown or "name" not in entry:
            raise SweepError(f"point {entry.get('name', '?')}: unknown keys {sorted(unknown)} or no name")
        name = entry["name"]
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise SweepError(f"point '{name}': use lowercase letters, digits and underscores")
        load = entry.get("load", 0)
        if load not in LOADS:
            raise SweepError(f"point {name}: load {load} is none of {sorted(LOADS)}")
        scales = entry.get("scale", {})
        for cell, factors in scales.items():
            if cell not in CELLS:
                raise SweepError(f"point {name}: {cell} is not a library cell")
            for instance, factor in factors.items():
                if not isinstance(factor, (int, float)) or factor <= 0:
                    raise SweepError(f"point {name}: {cell}.{instance} has factor {factor!r}")
        settings.append(Setting(name, entry.get("factor"), float(entry.get("tail_ua", DESIGN_TAIL_UA)), load,
                                entry.get("cload", LOADS[load] if load else None),
                                {cell: dict(factors) for cell, factors in scales.items()},
                                tuple(entry.get("corners", corners))))
    names = [setting.name for setting in settings]
    if not settings or len(set(names)) != len(names):
        raise SweepError("point table: no point, or a name used twice")
    return settings


def find_setting(name, table=None):
    """The setting of a point, from the table file where one is given, else from its name."""
    if table is None:
        return named_setting(name)
    for setting in table_settings(Path(table).read_text()):
        if setting.name == name:
            return setting
    raise SweepError(f"{table}: no point {name}")


# VARIANTS

def write_variant(setting, spice, out):
    """Every library cell of one point into its own folder, changed as the point says."""
    if isinstance(setting, str):
        setting = named_setting(setting)
    texts = {cell: (Path(spice) / f"{cell}.spice").read_text() for cell in CELLS}
    if setting.factor is not None:
        texts[SRE_CELL] = with_factor(texts[SRE_CELL], setting.factor)
    if setting.tail_ua != DESIGN_TAIL_UA:
        texts[CORE_CELL], texts[SRE_CELL] = with_tail(texts[CORE_CELL], texts[SRE_CELL], setting.tail_ua)
    for cell, factors in setting.scales.items():
        try:
            texts[cell] = with_scales(texts[cell], factors)
        except SweepError as error:
            raise SweepError(f"{setting.name}, {cell}: {error}") from None
    folder = Path(out) / setting.name
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


# RUN RESULTS

@dataclass
class Point:
    name: str
    factor: int
    tail_ua: float
    corner: str
    figures: dict
    netlist: str
    failures: list
    misses: list
    load: int = 0
    cload: str = None


def core_netlist(run):
    """'extracted' or 'schematic', read from the core netlist that the run simulated."""
    folder = Path(run) / "netlists"
    extracted = folder / f"{CORE_CELL}.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().splitlines()[0]:
        return "extracted"
    if (folder / f"{CORE_CELL}.schematic.spice").is_file():
        return "schematic"
    raise SweepError(f"{folder}: no core netlist")


def corner_folders(run, bench, corner):
    """Run folders of one bench at one corner: the corner's own name, or it followed by the --at values."""
    root = Path(run) / "spec" / bench
    if not root.is_dir():
        return []
    return sorted(folder for folder in root.iterdir() if folder.is_dir() and "_sample_" not in folder.name
                  and (folder.name == corner or folder.name.startswith(f"{corner}_")))


def folder_figures(folder, bench, log_name, wanted):
    log = folder / log_name
    if not log.is_file():
        return {}, [f"{bench} at {folder.name}: no {log_name}"]
    figures = read_figures(log.read_text())
    missing = [name for name in wanted if name not in figures]
    if not missing:
        return {name: figures[name] for name in wanted}, []
    reason = None
    for candidate in (log, folder / "run.log"):
        if candidate.is_file():
            reason = reason or first_error(candidate.read_text())
    return ({name: figures[name] for name in wanted if name in figures},
            [f"{bench} at {folder.name}: {reason or 'no ' + ', '.join(missing)}"])


def bench_figures(run, bench, corner, log_name, wanted):
    """Figures of a bench run once at the corner, or the lowest of each over its runs there (the loop's vcm)."""
    folders = corner_folders(run, bench, corner)
    if not folders:
        return {}, [f"{bench} at {corner}: no run folder"]
    if len(folders) > 1 and bench != "loop":
        return {}, [f"{bench} at {corner}: {len(folders)} run folders, expected one"]
    figures, failures = {}, []
    for folder in folders:
        found, missed = folder_figures(folder, bench, log_name, wanted)
        failures += missed
        for name, value in found.items():
            figures[name] = min(value, figures.get(name, value))
    if failures:
        figures = {}
    return figures, failures


BENCH_LOGS = {"step": ("post.log", STEP_FIGURES), "idle": ("command.log", (IDLE_FIGURE,)),
              "loop": ("post.log", LOOP_FIGURES)}


def missed_rows(log_text):
    """signoff's own 'row ..., missed' lines of one run, each giving the worst of its corners."""
    return [line.strip() for line in log_text.splitlines() if line.startswith("row ") and ", missed" in line]


def row_load(line):
    """The load class whose row a 'row NAME, ...' line quotes: _10p rows are class 1, _20p rows class 2,
    the others the 5 pF class 0."""
    name = line.split()[1].rstrip(",")
    return 1 if name.endswith("_10p") else 2 if name.endswith("_20p") else 0


def read_point(runs, name, corner, design, setting=None, benches=("step", "idle")):
    setting = setting or named_setting(name)
    run = Path(runs) / name
    failures = []
    status_file = Path(runs) / f"{name}.status"
    status = status_file.read_text().strip() if status_file.is_file() else "missing"
    log = Path(runs) / f"{name}.log"
    misses = missed_rows(log.read_text()) if log.is_file() else []
    # signoff sim exits 1 when a row is missed; a point runs one class, so its figures are judged by
    # every class's rows, and only the misses of its own class's rows are listed
    if status != "0" and not (status == "1" and misses):
        failures.append(f"signoff sim exit status {status}")
    misses = [miss for miss in misses if row_load(miss) == setting.load]
    try:
        netlist = core_netlist(run)
    except SweepError as error:
        netlist, failures = "unknown", failures + [str(error)]
    figures = {}
    for bench in benches:
        log_name, wanted = BENCH_LOGS[bench]
        found, missed = bench_figures(run, bench, corner, log_name, wanted)
        figures.update(found)
        failures += missed
    return Point(name, design if setting.factor is None else setting.factor, setting.tail_ua, corner, figures,
                 netlist, failures, misses, setting.load, setting.cload or LOADS[setting.load])


# RECORD

STEP_COLUMNS = (("SR rise", "sr_rise_vus"), ("SR fall", "sr_fall_vus"), ("Settle rise", "settle_rise_ns"),
                ("Settle fall", "settle_fall_ns"), ("Over rise", "overshoot_rise_mv"),
                ("Over fall", "overshoot_fall_mv"))
IDLE_COLUMNS = (("Idd", IDLE_FIGURE),)
LOOP_COLUMNS = (("UGB", "ugb_mhz"), ("PM", "pm_deg"))


def cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def table(points, keys, columns=STEP_COLUMNS + IDLE_COLUMNS):
    """An RST simple table: the key columns (title, function of a point), the corner, the figures and the core."""
    header = [title for title, _ in keys] + ["Corner"] + [title for title, _ in columns] + ["Core"]
    rows = [[key(point) for _, key in keys] + [point.corner]
            + [cell(point.figures.get(name)) for _, name in columns] + [point.netlist]
            for point in points]
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def factor_label(point):
    return f"{point.factor} (drawn)" if point.name == "design" else str(point.factor)


def stamp_lines(head, target, commit):
    stamp = (f"Generated by tarcab/sweep.py from ``make {target}``, run at commit {commit}. "
             "Edit the head file and rerun the make target, never this file.")
    return [head.rstrip(), "", textwrap.fill(stamp, 78), ""]


def failure_lines(points):
    """The failures and missed rows section, and whether any run failed."""
    failed = [point for point in points if point.failures]
    missed = {point.name: point for point in points if point.misses}.values()
    lines = ["Failures and missed rows", "------------------------", ""]
    if missed:
        lines += [textwrap.fill("Each missed row is quoted from signoff's output for that point, "
                                "with the worst of its corners.", 78), ""]
    if not failed and not missed:
        lines += ["Every run gave its figures, and signoff reported no missed row.", ""]
    for point in failed:
        for failure in point.failures:
            lines += [textwrap.fill(f"- {point.name} at {point.corner}, failed: {failure}.", 78,
                                    subsequent_indent="  ")]
    for point in missed:
        for miss in point.misses:
            lines += [textwrap.fill(f"- {point.name}: {miss}.", 78, subsequent_indent="  ")]
    return lines, bool(failed)


UNITS = ("Slew rates (V/us) are taken from 20 to 80 percent of the step, settling times (ns) to 1 mV from "
         "the source midpoint, and overshoots (mV) past the final value in the direction of the step. "
         "Idd (uA) is the analog supply current at rest, from a short transient after a checked operating "
         "point.")


def record(factor_points, tail_points, design, commit, head, figure):
    lines = stamp_lines(head, "m-sweep", commit)

    lines += ["SRE factor", "----------", ""]
    text = (f"I_1 = {DESIGN_TAIL_UA:g} uA. {UNITS} "
            "The row marked drawn is the cell of spice/ as it stands, whose mirror is one multi-finger "
            "device, and the other rows repeat the rectifier diode's device M times.")
    lines += [textwrap.fill(text, 78), ""]
    lines += table(factor_points, [("M", factor_label)]) + [""]
    lines += [f".. image:: {figure}", ""]

    lines += ["SRE tail current", "----------------", ""]
    text = (f"M = {design}, units as above. I_1 is set by the SRE tail's width against its drawn "
            f"{DESIGN_TAIL_UA:g} uA, "
            "and both dead-zone sinks are scaled with it, so that each dead zone keeps its share of I_1. "
            "These points change the drawn core, so every run simulates the core's schematic.")
    lines += [textwrap.fill(text, 78), ""]
    lines += table(tail_points, [("I_1 (uA)", lambda point: f"{point.tail_ua:g}")]) + [""]

    failures, failed = failure_lines(factor_points + tail_points)
    return "\n".join(lines + failures).rstrip() + "\n", failed


def scale_words(setting):
    words = [f"{cell}.{instance} x{factor:g}" for cell, factors in setting.scales.items()
             for instance, factor in factors.items()]
    return ", ".join(words) if words else "none"


def load_record(settings, points, commit, head, sre_text):
    """The record of a load sweep: what each point changes, then its figures at each of its corners.

    M is the class's mirror factor in the point's own tarcab_sre (sre_text with
    the point's widths): the fixed mirrors and the legs its class switches in.
    """
    lines = stamp_lines(head, "load-sweep", commit)
    lines += ["Points", "------", ""]
    rows = [(setting.name, str(setting.load), setting.cload or LOADS[setting.load],
             str(class_factor(with_scales(sre_text, setting.scales.get(SRE_CELL, {})), setting.load,
                              setting.factor)),
             scale_words(setting))
            for setting in settings]
    header = ("Point", "load", "C_L", "M", "Widths scaled")
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]

    lines += ["Figures", "-------", ""]
    text = (f"{UNITS} UGB (MHz) and PM (degrees) are the lowest of the loop bench's input levels at "
            "that corner.")
    lines += [textwrap.fill(text, 78), ""]
    lines += table(points, [("Point", lambda point: point.name), ("C_L", lambda point: point.cload)],
                   STEP_COLUMNS + LOOP_COLUMNS + IDLE_COLUMNS) + [""]

    failures, failed = failure_lines(points)
    return "\n".join(lines + failures).rstrip() + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarcab.sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    variants = commands.add_parser("variants", help="write the variant cells of each point")
    variants.add_argument("points", nargs="+")
    variants.add_argument("--table", help="point table; without it the names are M-sweep points")
    variants.add_argument("--spice", default="spice")
    variants.add_argument("--out", required=True)
    options = commands.add_parser("options", help="print the signoff sim options of one point")
    options.add_argument("point")
    options.add_argument("--table", help="point table; without it the name is an M-sweep point")
    points = commands.add_parser("points", help="print the names of a point table's points")
    points.add_argument("table")
    report = commands.add_parser("record", help="write the record of a finished M sweep")
    report.add_argument("--runs", required=True, help="folder of the points' runs, logs and exit statuses")
    report.add_argument("--factors", nargs="+", required=True, help="points of the M sweep")
    report.add_argument("--tails", nargs="+", required=True, help="points of the I_1 sweep")
    report.add_argument("--spice", default="spice")
    report.add_argument("--commit", required=True, help="file holding the commit that the runs were made at")
    report.add_argument("--head", required=True)
    report.add_argument("--out", required=True)
    report.add_argument("--figure", required=True, help="the slew figure, which tarcab.plots slew draws")
    loads = commands.add_parser("load-record", help="write the record of a finished load sweep")
    loads.add_argument("--runs", required=True)
    loads.add_argument("--table", required=True)
    loads.add_argument("--spice", default="spice")
    loads.add_argument("--commit", required=True)
    loads.add_argument("--head", required=True)
    loads.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "variants":
            for name in args.points:
                write_variant(find_setting(name, args.table), args.spice, args.out)
            return 0
        if args.command == "options":
            print(" ".join(find_setting(args.point, args.table).options()))
            return 0
        if args.command == "points":
            print(" ".join(setting.name for setting in table_settings(Path(args.table).read_text())))
            return 0

        design = design_factor((Path(args.spice) / f"{SRE_CELL}.spice").read_text())
        commit = Path(args.commit).read_text().strip()
        out = Path(args.out)
        if args.command == "load-record":
            settings = table_settings(Path(args.table).read_text())
            load_points = [read_point(args.runs, setting.name, corner, design, setting, ("step", "idle", "loop"))
                           for setting in settings for corner in setting.corners]
            text, failed = load_record(settings, load_points, commit, Path(args.head).read_text(),
                                       (Path(args.spice) / f"{SRE_CELL}.spice").read_text())
        else:
            factor_points, tail_points = read_sweep(args.runs, args.factors, args.tails, design)
            text, failed = record(factor_points, tail_points, design, commit, Path(args.head).read_text(),
                                  Path(args.figure).relative_to(out.parent).as_posix())
        out.write_text(text)
    except (SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


def read_sweep(runs, factors, tails, design):
    """The M points at each of their corners, then the tail points, each sorted for the record."""
    factor_points = [read_point(runs, name, corner, design)
                     for name in factors for corner in named_setting(name).corners]
    factor_points.sort(key=lambda point: (point.corner != "tt", point.factor, point.name == "design"))
    tail_points = [read_point(runs, name, corner, design)
                   for name in tails for corner in named_setting(name).corners]
    tail_points.sort(key=lambda point: point.tail_ua)
    return factor_points, tail_points


if __name__ == "__main__":
    sys.exit(main())
