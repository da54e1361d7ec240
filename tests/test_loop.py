import re
import shutil
import subprocess

import numpy as np
import pytest

from tarcab import loop
from tarcab.loop import LoopError

ROOT = loop.Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, 9, 301)

# A two-pole amplifier, inverting from vinn, whose output reaches the break
# through a switch resistance, and a forward side loaded by R || C. The numbers
# put the crossover near 12 MHz, where the loading costs several degrees.
GM, R1, C1 = 1e-3, 1e6, 10e-12
R2, CL = 100.0, 100e-12
RSW = 5e3
RF, CF = 20e3, 2e-12


def impedances(frequency):
    s = 2j * np.pi * frequency
    first = -GM * R1 / (1 + s * R1 * C1)        # vout_int per volt on vinn
    load = 1 / (s * CL)
    forward = RF / (1 + s * RF * CF)
    return first, load, forward


def known_loop(frequency):
    """Loop gain at the break by its definition, from the circuit's Thevenin equivalents."""
    first, load, forward = impedances(frequency)
    open_voltage = first * load / (R2 + load)   # at the switch's far side, per volt on vinn
    source = RSW + R2 * load / (R2 + load)
    return -open_voltage * forward / (forward + source)


def injections(frequency):
    """What the two injections read on that circuit: both sides under 1 V, and the current into the
    return side under 1 A."""
    first, load, forward = impedances(frequency)
    open_voltage = first * load / (R2 + load)
    source = RSW + R2 * load / (R2 + load)
    # 1 V between them: vf - vr = 1, vr = open_voltage vf - source vf / forward
    forward_voltage = 1 / (1 - open_voltage + source / forward)
    returned_voltage = forward_voltage - 1
    # 1 A into the joined node: v / forward + (v - open_voltage v) / source = 1
    node = 1 / (1 / forward + (1 - open_voltage) / source)
    returned_current = node * (1 - open_voltage) / source
    return forward_voltage, returned_voltage, returned_current


def reference_crossover(gain):
    dense = np.logspace(3, 9, 200001)
    values = gain(dense)
    index = np.nonzero(np.abs(values[:-1]) > 1)[0][-1]
    return dense[index], 180 + np.degrees(np.angle(values[index]))


# RETURN RATIO

def test_return_ratio_is_the_known_loop_gain():
    computed = loop.return_ratio(*injections(FREQUENCY))
    assert np.allclose(computed, known_loop(FREQUENCY), rtol=1e-9)


def test_crossover_of_the_known_loop():
    unity, margin = loop.crossover(FREQUENCY, loop.return_ratio(*injections(FREQUENCY)))
    expected_unity, expected_margin = reference_crossover(known_loop)
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_voltage_injection_alone_misses_the_loading_by_degrees():
    forward, returned, _ = injections(FREQUENCY)
    _, margin = loop.crossover(FREQUENCY, -returned / forward)
    _, expected = reference_crossover(known_loop)
    assert abs(margin - expected) > 3


def test_crossover_of_an_integrator_and_pole():
    # 10 MHz integrator and 20 MHz pole: |T| = 1 at 9.10 MHz, margin 65.5 degrees
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * 10e6 / s / (1 + s / (2 * np.pi * 20e6))
    unity, margin = loop.crossover(FREQUENCY, gain)
    assert unity == pytest.approx(9.1018e6, rel=2e-3)
    assert margin == pytest.approx(65.53, abs=0.05)


def test_crossover_takes_the_first_fall():
    # a gain that comes back above 0 dB after its first fall
    gain = np.array([10, 2, 0.5, 0.2, 3, 0.1], dtype=complex) * np.exp(-1j * np.pi / 2)
    frequency = np.array([1, 2, 4, 8, 16, 32]) * 1e6
    unity, margin = loop.crossover(frequency, gain)
    assert 2e6 < unity < 4e6
    assert margin == pytest.approx(90)


