import numpy as np
import pytest

from tarcab import loop, plots, sweep
from tests.test_measure import FAST, SLOW, step_waveform, write_wrdata

SIZE_LIMIT = 100_000  # bytes


def step_runs(root, settling, extracted=True):
    """A step bench's output folder with one synthetic run for each corner in settling."""
    netlists = root / "netlists"
    netlists.mkdir(parents=True)
    name = "tarcab_core.spice" if extracted else "tarcab_core.schematic.spice"
    (netlists / name).write_text("* tarcab_core, extracted by Magic\n" if extracted else ".subckt tarcab_core\n")
    for corner, (rise, fall) in settling.items():
        folder = root / "spec" / "step" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"sr_rise_vus = 40\nsettle_rise_ns = {rise}\nsettle_fall_ns = {fall}\n")
        write_wrdata(folder / "step.txt", *step_waveform(+1, SLOW, FAST))
    return root


def loop_runs(root, margins):
    netlists = root / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "tarcab_core.spice").write_text("* tarcab_core, extracted by Magic\n")
    frequency = np.logspace(3, 9, 61)
    for corner, margin in margins.items():
        folder = root / "spec" / "loop" / f"{corner}_vcm_0.95"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ugb_mhz = 20.0\npm_deg = {margin}\n")
        # 1 V between the probe's sides and 1 A into the node of an integrator
        # loop with an ideal return side, so the returned current is all of it
        s = 2j * np.pi * frequency
        loop_gain = 2 * np.pi * 20e6 / s / (1 + s / (2 * np.pi * 40e6))
        forward = 1 / (1 + loop_gain)
        returned = forward - 1
        current = np.full(frequency.size, 1 - 1e-9, dtype=complex)
        lines = [" " + " ".join(loop.COLUMNS)]
        lines += [" " + " ".join(f"{value:.8e}" for value in (f, v.real, v.imag, r.real, r.imag, i.real, i.imag))
                  for f, v, r, i in zip(frequency, forward, returned, current)]
        (folder / "loop.txt").write_text("\n".join(lines) + "\n")
    return root


def caption_of(png):
    return " ".join(png.with_suffix(".rst").read_text().split())


def commit_file(tmp_path):
    path = tmp_path / "commit"
    path.write_text("abc1234\n")
    return path


# WORST CORNER

@pytest.mark.parametrize("settling, worst", [
    ({"tt": (80, 90), "ss_hot": (95, 85), "ff_cold": (70, 93)}, "ss_hot"),
    ({"tt": (80, 90), "ss_hot": (93, 85), "ff_cold": (70, 95)}, "ff_cold"),
])
def test_worst_settling_takes_the_slower_edge(tmp_path, settling, worst):
    assert plots.worst_settling(step_runs(tmp_path, settling))[0] == worst


@pytest.mark.parametrize("margins, worst", [({"tt": 66, "ff_cold": 60.8}, "ff_cold"),
                                             ({"tt": 60.8, "ff_cold": 66}, "tt")])
def test_least_margin(tmp_path, margins, worst):
    assert plots.least_margin(loop_runs(tmp_path, margins))[0] == worst


def test_missing_figure_fails(tmp_path):
    runs = step_runs(tmp_path, {"tt": (80, 90)})
    (runs / "spec" / "step" / "tt" / "post.log").write_text("settle_rise_ns = 80\n")
    with pytest.raises(plots.PlotError, match="settle_fall_ns"):
        plots.worst_settling(runs)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.worst_settling(tmp_path)


# FIGURES

def test_step_figure(tmp_path):
    runs = step_runs(tmp_path / "runs", {"tt": (80, 90), "ss_cold": (86, 94)})
    png = tmp_path / "figures" / "step.png"
    assert plots.step_figure(runs, "abc1234", png) == "ss_cold"
    assert 0 < png.stat().st_size < SIZE_LIMIT
    caption = caption_of(png)
    assert ".. figure:: figures/step.png" in caption
    assert "at ss_cold" in caption and "tt 90.0 ns" in caption
    assert "commit abc1234" in caption and "tarcab_core extracted" in caption


def test_step_figure_names_a_schematic_core(tmp_path):
    runs = step_runs(tmp_path / "runs", {"tt": (80, 90)}, extracted=False)
    png = tmp_path / "step.png"
    plots.step_figure(runs, "abc1234", png)
    assert "tarcab_core schematic" in caption_of(png)


def test_garbled_waveform_fails(tmp_path):
    runs = step_runs(tmp_path / "runs", {"tt": (80, 90)})
    path = runs / "spec" / "step" / "tt" / "step.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500] + [" 1.0e-6 0.2 nan 0.2"] + lines[500:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.step_figure(runs, "abc1234", tmp_path / "step.png")


