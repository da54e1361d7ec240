import re
from dataclasses import dataclass, field

import numpy as np

from tarcab.drift import BITS, RESET_CODE, search_code
from tarcab.operating import decoded_classes
from tarcab.trim import trim_offset
from tarcab.waveform import WaveformError, check_trace, crossings

PERIOD = 250e-9  # s, the 4 MHz calibration clock
FIRST_EDGE = 125e-9  # s, first rising clock edge
EDGE_TIME = 1e-9  # s, rise and fall of every stimulus
TOP_CODE = (1 << BITS) - 1

# SEQUENCE
# clock cycles, counted from the edge that raises bias_en
WAIT_CYCLES = 16
TRACK_CYCLES = 6
COMPARE_CYCLES = 6
FINAL_CYCLES = 8
COMPARE_STARTS = tuple(WAIT_CYCLES + TRACK_CYCLES + bit * (TRACK_CYCLES + COMPARE_CYCLES)
                       for bit in range(BITS))
SLICER_OFF = COMPARE_STARTS[-1] + COMPARE_CYCLES
DONE_AT = SLICER_OFF + FINAL_CYCLES
# each decision and the next trial bit reach the code one edge after its COMPARE ends
CODE_CHANGES = tuple(start + COMPARE_CYCLES + 1 for start in COMPARE_STARTS)
# the slicer must hold its sign over the last edges of a COMPARE, where it is sampled
DECISION_EDGES = 4

# LATENCY
# two synchroniser stages for rst_n and two for en and ready, then the state register
START_EDGES = 5
# a low en or ready passes two stages, then the state register
DROP_EDGES = 3
RESET_DELAY = 20e-9  # s, from a fall of rst_n to the reset outputs
OUTPUT_DELAY = 20e-9  # s, from a clock edge to its output changes
SAMPLE_BEFORE = 10e-9  # s, outputs are read this long before the next edge
INPUT_GUARD = 20e-9  # s, kept between an input change and a clock edge

CONTROLS = ("bias_en", "slicer_en", "compare", "cal_done")
TRIM = tuple(f"trim{bit}" for bit in range(BITS))
CLASSES = ("class10", "class20")
OUTPUTS = CONTROLS + TRIM + CLASSES
INPUTS = ("rst_n", "en", "ready", "load1", "load0")
DECISION_MARGIN = 40e-6  # V, least |vout - vin| at a trial code for a clear decision
RESIDUAL_TOLERANCE = 0.1e-3  # V, measured against predicted vout - vin after cal_done


class LogicError(Exception):
    pass


# BUFFER MODEL

@dataclass
class Buffer:
    """Offset and trim of the buffer model, the same at every input level."""
    offset: float  # V, vout - vin at the reset code
    weights: tuple = tuple(0.25e-3 * 2 ** bit for bit in range(BITS))  # V, rise when a bit is set
    decision: float = 0.0  # V, input offset that the COMPARE decision adds

    def residual(self, code):
        """vout - vin in TRACK with the given code."""
        return trim_offset(self.offset, self.weights, code)

    def decides_high(self, code):
        return self.residual(code) + self.decision > 0

    def parameters(self):
        values = {}
        for level in ("020", "095", "170"):
            values[f"vos_{level}"] = self.offset
            for bit in range(BITS):
                values[f"w{bit}_{level}"] = self.weights[bit]
        values["decision_020"] = self.decision
        values["decision_170"] = self.decision
        return values


def highest_low_code(decides_high):
    """The highest code whose decision is low, or the bottom code when every decision is high."""
    low = [code for code in range(TOP_CODE + 1) if not decides_high(code)]
    return max(low) if low else 0


def expected_walk(decides_high):
    """Trial code and decision of each COMPARE, bit 5 first, by the FSM's rule."""
    _, trials = search_code(lambda code: 1.0 if decides_high(code) else -1.0)
    return [(code, value > 0) for code, value in trials]


def applied(code, bit, high):
    """The code after the decision on bit, with the next lower bit set as its trial."""
    if high:
        code &= ~(1 << bit)
    if bit > 0:
        code |= 1 << (bit - 1)
    return code


def phase(cycle):
    """Name of the FSM state a given number of cycles after bias_en rose."""
    if cycle < WAIT_CYCLES:
        return "WAIT"
    for number, start in enumerate(COMPARE_STARTS):
        bit = BITS - 1 - number
        if cycle < start:
            return f"TRACK{bit}"
        if cycle < start + COMPARE_CYCLES:
            return f"COMPARE{bit}"
    return "FINAL" if cycle < DONE_AT else "DONE"


