import math
import re
from pathlib import Path

import numpy as np

from tarcab.drift import LEVELS
from tarcab.measure import SETTLE_BAND, final_value, find_edges
from tarcab.operating import SHORT_OPTRAN
from tarcab.waveform import WaveformError, check_trace, crossings, value_at

ROOT = Path(__file__).resolve().parents[1]
SOURCE_RESISTANCE = 10e3  # ohm
EDGES = ("rise", "fall")

# Slew and input coupling are read between these fractions of the output step,
# as in measure.slew_rate.
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8

# The SRE's shape is fitted to its mirror current as it falls from 90 % to 5 %
# of its value while vout slews, which is taken up to half of the output step.
SRE_FIT_FROM = 0.9
SRE_FIT_TO = 0.05
SRE_LEAST_CURRENT = 1e-6  # A, below which the SRE is taken as never on
SRE_KNEE = 0.01  # share over which the model rounds the rectifier's knee
PLATEAU_END = 0.5

# A dead share of at least 0.05 keeps the model's SRE current at rest below a
# few nA, as on transistors.
SRE_LEAST_DEAD = 0.05

# The overload recovery is fitted to the first stage's current from 75 % of
# the output step to 10 ns after vin - vout first changes sign.
RECOVERY_FROM = 0.75
RECOVERY_AFTER = 10e-9  # s
RECOVERY_LONGEST = 20e-9  # s
RECOVERY_STEERED = 0.5  # steered share of the pair above which the fold is taken as overloaded
GRID = 0.1e-9  # s, on which derivatives of the waveform are taken

# The input coupling is fitted over this long after each source edge, by then
# the output has settled
INPUT_WINDOW = 150e-9  # s
KICK_WIDTH = 0.01  # V of vin - vout over which the model's coupling changes edge


class ModelError(Exception):
    pass


class NoRing(ModelError):
    """A step's tail that settles without a ring to fit."""


def level_name(level):
    return f"{round(level * 100):03d}"


# DECKS

def expand(path, replace=None):
    """Deck text with every $ROOT include inlined; replace maps an include's project path to other text."""
    replace = replace or {}
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+\$ROOT/(\S+)\s*", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
        elif match.group(1) in replace:
            lines.append(replace[match.group(1)])
        else:
            lines.append(expand(ROOT / match.group(1), replace))
    return "\n".join(lines)


def command_deck(path, header, netlist, parameters=None, replace=None, save=(), columns=(), control=(),
                 lines=None, own_control=False):
    """A bench deck for a command run: the corner's header and netlist (None leaves it out), then the
    deck's own lines after its title.

    parameters overrides .param lines that the deck already has, lines maps
    whole lines of the deck to their new text, save and columns extend its
    save and wrdata lines, and control goes before .endc; with own_control,
    control takes the place of the deck's own analyses and measures.
    """
    title, *body = expand(path, replace).splitlines()
    for old, new in (lines or {}).items():
        found = [number for number, line in enumerate(body) if line.strip() == old]
        if len(found) != 1:
            raise ModelError(f"{path}: {len(found)} lines read '{old}', expected one")
        body[found[0]] = new
    if own_control:
        starts = [number for number, line in enumerate(body) if line.strip().lower() == ".control"]
        ends = [number for number, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise ModelError(f"{path}: {len(starts)} .control and {len(ends)} .endc lines, expected one of each")
        body[starts[0] + 1:ends[0]] = ["set num_threads=1"]
    text = "\n".join(body)
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"{path}: {count} lines set {name}, expected one")
    for keyword, extra in (("save", save), ("wrdata", columns)):
        if extra:
            text, count = re.subn(rf"^({keyword} .*)$", lambda match: match.group(1) + " " + " ".join(extra),
                                  text, flags=re.MULTILINE)
            if count != 1:
                raise ModelError(f"{path}: {count} {keyword} lines, expected one")
    # a point that the deck loses fails at once, as in the operating-point decks
    text, count = re.subn(r"^\.control$", lambda match: match.group(0) + "\n" + SHORT_OPTRAN, text,
                          flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"{path}: {count} .control lines, expected one")
    if control:
        text, count = re.subn(r"^\.endc$", lambda match: "\n".join(control) + "\n.endc", text, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"{path}: {count} .endc lines, expected one")
    includes = [f".include {path}" for path in (header, netlist) if path is not None]
    return "\n".join([title, *includes, text, ""])


