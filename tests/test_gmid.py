import csv
import math

import pytest

from tarcab import gmid

VGS = [0.4, 0.5, 0.6, 0.7, 0.8]


def curve_rows(l_um, vds, gm_id, id_per_w, gm_gds, ft_hz):
    return [{"l_um": l_um, "vds": vds, "vgs": VGS[k], "id_per_w": id_per_w[k],
             "gm_id": gm_id[k], "gm_gds": gm_gds[k], "ft_hz": ft_hz[k],
             "vth": 0.6, "vdsat": 0.1, "cgg_per_w": 1e-15} for k in range(len(VGS))]


def write(path, rows, columns=gmid.COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


@pytest.fixture
def table(tmp_path):
    rows = (curve_rows(1.0, 1.2, [20, 22, 18, 12, 8], [1e-8, 1e-7, 1e-6, 1e-5, 1e-4],
                       [100, 90, 80, 70, 60], [1e7, 1e8, 2e8, 4e8, 8e8])
            + curve_rows(1.0, 0.6, [20, 22, 18, 12, 8], [2e-8, 2e-7, 2e-6, 2e-5, 2e-4],
                         [50, 45, 40, 35, 30], [1e7, 1e8, 2e8, 4e8, 8e8])
            + curve_rows(2.0, 1.2, [25, 27, 24, 16, 10], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5],
                         [300, 280, 260, 240, 220], [1e6, 1e7, 2e7, 4e7, 8e7]))
    rows.reverse()  # the lookup must sort by VGS itself
    return gmid.Table.load(write(tmp_path / "nmos_27C.csv", rows))


# INTERPOLATION

def test_midpoint_between_rows(table):
    point = gmid.lookup(table, 1.0, 1.2, 15.0)
    assert point["vgs"] == pytest.approx(0.65, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(math.sqrt(1e-6 * 1e-5), rel=1e-9)
    assert point["gm_gds"] == pytest.approx(75.0, rel=1e-9)
    assert point["ft_hz"] == pytest.approx(3e8, rel=1e-9)


def test_weak_inversion_side_is_ignored(table):
    point = gmid.lookup(table, 1.0, 1.2, 21.0)
    assert point["vgs"] == pytest.approx(0.525, abs=1e-9)


def test_table_rows_are_exact(table):
    for gm_id, vgs in ((22.0, 0.5), (18.0, 0.6), (8.0, 0.8)):
        assert gmid.lookup(table, 1.0, 1.2, gm_id)["vgs"] == pytest.approx(vgs, abs=1e-9)


def test_curve_selection(table):
    assert gmid.lookup(table, 1.0, 0.6, 15.0)["gm_gds"] == pytest.approx(37.5, rel=1e-9)
    point = gmid.lookup(table, 2.0, 1.2, 20.0)
    assert point["vgs"] == pytest.approx(0.65, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(math.sqrt(1e-7 * 1e-6), rel=1e-9)


# ERRORS

@pytest.mark.parametrize("gm_id", [22.5, 30.0, 7.9, 0.0, -5.0])
def test_gm_id_outside_table(table, gm_id):
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup(table, 1.0, 1.2, gm_id)


@pytest.mark.parametrize("l_um, vds", [(0.5, 1.2), (1.0, 0.9), (4.0, 0.6)])
def test_missing_curve(table, l_um, vds):
    with pytest.raises(gmid.GmidError, match="no curve"):
        gmid.lookup(table, l_um, vds, 15.0)


def test_non_monotonic_branch(tmp_path):
    rows = curve_rows(1.0, 1.2, [20, 22, 18, 19, 8], [1e-8, 1e-7, 1e-6, 1e-5, 1e-4],
                      [100, 90, 80, 70, 60], [1e7, 1e8, 2e8, 4e8, 8e8])
    table = gmid.Table.load(write(tmp_path / "bad.csv", rows))
    with pytest.raises(gmid.GmidError, match="monotonic"):
        gmid.lookup(table, 1.0, 1.2, 15.0)


def test_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.load_table("nmos", 27, tmp_path)


def test_empty_file(tmp_path):
    (tmp_path / "nmos_27C.csv").write_text("")
    with pytest.raises(gmid.GmidError):
        gmid.load_table("nmos", 27, tmp_path)


def test_missing_column(tmp_path):
    rows = curve_rows(1.0, 1.2, [20, 22, 18, 12, 8], [1e-8, 1e-7, 1e-6, 1e-5, 1e-4],
                      [100, 90, 80, 70, 60], [1e7, 1e8, 2e8, 4e8, 8e8])
    columns = [name for name in gmid.COLUMNS if name != "ft_hz"]
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(write(tmp_path / "nmos_27C.csv", rows, columns))


def test_garbled_value(tmp_path):
    path = write(tmp_path / "nmos_27C.csv",
                 curve_rows(1.0, 1.2, [20, 22, 18, 12, 8], [1e-8, 1e-7, 1e-6, 1e-5, 1e-4],
                            [100, 90, 80, 70, 60], [1e7, 1e8, 2e8, 4e8, 8e8]))
    path.write_text(path.read_text().replace("1e-06", "1e-0x6", 1))
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(path)


def test_unknown_device(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.load_table("nokit_nmos", 27, tmp_path)
