import math
import re
import textwrap

RESET_CODE = 0b100000
BITS = 6
LEVELS = (0.2, 0.95, 1.7)  # V
SEARCH_LEVEL = 0.2  # V, where the system bench calibrates
TRIM_TEMPERATURE = 27.0  # C
HOLD_TEMPERATURES = (0.0, 105.0)  # C

# Node levels that a sound operating point must show, as fractions of the supply
LOGIC_HIGH = 0.9
LOGIC_LOW = 0.1


class DriftError(Exception):
    pass


# RAW FILES

def read_ascii_raw(text):
    """Vectors of the one plot in an ngspice ASCII raw file, as lists of floats."""
    lines = text.splitlines()
    names = []
    points = None
    count = None
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise DriftError("raw file holds complex data, expected an operating point")
        elif line.startswith("Variables:"):
            if count is None:
                raise DriftError("raw file gives no variable count before its variables")
            for _ in range(count):
                if position >= len(lines):
                    raise DriftError("raw file ends inside its variable list")
                fields = lines[position].split()
                position += 1
                if len(fields) < 3:
                    raise DriftError(f"unreadable variable line '{lines[position - 1].strip()}'")
                names.append(fields[1].lower())
        elif line.startswith("Values:"):
            break
    else:
        raise DriftError("raw file has no Values section")
    if not names or not points:
        raise DriftError("raw file has no variables or no points")

    fields = " ".join(lines[position:]).split()
    expected = points * (count + 1)
    if len(fields) != expected:
        raise DriftError(f"raw file holds {len(fields)} fields, expected {expected}")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise DriftError(f"raw file point {row[0]} found where {point} was due")
        for name, field in zip(names, row[1:]):
            try:
                value = float(field)
            except ValueError:
                raise DriftError(f"unreadable value '{field}' of {name}") from None
            vectors[name].append(value)
    return vectors


def operating_point(text):
    """Node voltages of a one-point raw file, keyed by node name without v()."""
    return node_voltages(read_ascii_raw(text))


def sweep_end(text):
    """Node voltages at the last point of a DC sweep's raw file, keyed as operating_point() keys them."""
    vectors = read_ascii_raw(text)
    if "v(v-sweep)" not in vectors:
        raise DriftError("raw file holds no DC sweep")
    return node_voltages({name: values[-1:] for name, values in vectors.items() if name != "v(v-sweep)"})


def node_voltages(vectors):
    """Node voltages of one-point vectors, keyed by node name without v()."""
    solution = {}
    for name, values in vectors.items():
        if len(values) != 1:
            raise DriftError(f"{name} has {len(values)} points, expected one")
        if not math.isfinite(values[0]):
            raise DriftError(f"{name} is {values[0]}")
        # device-internal nodes (n.x1.m1#di) take no nodeset
        if "#" in name:
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            solution[match.group(1)] = values[0]
        elif not name.startswith("i("):
            solution[name] = values[0]
    if not solution:
        raise DriftError("raw file holds no node voltage")
    return solution


# CHECKS

def check_log(text):
    """Fail on any ngspice error, on its transient fallback and on a not-a-number."""
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "transient op" in lowered or "aborted" in lowered:
            raise DriftError(f"ngspice: {line.strip()}")
        if re.search(r"\bnan\b", lowered):
            raise DriftError(f"ngspice printed a not-a-number: {line.strip()}")