def expected_controls(cycle):
    """bias_en, slicer_en, compare and cal_done a given number of cycles after bias_en rose."""
    compare = any(start <= cycle < start + COMPARE_CYCLES for start in COMPARE_STARTS)
    return {"bias_en": True, "slicer_en": cycle < SLICER_OFF, "compare": compare, "cal_done": cycle >= DONE_AT}


# STIMULUS

def clock_edges(stop, pauses=()):
    """Rising and falling clock edge times up to stop, with pauses.

    pauses holds (rising edge number, extra time, level): the clock stops after
    that rising edge, high or low, for the extra time.
    """
    extra = {number: (duration, level) for number, duration, level in pauses}
    rising, falling = [], []
    time = FIRST_EDGE
    number = 0
    while time < stop:
        rising.append(time)
        high = PERIOD / 2
        low = PERIOD / 2
        if number in extra:
            duration, level = extra[number]
            if level:
                high += duration
            else:
                low += duration
        falling.append(time + high)
        time += high + low
        number += 1
    return rising, falling


def clock_pwl(stop, vddd, pauses=()):
    rising, falling = clock_edges(stop, pauses)
    points = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        points += [(up, 0.0), (up + EDGE_TIME, vddd), (down, vddd), (down + EDGE_TIME, 0.0)]
    return points


def steps_pwl(steps, vddd):
    """PWL points of a logic input from (time, level) steps, the first at time 0."""
    if not steps or steps[0][0] != 0:
        raise LogicError("a logic input needs its level at time 0")
    points = [(0.0, vddd if steps[0][1] else 0.0)]
    for (time, level), (later, _) in zip(steps, steps[1:] + [(None, None)]):
        if time == 0:
            continue
        if later is not None and later - time <= EDGE_TIME:
            raise LogicError(f"logic steps at {time:.4g} s and {later:.4g} s overlap")
        points += [(time, points[-1][1]), (time + EDGE_TIME, vddd if level else 0.0)]
    return points


def pwl_text(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LogicError("PWL times must rise")
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


# CHECKS

@dataclass
class Checks:
    entries: list = field(default_factory=list)

    def add(self, name, passed, detail=""):
        self.entries.append((name, bool(passed), detail))

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.entries if not passed)

    def lines(self):
        return [f"{'pass' if passed else 'FAIL'}  {name}" + (f": {detail}" if detail else "")
                for name, passed, detail in self.entries]


@dataclass
class Episode:
    first: int  # first edge that sees en, ready and rst_n high
    last: int  # last such edge
    reset_at: float = None  # s, fall of rst_n that ended it


class Trace:
    """Logic levels of a bench run, read at the clock edges."""

    def __init__(self, columns, vddd):
        self.time = columns["time"]
        self.columns = columns
        self.threshold = 0.5 * vddd
        for name in ("clk", "cmp") + INPUTS + OUTPUTS:
            check_trace(self.time, self.node(name))
        edges = crossings(self.time, self.node("clk"), self.threshold, +1)
        self.edges = edges[edges + OUTPUT_DELAY <= self.time[-1]]
        if len(self.edges) < 2:
            raise WaveformError(f"the clock rises {len(self.edges)} times")
        self.resets = crossings(self.time, self.node("rst_n"), self.threshold, -1)
        if self.node("rst_n")[0] < self.threshold:
            # a run that starts in reset counts as one at time zero
            self.resets = np.insert(self.resets, 0, self.time[0])
        after = np.append(self.edges[1:] - SAMPLE_BEFORE, min(self.edges[-1] + PERIOD - SAMPLE_BEFORE, self.time[-1]))
        self.sample_times = after
        self.outputs = {name: self.high(name, after) for name in OUTPUTS}
        self.inputs = {name: self.high(name, self.edges) for name in INPUTS}
        self.load = 2 * self.inputs["load1"].astype(int) + self.inputs["load0"].astype(int)
        # edges that sample a load code other than the edge before
        self.load_changed = np.append(False, self.load[1:] != self.load[:-1])

    def node(self, name):
        key = f"v({name})"
        if key not in self.columns:
            raise WaveformError(f"no column {key}")
        return self.columns[key]

    def high(self, name, times):
        return np.interp(times, self.time, self.node(name)) > self.threshold

    def code(self, index):
        return sum(int(self.outputs[f"trim{bit}"][index]) << bit for bit in range(BITS))

    def code_at(self, time):
        return sum(int(self.high(f"trim{bit}", [time])[0]) << bit for bit in range(BITS))

    def controls(self, index):
        return {name: bool(self.outputs[name][index]) for name in CONTROLS}

    def classes(self, index):
        return tuple(bool(self.outputs[name][index]) for name in CLASSES)

    def reset_between(self, first, second):
        """The first fall of rst_n after edge first and up to edge second, or None."""
        start = self.edges[first] if first >= 0 else -1.0
        inside = self.resets[(self.resets > start) & (self.resets <= self.edges[second])]
        return float(inside[0]) if len(inside) else None


