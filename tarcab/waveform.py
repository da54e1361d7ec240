import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty file")

    header = lines[0].split()
    if header != list(names):
        raise WaveformError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 3
        raise WaveformError(f"{path}:{line}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{path}: time does not advance")
    return {name: data[:, k] for k, name in enumerate(names)}


def from_time(trace, start):
    """The points of a trace from start on, with its time counted from start."""
    kept = trace["time"] >= start
    if np.count_nonzero(kept) < 2:
        raise WaveformError(f"the trace holds fewer than two points from {start:g} s on")
    shifted = {column: values[kept] for column, values in trace.items()}
    shifted["time"] = shifted["time"] - start
    return shifted


def check_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    return time, values


def crossings(time, values, level, direction):
    """Times where values pass level upward (direction > 0) or downward, by linear interpolation."""
    time, values = check_trace(time, values)
    before, after = values[:-1], values[1:]
    if direction > 0:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    start, stop = time[index], time[index + 1]
    low, high = before[index], after[index]
    return start + (level - low) * (stop - start) / (high - low)


def value_at(time, values, when):
    time, values = check_trace(time, values)
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"t = {when:.6g} s is outside the run")
    return float(np.interp(when, time, values))
