import math
import re
from dataclasses import dataclass, field

from tarcab.drift import (BITS, LEVELS, RESET_CODE, DriftError, nodesets, search_code, shifter_images,
                          switched_nodesets)
from tarcab.operating import offset
from tarcab.waveform import value_at

SEARCH_LEVELS = (0.2, 1.7)  # V, the two ends where a calibration may run
DECISION_TRIALS = 8  # transients allowed to bracket one decision threshold
HINT_TEMPERATURE = 27.0  # C, where the shared operating-point hints were made
SHUNT = ".option rshunt=1e12"  # last resort for an operating point that does not converge

# The FSM's synchroniser holds the slicer output as sampled five clock periods
# after COMPARE rises, so that is when a transient's decision is read.
DECISION_DELAY = 1.25e-6  # s

# The slicer is enabled in WAIT, long before the first COMPARE. A transient
# starts from the operating point with it parked, because Newton stalls on a
# comparator held at balance, and enables it well before COMPARE.
SLICER_AT = 5e-9  # s
COMPARE_AT = 200e-9  # s

# A decision must be a clean logic level on cmp_d
LOGIC_HIGH = 0.9
LOGIC_LOW = 0.1

# Nodes that check_logic reads, saved by a COMPARE transient at its TRACK start
LOGIC_NODES = (["xdut.bias_en", "xdut.bias_enb", "xdut.slicer_en", "xdut.compare", "ready_d"]
               + [f"xdut.{name}{bit}" for bit in range(BITS) for name in ("trim", "trimb")])


def level_name(level):
    """0.2 V is named 020, 1.7 V 170, as in the model's parameter names."""
    return f"{round(level * 100):03d}"


def toggled(bit):
    """The reset code with one bit flipped."""
    return RESET_CODE ^ 1 << bit


# STATIC FIGURES

@dataclass
class Static:
    offsets: dict  # level -> vout - vin at the reset code, V
    weights: dict  # level -> [rise of vout - vin as bit K goes from 0 to 1, for K = 0..5], V
    solutions: dict = field(default_factory=dict)  # (code, level) -> operating point
    images: dict = field(default_factory=dict)

    def offset_at(self, level):
        """vout - vin against code at one level, from the reset-code offset and the weights."""
        return lambda code: trim_offset(self.offsets[level], self.weights[level], code)

    def reset_points(self):
        """The solved reset-code point at each level, which hints every later point there."""
        return {level: self.solutions[(RESET_CODE, level)] for level in LEVELS}


def weights_from(offsets_by_code):
    """Trim weights at one level from offsets at the reset code and at each single-bit flip of it."""
    if RESET_CODE not in offsets_by_code:
        raise DriftError("no offset at the reset code")
    weights = []
    for bit in range(BITS):
        code = toggled(bit)
        if code not in offsets_by_code:
            raise DriftError(f"no offset at code {code:06b}")
        change = offsets_by_code[code] - offsets_by_code[RESET_CODE]
        weights.append(change if code >> bit & 1 else -change)
    return weights


def trim_offset(offset, weights, code):
    """vout - vin at a code, from the offset at the reset code and the weight of each bit."""
    if not 0 <= code < 1 << BITS:
        raise DriftError(f"code {code} is outside the DAC")
    total = offset
    for bit in range(BITS):
        total += weights[bit] * ((code >> bit & 1) - (RESET_CODE >> bit & 1))
    return total


def cold_start(bench, temperature=None, levels=LEVELS):
    """The reset code's operating point from the shared hints, trying each level in turn.

    The hints were made at 27 C. Where none converges at the corner's own
    temperature, the point is solved at 27 C first and taken from there, and
    last with the translinear loops hinted as well. A bench keeps the point it
    found, so a later caller gets it without the failed runs again.
    """
    if temperature in bench.cold_starts:
        return bench.cold_starts[temperature]
    bench.cold_starts[temperature] = found = find_cold_start(bench, temperature, levels)
    return found


def find_cold_start(bench, temperature, levels):
    failures = []
    for level in levels:
        try:
            [solution] = bench.solve(f"start_{level_name(level)}", RESET_CODE, bench.cold_hints(level),
                                     [(level, temperature)])
            return level, solution
        except DriftError as error:
            failures.append(str(error))
    corner = bench.temperature if temperature is None else temperature
    if corner is not None and corner != HINT_TEMPERATURE:
        for level in levels:
            try:
                [warm] = bench.solve(f"start_{level_name(level)}_warm", RESET_CODE, bench.cold_hints(level),
                                     [(level, HINT_TEMPERATURE)])
                [solution] = bench.solve(f"start_{level_name(level)}_corner", RESET_CODE,
                                         nodesets(warm, RESET_CODE, shifter_images(warm, RESET_CODE)),
                                         [(level, corner)])
                return level, solution
            except DriftError as error:
                failures.append(str(error))
    for level in levels:
        try:
            [solution] = bench.solve(f"start_{level_name(level)}_loops", RESET_CODE,
                                     bench.cold_hints(level, loops=True), [(level, temperature)])
            return level, solution
        except DriftError as error:
            failures.append(str(error))
    raise DriftError("no cold start converged: " + "; ".join(failures))


