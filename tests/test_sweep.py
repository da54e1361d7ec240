import re
from pathlib import Path

import pytest

from tarcab import sweep

ROOT = Path(__file__).resolve().parents[1]
CORE = (ROOT / "spice" / "tarcab_core.spice").read_text()
SRE = (ROOT / "spice" / "tarcab_sre.spice").read_text()


def instances(text, prefix):
    """The instances named prefix or prefix and a copy number (XMml, XMml0, ...), not a class leg's XMmla."""
    name = re.compile(re.escape(prefix) + r"\d*$")
    return [sweep.Device.parse(line) for line in text.splitlines()
            if line.split()[:1] and name.match(line.split()[0])]


# DEVICE LINES

@pytest.mark.parametrize("cell, name", [(CORE, "XMstail"), (CORE, "XMtail"), (CORE, "XM1l"),
                                        (SRE, "XMzl"), (SRE, "XMdl")])
def test_junctions_match_drawn_lines(cell, name):
    device = sweep.find_device(cell, name)
    fingers = int(device.params.get("ng", "1"))
    drawn = {key: device.params[key] for key in ("as", "ad", "ps", "pd")}
    assert sweep.finger_junctions(device.micrometres("w"), fingers) == drawn


def test_scaling_by_one_keeps_the_line():
    device = sweep.find_device(SRE, "XMzl")
    assert sweep.scaled(device, 1.0).line() == device.line()


def test_device_line_round_trip():
    line = "XMtail tail vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6 as=14.4p  ; 30 uA"
    assert sweep.Device.parse(line).line() == line


@pytest.mark.parametrize("line", ["* a comment", "XM1 a b c sg13_hv_pmos", "XM1 a b c d sg13_hv_pmos w60u"])
def test_garbled_device_line_fails(line):
    with pytest.raises(sweep.SweepError):
        sweep.Device.parse(line)


# MIRROR FACTOR

def test_design_factor_of_the_drawn_cell():
    assert sweep.design_factor(SRE) == 7


def test_design_factor_needs_a_whole_ratio():
    text = SRE.replace("XMml fold_r sre_l vss vss sg13_hv_nmos w=16.8u", "XMml fold_r sre_l vss vss sg13_hv_nmos w=16u")
    with pytest.raises(sweep.SweepError):
        sweep.design_factor(text)


@pytest.mark.parametrize("factor", [0, 2, 3, 8])
def test_factor_repeats_the_diode(factor):
    text = sweep.with_factor(SRE, factor)
    diode = sweep.find_device(SRE, "XMdl")
    for mirror, nodes in (("XMml", ["fold_r", "sre_l", "vss", "vss"]), ("XMmr", ["fold_l", "sre_r", "vss", "vss"])):
        copies = instances(text, mirror)
        assert len(copies) == factor
        assert len({copy.name for copy in copies}) == factor
        for copy in copies:
            assert copy.nodes == nodes
            assert copy.params == diode.params
    assert f"* M = {factor} MIRRORS" in text
    assert instances(text, "XMz") == instances(SRE, "XMz")


def test_negative_factor_fails():
    with pytest.raises(sweep.SweepError):
        sweep.with_factor(SRE, -1)


# TAIL CURRENT

@pytest.mark.parametrize("tail_ua, tail_width, sink_widths", [(10, "20u", ("12u", "14.5u")),
                                                                (30, "60u", ("36u", "43.5u"))])
def test_tail_scales_tail_and_sinks(tail_ua, tail_width, sink_widths):
    core, sre = sweep.with_tail(CORE, SRE, tail_ua)
    assert sweep.find_device(core, "XMstail").params["w"] == tail_width
    for sink, width in zip(sweep.SINKS, sink_widths):
        assert sweep.find_device(sre, sink).params["w"] == width
    assert sweep.find_device(core, "XMtail").line() == sweep.find_device(CORE, "XMtail").line()
    assert instances(sre, "XMm") == instances(SRE, "XMm")


def test_tail_that_splits_a_finger_fails():
    with pytest.raises(sweep.SweepError):
        sweep.with_tail(CORE, SRE, 25)


@pytest.mark.parametrize("name, point", [("design", (None, 20.0)), ("m3", (3, 20.0)), ("i10", (None, 10.0))])
def test_point_names(name, point):
    assert sweep.parse_point(name) == point


@pytest.mark.parametrize("name", ["x3", "m", "m3a", "i-10"])
def test_bad_point_name_fails(name):
    with pytest.raises(sweep.SweepError):
        sweep.parse_point(name)


