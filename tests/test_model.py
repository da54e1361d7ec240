import cmath
import math

import numpy as np
import pytest

from tarcab import model
from tarcab.model import ModelError
from tarcab.operating import SHORT_OPTRAN

ROOT = model.ROOT
LOW, HIGH = 0.2, 1.7
RISE_AT, FALL_AT, STOP = 100e-9, 1300e-9, 2.5e-6


# SMALL SIGNAL

@pytest.mark.parametrize("margin", [45.0, 60.0, 72.5])
def test_two_pole_crosses_at_the_given_frequency_and_margin(margin):
    crossover = 20e6
    unity, second = model.two_pole(crossover, margin)
    loop = unity / (1j * crossover) / (1 + 1j * crossover / second)
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(loop)) == pytest.approx(margin, rel=1e-9)


def test_two_pole_known_answer():
    unity, second = model.two_pole(10e6, 45.0)
    assert second == pytest.approx(10e6)
    assert unity == pytest.approx(10e6 * math.sqrt(2))


@pytest.mark.parametrize("crossover, margin", [(20e6, 0.0), (20e6, 90.0), (20e6, -5.0), (0.0, 60.0),
                                               (-1e6, 60.0), (math.nan, 60.0), (20e6, math.nan)])
def test_two_pole_refuses_what_two_poles_cannot_give(crossover, margin):
    with pytest.raises(ModelError):
        model.two_pole(crossover, margin)


def test_level_parameters_need_every_level():
    loop = {0.2: (19e6, 63.0), 0.95: (20e6, 64.0)}
    with pytest.raises(ModelError):
        model.level_parameters(loop)
    loop[1.7] = (21e6, 66.0)
    parameters = model.level_parameters(loop)
    assert parameters["f2_170"] == pytest.approx(21e6 / math.tan(math.radians(24.0)))
    assert parameters["ugb_020"] < parameters["ugb_095"] < parameters["ugb_170"]


# COMPARISON

def test_error_is_taken_on_the_slower_transistor_edge_in_both_orders():
    error, edge = model.settle_error_pct({"rise": 100.0, "fall": 99.0}, {"rise": 80.0, "fall": 90.0})
    assert edge == "fall"
    assert error == pytest.approx(10.0)
    error, edge = model.settle_error_pct({"rise": 99.0, "fall": 100.0}, {"rise": 90.0, "fall": 80.0})
    assert edge == "rise"
    assert error == pytest.approx(10.0)


def test_error_sign_and_size():
    error, _ = model.settle_error_pct({"rise": 50.0, "fall": 40.0}, {"rise": 100.0, "fall": 60.0})
    assert error == pytest.approx(-50.0)
    error, _ = model.settle_error_pct({"rise": 200.0, "fall": 40.0}, {"rise": 100.0, "fall": 60.0})
    assert error == pytest.approx(100.0)


@pytest.mark.parametrize("model_times, transistor_times", [
    ({"rise": 80.0}, {"rise": 80.0, "fall": 90.0}),
    ({"rise": 80.0, "fall": 90.0}, {"fall": 90.0}),
    ({"rise": 80.0, "fall": math.nan}, {"rise": 80.0, "fall": 90.0}),
    ({"rise": 80.0, "fall": 90.0}, {"rise": 0.0, "fall": 90.0}),
    ({"rise": 80.0, "fall": 90.0}, {"rise": -80.0, "fall": 90.0}),
])
def test_error_refuses_a_missing_or_bad_time(model_times, transistor_times):
    with pytest.raises(ModelError):
        model.settle_error_pct(model_times, transistor_times)


# SRE THRESHOLD

def sre_edge(direction, scale=0.35, dead=0.3, plateau=25e-6):
    """|vin - vout| falling from 3 V to zero after a source edge at 10 ns, and the SRE current it gives."""
    time = np.linspace(0, 400e-9, 8001)
    low, high = (LOW, HIGH) if direction > 0 else (HIGH, LOW)
    source = np.interp(time, [0, 10e-9, 11e-9, 300e-9, 301e-9, 400e-9], [low, low, high, high, low, low])
    [edge] = [edge for edge in model.find_edges(time, source) if edge.direction == direction]
    size = np.interp(time, [0, 10e-9, 12e-9, 150e-9], [0.0, 0.0, 3.0, 0.0])
    size[time > 300e-9] = 0
    current = plateau * np.array([model.sre_share(value, scale, dead) for value in size])
    return time, edge, direction * size, current


