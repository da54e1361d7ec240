import pytest

from tarcab.noise import NoiseError, check_path, read_noise_summary

DEVICES = ("xdut.xcore.xm1l.nsg13_hv_pmos", "xdut.xfold.xmkl.nsg13_hv_nmos")


def write(tmp_path, lines):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines(pair=1.5e-4, sink=2.0e-4):
    return ["inoise_total = 4.9e-04", "onoise_total = 2.0e-04",
            f"inoise_total_n.{DEVICES[0]} = {pair}", f"inoise_total_n.{DEVICES[1]} = {sink}"]


def test_summary_reads_totals(tmp_path):
    summary = read_noise_summary(write(tmp_path, good_lines()))
    assert summary["inoise_total"] == pytest.approx(4.9e-4)
    assert summary["onoise_total"] == pytest.approx(2.0e-4)
    check_path(summary, DEVICES)


@pytest.mark.parametrize("pair, sink", [(0.0, 2e-4), (1.5e-4, -1e-9)])
def test_silent_path_device_fails(tmp_path, pair, sink):
    summary = read_noise_summary(write(tmp_path, good_lines(pair, sink)))
    with pytest.raises(NoiseError, match="not positive"):
        check_path(summary, DEVICES)


def test_unlisted_path_device_fails(tmp_path):
    summary = read_noise_summary(write(tmp_path, good_lines()[:3]))
    with pytest.raises(NoiseError, match="no noise contribution"):
        check_path(summary, DEVICES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        read_noise_summary(tmp_path / "noise.txt")


@pytest.mark.parametrize("lines", [["inoise_total 4.9e-4"], ["inoise_total = nan", "onoise_total = 1e-4"],
                                   ["onoise_total = 2e-4"], ["inoise_total = x", "onoise_total = 1e-4"]])
def test_garbled_summary_fails(tmp_path, lines):
    with pytest.raises(NoiseError):
        read_noise_summary(write(tmp_path, lines))