def test_design_variant_is_the_drawn_cell(tmp_path):
    folder = sweep.write_variant("design", ROOT / "spice", tmp_path)
    for cell in sweep.CELLS:
        assert (folder / f"{cell}.spice").read_text() == (ROOT / "spice" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("name, options", [("design", "--corner tt,ss_cold --at load=0 --at cload=5p"),
                                           ("m3", "--corner tt,ss_cold --at load=0 --at cload=5p"),
                                           ("i20", "--corner tt --schematic --at load=0 --at cload=5p"),
                                           ("i10", "--corner tt --schematic --at load=0 --at cload=5p")])
def test_named_point_options(name, options):
    assert " ".join(sweep.named_setting(name).options()) == options


# POINT TABLES

CLASSAB = (ROOT / "spice" / "tarcab_classab.spice").read_text()

TABLE = """corners = ["tt", "ss_hot"]

[[point]]
name = "c5"

[[point]]
name = "c20_m12"
load = 2
factor = 12
corners = ["ff_cold"]
scale = { tarcab_classab = { XCp = 1.5, XMop = 1.7 } }

[[point]]
name = "c10_tail"
load = 1
cload = "12p"
tail_ua = 10
"""


def test_table_settings():
    c5, c20, c10 = sweep.table_settings(TABLE)
    assert (c5.load, c5.cload, c5.factor, c5.corners, c5.scales) == (0, None, None, ("tt", "ss_hot"), {})
    assert c5.options() == ["--corner", "tt,ss_hot", "--at", "load=0", "--at", "cload=5p"]
    assert c20.options() == ["--corner", "ff_cold", "--at", "load=2", "--at", "cload=20p"]
    assert c10.options() == ["--corner", "tt,ss_hot", "--schematic", "--at", "load=1", "--at", "cload=12p"]


@pytest.mark.parametrize("text", [
    TABLE + '\n[[point]]\nname = "c5"\n',
    '[[point]]\nname = "x"\nload = 3\n',
    '[[point]]\nname = "x"\nscale = { tarcab_analog = { XCload = 2 } }\n',
    '[[point]]\nname = "x"\nscale = { tarcab_classab = { XCp = -1 } }\n',
    '[[point]]\nname = "x"\nwidth = 2\n',
    '[[point]]\nname = "Big Name"\n',
    'corners = ["tt"]\n',
])
def test_bad_table_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.table_settings(text)


def test_scaled_variant(tmp_path):
    setting = sweep.table_settings(TABLE)[1]
    folder = sweep.write_variant(setting, ROOT / "spice", tmp_path)
    classab = (folder / "tarcab_classab.spice").read_text()
    capacitor = sweep.find_device(classab, "XCp")
    assert capacitor.params == {"w": "28.725u", "l": "19.15u"} and capacitor.nodes == ["cpz", "cpo"]
    output = sweep.find_device(classab, "XMop")
    assert (output.params["w"], output.params["ng"], output.params["l"]) == ("255u", "17", "0.5u")
    assert sweep.find_device(classab, "XCn").line() == sweep.find_device(CLASSAB, "XCn").line()
    assert len(instances((folder / "tarcab_sre.spice").read_text(), "XMml")) == 12
    assert (folder / "tarcab_core.spice").read_text() == CORE


def test_scaling_a_missing_instance_fails(tmp_path):
    setting = sweep.Setting("x", scales={"tarcab_classab": {"XMop10": 2}})
    with pytest.raises(sweep.SweepError, match="XMop10"):
        sweep.write_variant(setting, ROOT / "spice", tmp_path)


def test_capacitor_line_round_trip():
    line = "XCp cpi cpo cap_cmim w=20u l=20u"
    assert sweep.Device.parse(line).line() == line


# RUN RESULTS

STEP_LOG = ("sr_rise_vus = {rise}\nsr_fall_vus = {fall}\nsettle_rise_ns = 80.5\nsettle_fall_ns = 91.0\n"
            "overshoot_rise_mv = 39.4\novershoot_fall_mv = 140.9\n")


MISSES = ("row slew_rise_stretch, missed on the schematic: 33.6 V/us (at least 40) at tt\n"
          "row slew_rise, met on the schematic: 33.6 V/us (at least 20) at tt\n")


def fake_run(runs, name, status="0", corners=("tt", "ss_cold"), extracted=True, idle=True, log=MISSES):
    run = runs / name
    netlists = run / "netlists"
    netlists.mkdir(parents=True)
    if extracted:
        (netlists / "tarcab_core.spice").write_text("* tarcab_core, extracted by Magic\n")
    else:
        (netlists / "tarcab_core.schematic.spice").write_text(".subckt tarcab_core\n")
    for number, corner in enumerate(corners):
        step = run / "spec" / "step" / corner
        step.mkdir(parents=True)
        (step / "post.log").write_text(STEP_LOG.format(rise=40 + number, fall=50 + number))
        if idle:
            folder = run / "spec" / "idle" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"idd_ua = {350 + number}\n")
    (runs / f"{name}.status").write_text(status + "\n")
    (runs / f"{name}.log").write_text(log)


def test_read_point(tmp_path):
    fake_run(tmp_path, "m3")
    tt = sweep.read_point(tmp_path, "m3", "tt", 5)
    cold = sweep.read_point(tmp_path, "m3", "ss_cold", 5)
    assert (tt.factor, tt.tail_ua, tt.netlist) == (3, 20.0, "extracted")
    assert tt.figures == {"sr_rise_vus": 40, "sr_fall_vus": 50, "settle_rise_ns": 80.5,
                          "settle_fall_ns": 91.0, "overshoot_rise_mv": 39.4, "overshoot_fall_mv": 140.9,
                          "idd_ua": 350}
    assert cold.figures["sr_rise_vus"] == 41 and cold.figures["idd_ua"] == 351
    assert tt.failures == [] and cold.failures == []
    assert tt.misses == cold.misses == ["row slew_rise_stretch, missed on the schematic: 33.6 V/us (at least 40) at tt"]


