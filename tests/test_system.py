import numpy as np
import pytest

from tarcab.stress import Device
from tarcab.system import (bias_rise, calibration_cycles, enable_figures, largest_gap, system_figures,
                           trimmed_offset)
from tarcab.waveform import WaveformError

PERIOD = 250e-9
VDDD = 1.2


def logic_traces(release, done_edges, stop=40e-6, step=5e-9):
    time = np.arange(0.0, stop, step)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDDD, 0.0)
    reset_n = np.where(time >= release, VDDD, 0.0)
    edges = np.arange(PERIOD / 2, stop, PERIOD)
    edges = edges[edges > release]
    done_at = edges[done_edges - 1] + 3e-9 if done_edges else None
    cal_done = np.where(time >= done_at, VDDD, 0.0) if done_at is not None else np.zeros_like(time)
    return time, clock, reset_n, cal_done


@pytest.mark.parametrize("edges", [96, 101, 17])
def test_cycles_counts_the_edge_that_raised_cal_done(edges):
    time, clock, reset_n, cal_done = logic_traces(2.01e-6, edges)
    count, done_at, release = calibration_cycles(time, clock, reset_n, cal_done, VDDD)
    assert release == pytest.approx(2.01e-6, abs=5e-9)
    assert count == edges
    assert done_at > 2.01e-6 + (edges - 1) * PERIOD


def test_cycles_fail_without_cal_done():
    time, clock, reset_n, cal_done = logic_traces(2.01e-6, 0)
    with pytest.raises(WaveformError, match="never rises"):
        calibration_cycles(time, clock, reset_n, cal_done, VDDD)


def test_cycles_fail_without_reset_release():
    time, clock, _, cal_done = logic_traces(2.01e-6, 10)
    with pytest.raises(WaveformError, match="rst_n"):
        calibration_cycles(time, clock, np.zeros_like(time), cal_done, VDDD)


def step_traces(offset):
    time = np.arange(0.0, 6e-6, 1e-9)
    source = np.where((time >= 3e-6) & (time < 4.5e-6), 1.7, 0.2)
    vin = source.copy()
    vout = vin + offset
    return time, source, vin, vout


@pytest.mark.parametrize("offset", [0.5e-3, -0.3e-3, 2e-3])
def test_offset_keeps_value_and_sign(offset):
    time, source, vin, vout = step_traces(offset)
    assert trimmed_offset(time, source, vin, vout, 1e-6) == pytest.approx(offset, rel=1e-6)


def test_offset_ignores_the_step():
    time, source, vin, vout = step_traces(0.2e-3)
    vout = np.where(time > 3e-6, vout + 0.1, vout)
    assert trimmed_offset(time, source, vin, vout, 1e-6) == pytest.approx(0.2e-3, rel=1e-6)


def test_offset_fails_when_the_step_follows_cal_done_too_soon():
    time, source, vin, vout = step_traces(0.0)
    with pytest.raises(WaveformError, match="between cal_done and the step"):
        trimmed_offset(time, source, vin, vout, 2.7e-6)


def system_trace():
    stop = 12e-6
    time = np.arange(0.0, stop, 1e-9)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDDD, 0.0)
    reset_n = np.where(time >= 1e-6, VDDD, 0.0)
    cal_done = np.where(time >= 5e-6, VDDD, 0.0)
    source = np.where((time >= 7e-6) & (time < 9.5e-6), 1.7, 0.2)
    vin = source
    tau_rise, tau_fall = 20e-9, 35e-9
    vout = np.full_like(time, 0.2)
    rising = (time >= 7e-6) & (time < 9.5e-6)
    vout[rising] = 1.7 - 1.5 * np.exp(-(time[rising] - 7e-6) / tau_rise)
    falling = time >= 9.5e-6
    top = 1.7 - 1.5 * np.exp(-(9.5e-6 - 7e-6) / tau_rise)
    vout[falling] = 0.2 + (top - 0.2) * np.exp(-(time[falling] - 9.5e-6) / tau_fall)
    # iref dips to 0.4 V and ready falls for 50 ns after bias_en rises at 0.5 us
    enable = (time >= 0.5e-6) & (time < 0.55e-6)
    trace = {"time": time, "clk": clock, "rst_n": reset_n, "cal_done": cal_done,
             "vsrc": source, "vin": vin, "vout": vout, "x": vout + 0.3,
             "vdda": np.full_like(time, 1.9),
             "xdut.bias_en": np.where(time >= 0.5e-6, 1.9, 0.0),
             "iref": np.where(enable, 0.4, 0.7), "ready_d": np.where(enable, 0.0, VDDD)}
    return trace