def episodes(trace):
    """Runs of edges that see en, ready and rst_n high with no fall of rst_n between them.

    An edge that samples a new load code ends a run as a low en would, since
    the FSM drops and restarts on it after the same two synchroniser stages.
    """
    enabled = trace.inputs["en"] & trace.inputs["ready"] & trace.inputs["rst_n"] & ~trace.load_changed
    found = []
    for index, on in enumerate(enabled):
        if not on:
            continue
        if found and found[-1].last == index - 1 and trace.reset_between(index - 1, index) is None:
            found[-1].last = index
        else:
            found.append(Episode(index, index))
    for episode in found:
        following = episode.last + 1
        if following < len(trace.edges):
            episode.reset_at = trace.reset_between(episode.last, following)
        else:
            later = trace.resets[trace.resets > trace.edges[episode.last]]
            episode.reset_at = float(later[0]) if len(later) else None
    return found


def check_inputs_clear_of_edges(trace, checks, label):
    late = []
    for name in INPUTS:
        for direction in (+1, -1):
            for when in crossings(trace.time, trace.node(name), trace.threshold, direction):
                nearest = np.min(np.abs(trace.edges - when))
                if nearest < INPUT_GUARD:
                    late.append(f"{name} at {when * 1e6:.4f} us")
    checks.add(f"{label}: inputs change clear of clock edges", not late, ", ".join(late))


def check_outputs_follow_edges(trace, checks, label):
    """Every output change follows a clock edge or a fall of rst_n."""
    causes = np.sort(np.concatenate([trace.edges, trace.resets]))
    stray = []
    for name in OUTPUTS:
        for direction in (+1, -1):
            for when in crossings(trace.time, trace.node(name), trace.threshold, direction):
                before = causes[causes <= when]
                if len(before) == 0 or when - before[-1] > OUTPUT_DELAY:
                    stray.append(f"{name} at {when * 1e6:.4f} us")
    checks.add(f"{label}: outputs change only after a clock edge or reset", not stray, ", ".join(stray[:5]))


