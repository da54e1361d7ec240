from tarcab.operating import SHORT_OPTRAN, Bench, operating_point_lost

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
    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit start-up\n")
    bench = Bench(tmp_path, "HEADER", "NETLIST", 3.3, 1.2, tmp_path / "kit")
    lines = bench.deck("title", bench.logic(0), 0.95, [], ["op", "write point.raw"]).splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 4] == ["set num_threads=1", SHORT_OPTRAN, "op"]
    # ngspice's own ladder stays (first iteration, gmin and source stepping on), and the transient is 10 ns
    fields = SHORT_OPTRAN.split()
    assert fields[:4] == ["optran", "1", "1", "1"]
    assert float(fields[4]) * 50 <= float(fields[5]) <= 1e-8