@pytest.mark.parametrize("direction", [+1, -1])
def test_sre_shape_known_answer(direction):
    time, edge, difference, current = sre_edge(direction)
    scale, dead = model.sre_shape(time, difference, current, edge, (20e-9, 40e-9))
    assert scale == pytest.approx(0.35, rel=0.01)
    assert dead == pytest.approx(0.3, abs=0.006)


def test_sre_share_is_off_at_rest_and_whole_when_steered():
    assert model.sre_share(0.0, 0.35, 0.1) < 1e-5
    assert model.sre_share(-1.0, 0.35, 0.1) < 1e-5
    assert model.sre_share(3.0, 0.35, 0.1) == pytest.approx(1, rel=1e-3)


def test_sre_shape_refuses_the_other_edge_and_no_current():
    time, edge, difference, current = sre_edge(+1)
    with pytest.raises(ModelError):
        model.sre_shape(time, -difference, current, edge, (20e-9, 40e-9))
    with pytest.raises(ModelError):
        model.sre_shape(time, difference, current * 1e-3, edge, (20e-9, 40e-9))


def test_sre_shape_keeps_a_dead_zone():
    time, edge, difference, current = sre_edge(+1)
    # a current that rises from zero difference on, as with no dead zone
    soft = 25e-6 * (1 - np.exp(-np.abs(difference) / 0.3))
    scale, dead = model.sre_shape(time, difference, soft, edge, (20e-9, 40e-9))
    assert dead >= model.SRE_LEAST_DEAD
    assert model.sre_share(0.0, scale, dead) < 1e-4


# SLEW

def figure(direction, slew, kick):
    target, initial = (HIGH, LOW) if direction > 0 else (LOW, HIGH)
    return {"slew": slew, "kick": kick, "target": target, "initial": initial}


def model_slew(shape, gm, tail, sre, scale, dead):
    window = model.window_time(shape, lambda level: gm, tail, sre, scale, dead)
    return 0.6 * abs(shape["target"] - shape["initial"]) / window


def test_fit_slew_recovers_each_edge():
    gm = 2 * math.pi * 22e6
    truth = {"rise": (24e6, 22e6, 0.35, 0.30), "fall": (28e6, 30e6, 0.45, 0.10)}
    full, bare = {}, {}
    for edge, direction in (("rise", +1), ("fall", -1)):
        tail, sre, scale, dead = truth[edge]
        kick = direction * 0.08
        bare[edge] = figure(direction, 0, kick)
        bare[edge]["slew"] = model_slew(bare[edge], gm, tail, 0, 1, 0.5)
        full[edge] = figure(direction, 0, kick)
        full[edge]["slew"] = model_slew(full[edge], gm, tail, sre, scale, dead)
        full[edge].update(sre_scale=scale, sre_dead=dead)
    parameters = model.fit_slew(full, bare, lambda level: gm)
    for edge in model.EDGES:
        tail, sre, scale, dead = truth[edge]
        assert parameters[f"sr_{edge}_nosre"] == pytest.approx(tail, rel=1e-4)
        assert parameters[f"sr_{edge}"] == pytest.approx(tail + sre, rel=1e-4)
        assert parameters[f"sre_scale_{edge}"] == scale


def test_fit_slew_refuses_an_sre_that_adds_nothing():
    gm = 2 * math.pi * 22e6
    full = {edge: figure(direction, 25e6, direction * 0.05) for edge, direction in (("rise", 1), ("fall", -1))}
    bare = {edge: figure(direction, 25e6, direction * 0.05) for edge, direction in (("rise", 1), ("fall", -1))}
    for shape in full.values():
        shape.update(sre_scale=0.35, sre_dead=0.3)
    with pytest.raises(ModelError):
        model.fit_slew(full, bare, lambda level: gm)


# OVERLOAD RECOVERY AND INPUT

def test_lag_known_answer():
    time = np.linspace(0, 50e-9, 5001)
    values = np.where(time < 10e-9, 1.0, 0.0)
    held = model.lag(time, values, 5e-9)
    assert np.interp(15e-9, time, held) == pytest.approx(math.exp(-1), abs=0.01)
    assert np.array_equal(model.lag(time, values, 0), values)