def judge_episode(trace, episode, quiet_from, checks, label, drive):
    """Check one enabled run from its start to its end. Returns the edge where bias_en rose, or None.

    quiet_from is the first edge whose outputs must be low before bias_en rises,
    later than the run's first edge while a drop just before it still passes the
    synchronisers.
    """
    name = f"{label}: calibration enabled at {trace.edges[episode.first] * 1e6:.3f} us"
    strict_end = episode.last
    if episode.reset_at is not None and trace.sample_times[episode.last] >= episode.reset_at:
        # the reset acts at once, so the sample after the last edge may already be low
        strict_end = episode.last - 1

    # START
    rise = None
    for index in range(quiet_from, min(strict_end, episode.first + START_EDGES - 1) + 1):
        if trace.outputs["bias_en"][index]:
            rise = index
            break
    if rise is None:
        short = strict_end - episode.first + 1 < START_EDGES
        checks.add(f"{name}: bias_en rises within {START_EDGES} edges", short,
                   "enabled for fewer edges than the synchronisers take" if short else "bias_en stayed low")
        return None
    quiet = all(not any(trace.controls(index).values()) for index in range(quiet_from, rise))
    checks.add(f"{name}: bias_en rises within {START_EDGES} edges", quiet,
               f"after {rise - episode.first + 1} edges" + ("" if quiet else ", another output rose first"))

    # SEQUENCE
    wrong = []
    for index in range(rise, strict_end + 1):
        expected = expected_controls(index - rise)
        found = trace.controls(index)
        if found != expected:
            wrong.append(f"cycle {index - rise} ({phase(index - rise)}): {found}")
    checks.add(f"{name}: phase sequence", not wrong, "; ".join(wrong[:3]))

    # CODE
    reached = strict_end - rise
    unchanged = [cycle for cycle in range(1, reached + 1)
                 if cycle not in CODE_CHANGES and trace.code(rise + cycle) != trace.code(rise + cycle - 1)]
    checks.add(f"{name}: code changes only one edge after each COMPARE", not unchanged,
               f"changed at cycles {unchanged[:5]}" if unchanged else "")
    start_code = trace.code(rise)
    checks.add(f"{name}: calibration starts from the reset code", start_code == RESET_CODE,
               f"code {start_code:06b}")

    walk = expected_walk(drive)
    code = RESET_CODE
    for number, start in enumerate(COMPARE_STARTS):
        bit = BITS - 1 - number
        change = CODE_CHANGES[number]
        if change > reached:
            break
        held = trace.code(rise + start)
        checks.add(f"{name}: COMPARE{bit} holds the trial code", held == code,
                   f"code {held:06b}, expected {code:06b}")
        samples = [bool(trace.high("cmp", [trace.edges[rise + cycle]])[0])
                   for cycle in range(start + COMPARE_CYCLES - DECISION_EDGES + 1, start + COMPARE_CYCLES + 1)]
        if len(set(samples)) != 1:
            checks.add(f"{name}: COMPARE{bit} slicer steady", False, f"cmp at its last edges {samples}")
            return rise
        high = samples[0]
        predicted_code, predicted_high = walk[number]
        checks.add(f"{name}: COMPARE{bit} decision as predicted", (predicted_code, predicted_high) == (held, high),
                   f"code {held:06b} cmp {int(high)}, predicted {predicted_code:06b} cmp {int(predicted_high)}")
        expected = applied(held, bit, high)
        found = trace.code(rise + change)
        checks.add(f"{name}: decision on bit {bit} applied", found == expected,
                   f"code {found:06b}, expected {expected:06b} after cmp {int(high)}")
        # later steps are judged from the code the FSM holds, so one slip fails once
        code = found

    # RESULT
    if reached >= DONE_AT:
        final = trace.code(rise + DONE_AT)
        target = highest_low_code(drive)
        checks.add(f"{name}: cal_done raised on the highest code whose decision is low", final == target,
                   f"code {final:06b}, expected {target:06b}")
    return rise


def tail_end(trace, episode):
    """First edge whose outputs must be low after an enabled run ends."""
    if episode.reset_at is not None:
        return int(np.searchsorted(trace.sample_times, episode.reset_at + RESET_DELAY))
    return episode.last + DROP_EDGES


def judge_disabled(trace, found, checks, label):
    """Outputs low from each end of an enabled run to the next start, and at every reset."""
    ranges = []
    previous = 0
    for episode in found:
        ranges.append((previous, episode.first))
        previous = tail_end(trace, episode)
    ranges.append((previous, len(trace.edges)))

    for start, stop in ranges:
        if stop <= start:
            continue
        raised = [index for index in range(start, stop) if any(trace.controls(index).values())]
        window = f"{trace.sample_times[start] * 1e6:.3f} to {trace.sample_times[stop - 1] * 1e6:.3f} us"
        checks.add(f"{label}: outputs low while disabled, {window}", not raised,
                   f"raised at {[round(trace.sample_times[index] * 1e6, 3) for index in raised[:3]]} us"
                   if raised else "")

    for when in trace.resets:
        after = when + RESET_DELAY
        if after > trace.time[-1]:
            checks.add(f"{label}: reset at {when * 1e6:.3f} us", False, "the run ends before the outputs were read")
            continue
        raised = [name for name in CONTROLS + CLASSES if trace.high(name, [after])[0]]
        code = trace.code_at(after)
        checks.add(f"{label}: reset at {when * 1e6:.3f} us clears the outputs, the classes and the code",
                   not raised and code == RESET_CODE, f"high {raised}, code {code:06b}")


def judge_drops(trace, runs, drops, checks, label):
    """Each planned drop lands in its intended state. runs holds (episode, edge where bias_en rose)."""
    for when, intended in drops:
        before = int(np.searchsorted(trace.edges, when)) - 1
        state = "OFF"
        for episode, rise in runs:
            if rise is not None and rise <= before <= episode.last:
                state = phase(before - rise)
        checks.add(f"{label}: drop at {when * 1e6:.3f} us lands in {intended}", state == intended,
                   f"state {state}")


