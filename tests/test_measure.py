import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from tarcab import measure
from tarcab.waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STEP_POST = ROOT / "benches" / "step_post.py"
COLUMNS = ("time", "v(vsrc)", "v(vout)", "v(vin)")

LOW, HIGH = 0.2, 1.7
FIRST_EDGE, SECOND_EDGE, STOP = 100e-9, 1300e-9, 2.5e-6
BAND = 1e-3


@dataclass
class Response:
    delay: float  # s from the source midpoint to the start of the ramp
    rate: float  # V/s on the ramp
    tail: float  # V left when the ramp hands over to the exponential
    tau: float  # s

    def slew_vus(self):
        return self.rate * 1e-6

    def settle_ns(self):
        ramp = (HIGH - LOW - self.tail) / self.rate
        return (self.delay + ramp + self.tau * math.log(self.tail / BAND)) * 1e9


SLOW = Response(delay=5e-9, rate=25e6, tail=0.25, tau=10e-9)
FAST = Response(delay=8e-9, rate=40e6, tail=0.15, tau=16e-9)


# SYNTHETIC WAVEFORMS

def time_grid(seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.02e-9, 0.2e-9, size=int(STOP / 0.1e-9) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < STOP]


def source_trace(time, first_direction):
    first = HIGH if first_direction > 0 else LOW
    start = LOW if first_direction > 0 else HIGH
    corners = [0.0, FIRST_EDGE - 0.5e-9, FIRST_EDGE + 0.5e-9,
               SECOND_EDGE - 0.5e-9, SECOND_EDGE + 0.5e-9, STOP]
    return np.interp(time, corners, [start, start, first, first, start, start])


def edge_response(time, edge, initial, final, response):
    direction = 1.0 if final > initial else -1.0
    ramp_start = edge + response.delay
    knee = ramp_start + (abs(final - initial) - response.tail) / response.rate
    ramp = initial + direction * response.rate * (time - ramp_start)
    tail = final - direction * response.tail * np.exp(-(time - knee) / response.tau)
    return np.where(time < ramp_start, initial, np.where(time < knee, ramp, tail))


def output_trace(time, first_direction, rise, fall):
    first_final = HIGH if first_direction > 0 else LOW
    start = LOW if first_direction > 0 else HIGH
    first_response, second_response = (rise, fall) if first_direction > 0 else (fall, rise)
    first = edge_response(time, FIRST_EDGE, start, first_final, first_response)
    second = edge_response(time, SECOND_EDGE, first_final, start, second_response)
    return np.where(time < SECOND_EDGE, first, second)


def step_waveform(first_direction=+1, rise=SLOW, fall=FAST, seed=1):
    time = time_grid(seed)
    return (time, source_trace(time, first_direction),
            output_trace(time, first_direction, rise, fall))


def write_wrdata(path, time, source, output, vin=None):
    vin = source if vin is None else vin
    lines = [" " + "".join(f"{name:<16}" for name in COLUMNS)]
    lines += [f" {t:.8e}  {s:.8e}  {v:.8e}  {i:.8e} " for t, s, v, i in zip(time, source, output, vin)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_crossing_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 0.5, +1) == pytest.approx([0.25])
    assert crossings(time, values, 0.5, -1) == pytest.approx([2.75])


@pytest.mark.parametrize("first_direction", [+1, -1])
@pytest.mark.parametrize("rise, fall", [(SLOW, FAST), (FAST, SLOW)])
def test_ramp_and_exponential(first_direction, rise, fall):
    figures = measure.measure_step(*step_waveform(first_direction, rise, fall))
    assert list(figures) == ["sr_rise_vus", "sr_fall_vus", "settle_rise_ns", "settle_fall_ns",
                             "overshoot_rise_mv", "overshoot_fall_mv"]
    assert figures["overshoot_rise_mv"] == 0
    assert figures["overshoot_fall_mv"] == 0
    assert figures["sr_rise_vus"] == pytest.approx(rise.slew_vus(), rel=1e-4)
    assert figures["sr_fall_vus"] == pytest.approx(fall.slew_vus(), rel=1e-4)
    assert figures["settle_rise_ns"] == pytest.approx(rise.settle_ns(), abs=0.02)
    assert figures["settle_fall_ns"] == pytest.approx(fall.settle_ns(), abs=0.02)


@pytest.mark.parametrize("first_direction", [+1, -1])
def test_output_moves_during_source_edge(first_direction):
    early = Response(delay=-0.4e-9, rate=40e6, tail=0.15, tau=16e-9)
    figures = measure.measure_step(*step_waveform(first_direction, early, early))
    assert figures["sr_rise_vus"] == pytest.approx(40.0, rel=1e-4)
    assert figures["sr_fall_vus"] == pytest.approx(40.0, rel=1e-4)
    assert figures["settle_rise_ns"] == pytest.approx(early.settle_ns(), abs=0.02)
    assert figures["settle_fall_ns"] == pytest.approx(early.settle_ns(), abs=0.02)