def recovery_case(recover_fall):
    """A falling slew whose first-stage current is the model's own with recover_fall."""
    parameters = {"sr_rise_nosre": 24e6, "sr_fall_nosre": 27e6, "sr_rise": 45e6, "sr_fall": 55e6,
                  "sre_scale_rise": 0.35, "sre_dead_rise": 0.3, "sre_scale_fall": 0.45, "sre_dead_fall": 0.1,
                  "recover_rise": 0.0, "recover_fall": recover_fall}
    for level in model.LEVELS:
        parameters[f"ugb_{model.level_name(level)}"] = 22e6
        parameters[f"f2_{model.level_name(level)}"] = 45e6
    time = np.arange(0, 2e-6, model.GRID)
    source = np.interp(time, [0, 0.2e-6, 0.201e-6, 1.2e-6, 1.201e-6, 2e-6], [LOW, LOW, HIGH, HIGH, LOW, LOW])
    vin = source.copy()
    vout = np.full_like(time, LOW)
    integrator = LOW
    gm = 2 * math.pi * 22e6
    # integrate the model's first stage and second pole along the run
    held = {+1: 0.0, -1: 0.0}
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        difference = vin[k - 1] - vout[k - 1]
        main = (parameters["sr_rise_nosre"] * math.tanh(gm * difference / parameters["sr_rise_nosre"])
                if difference > 0 else parameters["sr_fall_nosre"] * math.tanh(gm * difference
                                                                              / parameters["sr_fall_nosre"]))
        rate = main
        for direction, limit, tau in ((+1, 24e6, 0.0), (-1, 27e6, recover_fall)):
            steered = float(model.sre_share(direction * difference, limit / gm, model.RECOVERY_STEERED))
            held[direction] = steered if tau == 0 else steered + (held[direction] - steered) * math.exp(-step / tau)
            rate += max(held[direction] - steered, 0) * (direction * limit - main)
        rate += 21e6 * float(model.sre_share(difference, 0.35, 0.3))
        rate -= 28e6 * float(model.sre_share(-difference, 0.45, 0.1))
        integrator += rate * step
        vout[k] = vout[k - 1] + (integrator - vout[k - 1]) * (1 - math.exp(-step * 2 * math.pi * 45e6))
    return {"time": time, "v(vsrc)": source, "v(vout)": vout, "v(vin)": vin}, parameters


@pytest.mark.parametrize("recover_fall", [0.0, 3e-9])
def test_fit_recovery_finds_the_model_own_time(recover_fall):
    trace, parameters = recovery_case(recover_fall)
    found = model.fit_recovery(trace, parameters)
    assert found["fall"] == pytest.approx(recover_fall, abs=0.3e-9)
    assert found["rise"] == pytest.approx(0, abs=0.3e-9)


def test_fit_recovery_ends_a_damped_slew_at_the_band():
    trace, parameters = recovery_case(3e-9)
    high = trace["v(vsrc)"] > (LOW + HIGH) / 2
    vin, vout = trace["v(vin)"], trace["v(vout)"]
    # the same edges held 0.5 mV short of vin, so vin - vout never changes sign
    trace["v(vout)"] = np.where(high, np.minimum(vout, vin - 0.5e-3), np.maximum(vout, vin + 0.5e-3))
    found = model.fit_recovery(trace, parameters)
    assert 0 <= found["fall"] <= model.RECOVERY_LONGEST and 0 <= found["rise"] <= model.RECOVERY_LONGEST
    # held 5 mV short, the slew never ends
    trace["v(vout)"] = np.where(high, np.minimum(vout, vin - 5e-3), np.maximum(vout, vin + 5e-3))
    with pytest.raises(ModelError, match="never comes within"):
        model.fit_recovery(trace, parameters)