def parameter_names(source):
    """Names of the parameters that a Verilog-A module declares."""
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.MULTILINE))


def model_card(name, parameters, known):
    """A .model line for the buffer, refusing a parameter that the model does not have."""
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise ModelError(f"the model has no parameter {', '.join(unknown)}")
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is {value}")
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items()))
    return f".model {name} tarcab_buffer {values}"


# SMALL SIGNAL

def two_pole(crossover, phase_margin):
    """Unity-gain frequency of the integrator and second pole, in Hz, that give a loop gain
    crossing 0 dB at crossover (Hz) with phase_margin (degrees)."""
    if not (math.isfinite(crossover) and crossover > 0):
        raise ModelError(f"crossover of {crossover} Hz")
    if not (math.isfinite(phase_margin) and 0 < phase_margin < 90):
        raise ModelError(f"phase margin of {phase_margin} degrees is outside what two poles give")
    second = crossover / math.tan(math.radians(90 - phase_margin))
    unity = crossover * math.sqrt(1 + (crossover / second) ** 2)
    return unity, second


# STEP FIGURES

def output_window(time, output, edge, final):
    """Times at which the output first passes 20 % and 80 % of its step."""
    initial = value_at(time, output, edge.start)
    step = final - initial
    if step * edge.direction <= 0:
        raise ModelError(f"output steps {step * 1e3:.3f} mV against the source edge at {edge.mid:.6g} s")
    times = []
    after = edge.start
    for fraction in (LOW_FRACTION, HIGH_FRACTION):
        found = crossings(time, output, initial + fraction * step, edge.direction)
        found = found[(found >= after) & (found <= edge.end)]
        if len(found) == 0:
            raise ModelError(f"output never reaches {fraction:.0%} of its step after {edge.mid:.6g} s")
        after = float(found[0])
        times.append(after)
    return times[0], times[1], initial


def edge_figures(trace, sre_current=None):
    """Per edge: slew rate (V/s), the output's start and final values, and the mean of vin less
    its source (the kick) while vout slews from 20 to 80 %.

    trace holds time, v(vsrc), v(vout) and v(vin); sre_current maps an edge
    name to its SRE mirror current, whose shape is then fitted too.
    """
    try:
        time, source = check_trace(trace["time"], trace["v(vsrc)"])
        _, output = check_trace(time, trace["v(vout)"])
        _, vin = check_trace(time, trace["v(vin)"])
        figures = {}
        for edge in find_edges(time, source):
            name = "rise" if edge.direction > 0 else "fall"
            final = final_value(time, output, edge)
            start, stop, initial = output_window(time, output, edge, final)
            inside = (time >= start) & (time <= stop)
            level = value_at(time, source, edge.end)
            figure = {
                "slew": (HIGH_FRACTION - LOW_FRACTION) * abs(final - initial) / (stop - start),
                "kick": float(np.mean(vin[inside] - level)),
                "target": final,
                "initial": initial,
            }
            if sre_current is not None:
                _, current = check_trace(time, sre_current[name])
                middle = crossings(time, output, initial + PLATEAU_END * (final - initial), edge.direction)
                middle = middle[(middle >= start) & (middle <= stop)]
                if len(middle) == 0:
                    raise ModelError(f"output never passes half its step after {edge.mid:.6g} s")
                figure["sre_scale"], figure["sre_dead"] = sre_shape(time, vin - output, current, edge,
                                                                    (start, float(middle[0])))
            figures[name] = figure
    except (KeyError, WaveformError) as error:
        raise ModelError(f"step waveform: {error}") from None
    return figures


