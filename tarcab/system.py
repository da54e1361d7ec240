"""Figures of the system bench: calibration cycles, trimmed offset, settling, the bias enable and stress."""

import numpy as np

from tarcab.measure import find_edges, measure_step
from tarcab.stress import stress_figures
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


def enable_figures(time, iref, ready, start, logic_high):
    """Lowest iref pin voltage in V and the time in ns that ready is low, from the rise of bias_en on."""
    time, iref = check_trace(time, iref)
    time, ready = check_trace(time, ready)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"fewer than two samples after {start:.6g} s")
    spans = np.diff(time[window])
    low = ready[window][:-1] < 0.5 * logic_high
    return float(np.min(iref[window])), float(np.sum(spans[low]) * 1e9)


def system_figures(trace, logic_high, devices, nets):
    """Figures of one system run from its vectors, keyed by node name, and the netlist's MOS and nets."""
    time = trace["time"]
    cycles, done_at, release = calibration_cycles(time, trace["clk"], trace["rst_n"], trace["cal_done"], logic_high)
    offset = trimmed_offset(time, trace["vsrc"], trace["vin"], trace["vout"], done_at)

    after = time > done_at
    first_edge = find_edges(time[after], trace["vsrc"][after])[0]
    steps = measure_step(time[after], trace["vsrc"][after], trace["vout"][after])

    start = bias_rise(time, trace["xdut.bias_en"], trace["vdda"], done_at)
    stress = stress_figures(trace, devices, nets, "vdda", start)
    iref_min, ready_low = enable_figures(time, trace["iref"], trace["ready_d"], start, logic_high)
    figures = {
        "cal_cycles": cycles,
        "cal_done_us": done_at * 1e6,
        "offset_after_mv": offset * 1e3,
        "done_error_mv": largest_gap(time, trace["vout"], trace["vin"], done_at, first_edge.start) * 1e3,
        "vin_backdrive_mv": largest_gap(time, trace["vin"], trace["vsrc"], release, done_at) * 1e3,
        "settle_rise_ns": steps["settle_rise_ns"],
        "settle_fall_ns": steps["settle_fall_ns"],
        "settle_ns": max(steps["settle_rise_ns"], steps["settle_fall_ns"]),
        "bias_on_us": start * 1e6,
        "iref_min_v": iref_min,
        "ready_low_ns": ready_low,
    }
    for key, name in (("gate", "gate_max"), ("rail", "rail_excess"), ("junction", "junction_forward")):
        worst = stress[key]
        figures[f"{name}_v"] = worst.value
        figures[f"{name}_at_us"] = worst.time * 1e6
        figures[f"{name}_where"] = f"{worst.where} ({worst.how})"
    return figures