def wait_entries(trace):
    """Samples where bias_en has just risen, each on the edge that enters WAIT."""
    bias = trace.outputs["bias_en"]
    return [index for index in range(1, len(bias)) if bias[index] and not bias[index - 1]]


def judge_classes(trace, checks, label):
    """The class outputs take the synchronised load code on each entry into WAIT, hold it, and clear on reset.

    On the edge that enters WAIT the FSM reads the code sampled two edges
    earlier. A change anywhere else fails, as does one within half a cycle of
    cal_done high, except on a reset, which clears both at once.
    """
    entries = wait_entries(trace)
    events = [(index, "entry", decoded_classes(int(trace.load[index - 2])) if index >= 2 else None)
              for index in entries]
    unclear = set()
    for when in trace.resets:
        first = int(np.searchsorted(trace.sample_times, when + RESET_DELAY))
        unclear.update(range(int(np.searchsorted(trace.sample_times, when)), first))
        events.append((first, "reset", (False, False)))
    events.sort()

    for number, (start, kind, expected) in enumerate(events):
        if start >= len(trace.sample_times):
            continue
        stop = events[number + 1][0] if number + 1 < len(events) else len(trace.sample_times)
        held = [trace.classes(index) for index in range(start, stop) if index not in unclear]
        at = trace.sample_times[start] * 1e6
        if kind == "entry":
            code = int(trace.load[start - 2])
            name = (f"{label}: WAIT entry at {at:.3f} us takes load {code:02b} as class10 {int(expected[0])} "
                    f"class20 {int(expected[1])}")
        else:
            name = f"{label}: classes low from the reset read at {at:.3f} us to the next WAIT entry"
        wrong = sorted(set(found for found in held if found != expected))
        checks.add(name, expected is not None and not wrong,
                   f"found {[tuple(int(bit) for bit in found) for found in wrong]}" if wrong else "")

    causes = np.sort(np.concatenate([trace.edges[entries], trace.resets]))
    stray = []
    during_done = []
    for name in CLASSES:
        for direction in (+1, -1):
            for when in crossings(trace.time, trace.node(name), trace.threshold, direction):
                before = causes[causes <= when]
                if len(before) == 0 or when - before[-1] > OUTPUT_DELAY:
                    stray.append(f"{name} at {when * 1e6:.4f} us")
                # a reset clears cal_done and the classes together
                if np.any((trace.resets <= when) & (when - trace.resets <= RESET_DELAY)):
                    continue
                window = (trace.time >= when - PERIOD / 2) & (trace.time <= when + PERIOD / 2)
                if np.any(trace.node("cal_done")[window] > trace.threshold):
                    during_done.append(f"{name} at {when * 1e6:.4f} us")
    checks.add(f"{label}: classes change only on the edge that enters WAIT or on a reset", not stray,
               ", ".join(stray[:5]))
    checks.add(f"{label}: classes never change within half a cycle of cal_done high", not during_done,
               ", ".join(during_done[:5]))


def judge_load_changes(trace, checks, label):
    """A new load code sampled during a calibration or after it drops the outputs two edges later.

    The outputs hold for one more edge while the code passes the second stage,
    then every control, cal_done included, is low on the next. Changes sampled
    near another drop, a reset or a second change are left to the episode checks.
    """
    enabled = trace.inputs["en"] & trace.inputs["ready"] & trace.inputs["rst_n"]
    for edge in np.flatnonzero(trace.load_changed):
        if edge < 2 or trace.load_changed[edge - 1] or edge + DROP_EDGES - 1 >= len(trace.sample_times):
            continue
        if not enabled[edge - 2:edge + 2].all() or trace.reset_between(edge - 2, edge + 2) is not None:
            continue
        if not trace.outputs["bias_en"][edge - 1]:
            continue
        held = trace.controls(edge + 1)
        dropped = trace.controls(edge + 2)
        old, new = int(trace.load[edge - 1]), int(trace.load[edge])
        done = held["cal_done"]
        name = (f"{label}: load {old:02b} to {new:02b} sampled at {trace.edges[edge] * 1e6:.3f} us drops the outputs "
                f"on the second edge after{', cal_done included' if done else ''}")
        high = [[key for key, value in controls.items() if value] for controls in (held, dropped)]
        checks.add(name, held["bias_en"] and not any(dropped.values()),
                   f"high one edge after {high[0]}, two edges after {high[1]}")