def solve_levels(bench, name, code, levels, bases, images, temperature=None):
    """Operating points of one code at each level, hinted by a solved point at that level.

    All levels are first solved in one run from the hints of the first. A
    later op in that run starts from the first level's hints, which failed on
    a few mismatch samples, so each level is then solved alone from its own.
    Once such a run has failed on a bench, its later codes go straight to one
    run a level, since each failed run spends minutes in ngspice's fallbacks.
    """
    if len(levels) > 1 and not bench.levels_apart:
        try:
            return bench.solve(name, code, nodesets(bases[levels[0]], code, images),
                               [(level, temperature) for level in levels])
        except DriftError:
            bench.levels_apart = True
    elif len(levels) == 1:
        [level] = levels
        return bench.solve(name, code, nodesets(bases[level], code, images), [(level, temperature)])
    solutions, failures = {}, {}
    for level in levels:
        try:
            [solutions[level]] = bench.solve(f"{name}_{level_name(level)}", code,
                                             nodesets(bases[level], code, images), [(level, temperature)])
        except DriftError as error:
            failures[level] = error

    # A level that still fails is reached by a DC sweep of the source from this
    # code's own point at the nearest level that converged, and solved from the
    # sweep's end. The SRE fault's copy lost 1.7 V at ss_cold from the 0.2 V
    # hints, the shunt below included.
    # Last, it is tried from the nearest point with 1 TOhm from every node to
    # ground. One sample at ff_cold needed it at 1.7 V, where Newton wandered on
    # the parked slicer's floating nodes. The shunt moved vout - vin by 0.9 uV
    # on a point that converges without it.
    for level, error in failures.items():
        if not solutions:
            raise error
        nearest = min(solutions, key=lambda solved: abs(solved - level))
        try:
            swept = bench.sweep(f"{name}_{level_name(level)}_sweep", code,
                                nodesets(solutions[nearest], code, images), nearest, level, temperature)
            [solutions[level]] = bench.solve(f"{name}_{level_name(level)}_swept", code,
                                             nodesets(swept, code, images), [(level, temperature)])
            continue
        except DriftError:
            pass
        hints = nodesets(solutions[nearest], code, images) + [SHUNT]
        [solutions[level]] = bench.solve(f"{name}_{level_name(level)}_shunt", code, hints, [(level, temperature)])
    return [solutions[level] for level in levels]


def measure_static(bench, temperature=None):
    """Offsets at the reset code and trim weights at 0.2, 0.95 and 1.7 V, from operating points."""
    first, start = cold_start(bench, temperature)
    images = shifter_images(start, RESET_CODE)
    others = [level for level in LEVELS if level != first]
    flips = [toggled(bit) for bit in range(BITS)]
    points = [(level, temperature) for level in LEVELS]

    def reset_code_rest():
        solved = solve_levels(bench, f"code_{RESET_CODE:02d}", RESET_CODE, others,
                              {level: start for level in others}, images, temperature)
        return dict(zip(others, solved))

    # One run for every flip saves a start of ngspice on each. The reset code's
    # other levels take the same hints when the cold start was at the first
    # level, so they open that run. A failed point sends every code back to
    # its own runs.
    plan = [(code, points) for code in flips]
    if first == LEVELS[0]:
        plan.insert(0, (RESET_CODE, [(level, temperature) for level in others]))
        rest = {}
    else:
        rest = reset_code_rest()
    # A merged run that lost a point sends every code to one run a level: a
    # run of one code's three levels lost the same point again on every such
    # sample at ff_cold (about 110 s of fallbacks each), where a converging
    # level costs about 2 s.
    try:
        solved_codes = bench.solve_codes("codes", plan, switched_nodesets(rest.get(LEVELS[0], start), images))
        rest = rest or dict(zip(others, solved_codes[RESET_CODE]))
    except DriftError:
        bench.levels_apart = True
        solved_codes = None
        rest = rest or reset_code_rest()
    bases = {**rest, first: start}
    if solved_codes is None:
        solved_codes = {code: solve_levels(bench, f"code_{code:02d}", code, LEVELS, bases, images, temperature)
                        for code in flips}

    solutions = {(RESET_CODE, level): solution for level, solution in bases.items()}
    by_level = {level: {RESET_CODE: offset(bases[level])} for level in LEVELS}
    for code in flips:
        for level, solution in zip(LEVELS, solved_codes[code]):
            solutions[(code, level)] = solution
            by_level[level][code] = offset(solution)
    offsets = {level: by_level[level][RESET_CODE] for level in LEVELS}
    weights = {level: weights_from(by_level[level]) for level in LEVELS}
    return Static(offsets, weights, solutions, images)


