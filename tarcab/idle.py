import numpy as np

from tarcab.drift import RESET_CODE, DriftError, check_log, check_logic
from tarcab.trim import LOGIC_NODES, LOGIC_HIGH, LOGIC_LOW
from tarcab.waveform import check_trace

CLASS_NODES = {"class10": "class10_s", "class20": "class20_s"}  # shifter output and the bench level it follows
NODES = list(LOGIC_NODES) + [f"xdut.{name}{suffix}" for name in CLASS_NODES for suffix in ("", "b")]
COLUMNS = ["time", "i(vdda)"] + [f"v({source})" for source in CLASS_NODES.values()] + [f"v({node})" for node in NODES]
WINDOW = (100e-9, 200e-9)  # s, where the current is averaged
LEVEL = 0.95  # V at the source

# The current of a true operating point does not move in the transient that
# follows it. A drift between the two halves of the window beyond this means
# the start was not a rest state.
DRIFT_LIMIT = 0.05e-6  # A


def rest_logic(lines, load, vddd):
    """The bench's logic lines with the class inputs driven as the FSM decodes load (1 and 3 are 10 pF)."""
    levels = {"class10": load > 0, "class20": load == 2}
    out = [line for line in lines if not line.startswith(("Rclass10 ", "Rclass20 "))]
    if len(out) != len(lines) - 2:
        raise DriftError("the bench's logic has no class inputs to drive")
    for name, source in CLASS_NODES.items():
        out += [f"V{name} {source} 0 dc {vddd if levels[name] else 0:g}", f"R{name} {source} {name}_d 1k"]
    return out


def rest_control():
    """Control lines of the transient from the operating point, written to idle.txt."""
    columns = " ".join(COLUMNS[1:])
    saved = " ".join(["vdda#branch"] + [column[2:-1] for column in COLUMNS[2:]])
    return [f"save {saved}", f"tran 1n {WINDOW[1]:g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata idle.txt {columns}"]


def point_at(trace, index):
    """Node voltages at one row of the trace, keyed as in an operating point."""
    return {column[2:-1]: float(values[index]) for column, values in trace.items() if column.startswith("v(")}


def check_classes(point, vdd, vddd):
    """Each class shifter output and its complement follow the bench level on its input."""
    for name, source in CLASS_NODES.items():
        high = point[source] > 0.5 * vddd
        for node, expect_high in ((f"xdut.{name}", high), (f"xdut.{name}b", not high)):
            value = point[node]
            if expect_high and value < LOGIC_HIGH * vdd or not expect_high and value > LOGIC_LOW * vdd:
                raise DriftError(f"{node} at {value:.3f} V, expected {'high' if expect_high else 'low'}")


def check_rest(trace, vdd, vddd, code=RESET_CODE):
    """The logic state as the bench sets it, at the operating point and at the end of the transient."""
    for index, name in ((0, "operating point"), (-1, "end of the run")):
        point = point_at(trace, index)
        try:
            check_logic(point, code, vdd, vddd)
            check_classes(point, vdd, vddd)
        except DriftError as error:
            raise DriftError(f"{name}: {error}") from None


def mean_between(time, values, start, stop):
    """Time average of a trace between start and stop, by the trapezoid rule over its own points."""
    time, values = check_trace(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise DriftError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def rest_current(trace, window=WINDOW, drift_limit=DRIFT_LIMIT):
    """Supply current into vdda averaged over the window, failing if it moves between the window's halves."""
    start, stop = window
    middle = 0.5 * (start + stop)
    current = -trace["i(vdda)"]
    first = mean_between(trace["time"], current, start, middle)
    second = mean_between(trace["time"], current, middle, stop)
    if abs(second - first) > drift_limit:
        raise DriftError(f"supply current moved by {(second - first) * 1e6:.4f} uA within the window")
    return mean_between(trace["time"], current, start, stop)


def check_run_log(text):
    check_log(text)
    if "Operating point simulation skipped" in text:
        raise DriftError("the transient skipped its operating point")