def judge_residual(trace, rise, buffer, checks, label):
    """vout - vin after cal_done against the model's offset at the final code."""
    code = trace.code(rise + DONE_AT)
    predicted = buffer.residual(code)
    measured = measured_residual(trace, rise)
    checks.add(f"{label}: vout - vin after cal_done", abs(measured - predicted) <= RESIDUAL_TOLERANCE,
               f"{measured * 1e3:+.3f} mV, predicted {predicted * 1e3:+.3f} mV at code {code:06b}")
    # beyond the DAC's range the code sits on a rail, and no step bounds the residual
    if code < TOP_CODE and not buffer.decides_high(code):
        step = buffer.residual(code + 1) - buffer.residual(code)
        inside = -step < predicted + buffer.decision <= 0
        checks.add(f"{label}: residual within one step below the decision threshold", inside,
                   f"{predicted * 1e3:+.3f} mV with a step of {step * 1e3:.3f} mV")


def judge(trace, checks, label, drive, buffer=None, drops=(), pauses=()):
    """Every check of one bench run. drive(code) is the decision that the slicer should give."""
    check_inputs_clear_of_edges(trace, checks, label)
    check_outputs_follow_edges(trace, checks, label)
    found = episodes(trace)
    if not found:
        checks.add(f"{label}: the FSM is enabled", False, "no edge sees en, ready and rst_n high")
        return
    runs = []
    quiet_from = 0
    for episode in found:
        start = max(episode.first, quiet_from)
        runs.append((episode, judge_episode(trace, episode, start, checks, label, drive)))
        quiet_from = tail_end(trace, episode)
    judge_disabled(trace, found, checks, label)
    judge_drops(trace, runs, drops, checks, label)
    judge_classes(trace, checks, label)
    judge_load_changes(trace, checks, label)

    for number, duration, level in pauses:
        start = trace.edges[number] + OUTPUT_DELAY
        end = trace.edges[number + 1] - SAMPLE_BEFORE
        held = all(trace.high(name, [start])[0] == trace.high(name, [end])[0] for name in OUTPUTS)
        checks.add(f"{label}: outputs hold while the clock stops {'high' if level else 'low'} "
                   f"for {duration * 1e6:.1f} us", held)

    episode, rise = runs[-1]
    complete = rise is not None and episode.last - rise >= DONE_AT and bool(trace.outputs["cal_done"][episode.last])
    checks.add(f"{label}: the last calibration ends with cal_done", complete)
    if complete and buffer is not None:
        judge_residual(trace, rise, buffer, checks, label)


def measured_residual(trace, rise, window=(1.0e-6, 1.5e-6)):
    """Mean vout - vin over a window after cal_done rose."""
    done = trace.edges[rise + DONE_AT]
    start, end = done + window[0], done + window[1]
    if end > trace.time[-1]:
        raise WaveformError(f"the run ends {(end - trace.time[-1]) * 1e9:.0f} ns before the residual window")
    inside = (trace.time >= start) & (trace.time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("too few samples in the residual window")
    error = trace.node("vout")[inside] - trace.node("vin")[inside]
    weights = np.gradient(trace.time[inside])
    return float(np.sum(error * weights) / np.sum(weights))


# RESET TEST

def read_reset_log(text):
    """Checks and unknown outputs from the Icarus reset test's log.

    Returns (checks as (name, passed, detail), unknown output count). The log
    must end its run, and its totals must agree with its check lines.
    """
    entries = []
    totals = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"check (.+?): (pass|FAIL)(?: (.*))?", line)
        if match:
            entries.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
            continue
        match = re.fullmatch(r"(checks|failures|unknown_outputs) = (\S+)", line)
        if match:
            if match.group(1) in totals:
                raise LogicError(f"reset test prints {match.group(1)} twice")
            if not match.group(2).isdigit():
                raise LogicError(f"reset test prints {match.group(1)} as '{match.group(2)}'")
            totals[match.group(1)] = int(match.group(2))
            continue
        if line == "reset test done":
            done = True
    if not done:
        raise LogicError("reset test did not finish")
    for name in ("checks", "failures", "unknown_outputs"):
        if name not in totals:
            raise LogicError(f"reset test prints no {name}")
    if totals["checks"] != len(entries) or totals["checks"] == 0:
        raise LogicError(f"reset test counts {totals['checks']} checks and lists {len(entries)}")
    if totals["failures"] != sum(1 for _, passed, _ in entries if not passed):
        raise LogicError("reset test failure count disagrees with its check lines")
    return entries, totals["unknown_outputs"]