def check_temperatures(text, expected):
    """The analyses ran at the temperatures asked for, in order."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise DriftError(f"analyses ran at {found} C, expected {list(expected)} C")


def check_logic(solution, code, vdd, vddd):
    """The bias is on, the slicer and COMPARE are off, ready is high and every trim bit is as set."""
    def level(node):
        if node not in solution:
            raise DriftError(f"node {node} is missing from the operating point")
        return solution[node]

    def expect(node, high, supply):
        value = level(node)
        if high and value < LOGIC_HIGH * supply or not high and value > LOGIC_LOW * supply:
            raise DriftError(f"{node} at {value:.3f} V, expected {'high' if high else 'low'}")

    expect("xdut.bias_en", True, vdd)
    expect("xdut.bias_enb", False, vdd)
    expect("xdut.slicer_en", False, vdd)
    expect("xdut.compare", False, vdd)
    expect("ready_d", True, vddd)
    for bit in range(BITS):
        high = bool(code >> bit & 1)
        expect(f"xdut.trim{bit}", high, vdd)
        expect(f"xdut.trimb{bit}", not high, vdd)


# SEARCH

def search_code(offset_at, bits=BITS):
    """Successive approximation with the FSM's rule: a trial bit stays set unless vout - vin is positive.

    offset_at(code) returns vout - vin with that code. The first trial is the
    reset code. Returns the final code and the (code, offset) of every trial.
    """
    decided = 0
    trials = []
    for bit in reversed(range(bits)):
        code = decided | 1 << bit
        offset = offset_at(code)
        if not math.isfinite(offset):
            raise DriftError(f"offset at code {code:06b} is {offset}")
        trials.append((code, offset))
        if offset <= 0:
            decided = code
    return decided, trials


# FIGURES

def trim_step(trials):
    """Offset change per code between the first two trials, which lie 16 codes apart."""
    if len(trials) < 2:
        raise DriftError("fewer than two trials to take the trim step from")
    (first_code, first), (second_code, second) = trials[:2]
    if first_code == second_code:
        raise DriftError(f"both trials at code {first_code:06b}")
    return (second - first) / (second_code - first_code)


def worst_offset(offsets):
    """The offset of largest magnitude over the input levels, with its sign."""
    if not offsets:
        raise DriftError("no offset to judge")
    for level, value in offsets.items():
        if not math.isfinite(value):
            raise DriftError(f"offset at {level} V is {value}")
    return max(offsets.values(), key=abs)


def worst_change(reference, held):
    """The change from reference to held at the input level where it is largest, with its sign."""
    if not reference or set(reference) != set(held):
        raise DriftError(f"levels {sorted(held)} do not match the reference levels {sorted(reference)}")
    return worst_offset({level: held[level] - reference[level] for level in reference})


# NODESETS

def shifter_nodes(solution, bit):
    """Nodes that belong to the level shifter and driver of one trim bit."""
    own = {f"trim{bit}_d", f"xdut.trim{bit}", f"xdut.trimb{bit}"}
    prefix = f"xdut.xsh_trim{bit}."
    return sorted(node for node in solution if node in own or node.startswith(prefix))


def shifter_images(solution, code):
    """The shifter node voltages of a set and of a cleared bit, taken from a solved code that has both."""
    set_bits = [bit for bit in range(BITS) if code >> bit & 1]
    clear_bits = [bit for bit in range(BITS) if not code >> bit & 1]
    if not set_bits or not clear_bits:
        raise DriftError(f"code {code:06b} has no set or no cleared bit to copy")
    images = {}
    for high, bit in ((True, set_bits[0]), (False, clear_bits[0])):
        images[high] = {re.sub(rf"(trimb?){bit}(?![0-9])", r"\1{bit}", node): solution[node]
                        for node in shifter_nodes(solution, bit)}
    return images


def nodesets(solution, code, images):
    """Nodeset lines for every node of a solved point, with each trim shifter put in its state for code."""
    values = dict(solution)
    for bit in range(BITS):
        image = images[bool(code >> bit & 1)]
        for template, value in image.items():
            node = template.replace("{bit}", str(bit))
            if node not in values:
                raise DriftError(f"shifter node {node} is missing from the operating point")
            values[node] = value
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(values.items())]


def bit_parameter(bit):
    return f"trim_bit{bit}"


def switched_nodesets(solution, images):
    """Nodeset lines as nodesets() gives them, with each trim shifter's state taken from its bit parameter (0 or 1)."""
    values = {node: f"{value:.9g}" for node, value in solution.items()}
    if set(images[True]) != set(images[False]):
        raise DriftError("the set and cleared shifter images hold different nodes")
    for bit in range(BITS):
        flag = bit_parameter(bit)
        for template in sorted(images[True]):
            node = template.replace("{bit}", str(bit))
            if node not in values:
                raise DriftError(f"shifter node {node} is missing from the operating point")
            high, low = images[True][template], images[False][template]
            values[node] = f"{{{flag}*{high:.9g}+(1-{flag})*{low:.9g}}}"
    return [f".nodeset v({node})={value}" for node, value in sorted(values.items())]


# SYSTEM BENCH OVER SEEDS

OFFSET_LIMIT = 1.0  # mV, the specification's trimmed offset
CYCLE_LIMIT = 256


def read_figures(text):
    """Figures printed as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def first_error(text):
    for line in text.splitlines():
        if "error" in line.lower() or line.startswith("system_post:"):
            return line.strip()
    return None


def seed_result(folder):
    """Seed, cycles and trimmed offset of one system run, or the reason it gave none."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DriftError(f"{folder}: no run.sp")
    seeds = re.findall(r"^\.option seed=(\d+)", deck.read_text(), re.MULTILINE)
    result = {"seed": int(seeds[0]) if seeds else None, "cycles": None, "offset_mv": None, "failure": None}
    post = folder / "post.log"
    run = folder / "run.log"
    figures = read_figures(post.read_text()) if post.is_file() else {}
    if "cal_cycles" in figures and "offset_after_mv" in figures:
        result["cycles"] = int(figures["cal_cycles"])
        result["offset_mv"] = figures["offset_after_mv"]
        if abs(result["offset_mv"]) > OFFSET_LIMIT:
            result["failure"] = f"offset beyond {OFFSET_LIMIT:g} mV"
        elif result["cycles"] > CYCLE_LIMIT:
            result["failure"] = f"more than {CYCLE_LIMIT} cycles"
        return result
    for log in (post, run):
        if log.is_file() and first_error(log.read_text()):
            result["failure"] = first_error(log.read_text())
            return result
    result["failure"] = "no cycle count or offset was printed"
    return result