def sre_share(difference, scale, dead):
    """The model's share of the SRE's full current at an input difference in the edge's direction."""
    excess = (np.tanh(np.asarray(difference) / scale) - dead) / SRE_KNEE
    return SRE_KNEE * (np.maximum(excess, 0) + np.log1p(np.exp(-np.abs(excess)))) / (1 - dead)


def sre_shape(time, difference, current, edge, plateau_window):
    """Steering scale (V) and dead share of the SRE, fitted to its mirror current as the SRE turns off.

    The current is taken relative to its median over plateau_window (start,
    stop), while vout slews with the SRE fully on, and fitted by least squares
    from its fall through 90 % to its fall through 5 %.
    """
    time, current = check_trace(time, current)
    _, difference = check_trace(time, difference)
    start, stop = plateau_window
    plateau_samples = current[(time >= start) & (time <= stop)]
    if len(plateau_samples) < 3:
        raise ModelError(f"too few samples of the SRE current while vout slews after {edge.mid:.6g} s")
    plateau = float(np.median(plateau_samples))
    if plateau < SRE_LEAST_CURRENT:
        raise ModelError(f"SRE mirror current is {plateau * 1e9:.1f} nA while vout slews after {edge.mid:.6g} s")

    after = (time >= stop) & (time <= edge.end)
    bounds = []
    for fraction in (SRE_FIT_FROM, SRE_FIT_TO):
        found = crossings(time[after], current[after], fraction * plateau, -1)
        found = found[found >= (bounds[-1] if bounds else stop)]
        if len(found) == 0:
            raise ModelError(f"SRE mirror current never falls to {fraction:.0%} of {plateau * 1e6:.2f} uA "
                             f"after the edge at {edge.mid:.6g} s")
        bounds.append(float(found[0]))
    inside = (time >= bounds[0]) & (time <= bounds[1])
    size = difference[inside] * edge.direction
    share = current[inside] / plateau
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"too few samples as the SRE turns off after the edge at {edge.mid:.6g} s")
    if not size[0] > max(size[-1], 0):
        raise ModelError(f"SRE current does not fall with |vin - vout| on the edge at {edge.mid:.6g} s")

    def misfit(scale, dead):
        return float(np.mean((sre_share(size, scale, dead) - share) ** 2))

    best = None
    for dead in np.linspace(SRE_LEAST_DEAD, 0.95, 181):
        low, high = math.log(0.01), math.log(3.0)
        for _ in range(60):
            third = (high - low) / 3
            if misfit(math.exp(low + third), dead) < misfit(math.exp(high - third), dead):
                high -= third
            else:
                low += third
        scale = math.exp(0.5 * (low + high))
        error = misfit(scale, dead)
        if best is None or error < best[0]:
            best = (error, scale, float(dead))
    return best[1], best[2]


# SLEW FIT

def in_range(level):
    """The model's level, held within 0.1 to 1.8 V by knees 20 mV wide."""
    low, high = (np.asarray(level) - 0.1) / 0.02, (np.asarray(level) - 1.8) / 0.02
    return 0.1 + 0.02 * (np.maximum(low, 0) + np.log1p(np.exp(-np.abs(low)))
                         - np.maximum(high, 0) - np.log1p(np.exp(-np.abs(high))))


def across_range(at020, at095, at170, level):
    """The model's quadratic through the three calibration levels."""
    t = (in_range(level) - 0.95) / 0.75
    return at095 + 0.5 * (at170 - at020) * t + 0.5 * (at170 + at020 - 2 * at095) * t * t


def stage_rate(difference, gm, tail, sre=0.0, sre_scale=1.0, sre_dead=0.5):
    """The model's first-stage current over its integrating capacitance, in V/s, at one input
    difference taken in the edge's direction; gm is over the same capacitance."""
    return tail * math.tanh(gm * difference / tail) + sre * sre_share(difference, sre_scale, sre_dead)


