import csv
from pathlib import Path

import pytest

from tarcab import results

ROOT = Path(__file__).resolve().parents[1]


def write_values(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)


def every_row(value=1.0):
    """One value for every row that LINES names, at tt."""
    names = {row for line in results.LINES for row in line.rows + line.stretch if row}
    return [(name, "tt", value, "x", "schematic") for name in sorted(names)]


def test_specs_include_the_locked_limits():
    specs = results.read_specs(ROOT / "signoff" / "tarcab.toml")
    assert specs["dc_gain"]["min"] == 80 and specs["supply_current_20p"]["max"] == 550


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    entries = [("tt vcm=0.2", 60.0, "s"), ("ff_cold vcm=0.95", 58.5, "s"), ("ss_hot", 61.0, "s")][::order]
    assert results.worst_of(entries, "low")[0] == "ff_cold vcm=0.95"
    assert results.worst_of(entries, "high")[0] == "ss_hot"
    assert results.worst_of([("a", -0.3, "s"), ("b", 0.2, "s")][::order], "abs")[0] == "a"


def test_known_answer(tmp_path):
    rows = [row for row in every_row() if row[0] not in ("phase_margin_20p", "supply_current_20p")]
    rows += [("phase_margin_20p", "ff_cold cload=20p load=2 vcm=0.2", 56.9, "deg", "schematic"),
             ("phase_margin_20p", "tt cload=20p load=2 vcm=0.95", 62.0, "deg", "schematic"),
             ("supply_current_20p", "tt cload=20p load=2", 503.99, "uA", "schematic")]
    write_values(tmp_path / "values.csv", rows)
    items = results.figures(results.read_specs(ROOT / "signoff" / "tarcab.toml"),
                            results.read_values(tmp_path / "values.csv"))
    by_label = {item.label: item for item in items}
    margin = by_label["Phase margin into C_L"]
    assert margin.cells[2] == ("56.9 deg", "ff_cold, vcm 0.2 V") and margin.limit == "at least 55 deg"
    assert by_label["Supply current at rest, 3.3 V, 27 C"].limit == "at most 500 uA / at most 450 uA / at most 550 uA"
    assert by_label["Slew rate, rising, 20 to 80 %"].limit == "at least 20 V/us (40 V/us stretch)"
    assert by_label["Phase margin into C_L, 10 mismatch samples"].cells[1] is None
    readme = "intro\n" + results.README_BEGIN + "\nSTALE\n" + results.README_END + "\nrest\n"
    text = results.replace_section(readme, results.readme_table(items, "the run of abc1234"))
    assert "| Phase margin into C_L | at least 55 deg |" in text and "56.9 deg (ff_cold, vcm 0.2 V)" in text
    assert text.startswith("intro\n") and text.endswith("\nrest\n") and "STALE" not in text
    assert "| Area of the drawn core | reported |" in text and text.count("| layout |") == 1


def test_a_row_without_a_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [row for row in every_row() if row[0] != "junction_forward_20p"])
    with pytest.raises(results.ResultsError, match="junction_forward_20p"):
        results.figures(results.read_specs(ROOT / "signoff" / "tarcab.toml"), results.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("text", ["row,where,value\nx,tt,1\n", "row,where,value,unit,netlist\nx,tt,nan?,V,s\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_missing_file_and_markers_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    with pytest.raises(results.ResultsError):
        results.replace_section("no markers\n", "table")


@pytest.mark.parametrize("where, text", [("ff_cold cload=10p load=1 vcm=0.2", "ff_cold, vcm 0.2 V"),
                                         ("ss_cold vcm=0.2 sample 22", "ss_cold, vcm 0.2 V, sample 22"),
                                         ("tt", "tt"),
                                         ("tt, 3sigma of 30 samples", "tt, 3sigma of 30 samples"),
                                         ("ff_cold cload=10p load=1, 3sigma of 10 samples",
                                          "ff_cold, 3sigma of 10 samples"),
                                         ("the bounding box of tarcab_core", "the bounding box of tarcab_core")])
def test_place(where, text):
    assert results.place(where) == text