def test_schematic_core_is_read(tmp_path):
    fake_run(tmp_path, "i10", corners=("tt",), extracted=False)
    point = sweep.read_point(tmp_path, "i10", "tt", 5)
    assert (point.factor, point.tail_ua, point.netlist) == (5, 10.0, "schematic")


def test_failed_run_is_recorded(tmp_path):
    fake_run(tmp_path, "m8", status="1", idle=False, log="ngspice failed\n")
    point = sweep.read_point(tmp_path, "m8", "tt", 5)
    assert "idd_ua" not in point.figures
    assert point.failures[0] == "signoff sim exit status 1"
    assert any("idle at tt" in failure for failure in point.failures)
    text, failed = sweep.record([point], [], 5, "abc1234", "Head\n====\n", "figures/slew_vs_m.png")
    assert failed
    assert "m8 at tt, failed: signoff sim exit status 1." in text
    assert "commit abc1234" in text


def test_other_classes_misses_explain_the_status_and_are_not_listed(tmp_path):
    log = ("row supply_current_10p, missed on the schematic: 504 uA (at most 450) at tt cload=20p load=2.0\n"
           "row slew_fall_stretch_20p, missed on the schematic: 29.1 V/us (at least 40) at ss_cold\n")
    fake_run(tmp_path, "c20", status="1", log=log)
    point = sweep.read_point(tmp_path, "c20", "tt", 7, sweep.Setting("c20", 12, load=2, cload="20p"))
    assert point.failures == [] and point.figures["idd_ua"] == 350
    assert point.misses == ["row slew_fall_stretch_20p, missed on the schematic: 29.1 V/us (at least 40) at ss_cold"]


def test_status_two_fails_even_with_misses(tmp_path):
    fake_run(tmp_path, "m5", status="2")
    assert sweep.read_point(tmp_path, "m5", "tt", 5).failures[0] == "signoff sim exit status 2"


def test_missing_run_is_recorded(tmp_path):
    point = sweep.read_point(tmp_path, "m2", "tt", 5)
    assert point.figures == {}
    assert point.failures[0] == "signoff sim exit status missing"
    assert point.netlist == "unknown"


def test_loop_takes_the_lowest_level_and_folders_carry_the_class(tmp_path):
    fake_run(tmp_path, "c20", corners=())
    run = tmp_path / "c20"
    for name, log, text in (("step", "post.log", STEP_LOG.format(rise=40, fall=50)),
                            ("idle", "command.log", "idd_ua = 420\n")):
        folder = run / "spec" / name / "tt_load_2_cload_20p"
        folder.mkdir(parents=True)
        (folder / log).write_text(text)
    for vcm, ugb, pm in ((0.2, 11.0, 62.0), (0.95, 13.0, 58.0)):
        folder = run / "spec" / "loop" / f"tt_vcm_{vcm}_load_2_cload_20p"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ugb_mhz = {ugb}\npm_deg = {pm}\n")
    setting = sweep.Setting("c20", 12, load=2, cload="20p")
    point = sweep.read_point(tmp_path, "c20", "tt", 7, setting, ("step", "idle", "loop"))
    assert point.failures == []
    assert (point.figures["ugb_mhz"], point.figures["pm_deg"], point.figures["idd_ua"]) == (11.0, 58.0, 420)
    assert (point.factor, point.cload) == (12, "20p")
    text, failed = sweep.load_record([setting], [point], "abc1234", "Head\n====\n", SRE)
    assert not failed and "make load-sweep" in text and "11.0" in text and "58.0" in text


@pytest.mark.parametrize("load, scales, factor", [(0, {}, 7), (1, {}, 9), (2, {}, 12),
                                                  (1, {"XMmla": 0.5}, 8), (2, {"XMmlb": 2 / 3}, 11)])
def test_class_factor_counts_the_legs_of_the_class(load, scales, factor):
    assert sweep.class_factor(sweep.with_scales(SRE, scales), load) == factor


def test_class_factor_needs_whole_legs():
    text = SRE.replace("XMmla fold_r gla vss vss sg13_hv_nmos w=4.8u", "XMmla fold_r gla vss vss sg13_hv_nmos w=4u")
    with pytest.raises(sweep.SweepError, match="XMmla"):
        sweep.class_factor(text, 1)


def test_two_folders_of_one_step_corner_fail(tmp_path):
    fake_run(tmp_path, "m3", corners=("tt",))
    (tmp_path / "m3" / "spec" / "step" / "tt_load_1").mkdir()
    point = sweep.read_point(tmp_path, "m3", "tt", 7)
    assert any("2 run folders" in failure for failure in point.failures)
