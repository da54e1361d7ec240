import numpy as np
import pytest

from tarcab import idle
from tarcab.drift import DriftError

VDD = 3.3
VDDD = 1.2


def rest_trace(current=357e-6, load=0, points=201, change=None):
    """A trace of the idle bench at rest with code 100000, the class set by load."""
    time = np.linspace(0, 200e-9, points)
    levels = {"class10_s": VDDD if load > 0 else 0.0, "class20_s": VDDD if load == 2 else 0.0,
              "xdut.bias_en": VDD, "xdut.bias_enb": 0.0, "xdut.slicer_en": 0.0, "xdut.compare": 0.0,
              "ready_d": VDDD}
    for bit in range(6):
        high = bit == 5
        levels[f"xdut.trim{bit}"], levels[f"xdut.trimb{bit}"] = (VDD, 0.0) if high else (0.0, VDD)
    for name, source in idle.CLASS_NODES.items():
        high = levels[source] > 0
        levels[f"xdut.{name}"], levels[f"xdut.{name}b"] = (VDD, 0.0) if high else (0.0, VDD)
    trace = {"time": time, "i(vdda)": np.full(points, -current)}
    for column in idle.COLUMNS[2:]:
        trace[column] = np.full(points, levels[column[2:-1]])
    if change:
        column, index, value = change
        trace[column][index:] = value
    return trace


@pytest.mark.parametrize("load", [0, 1, 2])
def test_rest_state_passes(load):
    trace = rest_trace(load=load)
    idle.check_rest(trace, VDD, VDDD)
    assert idle.rest_current(trace) == pytest.approx(357e-6)


@pytest.mark.parametrize("change", [("v(xdut.trim5)", 0, 0.0), ("v(xdut.bias_en)", 0, 1.5),
                                    ("v(xdut.class10)", 0, VDD), ("v(xdut.trimb0)", 150, 0.0),
                                    ("v(ready_d)", 200, 0.0)])
def test_wrong_latch_fails(change):
    with pytest.raises(DriftError):
        idle.check_rest(rest_trace(change=change), VDD, VDDD)


def test_class_that_did_not_follow_fails():
    trace = rest_trace(load=2)
    trace["v(xdut.class20)"][:] = 0.0
    with pytest.raises(DriftError, match="class20"):
        idle.check_rest(trace, VDD, VDDD)


def test_moving_current_fails():
    trace = rest_trace()
    trace["i(vdda)"] = -np.linspace(357e-6, 358e-6, len(trace["time"]))
    with pytest.raises(DriftError, match="moved"):
        idle.rest_current(trace)


def test_mean_uses_the_window_only():
    time = np.array([0.0, 50e-9, 100e-9, 200e-9])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert idle.mean_between(time, values, 100e-9, 200e-9) == pytest.approx(1.0)
    with pytest.raises(DriftError):
        idle.mean_between(time, values, 100e-9, 300e-9)


@pytest.mark.parametrize("text", ["Operating point simulation skipped by 'uic',",
                                  "Warning: Transient op started", "Error: no such vector"])
def test_log_without_a_checked_operating_point_fails(text):
    with pytest.raises(DriftError):
        idle.check_run_log("Initial Transient Solution\n" + text + "\n")