def window_time(figure, gm_at, tail, sre=0.0, sre_scale=1.0, sre_dead=0.5, steps=400):
    """Time the model takes from 20 % to 80 % of the step.

    vin stays at the target plus the measured kick, and vout moves at the
    rate that the first stage gives at each level; gm_at(level) is gm over
    the integrating capacitance.
    """
    target, initial, kick = figure["target"], figure["initial"], figure["kick"]
    step = target - initial
    direction = 1.0 if step > 0 else -1.0
    total = 0.0
    for k in range(steps):
        level = initial + step * (LOW_FRACTION + (HIGH_FRACTION - LOW_FRACTION) * (k + 0.5) / steps)
        difference = (target + kick - level) * direction
        if difference <= 0:
            raise ModelError(f"vin sits behind vout at {level:.3f} V, so the model cannot slew there")
        rate = stage_rate(difference, gm_at(level), tail, sre, sre_scale, sre_dead)
        total += abs(step) * (HIGH_FRACTION - LOW_FRACTION) / steps / rate
    return total


def solve_rate(window, window_of, low, high, iterations=60):
    """The value in [low, high] for which window_of(value), falling with value, equals window."""
    if not window_of(high) < window < window_of(low):
        raise ModelError(f"no rate between {low:.4g} and {high:.4g} V/s gives a 20 to 80 % time "
                         f"of {window * 1e9:.2f} ns")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if window_of(middle) > window:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_slew(with_sre, without_sre, gm_at):
    """Slew parameters of the model, in V/s, from the edge figures of the two steps.

    The bare tail is fitted to the step without the SRE, then the SRE's added
    current to the step with it, each so that the model crosses 20 to 80 % of
    its step in the time that the transistors took.
    """
    parameters = {}
    for edge in EDGES:
        bare, full = without_sre[edge], with_sre[edge]
        bare_window = (HIGH_FRACTION - LOW_FRACTION) * abs(bare["target"] - bare["initial"]) / bare["slew"]
        tail = solve_rate(bare_window, lambda value: window_time(bare, gm_at, value),
                          0.2 * bare["slew"], 5 * bare["slew"])
        full_window = (HIGH_FRACTION - LOW_FRACTION) * abs(full["target"] - full["initial"]) / full["slew"]
        if full_window >= window_time(full, gm_at, tail):
            raise ModelError(f"the {edge} edge is no faster with the SRE ({full['slew'] * 1e-6:.2f} V/us) "
                             f"than without it ({bare['slew'] * 1e-6:.2f} V/us)")
        sre = solve_rate(full_window, lambda value: window_time(full, gm_at, tail, value, full["sre_scale"],
                                                                full["sre_dead"]),
                         0.0, 20 * full["slew"])
        parameters[f"sr_{edge}_nosre"] = tail
        parameters[f"sr_{edge}"] = tail + sre
        parameters[f"sre_scale_{edge}"] = full["sre_scale"]
        parameters[f"sre_dead_{edge}"] = full["sre_dead"]
    return parameters


# OVERLOAD RECOVERY

def lag(time, values, tau):
    """values through a first-order lag of time constant tau, starting settled."""
    if tau <= 0:
        return np.array(values, dtype=float)
    held = np.empty(len(values))
    held[0] = values[0]
    keep = np.exp(-np.diff(time) / tau)
    for k in range(1, len(values)):
        held[k] = values[k] + (held[k - 1] - values[k]) * keep[k - 1]
    return held


def first_stage(time, difference, gm, parameters, recover_rise=0.0, recover_fall=0.0):
    """The model's first-stage current over its integrating capacitance, in V/s, along a trajectory
    of vin - vout; gm is over the same capacitance at each sample."""
    rise, fall = parameters["sr_rise_nosre"], parameters["sr_fall_nosre"]
    main = np.where(difference > 0, rise * np.tanh(gm * difference / rise), fall * np.tanh(gm * difference / fall))
    total = main.copy()
    for direction, limit, tau in ((+1, rise, recover_rise), (-1, fall, recover_fall)):
        steered = sre_share(direction * difference, limit / gm, RECOVERY_STEERED)
        total += np.maximum(lag(time, steered, tau) - steered, 0) * (direction * limit - main)
    total += (parameters["sr_rise"] - rise) * sre_share(difference, parameters["sre_scale_rise"],
                                                        parameters["sre_dead_rise"])
    total -= (parameters["sr_fall"] - fall) * sre_share(-difference, parameters["sre_scale_fall"],
                                                        parameters["sre_dead_fall"])
    return total