DEVICES = [Device("output", "p", "vout", "x", "vdda", "vdda")]


def test_system_figures_take_the_slower_edge():
    trace = system_trace()
    figures = system_figures(trace, VDDD, DEVICES, {"vout", "x", "vdda"})
    assert figures["cal_cycles"] == 16
    assert figures["done_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vin_backdrive_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bias_on_us"] == pytest.approx(0.5, abs=1e-3)
    assert figures["settle_fall_ns"] > figures["settle_rise_ns"]
    assert figures["settle_ns"] == figures["settle_fall_ns"]
    assert figures["settle_fall_ns"] == pytest.approx(35 * np.log(1.5 / 1e-3), rel=0.02)
    assert figures["rail_excess_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["rail_excess_where"] == "x (above the supply)"
    # x = vout + 0.3 against vdda = 1.9 V and against vout
    assert figures["gate_max_v"] == pytest.approx(1.9 - 0.5, abs=1e-3)
    assert figures["gate_max_where"] == "output (gate to source)"
    assert figures["iref_min_v"] == pytest.approx(0.4)
    assert figures["ready_low_ns"] == pytest.approx(50, abs=1.5)


def test_enable_figures_start_at_the_rise_of_bias_en():
    trace = system_trace()
    time = trace["time"]
    trace["ready_d"] = np.where(time < 0.45e-6, 0.0, VDDD)
    trace["iref"] = np.where(time < 0.45e-6, 0.0, 0.7)
    assert enable_figures(time, trace["iref"], trace["ready_d"], 0.5e-6, VDDD) == (pytest.approx(0.7), 0.0)
    with pytest.raises(WaveformError, match="fewer than two samples"):
        enable_figures(time, trace["iref"], trace["ready_d"], 20e-6, VDDD)


def test_rail_excess_sees_a_node_below_ground():
    trace = system_trace()
    time = trace["time"]
    trace["x"] = np.where(time > 3e-6, -0.25, 0.5)
    trace["vdda"] = np.full_like(time, 3.0)
    figures = system_figures(trace, VDDD, DEVICES, {"vout", "x"})
    assert figures["rail_excess_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["gate_max_v"] == pytest.approx(3.25, abs=1e-6)


def test_rail_excess_window_starts_at_bias_en():
    trace = system_trace()
    time = trace["time"]
    trace["x"] = np.where(time < 0.4e-6, -0.6, 0.5)
    figures = system_figures(trace, VDDD, DEVICES, {"vout", "x"})
    assert figures["rail_excess_v"] < 0.0


def test_bias_rise_skips_a_glitch_during_the_ramp():
    time = np.arange(0.0, 4e-6, 1e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 3.3
    glitch = (time > 0.3e-6) & (time < 0.35e-6)
    bias_en = np.where((time > 1.5e-6) | glitch, supply, 0.0)
    assert bias_rise(time, bias_en, supply, 3e-6) == pytest.approx(1.5e-6, abs=2e-9)
    with pytest.raises(WaveformError, match="not high at cal_done"):
        bias_rise(time, np.zeros_like(time), supply, 3e-6)


def test_largest_gap_keeps_to_its_window():
    time = np.arange(0.0, 1e-6, 1e-9)
    first = np.where((time > 0.2e-6) & (time < 0.3e-6), 1.4, 0.2)
    second = np.full_like(time, 0.2)
    assert largest_gap(time, first, second, 0.0, 1e-6) == pytest.approx(1.2)
    assert largest_gap(time, first, second, 0.4e-6, 1e-6) == pytest.approx(0.0)
    with pytest.raises(WaveformError):
        largest_gap(time, first, second, 2e-6, 3e-6)
