from tarcab.operating import operating_point_lost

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
    assert not operating_point_lost("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def test_another_failure_is_not_taken_for_a_lost_operating_point():
    assert not operating_point_lost("Error: unknown subckt: xdut\n")
    assert not operating_point_lost("Error: Transient op failed, timestep too small\n")
    assert not operating_point_lost("")
