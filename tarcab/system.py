"""Figures of the system bench: calibration cycles, trimmed offset, settling and node extremes."""

import numpy as np

from tarcab.measure import find_edges, measure_step
from tarcab.waveform import WaveformError, check_trace, crossings

# The offset is averaged over the quiet time between cal_done and the first step,
# after the code change has settled.
OFFSET_DELAY = 300e-9  # s
OFFSET_GUARD = 100e-9  # s, kept clear of the step
OFFSET_MIN_WINDOW = 200e-9  # s


def calibration_cycles(time, clock, reset_n, cal_done, logic_high):
    """Clock rising edges from the reset release up to and including the edge that raised cal_done."""
    time, clock = check_trace(time, clock)
    threshold = 0.5 * logic_high
    releases = crossings(time, reset_n, threshold, +1)
    if len(releases) != 1:
        raise WaveformError(f"rst_n rises {len(releases)} times, expected once")
    release = releases[0]
    done = crossings(time, cal_done, threshold, +1)
    done = done[done > release]
    if len(done) == 0:
        raise WaveformError("cal_done never rises after the reset release")
    done_at = done[0]
    edges = crossings(time, clock, threshold, +1)
    count = int(np.count_nonzero((edges > release) & (edges <= done_at)))
    if count == 0:
        raise WaveformError("no clock edge between the reset release and cal_done")
    return count, float(done_at)


def trimmed_offset(time, source, vin, vout, done_at):
    """Mean vout - vin between cal_done and the first source edge after it, in volts."""
    time, vin = check_trace(time, vin)
    time, vout = check_trace(time, vout)
    after = time > done_at
    first_edge = find_edges(time[after], source[after])[0]
    start = done_at + OFFSET_DELAY
    stop = first_edge.start - OFFSET_GUARD
    if stop - start < OFFSET_MIN_WINDOW:
        raise WaveformError(f"only {max(stop - start, 0) * 1e9:.0f} ns between cal_done and the step to read the offset")
    window = (time >= start) & (time <= stop)
    error = vout[window] - vin[window]
    weights = np.gradient(time[window])
    return float(np.sum(error * weights) / np.sum(weights))


def system_figures(trace, logic_high, stress_nodes):
    time = trace["time"]
    cycles, done_at = calibration_cycles(time, trace["v(clk)"], trace["v(rst_n)"], trace["v(cal_done)"], logic_high)
    offset = trimmed_offset(time, trace["v(vsrc)"], trace["v(vin)"], trace["v(vout)"], done_at)

    after = time > done_at
    steps = measure_step(time[after], trace["v(vsrc)"][after], trace["v(vout)"][after])
    stacked = np.vstack([trace[name] for name in stress_nodes])
    supply = trace["v(vdda)"]
    return {
        "cal_cycles": cycles,
        "cal_done_us": done_at * 1e6,
        "offset_after_mv": offset * 1e3,
        "settle_rise_ns": steps["settle_rise_ns"],
        "settle_fall_ns": steps["settle_fall_ns"],
        "settle_ns": max(steps["settle_rise_ns"], steps["settle_fall_ns"]),
        "node_max_v": float(np.max(stacked)),
        "node_min_v": float(np.min(stacked)),
        "rail_excess_v": float(max(np.max(stacked - supply), np.max(-stacked))),
        "gate_max_v": float(max(np.max(stacked), np.max(supply)) - min(np.min(stacked), 0.0)),
    }
