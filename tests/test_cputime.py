import os

import pytest

from tarcab.cputime import CpuTimeError, birth_time, collect, main, run_seconds, table

START = 1.7e9  # s, an arbitrary file time


def touch(path, at):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (at, at))


def make_output(root):
    """Two benches: trim with runs of 30 s and 90 s, system with one of 45 s and a link to an old build."""
    spec = root / "spec"
    touch(spec / "trim/tt_sample_1/code_32.sp", START)
    touch(spec / "trim/tt_sample_1/trim.txt", START + 30)
    touch(spec / "trim/tt_sample_2/code_32.sp", START + 100)
    touch(spec / "trim/tt_sample_2/nested/decide.log", START + 150)
    touch(spec / "trim/tt_sample_2/trim.txt", START + 190)
    touch(spec / "system/tt/run.sp", START + 200)
    touch(spec / "system/tt/post.log", START + 245)
    build = root / "tarcab_cal.vvp"
    touch(build, START - 86400)
    link = spec / "system/tt/tarcab_cal.vvp"
    link.symlink_to(build)
    os.utime(link, (START + 210, START + 210), follow_symlinks=False)
    return spec


def test_run_starts_when_its_log_is_created(tmp_path, monkeypatch):
    folder = tmp_path / "idle/tt_sample_1"
    touch(folder / "run.sp", START)
    touch(folder / "run.log", START + 48)
    monkeypatch.setattr("tarcab.cputime.birth_time", lambda path: START + 23)
    assert run_seconds(folder) == pytest.approx(25)


def test_run_without_a_creation_time_spans_its_files(tmp_path, monkeypatch):
    folder = tmp_path / "idle/tt"
    touch(folder / "run.sp", START)
    touch(folder / "run.log", START + 23)
    monkeypatch.setattr("tarcab.cputime.birth_time", lambda path: None)
    assert run_seconds(folder) == pytest.approx(23)


def test_run_seconds_spans_oldest_to_newest(tmp_path):
    spec = make_output(tmp_path)
    assert run_seconds(spec / "trim/tt_sample_1") == pytest.approx(30)
    assert run_seconds(spec / "trim/tt_sample_2") == pytest.approx(90)


def test_linked_build_keeps_its_own_time_out(tmp_path):
    spec = make_output(tmp_path)
    assert run_seconds(spec / "system/tt") == pytest.approx(45)


def test_collect_from_spec_or_output_folder(tmp_path):
    spec = make_output(tmp_path)
    for folder in (spec, tmp_path):
        benches = collect(folder)
        assert sorted(benches) == ["system", "trim"]
        assert sum(benches["trim"].values()) == pytest.approx(120)


def test_table_totals_and_two_core_estimate(tmp_path):
    lines = table(collect(make_output(tmp_path)))
    assert lines[1].split() == ["trim", "2", "2.00"]
    assert lines[2].split() == ["system", "1", "0.75"]
    assert lines[3].split() == ["total", "3", "2.75"]
    assert lines[4] == "wall time on 2 cores, about 1.4 min"


def test_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(CpuTimeError):
        collect(tmp_path / "absent")
    assert main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_empty_folders_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(CpuTimeError, match="no bench folder"):
        collect(tmp_path)
    (tmp_path / "spec/idle").mkdir()
    with pytest.raises(CpuTimeError, match="no run folder"):
        collect(tmp_path)
    (tmp_path / "spec/idle/tt").mkdir()
    with pytest.raises(CpuTimeError, match="no file"):
        collect(tmp_path)


def test_birth_time_of_a_new_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x")
    created = birth_time(path)
    assert created is None or abs(created - path.stat().st_mtime) < 60


def test_birth_time_of_a_missing_file_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        birth_time(tmp_path / "run.log")