def test_input_charges_known_answer():
    time = np.arange(0, 400e-9, model.GRID)
    vin = np.interp(time, [0, 10e-9, 12e-9, 200e-9, 202e-9, 400e-9], [LOW, LOW, HIGH, HIGH, LOW, LOW])
    vout = np.interp(time, [0, 12e-9, 60e-9, 80e-9, 202e-9, 250e-9, 270e-9, 400e-9],
                     [LOW, LOW, HIGH + 0.03, HIGH, HIGH, LOW - 0.1, LOW, LOW])
    held = np.interp(time, [0, 202e-9, 204e-9, 248e-9, 256e-9, 400e-9], [0, 0, 1, 1, 0, 0])
    cin, cin_rise, cin_fall, qin_fall = 0.02e-12, 0.17e-12, 0.09e-12, 30e-15
    difference = vin - vout
    switch = 0.5 * (1 + np.tanh(difference / model.KICK_WIDTH))
    charge = difference * (cin_fall + (cin_rise - cin_fall) * switch) - qin_fall * held + cin * vin
    source = vin + model.SOURCE_RESISTANCE * np.gradient(charge, time)
    found = model.input_charges(time, source, vin, vout, held, cin, [(5e-9, 160e-9), (195e-9, 350e-9)])
    assert found[0] == pytest.approx(cin_rise, rel=0.02)
    assert found[1] == pytest.approx(cin_fall, rel=0.02)
    assert found[2] == pytest.approx(qin_fall, rel=0.05)
    with pytest.raises(ModelError):
        model.input_charges(time, vin - (source - vin), vin, vout, held, cin, [(5e-9, 160e-9), (195e-9, 350e-9)])
    with pytest.raises(ModelError):
        model.input_charges(time, source, vin, vout, held, cin, [(5e-9, 5.5e-9)])


# RING

def ringing_edge(frequency=25e6, decay=1e8, overshoot=0.05):
    """A rising edge at 10 ns that ramps to 1.7 V by 40 ns and then rings about it."""
    time = np.arange(0, 1.2e-6, model.GRID)
    source = np.interp(time, [0, 10e-9, 11e-9, 1.2e-6], [LOW, LOW, HIGH, HIGH])
    [edge] = model.find_edges(np.append(time, 1.3e-6), np.append(source, LOW))[:1]
    edge.end = float(time[-1])
    after = np.maximum(time - 40e-9, 0)
    output = np.where(time < 40e-9, np.interp(time, [0, 10e-9, 40e-9], [LOW, LOW, HIGH]),
                      HIGH + overshoot * np.exp(-decay * after) * np.sin(2 * math.pi * frequency * after))
    return time, output, edge


@pytest.mark.parametrize("frequency, decay", [(25e6, 1e8), (18e6, 0.8e8), (30e6, 0.6e8)])
def test_ring_known_answer(frequency, decay):
    time, output, edge = ringing_edge(frequency, decay)
    found = model.ring(time, output, edge, HIGH)
    assert found[0] == pytest.approx(frequency, rel=0.01)
    assert found[1] == pytest.approx(decay, rel=0.01)


def test_ring_refuses_a_plain_decay_a_growing_ring_and_a_garbled_trace():
    time, output, edge = ringing_edge()
    plain = np.where(time < 40e-9, output, HIGH + 0.05 * np.exp(-np.maximum(time - 40e-9, 0) / 10e-9))
    with pytest.raises(ModelError):
        model.ring(time, plain, edge, HIGH)
    time, output, edge = ringing_edge(decay=-2e7)
    with pytest.raises(ModelError):
        model.ring(time, output, edge, HIGH)
    time, output, edge = ringing_edge()
    output[3000] = math.nan
    with pytest.raises(ModelError):
        model.ring(time, output, edge, HIGH)


def closed_loop_pole(unity, second, cin, coupling):
    """The complex closed-loop pole of the model with the source resistance, in 1/s."""
    wu, p2, r = 2 * math.pi * unity, 2 * math.pi * second, model.SOURCE_RESISTANCE
    polynomial = np.polyadd(np.polymul([1, p2, 0], [r * (cin + coupling), 1]), wu * p2 * np.array([r * cin, 1]))
    roots = np.roots(polynomial)
    return roots[np.argmax(roots.imag)]


@pytest.mark.parametrize("cin, coupling", [(0.0, 0.0), (0.02e-12, 0.15e-12), (0.05e-12, 0.3e-12)])
def test_ring_poles_give_back_the_poles_that_ring(cin, coupling):
    pole = closed_loop_pole(22e6, 43e6, cin, coupling)
    unity, second = model.ring_poles(pole.imag / (2 * math.pi), -pole.real, cin, coupling)
    assert unity == pytest.approx(22e6, rel=1e-6)
    assert second == pytest.approx(43e6, rel=1e-6)


