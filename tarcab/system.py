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
    """Clock rising edges from the reset release up to and including the edge that raised cal_done.

    Returns the count, the time of cal_done and the time of the release.
    """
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
    return count, float(done_at), float(release)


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


def bias_rise(time, bias_en, supply, before):
    """Start of the last stretch before the given time in which bias_en stays above half of vdda.

    A glitch while vdda is still below the devices' thresholds is not the enable.
    """
    time, bias_en = check_trace(time, bias_en)
    time, supply = check_trace(time, supply)
    above = (bias_en > 0.5 * supply) & (supply > 1.0)
    index = int(np.searchsorted(time, before))
    if index == 0 or not above[min(index, len(time) - 1)]:
        raise WaveformError("bias_en is not high at cal_done")
    low = np.nonzero(~above[:index])[0]
    if len(low) == 0:
        raise WaveformError("bias_en is high from the start of the run")
    return float(time[low[-1] + 1])


def largest_gap(time, first, second, start, stop):
    """Largest |first - second| in V between start and stop."""
    time, first = check_trace(time, first)
    time, second = check_trace(time, second)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"fewer than two samples between {start:.6g} s and {stop:.6g} s")
    return float(np.max(np.abs(first[window] - second[window])))


def node(trace, name):
    if name == "vss":
        return np.zeros_like(trace["time"])
    return trace[f"v({name})"]


def gate_stress(trace, devices, start):
    """Largest |Vg - Vs| or |Vg - Vd| in V over the listed devices from start on.

    devices maps a device name to its gate node and its two channel nodes.
    """
    time = trace["time"]
    window = time >= start
    worst, where = 0.0, ""
    for device, (gate, *channel) in devices.items():
        for terminal in channel:
            value = float(np.max(np.abs(node(trace, gate)[window] - node(trace, terminal)[window])))
            if value > worst:
                worst, where = value, device
    return worst, where


def system_figures(trace, logic_high, stress_nodes, devices):
    time = trace["time"]
    cycles, done_at, release = calibration_cycles(time, trace["v(clk)"], trace["v(rst_n)"], trace["v(cal_done)"],
                                                  logic_high)
    offset = trimmed_offset(time, trace["v(vsrc)"], trace["v(vin)"], trace["v(vout)"], done_at)

    after = time > done_at
    first_edge = find_edges(time[after], trace["v(vsrc)"][after])[0]
    steps = measure_step(time[after], trace["v(vsrc)"][after], trace["v(vout)"][after])

    supply = trace["v(vdda)"]
    start = bias_rise(time, trace["v(xdut.bias_en)"], supply, done_at)
    window = time >= start
    stacked = np.vstack([trace[name][window] for name in stress_nodes])
    gate, gate_device = gate_stress(trace, devices, start)
    return {
        "cal_cycles": cycles,
        "cal_done_us": done_at * 1e6,
        "offset_after_mv": offset * 1e3,
        "done_error_mv": largest_gap(time, trace["v(vout)"], trace["v(vin)"], done_at, first_edge.start) * 1e3,
        "vin_backdrive_mv": largest_gap(time, trace["v(vin)"], trace["v(vsrc)"], release, done_at) * 1e3,
        "settle_rise_ns": steps["settle_rise_ns"],
        "settle_fall_ns": steps["settle_fall_ns"],
        "settle_ns": max(steps["settle_rise_ns"], steps["settle_fall_ns"]),
        "bias_on_us": start * 1e6,
        "node_max_v": float(np.max(stacked)),
        "node_min_v": float(np.min(stacked)),
        "rail_excess_v": float(max(np.max(stacked - supply[window]), np.max(-stacked))),
        "gate_max_v": gate,
        "gate_max_device": gate_device,
    }