def sample_folders(folder, corner="tt"):
    folders = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            folders[int(match.group(1))] = path
    return [folders[number] for number in sorted(folders)]


def seed_line(label, result):
    cycles = "" if result["cycles"] is None else str(result["cycles"])
    offset = "" if result["offset_mv"] is None else f"{result['offset_mv']:+.4f}"
    status = "within limits" if result["failure"] is None else result["failure"]
    return f"{label:<7}  {cycles:>6}  {offset:>11}  {status}"


def seed_record(runs, expected, commit, drawn):
    """The reStructuredText record of a system run over mismatch seeds."""
    samples = sample_folders(runs)
    if not samples:
        raise DriftError(f"{runs}: no sample folder")
    results = [seed_result(path) for path in samples]
    missing = expected - len(results)
    passed = [result for result in results if result["failure"] is None]
    offsets = [result["offset_mv"] for result in results if result["offset_mv"] is not None]
    netlists = (f"{', '.join(drawn)} extracted from {'its' if len(drawn) == 1 else 'their'} drawn layout, "
                "every other cell as its schematic" if drawn else "every cell as its schematic")

    text = [
        "The system bench runs the whole buffer on transistors with the calibration FSM in d_cosim: "
        "power-up, calibration with the input at 0.2 V, then both 1.5 V steps. "
        "A run takes a few minutes, so mismatch seeds are run outside CI by ``make system-seeds``, "
        "which writes this page. "
        "For each seed we give the clock cycles from the reset release to cal_done and vout - vin "
        "on transistors after cal_done (system.offset_after_mv).",
    ]
    lines = ["System bench over mismatch seeds", "================================", ""]
    lines += [textwrap.fill(paragraph, 78) for paragraph in text]
    lines += [
        "",
        "Run",
        "---",
        "",
        f"- Commit {commit}, typical corner (tt, 3.3 V, 27 C).",
        textwrap.fill(f"- Netlists: {netlists}.", 78, subsequent_indent="  "),
        f"- {len(results)} of {expected} seeds gave a run folder.",
        "",
        "Results",
        "-------",
        "",
        "The nominal row is the same bench without mismatch.",
        "",
        "=======  ======  ===========  ====================================",
        "Seed     Cycles  Offset (mV)  Result",
        "=======  ======  ===========  ====================================",
    ]
    nominal = runs / "tt"
    if nominal.is_dir():
        lines.append(seed_line("nominal", seed_result(nominal)))
    for result in results:
        lines.append(seed_line("?" if result["seed"] is None else str(result["seed"]), result))
    lines += ["=======  ======  ===========  ====================================", ""]

    summary = []
    if offsets:
        worst = max(offsets, key=abs)
        mean = sum(offsets) / len(offsets)
        sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5 if len(offsets) > 1 else 0.0
        summary.append(f"Over the {len(offsets)} seeds that printed an offset, the worst is {worst:+.4f} mV, "
                       f"the mean {mean:+.4f} mV and the standard deviation {sigma:.4f} mV.")
    failed = len(results) - len(passed) + max(missing, 0)
    if failed:
        summary.append(f"{failed} of {expected} seeds failed or missed a limit "
                       f"(offset within {OFFSET_LIMIT:g} mV either way, at most {CYCLE_LIMIT} cycles), as listed above.")
    else:
        summary.append(f"Every seed kept its offset within {OFFSET_LIMIT:g} mV either way and calibrated within {CYCLE_LIMIT} cycles.")
    lines.append(textwrap.fill(" ".join(summary), 78))
    return "\n".join(lines) + "\n"


def drawn_cells(config):
    """Cells that a configuration simulates from their layout."""
    import tomllib

    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]


def main(arguments=None):
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description="write the record of a system run over mismatch seeds")
    parser.add_argument("runs", type=Path, help="the system bench's folder of runs")
    parser.add_argument("--expected", type=int, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--config", type=Path, required=True, help="the configuration that holds the layout keys")
    options = parser.parse_args(arguments)
    print(seed_record(options.runs, options.expected, options.commit, drawn_cells(options.config)), end="")


if __name__ == "__main__":
    main()