def step_traces(trace):
    """Time, source, vout, vin and the two edges of a written step, failing on a garbled one."""
    try:
        time, source = check_trace(trace["time"], trace["v(vsrc)"])
        _, output = check_trace(time, trace["v(vout)"])
        _, vin = check_trace(time, trace["v(vin)"])
        edges = find_edges(time, source)
    except (KeyError, WaveformError) as error:
        raise ModelError(f"step waveform: {error}") from None
    return time, source, output, vin, edges


def fit_recovery(trace, parameters):
    """Overload recovery time of each edge, in s.

    The first stage's current over the integrating capacitance is read from
    the transistor step as the rate of the integrator's output, which leads
    vout by the second pole. The recovery time is the one for which the
    model's first stage, driven by the transistors' own vin - vout, fits that
    rate best as the slew ends.
    """
    time, source, output, vin, edges = step_traces(trace)
    ugb = [parameters[f"ugb_{level_name(level)}"] for level in LEVELS]
    second = [parameters[f"f2_{level_name(level)}"] for level in LEVELS]
    found = {}
    for edge in edges:
        name = "rise" if edge.direction > 0 else "fall"
        grid = np.arange(edge.start, edge.end, GRID)
        vout = np.interp(grid, time, output)
        difference = np.interp(grid, time, vin) - vout
        integrator = vout + np.gradient(vout, grid) / (2 * math.pi * across_range(*second, vout))
        rate = np.gradient(integrator, grid)
        gm = 2 * math.pi * across_range(*ugb, vout)

        initial, final = vout[0], vout[-1]
        passed = np.nonzero((vout - initial) * edge.direction >= RECOVERY_FROM * abs(final - initial))[0]
        if len(passed) == 0:
            raise ModelError(f"output never passes {RECOVERY_FROM:.0%} of its step after {edge.mid:.6g} s")
        begin = passed[0]
        turned = np.nonzero(difference[begin:] * edge.direction <= 0)[0]
        if len(turned) == 0:
            # a damped edge never crosses vin, so its slew ends where vout comes within the band
            turned = np.nonzero(difference[begin:] * edge.direction <= SETTLE_BAND)[0]
        if len(turned) == 0:
            raise ModelError(f"vin - vout never comes within {SETTLE_BAND * 1e3:g} mV after the edge at "
                             f"{edge.mid:.6g} s")
        end = begin + turned[0] + int(round(RECOVERY_AFTER / GRID))
        slewing = np.nonzero((vout - initial) * edge.direction >= LOW_FRACTION * abs(final - initial))[0][0]
        span = slice(slewing, min(end, len(grid)))
        window = slice(begin - slewing, end - slewing)

        def misfit(tau):
            recover = {"recover_rise": tau} if name == "rise" else {"recover_fall": tau}
            model = first_stage(grid[span], difference[span], gm[span], parameters, **recover)
            return float(np.sqrt(np.mean((model[window] - rate[span][window]) ** 2)))

        choices = np.arange(0, RECOVERY_LONGEST + GRID / 2, GRID)
        errors = [misfit(tau) for tau in choices]
        found[name] = float(choices[int(np.argmin(errors))])
    return found


# INPUT COUPLING

def held_fall(time, vout, vin, parameters):
    """The model's held share after a falling slew along a trajectory, from its recovery time."""
    gm = 2 * math.pi * across_range(*[parameters[f"ugb_{level_name(level)}"] for level in LEVELS], vout)
    steered = sre_share(vout - vin, parameters["sr_fall_nosre"] / gm, RECOVERY_STEERED)
    return lag(time, steered, parameters["recover_fall"])


