import numpy as np
import pytest

from tarcab.stress import (Device, StressError, flatten, logical_lines, netlist_of, ranking, read_raw,
                           read_subcircuits, stress_figures, gate_candidates)


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    else:
        rows = "\n".join(f" {k}\t" + "\n\t".join(f"{v:g}" for v in row) for k, row in enumerate(data))
        path.write_text("\n".join(header) + "\nValues:\n" + rows + "\n")
    return path


def test_raw_round_trip(tmp_path):
    time = np.linspace(0.0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(xdut.a)": time * 2, "VOUT": -time})
    vectors = read_raw(path)
    assert set(vectors) == {"time", "xdut.a", "vout"}
    assert vectors["xdut.a"][-1] == pytest.approx(2e-6)
    assert vectors["vout"][3] == pytest.approx(-0.3e-6)


def test_raw_fails_when_missing_truncated_or_ascii(tmp_path):
    with pytest.raises(StressError, match="no such file"):
        read_raw(tmp_path / "none.raw")
    time = np.linspace(0.0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "a": time})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(StressError, match="values, expected"):
        read_raw(path)
    ascii_path = write_raw(tmp_path / "b.raw", {"time": time, "a": time}, binary=False)
    with pytest.raises(StressError, match="no Binary section"):
        read_raw(ascii_path)


NETLIST = """* title
.subckt inner a b vdda vss
XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u
XM2 a b vdda vdda sg13_hv_pmos w=2u
+ l=0.5u ; pull-up
XC1 a vss cap_cmim w=5u l=5u
.ends
.subckt top in out vdda vss
X1 in mid vdda vss inner
X2 mid out vdda vss inner
.ends top
Xdut pin pout vdda 0 top
"""


def test_flatten_names_every_terminal():
    cells = read_subcircuits(NETLIST)
    devices, nets = flatten(cells, "top", "xdut", ["pin", "pout", "vdda", "0"])
    assert [device.name for device in devices] == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    assert devices[0] == Device("xdut.x1.xm1", "n", "pin", "xdut.mid", "0", "0")
    assert devices[3] == Device("xdut.x2.xm2", "p", "xdut.mid", "pout", "vdda", "vdda")
    assert nets == {"pin", "pout", "vdda", "0", "xdut.mid"}


def test_netlist_fails_on_a_missing_cell_or_wrong_ports(tmp_path):
    with pytest.raises(StressError, match="no subcircuit"):
        flatten(read_subcircuits(NETLIST), "other", "xdut", [])
    with pytest.raises(StressError, match="ports"):
        flatten(read_subcircuits(NETLIST), "top", "xdut", ["a", "b"])
    with pytest.raises(StressError, match="no .ends"):
        read_subcircuits(".subckt a x\nXM1 x x x x sg13_hv_nmos\n")
    (tmp_path / "run.sp").write_text(NETLIST)
    with pytest.raises(StressError, match="cells.spice"):
        netlist_of(tmp_path, "top")


def test_comment_lines_and_continuations():
    lines = logical_lines("* a\nR1 a b 1k ; c\n+ tc=0\n\nC1 a 0 1p\n")
    assert [line.split() for line in lines] == [["r1", "a", "b", "1k", "tc=0"], ["c1", "a", "0", "1p"]]
    with pytest.raises(StressError, match="continuation"):
        logical_lines("+ x=1\n")


def vectors_for(**nodes):
    time = np.arange(0.0, 1e-6, 1e-9)
    vectors = {"time": time}
    for name, value in nodes.items():
        vectors[name] = value(time) if callable(value) else np.full_like(time, value)
    return vectors


def test_gate_figure_known_answer_in_both_orders():
    kick = lambda time: np.where(np.abs(time - 0.6e-6) < 1e-12, 4.1, 3.3)  # noqa: E731
    vectors = vectors_for(vdda=3.3, g=kick, d=3.3, s=0.0)
    low = Device("low", "n", "d", "vdda", "d", "0")
    high = Device("high", "n", "d", "g", "s", "0")
    for devices in ([low, high], [high, low]):
        figures = stress_figures(vectors, devices, {"vdda", "d"}, "vdda", 0.0)
        assert figures["gate"].where == "high"
        assert figures["gate"].value == pytest.approx(4.1)
        assert figures["gate"].time == pytest.approx(0.6e-6, abs=1e-12)
        assert figures["gate"].how == "gate to source"


def test_junction_signs_of_both_kinds():
    vectors = vectors_for(vdda=3.3, n_drain=-0.4, p_drain=3.55, well=3.3, mid=1.0)
    nmos = Device("mn", "n", "n_drain", "mid", "0", "0")
    pmos = Device("mp", "p", "p_drain", "mid", "vdda", "well")
    figures = stress_figures(vectors, [nmos, pmos], {"vdda"}, "vdda", 0.0)
    assert figures["junction"].where == "mn"
    assert figures["junction"].value == pytest.approx(0.4)
    assert figures["junction"].how == "drain junction"
    figures = stress_figures(vectors, [pmos], {"vdda"}, "vdda", 0.0)
    assert figures["junction"].value == pytest.approx(0.25)
    # a reverse-biased junction reads negative, never as a forward bias
    quiet = vectors_for(vdda=3.3, n_drain=1.0, mid=1.0)
    figures = stress_figures(quiet, [nmos], {"vdda"}, "vdda", 0.0)
    assert figures["junction"].value == pytest.approx(0.0)


def test_rail_figure_both_rails_and_window():
    vectors = vectors_for(vdda=3.3, high=lambda t: np.where(t > 0.5e-6, 3.5, 3.0),
                          low=lambda t: np.where(t < 0.2e-6, -0.6, -0.1))
    device = Device("m", "n", "high", "low", "0", "0")
    figures = stress_figures(vectors, [device], {"high", "low", "0"}, "vdda", 0.0)
    assert figures["rail"].where == "low" and figures["rail"].value == pytest.approx(0.6)
    assert figures["rail"].how == "below ground"
    figures = stress_figures(vectors, [device], {"high", "low"}, "vdda", 0.3e-6)
    assert figures["rail"].where == "high" and figures["rail"].value == pytest.approx(0.2)


def test_missing_node_and_empty_input_fail():
    vectors = vectors_for(vdda=3.3)
    with pytest.raises(StressError, match="not in the waveform"):
        stress_figures(vectors, [Device("m", "n", "x", "vdda", "0", "0")], {"vdda"}, "vdda", 0.0)
    with pytest.raises(StressError, match="no MOS"):
        stress_figures(vectors, [], {"vdda"}, "vdda", 0.0)
    with pytest.raises(StressError, match="fewer than two samples"):
        stress_figures(vectors, [Device("m", "n", "vdda", "vdda", "0", "0")], {"vdda"}, "vdda", 2e-6)


def test_ranking_keeps_one_entry_per_device():
    vectors = vectors_for(vdda=3.3, a=2.0, b=1.0)
    devices = [Device("one", "n", "a", "vdda", "0", "0"), Device("two", "n", "b", "vdda", "a", "0")]
    window = vectors["time"] >= 0
    ranked = ranking(gate_candidates(vectors, devices, window), vectors["time"], 5)
    assert [(worst.where, round(worst.value, 6)) for worst in ranked] == [("one", 3.3), ("two", 2.3)]
