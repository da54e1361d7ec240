import pytest

from tarcab.report import ReportError, read_values, split_where, status_table, value_table

VALUES = """row,where,value,unit,netlist
dc_gain,ss_cold_high vcm=0.2,101.5,dB,extracted
dc_gain,ff_hot_low vcm=0.2,86.1,dB,extracted
supply_current,ss_cold_high,350.2,uA,extracted
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | at least 80 | 86.1 | dB | ff_hot_low vcm=0.2 | 86.1 | 101.5 | met extracted |
| largest \\|vin - vsrc\\| | no limit | 190 | mV | tt | 190 | 190 | measured |
"""


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    table = value_table(read_values(path), ["ss_cold_high", "ff_hot_low"])
    lines = table.splitlines()
    start = lines.index("   * - dc_gain (vcm=0.2)")
    assert lines[start + 3:start + 5] == ["     - 101.5", "     - 86.1"]
    start = lines.index("   * - supply_current")
    assert lines[start + 3:start + 5] == ["     - 350.2", "     - no value"]


def test_where_splits_corner_and_condition():
    assert split_where("ss_hot vcm=0.95") == ("ss_hot", "vcm=0.95")
    assert split_where("tt") == ("tt", "")


def test_status_keeps_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    text = status_table(path)
    assert "   * - largest \\|vin - vsrc\\|" in text
    assert "     - met extracted" in text


@pytest.mark.parametrize("content", ["", "row,where,value\nx,tt,1\n"])
def test_bad_values(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(ReportError):
        read_values(path)


def test_missing_table(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        status_table(tmp_path / "table.md")
