import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tarcab.noise import (NoiseError, check_budget, check_path, density_at, device_budget, read_spectrum,
                          read_values, total)

CASES = Path(__file__).resolve().parent / "cases"
PAIR = "n.xdut.xcore.xm1l.nsg13_hv_pmos"
SINK = "n.xdut.xfold.xmkl.nsg13_hv_nmos"


def write(tmp_path, lines, name="noise_output.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def summary_lines(pair=(3e-5, 4e-5), sink=(1.2e-4, 0.5e-4), resistor=2e-5, alias=7.7e-4):
    # Each device total is written as ngspice 45 lists it for a Verilog-A
    # device, wrong on purpose, so that a budget read from it fails.
    flicker, thermal = sink
    expected = math.sqrt(sum(value ** 2 for value in (*pair, flicker, thermal, resistor)))
    return expected, [f"onoise_total = {expected}",
                      f"onoise_total_{PAIR} = {alias}",
                      f"onoise_total_{PAIR}_flicker = 0",
                      f"onoise_total_{PAIR}_flicker = {pair[0]}",
                      f"onoise_total_{PAIR}_idid = {pair[1]}",
                      f"onoise_total_{SINK} = {alias}",
                      f"onoise_total_{SINK}_flicker = {flicker}",
                      f"onoise_total_{SINK}_idid = {thermal}",
                      f"onoise_total_rload = {resistor}",
                      f"onoise_total_rload_thermal = {resistor}"]


# READING

def test_values_keep_repeated_names(tmp_path):
    values = read_values(write(tmp_path, ["a = 1", "", "a = 2e-3", "b_c = -4"]))
    assert values == [("a", 1.0), ("a", 2e-3), ("b_c", -4.0)]


def test_resistor_sources_count_under_their_resistor(tmp_path):
    resistor = "n.xdut.xslicer.xrclear.nr1"
    lines = [f"inoise_total_{resistor} = 5e-10",
             f"inoise_total_{resistor}_body 1/f noise = 3e-10",
             f"inoise_total_{resistor}_body thermal noise = 4e-10",
             f"inoise_total_{resistor}_end 1 resistance thermal noise = 0"]
    values = read_values(write(tmp_path, lines))
    assert values[1] == (f"inoise_total_{resistor}_body 1/f noise", 3e-10)
    assert device_budget(values, "inoise_total") == {resistor: pytest.approx(5e-10, rel=1e-12)}


@pytest.mark.parametrize("lines", [["inoise_total 4.9e-4"], ["inoise_total = nan"], ["inoise_total = x"],
                                   ["a = 1 2"], ["a b = = 1"], [""]])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(NoiseError):
        read_values(write(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        read_values(tmp_path / "noise_output.txt")


def test_total_is_read_once():
    assert total([("inoise_total", 8.9e-5), ("onoise_total", 2e-4)], "onoise_total") == 2e-4


@pytest.mark.parametrize("values, message", [([("onoise_total", 2e-4)], "no inoise_total"),
                                             ([("inoise_total", 1e-4), ("inoise_total", 2e-4)], "2 times"),
                                             ([("inoise_total", 0.0)], "not positive")])
def test_bad_total_fails(values, message):
    with pytest.raises(NoiseError, match=message):
        total(values, "inoise_total")


# BUDGET

def test_budget_is_built_from_sources(tmp_path):
    expected, lines = summary_lines()
    budget = device_budget(read_values(write(tmp_path, lines)))
    assert budget[PAIR] == pytest.approx(5e-5, rel=1e-12)
    assert budget[SINK] == pytest.approx(1.3e-4, rel=1e-12)
    assert budget["rload"] == pytest.approx(2e-5, rel=1e-12)
    assert set(budget) == {PAIR, SINK, "rload"}
    assert check_budget(budget, expected) == pytest.approx(expected, rel=1e-12)


def test_device_without_sources_keeps_its_total():
    budget = device_budget([("onoise_total", 3e-5), ("onoise_total_c1", 3e-5)])
    assert budget == {"c1": 3e-5}


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_budget_off_its_total_fails(tmp_path, scale):
    expected, lines = summary_lines()
    budget = device_budget(read_values(write(tmp_path, lines)))
    with pytest.raises(NoiseError, match="adds up"):
        check_budget(budget, expected * scale)


def test_budget_without_contributions_fails():
    with pytest.raises(NoiseError, match="no onoise_total contributions"):
        device_budget([("onoise_total", 2e-4), ("inoise_total", 9e-5)])


def test_path_devices_make_noise(tmp_path):
    _, lines = summary_lines()
    check_path(device_budget(read_values(write(tmp_path, lines))), (PAIR, SINK))


def test_silent_path_device_fails(tmp_path):
    _, lines = summary_lines(pair=(0.0, 0.0))
    with pytest.raises(NoiseError, match="not positive"):
        check_path(device_budget(read_values(write(tmp_path, lines))), (PAIR, SINK))


def test_unlisted_path_device_fails(tmp_path):
    _, lines = summary_lines()
    with pytest.raises(NoiseError, match="no noise contribution"):
        check_path(device_budget(read_values(write(tmp_path, lines))), (PAIR, SINK, "n.xdut.xfold.xmkr"))


# SPECTRUM

def spectrum_lines(frequencies, density):
    return (["frequency inoise_spectrum onoise_spectrum"]
            + [f"{f:.10e} {density(f):.10e} {2 * density(f):.10e}" for f in frequencies])


def test_density_between_points(tmp_path):
    # flicker slope of 1/sqrt(f) with a white floor, read off its grid points
    frequencies = [10 ** (k / 4) for k in range(0, 33)]
    path = write(tmp_path, spectrum_lines(frequencies, lambda f: 2e-7 / math.sqrt(f)), "spectrum.txt")
    spectrum = read_spectrum(path)
    assert density_at(spectrum, 1e3) == pytest.approx(2e-7 / math.sqrt(1e3), rel=1e-9)
    assert density_at(spectrum, 3e5) == pytest.approx(2e-7 / math.sqrt(3e5), rel=1e-9)
    onoise = read_spectrum(path, "onoise_spectrum")
    assert density_at(onoise, 3e5) == pytest.approx(4e-7 / math.sqrt(3e5), rel=1e-9)


@pytest.mark.parametrize("frequency", [0.5, 2e8])
def test_density_outside_spectrum_fails(tmp_path, frequency):
    path = write(tmp_path, spectrum_lines([1, 10, 100, 1e8], lambda f: 1e-8), "spectrum.txt")
    with pytest.raises(NoiseError, match="outside"):
        density_at(read_spectrum(path), frequency)


@pytest.mark.parametrize("lines", [["frequency onoise_spectrum", "1 1e-8", "10 1e-8"],
                                   ["frequency inoise_spectrum", "1 1e-8", "1 1e-8"],
                                   ["frequency inoise_spectrum", "10 1e-8", "1 1e-8"],
                                   ["frequency inoise_spectrum", "1 1e-8", "10 nan"],
                                   ["frequency inoise_spectrum", "1 1e-8", "10"],
                                   ["frequency inoise_spectrum", "1 1e-8"]])
def test_garbled_spectrum_fails(tmp_path, lines):
    with pytest.raises(NoiseError):
        read_spectrum(write(tmp_path, lines, "spectrum.txt"))


# NGSPICE

def test_ngspice_device_totals_need_the_rebuilt_budget(tmp_path):
    # One PSP device and a resistor. ngspice 45 lists the device's own total as
    # the root sum of squares of its output noise and the input-referred noise
    # of its first source, so only the budget rebuilt from the sources adds up.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert (kit / "ihp-sg13g2").is_dir(), f"no ihp-sg13g2 under {kit}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / "noise_per_device.sp")], cwd=tmp_path,
                            env=dict(os.environ, PDK_ROOT=str(kit)), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = read_values(tmp_path / "noise_output.txt")
    onoise = total(values, "onoise_total")
    budget = device_budget(values)
    assert set(budget) == {"n.xm.nsg13_hv_nmos", "rload"}
    check_budget(budget, onoise)

    device = "n.xm.nsg13_hv_nmos"
    listed = dict(values)[f"onoise_total_{device}"]
    first_source = dict(values)[f"inoise_total_{device}_idid"]
    assert listed == first_source
    assert listed > 1.01 * budget[device]
    assert math.hypot(listed, budget["rload"]) > 1.01 * onoise


def test_input_devices_schematic_and_extracted(tmp_path):
    from tarcab.noise import input_devices
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tarcab_fold a b\nXMkl a vin b b sg13_hv_nmos w=1u l=1u\n.ends\n"
                       ".subckt tarcab_core vin vinn\n"
                       "XM1l fold_l vinn tail tail sg13_hv_pmos w=60u l=1.5u ng=6\n"
                       "X6 tail vin fold_r tail sg13_hv_pmos w=10u l=1.5u\n"
                       "X0 vdda vdda vdda vdda sg13_hv_pmos w=0.5u l=8u\n.ends\n")
    assert input_devices(netlist) == ["n.xdut.xcore.xm1l.nsg13_hv_pmos", "n.xdut.xcore.x6.nsg13_hv_pmos"]
    netlist.write_text(".subckt tarcab_core vin vinn\nX0 vdda vdda vdda vdda sg13_hv_pmos\n.ends\n")
    with pytest.raises(NoiseError, match="gate on vin"):
        input_devices(netlist)