def test_loop_figure(tmp_path):
    runs = loop_runs(tmp_path / "runs", {"tt": 66.0, "ss_hot": 64.0, "ff_cold": 60.8})
    png = tmp_path / "loop.png"
    assert plots.loop_figure(runs, "abc1234", png, 0.95) == "ff_cold"
    assert 0 < png.stat().st_size < SIZE_LIMIT
    caption = caption_of(png)
    assert "at tt and at ff_cold" in caption and "vcm = 0.95 V" in caption


def test_loop_figure_needs_tt(tmp_path):
    runs = loop_runs(tmp_path / "runs", {"ss_hot": 64.0, "ff_cold": 60.8})
    with pytest.raises(plots.PlotError, match="tt"):
        plots.loop_figure(runs, "abc1234", tmp_path / "loop.png", 0.95)


def test_slew_figure(tmp_path):
    points = [sweep.Point(name, factor, 20.0, corner,
                          {"sr_rise_vus": 20 + 4 * factor, "sr_fall_vus": 22 + 5 * factor,
                           "settle_rise_ns": 100 - factor, "settle_fall_ns": 105 - factor},
                          "extracted", [], [])
              for corner in ("tt", "ss_cold")
              for name, factor in (("m0", 0), ("m2", 2), ("m5", 5), ("design", 5))]
    png = tmp_path / "slew_vs_m.png"
    plots.slew_figure(points, 5, "abc1234", png)
    assert 0 < png.stat().st_size < SIZE_LIMIT
    caption = caption_of(png)
    assert "at tt and ss_cold" in caption and "(M = 5)" in caption and "commit abc1234" in caption


def test_layout_caption_needs_the_image(tmp_path):
    (tmp_path / "figures").mkdir()
    commit = commit_file(tmp_path)
    out = tmp_path / "figures" / "layout_core.rst"
    assert plots.main(["layout", "layout_core.png", "--commit", str(commit), "--out", str(out)]) == 1
    (tmp_path / "layout_core.png").write_bytes(b"\x89PNG")
    assert plots.main(["layout", "layout_core.png", "--commit", str(commit), "--out", str(out)]) == 0
    assert ".. figure:: layout_core.png" in out.read_text()


# OFFSET BEFORE AND AFTER TRIM

def trim_runs(root, corners, samples):
    netlists = root / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "tarcab_core.spice").write_text("* tarcab_core, extracted by Magic\n")
    for corner in corners:
        for number in range(1, samples + 1):
            folder = root / "spec" / "trim" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"offset_after_mv = {0.01 * number:.4f}\n"
                                                f"offset_pretrim_mv = {number - 3:.4f}\n")
    return root


def test_trim_samples_keep_both_offsets(tmp_path):
    samples, failures = plots.trim_samples(trim_runs(tmp_path, ("tt", "ff_cold"), 3), 3)
    assert list(samples) == ["tt", "ff_cold"]
    assert samples["tt"] == [(-2.0, 0.01), (-1.0, 0.02), (0.0, 0.03)]
    assert failures == []


def test_offset_figure(tmp_path):
    runs = trim_runs(tmp_path / "runs", ("tt", "ss_hot"), 4)
    png = tmp_path / "offset.png"
    assert plots.offset_figure(runs, "abc1234", png, 4) == []
    assert 0 < png.stat().st_size < SIZE_LIMIT
    assert "4 fixed-seed mismatch samples at tt and ss_hot" in caption_of(png)
    assert "not shown" not in caption_of(png)


def test_missing_samples_are_named(tmp_path):
    runs = trim_runs(tmp_path / "runs", ("tt",), 4)
    failures = plots.offset_figure(runs, "abc1234", tmp_path / "offset.png", 5)
    assert failures == ["tt: 4 sample folders instead of 5"]


def test_failed_sample_is_named_and_fails(tmp_path):
    runs = trim_runs(tmp_path / "runs", ("tt",), 2)
    (runs / "spec" / "trim" / "tt_sample_2" / "command.log").write_text("trim: start: ngspice exited with 1\n")
    commit = commit_file(tmp_path)
    png = tmp_path / "figures" / "offset.png"
    arguments = ["offset", str(runs), "--samples", "2", "--commit", str(commit), "--out", str(png)]
    assert plots.main(arguments) == 1
    assert "1 run gave no offsets and are not shown: tt sample 2 (trim: start: ngspice exited with 1)" \
        in caption_of(png)


def test_no_offsets_at_all_fails(tmp_path):
    runs = trim_runs(tmp_path / "runs", ("tt",), 1)
    (runs / "spec" / "trim" / "tt_sample_1" / "command.log").write_text("")
    with pytest.raises(plots.PlotError):
        plots.trim_samples(runs, 1)