def test_answers_differ_enough():
    # The two responses must stay far apart, or a swapped edge would pass.
    assert abs(SLOW.slew_vus() - FAST.slew_vus()) > 10
    assert abs(SLOW.settle_ns() - FAST.settle_ns()) > 5


def ringing(time, edge, final, direction, peak, period):
    """A damped ring about final that starts at edge and first swings peak past it."""
    after = np.clip(time - edge, 0.0, None)
    shape = np.sin(np.pi * after / period) * np.exp(-after / period)
    return np.where(time > edge, direction * peak * shape / np.max(shape), 0.0)


@pytest.mark.parametrize("first_direction", [+1, -1])
def test_overshoot_and_kick(first_direction):
    time, source, output = step_waveform(first_direction, SLOW, FAST)
    rise_knee = (HIGH - LOW - SLOW.tail) / SLOW.rate + SLOW.delay
    fall_knee = (HIGH - LOW - FAST.tail) / FAST.rate + FAST.delay
    rise_edge, fall_edge = (FIRST_EDGE, SECOND_EDGE) if first_direction > 0 else (SECOND_EDGE, FIRST_EDGE)
    output = output + ringing(time, rise_edge + rise_knee + 150e-9, HIGH, +1, 0.030, 40e-9)
    output = output + ringing(time, fall_edge + fall_knee + 150e-9, LOW, -1, 0.080, 40e-9)
    lag = np.zeros_like(time)
    for edge, direction in ((rise_edge, +1), (fall_edge, -1)):
        # a 2 ns RC lag, then a 60 mV bump past the new level
        after = np.clip(time - edge, 0.0, None)
        lag += np.where(time > edge, -direction * (HIGH - LOW) * np.exp(-after / 2e-9), 0.0)
        lag += ringing(time, edge + 15e-9, 0.0, direction, 0.060 if direction > 0 else 0.045, 60e-9)
    figures = measure.measure_step(time, source, output, vin=source + lag)
    assert figures["overshoot_rise_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["overshoot_fall_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["vin_kick_mv"] == pytest.approx(60.0, abs=0.5)


def test_slew_only():
    figures = measure.measure_step(*step_waveform(), slew_only=True)
    assert figures == pytest.approx({"sr_rise_vus": 25.0, "sr_fall_vus": 40.0}, rel=1e-4)


@pytest.mark.parametrize("sign", [+1, -1])
def test_last_exit_from_band(sign):
    time, source, output = step_waveform()
    peak = FIRST_EDGE + 300e-9
    bump = sign * 3e-3 * np.clip(1 - np.abs(time - peak) / 20e-9, 0, None)
    figures = measure.measure_step(time, source, output + bump)
    assert figures["settle_rise_ns"] == pytest.approx(300 + 20 * (1 - 1 / 3), abs=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(FAST.settle_ns(), abs=0.02)


def test_band_and_levels_are_parameters():
    time, source, output = step_waveform()
    edge = measure.find_edges(time, source)[0]
    final = measure.final_value(time, output, edge)
    wide = measure.settling_time(time, output, edge, final, band=10e-3) * 1e9
    assert wide == pytest.approx(SLOW.settle_ns() - SLOW.tau * math.log(10) * 1e9, abs=0.02)
    rate = measure.slew_rate(time, output, edge, final, 0.1, 0.5)
    assert rate == pytest.approx(SLOW.rate, rel=1e-4)


def test_edges_in_time_order():
    time, source, _ = step_waveform(first_direction=-1)
    first, second = measure.find_edges(time, source)
    assert (first.direction, second.direction) == (-1, +1)
    assert first.mid == pytest.approx(FIRST_EDGE, abs=1e-12)
    assert second.mid == pytest.approx(SECOND_EDGE, abs=1e-12)
    assert FIRST_EDGE - 0.71e-9 < first.start <= FIRST_EDGE - 0.49e-9
    assert SECOND_EDGE - 0.71e-9 < first.end <= SECOND_EDGE - 0.49e-9
    assert second.end == time[-1]


# WAVEFORMS THAT CANNOT BE MEASURED

@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_not_settled(slow_edge):
    lazy = Response(delay=5e-9, rate=25e6, tail=0.25, tau=300e-9)
    rise, fall = (lazy, FAST) if slow_edge == "rise" else (SLOW, lazy)
    with pytest.raises(WaveformError, match="not settled"):
        measure.measure_step(*step_waveform(+1, rise, fall))


def test_inverted_output():
    time, source, output = step_waveform()
    with pytest.raises(WaveformError, match="output steps"):
        measure.measure_step(time, source, LOW + HIGH - output)


def test_flat_output():
    time, source, _ = step_waveform()
    with pytest.raises(WaveformError):
        measure.measure_step(time, source, np.full_like(time, 0.9))


def test_flat_source():
    time, _, output = step_waveform()
    with pytest.raises(WaveformError, match="does not step"):
        measure.measure_step(time, np.full_like(time, 0.2), output)


@pytest.mark.parametrize("corners, levels", [
    ([0, 100e-9, 101e-9, 2.5e-6], [LOW, LOW, HIGH, HIGH]),
    ([0, 100e-9, 101e-9, 600e-9, 601e-9, 900e-9, 901e-9, 2.5e-6],
     [LOW, LOW, HIGH, HIGH, LOW, LOW, HIGH, HIGH]),
])
def test_wrong_edge_count(corners, levels):
    time, _, output = step_waveform()
    with pytest.raises(WaveformError, match="edges"):
        measure.measure_step(time, np.interp(time, corners, levels), output)


def test_short_window():
    time = time_grid()
    corners = [0, 100e-9, 101e-9, 150e-9, 151e-9, 2.5e-6]
    source = np.interp(time, corners, [LOW, LOW, HIGH, HIGH, LOW, LOW])
    with pytest.raises(WaveformError, match="shorter"):
        measure.measure_step(time, source, source)


def test_nan_sample():
    time, source, output = step_waveform()
    output[1000] = np.nan
    with pytest.raises(WaveformError):
        measure.measure_step(time, source, output)


# FILES

def test_file_round_trip(tmp_path):
    time, source, output = step_waveform(first_direction=-1, rise=FAST, fall=SLOW)
    trace = read_wrdata(write_wrdata(tmp_path / "step.txt", time, source, output), COLUMNS)
    figures = measure.measure_step(trace["time"], trace["v(vsrc)"], trace["v(vout)"])
    assert figures["sr_rise_vus"] == pytest.approx(40.0, rel=1e-4)
    assert figures["sr_fall_vus"] == pytest.approx(25.0, rel=1e-4)
    assert figures["settle_rise_ns"] == pytest.approx(FAST.settle_ns(), abs=0.02)
    assert figures["settle_fall_ns"] == pytest.approx(SLOW.settle_ns(), abs=0.02)


def small_file(path):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    return write_wrdata(path, time, np.full(4, 0.2), np.full(4, 0.2))


def garble(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


BAD_FILES = {
    "empty": lambda path: path.write_text(""),
    "header only": lambda path: path.write_text(" time v(vsrc) v(vout)\n"),
    "no header": lambda path: path.write_text(small_file(path).read_text().split("\n", 1)[1]),
    "wrong names": lambda path: garble(small_file(path), "v(vout)", "v(out)"),
    "text line": lambda path: path.write_text(small_file(path).read_text() + "Note: run done\n"),
    "bad number": lambda path: garble(small_file(path), "2.00000000e-01", "2.0000000xe-01"),
    "missing column": lambda path: path.write_text(small_file(path).read_text() + " 4.0e-09 0.2\n"),
    "extra column": lambda path: path.write_text(small_file(path).read_text() + " 4e-09 0.2 0.2 0.2 0.2\n"),
    "nan": lambda path: garble(small_file(path), "2.00000000e-01 \n", "nan \n"),
    "time backwards": lambda path: garble(small_file(path), "3.00000000e-09", "0.50000000e-09"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file(tmp_path, case):
    path = tmp_path / "step.txt"
    BAD_FILES[case](path)
    with pytest.raises(WaveformError):
        read_wrdata(path, COLUMNS)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "step.txt", COLUMNS)


# SCRIPT

def run_post(folder, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(STEP_POST), *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def test_script(tmp_path):
    write_wrdata(tmp_path / "step.txt", *step_waveform(+1, SLOW, FAST))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["sr_rise_vus", "sr_fall_vus", "settle_rise_ns", "settle_fall_ns",
                             "overshoot_rise_mv", "overshoot_fall_mv", "vin_kick_mv"]
    assert figures["vin_kick_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sr_rise_vus"] == pytest.approx(25.0, abs=0.001)
    assert figures["sr_fall_vus"] == pytest.approx(40.0, abs=0.001)
    assert figures["settle_rise_ns"] == pytest.approx(SLOW.settle_ns(), abs=0.02)
    assert figures["settle_fall_ns"] == pytest.approx(FAST.settle_ns(), abs=0.02)


def test_script_slew_only(tmp_path):
    write_wrdata(tmp_path / "step.txt", *step_waveform(-1, FAST, SLOW))
    result = run_post(tmp_path, "--slew-only")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == pytest.approx({"sr_rise_vus": 40.0, "sr_fall_vus": 25.0},
                                                         abs=0.001)


@pytest.mark.parametrize("case", ["missing", "empty", "text line", "not settled"])
def test_script_fails(tmp_path, case):
    path = tmp_path / "step.txt"
    if case == "empty":
        path.write_text("")
    elif case == "text line":
        BAD_FILES["text line"](path)
    elif case == "not settled":
        lazy = Response(delay=5e-9, rate=25e6, tail=0.25, tau=300e-9)
        write_wrdata(path, *step_waveform(+1, SLOW, lazy))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("step_post: ")


def test_script_without_folder(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(STEP_POST)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