@pytest.mark.parametrize("gain, message", [
    (np.full(4, 0.5, dtype=complex), "never falls"),
    (np.array([10, np.nan, 0.5, 0.1], dtype=complex), "not finite"),
])
def test_crossover_refuses_a_gain_without_a_clean_fall(gain, message):
    with pytest.raises(LoopError, match=message):
        loop.crossover(np.array([1e6, 2e6, 4e6, 8e6]), gain)


def test_crossover_refuses_falling_frequencies():
    with pytest.raises(LoopError, match="do not rise"):
        loop.crossover(np.array([4e6, 2e6, 8e6]), np.array([10, 1, 0.1], dtype=complex))


def test_return_ratio_refuses_a_dead_injection():
    with pytest.raises(LoopError):
        loop.return_ratio(np.zeros(3), np.ones(3), np.full(3, 0.5))


# PROBED TOP

TOP = """.subckt tarcab_analog vin vout vss
Xswitch compare vin vinn vout tarcab_switch
Xcore vin vinn vout vss tarcab_core
.ends tarcab_analog
"""


def test_probe_moves_the_switch_to_vfb_and_adds_both_sources():
    text = loop.probe_top(TOP)
    assert ".subckt tarcab_analog_probe vin vout vss" in text
    assert "Xswitch compare vin vfb vout tarcab_switch" in text
    assert "Xcore vin vinn vout vss tarcab_core" in text
    assert "Vprobe vinn vfb dc 0 ac 0" in text
    assert "Iprobe 0 vinn dc 0 ac 0" in text
    assert text.rstrip().endswith(".ends tarcab_analog_probe")


@pytest.mark.parametrize("text, message", [
    (TOP.replace("Xswitch", "Xother"), "Xswitch"),
    (TOP.replace("vin vinn vout tarcab_switch", "vin vout vinn tarcab_switch"), "vinn terminal"),
    (TOP + TOP, "subckt"),
])
def test_probe_refuses_a_top_it_does_not_know(text, message):
    with pytest.raises(LoopError, match=message):
        loop.probe_top(text)


def test_probe_of_the_analog_top():
    text = loop.probe_top((ROOT / "spice/tarcab_analog.spice").read_text())
    switch = [line for line in text.splitlines() if line.startswith("Xswitch")]
    assert switch == ["Xswitch compare vin vfb vout gp gn cpi cpo cni cno sh sh_b vdda vss tarcab_switch"]


# THE BENCH'S OWN MEASURES ON A KNOWN CIRCUIT

CIRCUIT = f"""* known loop behind the loop bench's probe
.subckt tarcab_switch compare vin vinn vout
Rsw vout vinn {RSW:g}
.ends tarcab_switch
.subckt tarcab_core vin vinn vout vss
Rf vinn vss {RF:g}
Cf vinn vss {CF:g}
G1 vss first vin vinn {GM:g}
R1 first vss {R1:g}
C1 first vss {C1:g}
E2 drive vss first vss 1
R2 drive vout {R2:g}
.ends tarcab_core
"""


def bench_control():
    text = (ROOT / "benches/loop.sp").read_text()
    match = re.search(r"^\.control$(.*?)^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, "the loop bench has no control block"
    return match.group(1)


def test_bench_measures_the_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "\n".join([
        CIRCUIT,
        loop.probe_top(TOP),
        "Vsrc vsrc 0 dc 0",
        "Rsrc vsrc vin 10k",
        "Xdut vin vout 0 tarcab_analog_probe",
        f"CL vout 0 {CL:g}",
        ".control", bench_control(), ".endc", ".end", ""])
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    unity, margin = loop.crossover(*loop.read_loop(tmp_path / "loop.txt"))
    expected_unity, expected_margin = reference_crossover(known_loop)
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_measure_refuses_a_missing_file(tmp_path, capsys):
    assert loop.main(["measure", str(tmp_path / "loop.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
