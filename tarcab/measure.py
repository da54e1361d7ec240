from dataclasses import dataclass

import numpy as np

from tarcab.waveform import WaveformError, check_trace, crossings, value_at

SETTLE_BAND = 1e-3  # V
QUIET_TIME = 100e-9  # s

# A window counts as settled when vout moves less than 0.1 mV over its last
# 100 ns. An exponential tail with a time constant up to 100 ns then has under
# 0.06 mV left to go. A 1/t tail still has about ten times its last-100 ns
# movement left in a 1.2 us window, which is why the limit sits a decade
# below the 1 mV band.
DRIFT_LIMIT = 1e-4  # V

# The source is taken to have left its level once it is 1 % of its swing
# away, so the output value before an edge is read before any input kick.
EDGE_START_FRACTION = 0.01


@dataclass
class Edge:
    direction: int  # +1 rising, -1 falling
    start: float  # last source sample still at its old level
    mid: float  # source midpoint crossing
    end: float  # start of the next edge or end of the run


def find_edges(time, source, start_fraction=EDGE_START_FRACTION):
    time, source = check_trace(time, source)
    low, high = float(np.min(source)), float(np.max(source))
    swing = high - low
    if swing <= 0:
        raise WaveformError("source does not step")
    mid = 0.5 * (low + high)

    rising = crossings(time, source, mid, +1)
    falling = crossings(time, source, mid, -1)
    if len(rising) != 1 or len(falling) != 1:
        raise WaveformError(f"source has {len(rising)} rising and {len(falling)} falling edges, "
                            "expected one of each")

    edges = []
    for direction, crossing in sorted(((+1, rising[0]), (-1, falling[0])), key=lambda pair: pair[1]):
        old_level = low if direction > 0 else high
        at_old_level = (time < crossing) & (np.abs(source - old_level) <= start_fraction * swing)
        if not np.any(at_old_level):
            raise WaveformError(f"source edge at {crossing:.6g} s starts before the run")
        start = float(time[np.nonzero(at_old_level)[0][-1]])
        edges.append(Edge(direction, start, float(crossing), float(time[-1])))
    edges[0].end = edges[1].start
    return edges


def final_value(time, output, edge, quiet_time=QUIET_TIME, drift_limit=DRIFT_LIMIT):
    time, output = check_trace(time, output)
    final = value_at(time, output, edge.end)
    quiet_start = edge.end - quiet_time
    if quiet_start < edge.mid:
        raise WaveformError(f"window after the edge at {edge.mid:.6g} s is shorter than "
                            f"{quiet_time * 1e9:.0f} ns")
    inside = (time >= quiet_start) & (time <= edge.end)
    tail = np.append(output[inside], value_at(time, output, quiet_start))
    drift = float(np.max(np.abs(tail - final)))
    if drift > drift_limit:
        raise WaveformError(f"output not settled after the edge at {edge.mid:.6g} s: it moves "
                            f"{drift * 1e3:.3f} mV over the last {quiet_time * 1e9:.0f} ns")
    return final


def slew_rate(time, output, edge, final, low_fraction=0.2, high_fraction=0.8):
    """Slew rate in V/s between two fractions of the output step, positive on both edges."""
    time, output = check_trace(time, output)
    initial = value_at(time, output, edge.start)
    step = final - initial
    if step * edge.direction <= 0:
        raise WaveformError(f"output steps {step * 1e3:.3f} mV on a "
                            f"{'rising' if edge.direction > 0 else 'falling'} source edge")

    def first_crossing(level, after):
        found = crossings(time, output, level, edge.direction)
        found = found[(found >= after) & (found <= edge.end)]
        if len(found) == 0:
            raise WaveformError(f"output never reaches {level:.4f} V after the edge at {edge.mid:.6g} s")
        return float(found[0])

    low_time = first_crossing(initial + low_fraction * step, edge.start)
    high_time = first_crossing(initial + high_fraction * step, low_time)
    if high_time <= low_time:
        raise WaveformError(f"output jumps across the slew levels after the edge at {edge.mid:.6g} s")
    return (high_fraction - low_fraction) * abs(step) / (high_time - low_time)