def test_ring_poles_known_answer():
    # without the input network, s^2 + p2 s + wu p2 = 0 with p2 = 2 wu rings at wu, decaying at wu
    wu = 2 * math.pi * 20e6
    unity, second = model.ring_poles(20e6, wu, 0.0, 0.0)
    assert unity == pytest.approx(20e6, rel=1e-9)
    assert second == pytest.approx(40e6, rel=1e-9)


@pytest.mark.parametrize("frequency, decay", [(0.0, 1e8), (25e6, 0.0), (25e6, -1e8), (math.nan, 1e8)])
def test_ring_poles_refuse_what_no_loop_gives(frequency, decay):
    with pytest.raises(ModelError):
        model.ring_poles(frequency, decay, 0.02e-12, 0.15e-12)


def test_ring_parameters_need_the_whole_step():
    trace = synthetic_step()
    del trace["v(vout)"]
    with pytest.raises(ModelError):
        model.ring_parameters(trace, {"cin": 0.02e-12, "cin_rise": 0.17e-12, "cin_fall": 0.12e-12})

def test_ring_parameters_keep_the_poles_of_a_step_without_ring():
    assert model.ring_parameters(synthetic_step(), {"cin": 0.02e-12, "cin_rise": 0.17e-12,
                                                    "cin_fall": 0.12e-12}) == {}


def test_ring_leaves_a_small_overshoot_unfitted():
    time, output, edge = ringing_edge(overshoot=0.005)
    with pytest.raises(model.NoRing, match="too small"):
        model.ring(time, output, edge, HIGH)
    time, output, edge = ringing_edge(overshoot=0.03)
    assert model.ring(time, output, edge, HIGH)[0] == pytest.approx(25e6, rel=0.01)


def test_ring_tells_a_plain_decay_from_a_garbled_trace():
    time, output, edge = ringing_edge()
    plain = np.where(time < 40e-9, output, HIGH + 0.05 * np.exp(-np.maximum(time - 40e-9, 0) / 10e-9))
    with pytest.raises(model.NoRing):
        model.ring(time, plain, edge, HIGH)
    output[3000] = math.nan
    with pytest.raises(ModelError) as error:
        model.ring(time, output, edge, HIGH)
    assert not isinstance(error.value, model.NoRing)

# STEP WAVEFORMS

def synthetic_step(rate=40e6, kick=0.06, tau=15e-9):
    time = np.arange(0, STOP, 0.1e-9)
    source = np.interp(time, [0, RISE_AT, RISE_AT + 1e-9, FALL_AT, FALL_AT + 1e-9, STOP],
                       [LOW, LOW, HIGH, HIGH, LOW, LOW])
    output = np.full_like(time, LOW)
    vin = source.copy()
    handover = 0.2
    for start, initial, final in ((RISE_AT, LOW, HIGH), (FALL_AT, HIGH, LOW)):
        direction = 1 if final > initial else -1
        ramp = (abs(final - initial) - handover) / rate
        after = time >= start
        elapsed = time[after] - start
        output[after] = np.where(elapsed < ramp, initial + direction * rate * elapsed,
                                 final - direction * handover * np.exp(-(elapsed - ramp) / tau))
        vin[after & (time < start + ramp)] += direction * kick
    return {"time": time, "v(vsrc)": source, "v(vout)": output, "v(vin)": vin}


def test_edge_figures_known_answer():
    figures = model.edge_figures(synthetic_step())
    assert figures["rise"]["slew"] == pytest.approx(40e6, rel=1e-3)
    assert figures["fall"]["slew"] == pytest.approx(40e6, rel=1e-3)
    assert figures["rise"]["kick"] == pytest.approx(0.06, rel=1e-3)
    assert figures["fall"]["kick"] == pytest.approx(-0.06, rel=1e-3)
    assert figures["rise"]["target"] == pytest.approx(HIGH, abs=1e-4)
    assert figures["fall"]["initial"] == pytest.approx(HIGH, abs=1e-4)


def test_edge_figures_refuse_a_missing_or_garbled_trace():
    trace = synthetic_step()
    del trace["v(vin)"]
    with pytest.raises(ModelError):
        model.edge_figures(trace)
    trace = synthetic_step()
    trace["v(vout)"][5000] = math.nan
    with pytest.raises(ModelError):
        model.edge_figures(trace)


