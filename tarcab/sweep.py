import argparse
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from tarcab.drift import first_error, read_figures

SRE_CELL = "tarcab_sre"
CORE_CELL = "tarcab_core"
MIRRORS = {"XMml": "XMdl", "XMmr": "XMdr"}  # each M mirror and the rectifier diode it copies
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
CORNERS = ("tt", "ss_cold")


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
        text, _, comment = line.partition(";")
        fields = text.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            raise SweepError(f"not a MOS instance line: '{line.strip()}'")
        params = {}
        for item in fields[6:]:
            key, equals, value = item.partition("=")
            if not equals:
                raise SweepError(f"unreadable parameter '{item}' in '{line.strip()}'")
            params[key] = value
        return cls(fields[0], fields[1:5], fields[5], params, comment.strip())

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
    """The device with its width and finger count times factor, at the same finger width."""
    width = device.micrometres("w")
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


# VARIANTS

def parse_point(name):
    """(M or None for the drawn mirrors, I_1 in uA) of a point name: design, m<M> or i<I_1>."""
    if name == "design":
        return None, DESIGN_TAIL_UA
    match = re.fullmatch(r"([mi])(\d+)", name)
    if not match:
        raise SweepError(f"point '{name}' is none of design, m<M>, i<I_1 in uA>")
    value = int(match.group(2))
    return (value, DESIGN_TAIL_UA) if match.group(1) == "m" else (None, float(value))


def write_variant(name, spice, out):
    factor, tail_ua = parse_point(name)
    core_text = (Path(spice) / f"{CORE_CELL}.spice").read_text()
    sre_text = (Path(spice) / f"{SRE_CELL}.spice").read_text()
    if factor is not None:
        sre_text = with_factor(sre_text, factor)
    if tail_ua != DESIGN_TAIL_UA:
        core_text, sre_text = with_tail(core_text, sre_text, tail_ua)
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CORE_CELL}.spice").write_text(core_text)
    (folder / f"{SRE_CELL}.spice").write_text(sre_text)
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


def core_netlist(run):
    """'extracted' or 'schematic', read from the core netlist that the run simulated."""
    folder = Path(run) / "netlists"
    extracted = folder / f"{CORE_CELL}.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().splitlines()[0]:
        return "extracted"
    if (folder / f"{CORE_CELL}.schematic.spice").is_file():
        return "schematic"
    raise SweepError(f"{folder}: no core netlist")


def bench_figures(run, bench, corner, log_name, wanted):
    folder = Path(run) / "spec" / bench / corner
    log = folder / log_name
    if not log.is_file():
        return {}, [f"{bench} at {corner}: no {log_name}"]
    figures = read_figures(log.read_text())
    missing = [name for name in wanted if name not in figures]
    if not missing:
        return {name: figures[name] for name in wanted}, []
    reason = None
    for candidate in (log, folder / "run.log"):
        if candidate.is_file():
            reason = reason or first_error(candidate.read_text())
    return ({name: figures[name] for name in wanted if name in figures},
            [f"{bench} at {corner}: {reason or 'no ' + ', '.join(missing)}"])


def missed_rows(log_text):
    """signoff's own 'row ..., missed' lines of one run, each giving the worst of its corners."""
    return [line.strip() for line in log_text.splitlines() if line.startswith("row ") and ", missed" in line]


def read_point(runs, name, corner, design):
    factor, tail_ua = parse_point(name)
    run = Path(runs) / name
    failures = []
    status_file = Path(runs) / f"{name}.status"
    status = status_file.read_text().strip() if status_file.is_file() else "missing"
    if status != "0":
        failures.append(f"signoff sim exit status {status}")
    try:
        netlist = core_netlist(run)
    except SweepError as error:
        netlist, failures = "unknown", failures + [str(error)]
    step, step_failures = bench_figures(run, "step", corner, "post.log", STEP_FIGURES)
    idle, idle_failures = bench_figures(run, "idle", corner, "run.log", (IDLE_FIGURE,))
    log = Path(runs) / f"{name}.log"
    misses = missed_rows(log.read_text()) if log.is_file() else []
    return Point(name, design if factor is None else factor, tail_ua, corner, {**step, **idle}, netlist,
                 failures + step_failures + idle_failures, misses)


