import numpy as np
import pytest

from tarcab.waveform import WaveformError, from_time


def test_a_trace_from_a_time_on_counts_its_time_from_there():
    trace = {"time": np.array([0.0, 1e-6, 2.5e-6, 3e-6]), "v(vout)": np.array([0.0, 0.1, 0.2, 1.7])}
    shifted = from_time(trace, 2.5e-6)
    assert shifted["time"] == pytest.approx([0.0, 0.5e-6])
    assert list(shifted["v(vout)"]) == [0.2, 1.7]
    assert list(trace["time"]) == [0.0, 1e-6, 2.5e-6, 3e-6]


def test_a_trace_that_ends_before_the_time_fails():
    trace = {"time": np.array([0.0, 1e-6, 2e-6]), "v(vout)": np.array([0.0, 0.1, 0.2])}
    with pytest.raises(WaveformError):
        from_time(trace, 2e-6)