def input_charges(time, source, vin, vout, held, cin, windows):
    """cin_rise, cin_fall (F) and qin_fall (C) that best give the charge taken from vin.

    That charge is the integral of the source current less what cin holds.
    The model takes (cin_fall + (cin_rise - cin_fall) s) (vin - vout) - qin_fall
    held, with s the edge switch at zero difference, and a linear least-squares
    fit over each window (start, stop) gives the three, with an offset per
    window.
    """
    current = (source - vin) / SOURCE_RESISTANCE
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))) - cin * vin
    difference = vin - vout
    switch = 0.5 * (1 + np.tanh(difference / KICK_WIDTH))
    rows, targets = [], []
    for number, (start, stop) in enumerate(windows):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise ModelError(f"too few samples from {start:.6g} to {stop:.6g} s to fit the input coupling")
        offsets = np.zeros((np.count_nonzero(inside), len(windows)))
        offsets[:, number] = 1
        rows.append(np.column_stack([difference[inside] * switch[inside], difference[inside] * (1 - switch[inside]),
                                     -held[inside], offsets]))
        targets.append(charge[inside])
    solution, _, rank, _ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    if rank < 3 + len(windows):
        raise ModelError("the step does not tell the input couplings apart")
    cin_rise, cin_fall, qin_fall = (float(value) for value in solution[:3])
    if cin_rise < 0 or cin_fall < 0:
        raise ModelError(f"vin moves against vout while it slews (cin_rise {cin_rise * 1e12:.4f} pF, "
                         f"cin_fall {cin_fall * 1e12:.4f} pF), which the model's coupling cannot give")
    return cin_rise, cin_fall, qin_fall


def fit_input(trace, parameters):
    """The model's input coupling from the transistor step, with cin and the recovery already fitted."""
    time, source, output, vin, edges = step_traces(trace)
    grid = np.arange(edges[0].start, time[-1], GRID)
    source, output, vin = (np.interp(grid, time, values) for values in (source, output, vin))
    held = held_fall(grid, output, vin, parameters)
    windows = [(edge.start, edge.mid + INPUT_WINDOW) for edge in edges]
    return input_charges(grid, source, vin, output, held, parameters["cin"], windows)


# RING
# The tail is fitted from the output's return through its final value after
# the overshoot until it stays within RING_FLOOR of the overshoot.
RING_FLOOR = 0.02
# A smaller overshoot (the damped corners) leaves too little tail for the
# fit, and its poles came out about a third low at ss_cold.
RING_LEAST = 10e-3  # V


def ring(time, output, edge, final):
    """Frequency (Hz) and decay rate (1/s) of the ring that ends one edge.

    vout - final is taken on GRID over the tail and fitted by a second-order
    linear prediction, whose complex roots give the ring.
    """
    try:
        time, output = check_trace(time, output)
    except WaveformError as error:
        raise ModelError(f"step waveform: {error}") from None
    grid = np.arange(edge.mid, edge.end, GRID)
    error = (np.interp(grid, time, output) - final) * edge.direction
    beyond = np.nonzero(error > 0)[0]
    if len(beyond) == 0:
        raise NoRing(f"output never passes its final value after the edge at {edge.mid:.6g} s")
    back = np.nonzero(error[beyond[0]:] < 0)[0]
    if len(back) == 0:
        raise NoRing(f"output never rings back through its final value after the edge at {edge.mid:.6g} s")
    start = beyond[0] + back[0]
    peak = float(np.max(error[beyond[0]:start]))
    if peak < RING_LEAST:
        raise NoRing(f"the overshoot after the edge at {edge.mid:.6g} s, {peak * 1e3:.3g} mV, is too small to fit")
    stop = np.nonzero(np.abs(error) > RING_FLOOR * peak)[0][-1] + 1
    tail = error[start:stop]
    if len(tail) < 20:
        raise NoRing(f"ring after the edge at {edge.mid:.6g} s is too short to fit")

    rows = np.column_stack([tail[1:-1], tail[:-2]])
    (first, second), _, rank, _ = np.linalg.lstsq(rows, tail[2:], rcond=None)
    roots = np.roots([1.0, -first, -second]).astype(complex)
    if rank < 2 or abs(roots[0].imag) < 1e-12:
        raise NoRing(f"the tail after the edge at {edge.mid:.6g} s decays without ringing")
    pole = np.log(roots[np.argmax(roots.imag)]) / GRID
    if not pole.real < 0:
        raise ModelError(f"the ring after the edge at {edge.mid:.6g} s does not decay")
    return float(pole.imag / (2 * math.pi)), float(-pole.real)