def solve_trimmed(bench, codes, static, temperature=None):
    """vout - vin at every level for each of codes, as a dictionary by code, from one run where it converges."""
    distinct = list(dict.fromkeys(codes))
    points = [(level, temperature) for level in LEVELS]
    bases = static.reset_points()
    try:
        solved = bench.solve_codes("after", [(code, points) for code in distinct],
                                   switched_nodesets(bases[LEVELS[0]], static.images))
    except DriftError:
        bench.levels_apart = True
        solved = {code: solve_levels(bench, f"after_{code:02d}", code, list(LEVELS), bases, static.images, temperature)
                  for code in distinct}
    return {code: {level: offset(solution) for level, solution in zip(LEVELS, solved[code])} for code in distinct}


# DECISION THRESHOLD

def bracket_threshold(decide, start_code, trials=DECISION_TRIALS):
    """Adjacent codes whose COMPARE decisions are low and high.

    decide(code) returns True for a high decision (vout - vin taken as
    positive). A raised code raises vout - vin, so the decision is low below
    the threshold and high above it.
    """
    if not 0 <= start_code < 1 << BITS:
        raise DriftError(f"start code {start_code} is outside the DAC")
    seen = {}
    code = start_code
    for _ in range(trials):
        seen[code] = decide(code)
        if seen[code] and code - 1 in seen and not seen[code - 1]:
            return code - 1, code
        if not seen[code] and code + 1 in seen and seen[code + 1]:
            return code, code + 1
        step = -1 if seen[code] else 1
        if not 0 <= code + step < 1 << BITS:
            raise DriftError(f"the decision is {'high' if seen[code] else 'low'} at code {code:06b}, "
                             "the end of the DAC, so its threshold lies beyond the trim range")
        code += step
    raise DriftError(f"no change of decision within {trials} codes of {start_code:06b}")


def first_positive_code(offset_at):
    """The lowest code whose vout - vin is positive, or the top code if none is."""
    for code in range(1 << BITS):
        if offset_at(code) > 0:
            return code
    return (1 << BITS) - 1


def start_point(trace, nodes):
    """Node voltages at the first point of a transient trace, keyed as in an operating point."""
    point = {}
    for node in nodes:
        column = f"v({node})"
        if column not in trace:
            raise DriftError(f"the trace holds no {column}")
        point[node] = float(trace[column][0])
    return point


def read_decision(trace, vddd, when):
    """Slicer level at the sampling time as True (high) or False, failing on an undecided level."""
    level = value_at(trace["time"], trace["v(cmp_d)"], when)
    if level >= LOGIC_HIGH * vddd:
        return True
    if level <= LOGIC_LOW * vddd:
        return False
    raise DriftError(f"cmp_d at {level:.3f} V at {when * 1e9:.0f} ns is neither low nor high")


# SEARCH WITH THE MODEL

def static_parameters(static):
    """The model's offset and trim weight at each level."""
    parameters = {}
    for level in LEVELS:
        name = level_name(level)
        parameters[f"vos_{name}"] = static.offsets[level]
        for bit in range(BITS):
            parameters[f"w{bit}_{name}"] = static.weights[level][bit]
    return parameters


def model_parameters(static, thresholds):
    """Parameters of the buffer model for this sample.

    thresholds holds, for each search level, the vout - vin in TRACK above
    which COMPARE decides high. The model adds its negative to the input in
    COMPARE.
    """
    parameters = static_parameters(static)
    for level in SEARCH_LEVELS:
        parameters[f"decision_{level_name(level)}"] = -thresholds[level]
    return parameters


def expected_code(offset_at, threshold):
    """The code that the FSM's rule finds when COMPARE decides high above threshold."""
    code, _ = search_code(lambda code: offset_at(code) - threshold)
    return code


def code_from_levels(levels, vddd):
    """The trim code from the six trim outputs, most significant first, failing on an undecided bit."""
    if len(levels) != BITS:
        raise DriftError(f"{len(levels)} trim levels, expected {BITS}")
    code = 0
    for value in levels:
        if not math.isfinite(value):
            raise DriftError(f"a trim output is {value}")
        if value >= LOGIC_HIGH * vddd:
            bit = 1
        elif value <= LOGIC_LOW * vddd:
            bit = 0
        else:
            raise DriftError(f"a trim output sits at {value:.3f} V, between the logic levels")
        code = code << 1 | bit
    return code


def read_final(log):
    """Final levels that the model deck prints as 'final NAME = VALUE'."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*final_(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DriftError(f"unreadable final level '{line.strip()}'") from None
    return found


def worst_after(offsets_by_search):
    """The offset of largest magnitude over every search level and every input level, with its sign."""
    values = [value for offsets in offsets_by_search.values() for value in offsets.values()]
    if not values:
        raise DriftError("no trimmed offset to judge")
    if not all(math.isfinite(value) for value in values):
        raise DriftError(f"a trimmed offset is not finite: {values}")
    return max(values, key=abs)
