import pytest

from tarcab import operating
from tarcab.drift import DriftError
from tarcab.operating import KLU_OPTIONS, SHORT_OPTRAN, SPARSE_OPTIONS, Bench, operating_point_lost

LOST = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "iref"
"""


def test_a_lost_operating_point_is_told_from_one_that_gmin_stepping_found():
    assert operating_point_lost(LOST)
    # the short transient of SHORT_OPTRAN ends without an error, from a state that is no operating point
    assert operating_point_lost(LOST.split("Error:")[0] + "Note: Transient op finished successfully\n")
    assert not operating_point_lost("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def test_another_failure_is_not_taken_for_a_lost_operating_point():
    assert not operating_point_lost("Error: unknown subckt: xdut\n")
    assert not operating_point_lost("Error: Transient op failed, timestep too small\n")
    assert not operating_point_lost("")


def test_every_deck_cuts_the_transient_fallback_ahead_of_its_analyses(tmp_path):
    bench = make_bench(tmp_path)
    lines = bench.deck("title", bench.logic(0), 0.95, [], ["op", "write point.raw"]).splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 4] == ["set num_threads=1", SHORT_OPTRAN, "op"]
    # ngspice's own ladder stays (first iteration, gmin and source stepping on), and the transient is 10 ns
    fields = SHORT_OPTRAN.split()
    assert fields[:4] == ["optran", "1", "1", "1"]
    assert float(fields[4]) * 50 <= float(fields[5]) <= 1e-8


def make_bench(tmp_path):
    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit start-up\n")
    return Bench(tmp_path, "HEADER", "NETLIST", 3.3, 1.2, tmp_path / "kit")


def fake_runs(monkeypatch, tmp_path, klu_log):
    """run_deck as ngspice would end: KLU's deck with klu_log and an error, Sparse's deck clean."""
    runs = []

    def run_deck(folder, name, text, pdk_root):
        runs.append((name, text))
        if KLU_OPTIONS in text.splitlines():
            (tmp_path / f"{name}.log").write_text(klu_log)
            raise DriftError(f"{name}: ngspice: lost")
        (tmp_path / f"{name}.log").write_text("clean\n")
        return "clean\n"

    monkeypatch.setattr(operating, "run_deck", run_deck)
    return runs


def test_a_deck_that_klu_loses_is_run_again_on_sparse(tmp_path, monkeypatch):
    bench = make_bench(tmp_path)
    runs = fake_runs(monkeypatch, tmp_path, LOST)
    text = bench.deck("title", bench.logic(0), 0.95, [], ["op"])
    assert KLU_OPTIONS in text.splitlines()
    assert bench.run("start_020", text) == "clean\n"
    assert [name for name, _ in runs] == ["start_020", "start_020_sparse"]
    retried = runs[1][1].splitlines()
    assert SPARSE_OPTIONS in retried and KLU_OPTIONS not in retried
    assert [line for line in retried if line != SPARSE_OPTIONS] == [line for line in text.splitlines()
                                                                    if line != KLU_OPTIONS]


def test_another_failure_or_a_sparse_deck_is_not_run_again(tmp_path, monkeypatch):
    bench = make_bench(tmp_path)
    runs = fake_runs(monkeypatch, tmp_path, "Error: unknown subckt: xdut\n")
    with pytest.raises(DriftError):
        bench.run("start_020", bench.deck("title", bench.logic(0), 0.95, [], ["op"]))
    assert [name for name, _ in runs] == ["start_020"]
    runs.clear()
    sparse = bench.deck("title", bench.logic(0), 0.95, [], ["op"]).replace(KLU_OPTIONS, SPARSE_OPTIONS)
    assert bench.run("sweep", sparse) == "clean\n"
    assert [name for name, _ in runs] == ["sweep"]