# DECKS AND PARAMETERS

def test_command_deck_inlines_the_bench_and_sets_its_parameters():
    deck = model.command_deck(ROOT / "benches/loop.sp", "HEADER", "NETLIST", parameters={"vcm": 0.2},
                              control=["print extra"])
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]
    assert ".param vcm=0.2" in lines
    assert "$ROOT" not in deck
    assert any(line.startswith("Xdut ") for line in lines)
    assert lines.index("print extra") == lines.index(".endc") - 1
    # a lost operating point ends in ngspice's short transient, ahead of the deck's first analysis
    assert lines[lines.index(".control") + 1] == SHORT_OPTRAN
    assert lines.index(SHORT_OPTRAN) < min(number for number, line in enumerate(lines) if line.startswith("ac "))


def test_command_deck_can_take_the_place_of_the_deck_s_analyses(tmp_path):
    deck = model.command_deck(ROOT / "benches/loop.sp", "H", "N", control=["ac dec 10 1k 1g", "print x"],
                              own_control=True)
    lines = deck.splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    assert lines[start + 1:end] == [SHORT_OPTRAN, "set num_threads=1", "ac dec 10 1k 1g", "print x"]
    assert "vprobe[acmag]=1" not in deck
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.command_deck(bench, "H", "N", control=["op"], own_control=True)
    bench.write_text("* bench\nR1 a 0 1k\n.end\n")
    with pytest.raises(ModelError):
        model.command_deck(bench, "H", "N", control=["op"], own_control=True)


def test_command_deck_refuses_what_the_deck_does_not_have(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.param vcm=1\n.control\nop\n.endc\n.end\n")
    assert ".param vcm=0.5" in model.command_deck(deck, "H", "N", parameters={"vcm": 0.5})
    with pytest.raises(ModelError):
        model.command_deck(deck, "H", "N", parameters={"no_such": 1})
    with pytest.raises(ModelError):
        model.command_deck(deck, "H", "N", columns=["v(x)"])
    deck.write_text("* bench\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.command_deck(deck, "H", "N", control=["print x"])


def test_command_deck_swaps_the_dut_and_extends_the_saves():
    deck = model.command_deck(ROOT / "benches/step.sp", "H", None, replace={"benches/include/dut.sp": "NDUT"},
                              save=["v(a)"], columns=["v(a)"])
    assert "NDUT" in deck.splitlines()
    assert "Xdut" not in deck
    assert ".include N" not in deck
    assert any(line.startswith("save ") and line.endswith(" v(a)") for line in deck.splitlines())


def test_command_deck_replaces_whole_lines_once(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nVsrc a 0 pwl(0 0 3u 0 3.001u 1)\n.control\ntran 1n 5u uic\n.endc\n.end\n")
    text = model.command_deck(deck, "H", "N", lines={"tran 1n 5u uic": "tran 1n 2u"})
    assert "tran 1n 2u" in text.splitlines()
    assert "uic" not in text
    with pytest.raises(ModelError):
        model.command_deck(deck, "H", "N", lines={"tran 1n 9u uic": "tran 1n 2u"})
    deck.write_text("* bench\n.control\nop\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.command_deck(deck, "H", "N", lines={"op": "tran 1n 2u"})


def test_model_has_the_parameters_that_other_benches_set():
    names = model.parameter_names((ROOT / "model/tarcab_buffer.va").read_text())
    shared = {"vos_020", "vos_095", "vos_170", "decision_020", "decision_170", "slicer_offset", "slicer_width"}
    shared |= {f"w{bit}_{level}" for bit in range(6) for level in ("020", "095", "170")}
    shared |= {"ugb_095", "f2_095", "sr_rise", "sr_fall", "sr_rise_nosre", "sr_fall_nosre", "cin", "cin_rise"}
    assert shared <= names


def test_model_card_refuses_unknown_or_non_finite_values():
    known = {"cin", "vos_020"}
    assert model.model_card("buffer", {"cin": 1e-13}, known) == ".model buffer tarcab_buffer cin=1e-13"
    with pytest.raises(ModelError):
        model.model_card("buffer", {"cinn": 1e-13}, known)
    with pytest.raises(ModelError):
        model.model_card("buffer", {"cin": math.inf}, known)