def ring_poles(frequency, decay, cin, coupling):
    """Unity-gain frequency of the integrator and second pole, in Hz, for which the closed loop
    rings at frequency (Hz) with decay rate decay (1/s).

    The loop holds the source resistance, cin from vin to ground and the
    coupling from vin to vout, so the characteristic equation reads
    s^2 D + p2 s D + wu p2 N = 0 with D = 1 + s R (cin + coupling) and
    N = 1 + s R cin, which is linear in p2 and wu p2.
    """
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(decay) and decay > 0):
        raise ModelError(f"ring of {frequency} Hz decaying at {decay} 1/s")
    s = complex(-decay, 2 * math.pi * frequency)
    lag = 1 + s * SOURCE_RESISTANCE * (cin + coupling)
    lead = 1 + s * SOURCE_RESISTANCE * cin
    rows = np.array([[(s * lag).real, lead.real], [(s * lag).imag, lead.imag]])
    right = -np.array([(s * s * lag).real, (s * s * lag).imag])
    second, product = np.linalg.solve(rows, right)
    if not (second > 0 and product > 0):
        raise ModelError(f"no two poles ring at {frequency * 1e-6:.3f} MHz decaying at {decay:.4g} 1/s")
    return product / second / (2 * math.pi), second / (2 * math.pi)


def ring_parameters(trace, parameters):
    """ugb and f2 at the final level of each edge from the ring of the transistor step.

    The coupling that the loop sees in the tail is the model's own at zero
    vin - vout, halfway between its two edge values. An edge whose tail does
    not ring gives nothing, so its level keeps the poles it has.
    """
    time, source, output, vin, edges = step_traces(trace)
    coupling = 0.5 * (parameters["cin_rise"] + parameters["cin_fall"])
    found = {}
    for edge in edges:
        try:
            final = final_value(time, output, edge)
        except WaveformError as error:
            raise ModelError(f"step waveform: {error}") from None
        level = min(LEVELS, key=lambda candidate: abs(candidate - final))
        if abs(level - final) > 0.05:
            raise ModelError(f"the edge at {edge.mid:.6g} s ends at {final:.3f} V, away from every level")
        try:
            tail = ring(time, output, edge, final)
        except NoRing:
            continue
        unity, second = ring_poles(*tail, parameters["cin"], coupling)
        found[f"ugb_{level_name(level)}"] = unity
        found[f"f2_{level_name(level)}"] = second
    return found

# COMPARISON

def slower_edge(settling):
    """The edge whose transistor settling time is longer."""
    for edge in EDGES:
        value = settling.get(edge)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"settling time of the {edge} edge is {value}")
    return "rise" if settling["rise"] >= settling["fall"] else "fall"


def settle_error_pct(model, transistor):
    """Model settling minus transistor settling over the transistor's, in percent, on the slower
    transistor edge, with that edge's name."""
    edge = slower_edge(transistor)
    slower_edge(model)
    return 100 * (model[edge] - transistor[edge]) / transistor[edge], edge


def level_parameters(loop):
    """ugb and f2 at each level from the loop figures {level: (crossover Hz, phase margin deg)}."""
    missing = [level for level in LEVELS if level not in loop]
    if missing:
        raise ModelError(f"no loop figures at {missing} V")
    parameters = {}
    for level in LEVELS:
        unity, second = two_pole(*loop[level])
        parameters[f"ugb_{level_name(level)}"] = unity
        parameters[f"f2_{level_name(level)}"] = second
    return parameters