# RECORD

def cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def table(points, key_title, key):
    header = [key_title, "Corner", "SR rise", "SR fall", "Settle rise", "Settle fall", "Over rise", "Over fall",
              "Idd", "Core"]
    names = STEP_FIGURES + (IDLE_FIGURE,)
    rows = [[key(point), point.corner] + [cell(point.figures.get(name)) for name in names] + [point.netlist]
            for point in points]
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def factor_label(point):
    return f"{point.factor} (drawn)" if point.name == "design" else str(point.factor)


def record(factor_points, tail_points, design, commit, head, figure):
    stamp = (f"Generated by tarcab/sweep.py from ``make m-sweep``, run at commit {commit}. "
             "Edit the head file and rerun the make target, never this file.")
    lines = [head.rstrip(), "", textwrap.fill(stamp, 78), ""]

    lines += ["SRE factor", "----------", ""]
    text = (f"I_1 = {DESIGN_TAIL_UA:g} uA. Slew rates (V/us) are taken from 20 to 80 percent of the step, "
            "settling times (ns) to 1 mV from the source midpoint, and overshoots (mV) past the final value "
            "in the direction of the step. Idd (uA) is the analog supply current at rest after power-up. "
            "The row marked drawn is the cell of spice/ as it stands, whose mirror is one multi-finger "
            "device, and the other rows repeat the rectifier diode's device M times.")
    lines += [textwrap.fill(text, 78), ""]
    lines += table(factor_points, "M", factor_label) + [""]
    lines += [f".. image:: {figure}", ""]

    lines += ["SRE tail current", "----------------", ""]
    text = (f"M = {design}, units as above. I_1 is set by the SRE tail's width against its drawn "
            f"{DESIGN_TAIL_UA:g} uA, "
            "and both dead-zone sinks are scaled with it, so that the dead zone stays at 0.1 I_1. "
            "These points change the drawn core, so every run simulates the core's schematic.")
    lines += [textwrap.fill(text, 78), ""]
    lines += table(tail_points, "I_1 (uA)", lambda point: f"{point.tail_ua:g}") + [""]

    failed = [point for point in factor_points + tail_points if point.failures]
    missed = {point.name: point for point in factor_points + tail_points if point.misses}.values()
    lines += ["Failures and missed rows", "------------------------", ""]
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
    return "\n".join(lines).rstrip() + "\n", bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarcab.sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    variants = commands.add_parser("variants", help="write the variant cells of each point")
    variants.add_argument("points", nargs="+")
    variants.add_argument("--spice", default="spice")
    variants.add_argument("--out", required=True)
    report = commands.add_parser("record", help="write the record and the slew figure of a finished sweep")
    report.add_argument("--runs", required=True, help="folder of the points' runs, logs and exit statuses")
    report.add_argument("--factors", nargs="+", required=True, help="points of the M sweep")
    report.add_argument("--tails", nargs="+", required=True, help="points of the I_1 sweep")
    report.add_argument("--spice", default="spice")
    report.add_argument("--commit", required=True, help="file holding the commit that the runs were made at")
    report.add_argument("--head", required=True)
    report.add_argument("--out", required=True)
    report.add_argument("--figure", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "variants":
            for name in args.points:
                write_variant(name, args.spice, args.out)
            return 0

        from tarcab.plots import slew_figure

        design = design_factor((Path(args.spice) / f"{SRE_CELL}.spice").read_text())
        factor_points = [read_point(args.runs, name, corner, design)
                         for name in args.factors for corner in CORNERS]
        factor_points.sort(key=lambda point: (point.corner != "tt", point.factor, point.name == "design"))
        tail_points = [read_point(args.runs, name, "tt", design) for name in args.tails]
        tail_points.sort(key=lambda point: point.tail_ua)
        commit = Path(args.commit).read_text().strip()
        out = Path(args.out)
        figure = Path(args.figure)
        text, failed = record(factor_points, tail_points, design, commit, Path(args.head).read_text(),
                              figure.relative_to(out.parent).as_posix())
        slew_figure(factor_points, design, commit, figure)
        out.write_text(text)
    except (SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