def settling_time(time, output, edge, final, band=SETTLE_BAND):
    """Time in s from the source midpoint crossing to the last exit of the band around final."""
    time, output = check_trace(time, output)
    inside = np.nonzero((time >= edge.mid) & (time <= edge.end))[0]
    if len(inside) < 2:
        raise WaveformError(f"too few samples after the edge at {edge.mid:.6g} s")
    error = output[inside] - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        raise WaveformError(f"output never leaves the {band * 1e3:g} mV band after the edge "
                            f"at {edge.mid:.6g} s")
    last = outside[-1]
    if last == len(inside) - 1:
        raise WaveformError(f"output not within {band * 1e3:g} mV at the end of the window "
                            f"after the edge at {edge.mid:.6g} s")

    # Interpolate to the side of the band that the last outside sample is on,
    # since the error can change sign between two samples.
    level = band if error[last] > 0 else -band
    start, stop = time[inside[last]], time[inside[last + 1]]
    before, after = error[last], error[last + 1]
    leave = start + (level - before) * (stop - start) / (after - before)
    return float(leave - edge.mid)


def overshoot(time, output, edge, final):
    """Largest excursion in V of the output past its final value in the edge's direction, or 0."""
    time, output = check_trace(time, output)
    inside = (time >= edge.mid) & (time <= edge.end)
    return max(0.0, float(np.max((output[inside] - final) * edge.direction)))


def input_excursion(time, source, vin, edge):
    """Largest |vin - source| in V once vin has first reached the source's new level.

    The RC lag behind the source edge is left out, so what remains is the charge
    that the input stage pushes back into the source resistance.
    """
    time, source = check_trace(time, source)
    time, vin = check_trace(time, vin)
    level = value_at(time, source, edge.end)
    reached = np.nonzero((time >= edge.mid) & (time <= edge.end) & ((vin - level) * edge.direction >= 0))[0]
    if len(reached) == 0:
        raise WaveformError(f"vin never reaches {level:.4f} V after the edge at {edge.mid:.6g} s")
    inside = (time >= time[reached[0]]) & (time <= edge.end)
    return float(np.max(np.abs(vin[inside] - source[inside])))


def measure_step(time, source, output, slew_only=False, band=SETTLE_BAND,
                 quiet_time=QUIET_TIME, drift_limit=DRIFT_LIMIT, vin=None):
    """Slew rates in V/us and settling times in ns of one rising and one falling source edge.

    With slew_only false, the overshoot of each edge is given in mV, and with vin
    the largest excursion of vin from its source over both edges.
    """
    time, source = check_trace(time, source)
    time, output = check_trace(time, output)
    figures = {}
    kicks = []
    for edge in find_edges(time, source):
        name = "rise" if edge.direction > 0 else "fall"
        final = final_value(time, output, edge, quiet_time, drift_limit)
        figures[f"sr_{name}_vus"] = slew_rate(time, output, edge, final) * 1e-6
        if not slew_only:
            figures[f"settle_{name}_ns"] = settling_time(time, output, edge, final, band) * 1e9
            figures[f"overshoot_{name}_mv"] = overshoot(time, output, edge, final) * 1e3
            if vin is not None:
                kicks.append(input_excursion(time, source, vin, edge))
    order = ["sr_rise_vus", "sr_fall_vus"]
    if not slew_only:
        order += ["settle_rise_ns", "settle_fall_ns", "overshoot_rise_mv", "overshoot_fall_mv"]
        if vin is not None:
            figures["vin_kick_mv"] = max(kicks) * 1e3
            order.append("vin_kick_mv")
    return {name: figures[name] for name in order}
