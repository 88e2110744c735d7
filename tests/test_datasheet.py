import pytest

from rx315 import datasheet
from rx315.datasheet import ResultsError

GAIN = {"name": "gain", "about": "Gain", "figure": "rx.cg_db", "min": 18, "unit": "dB"}
SKEW = {"name": "skew", "about": "Skew", "figure": "phases.even_odd_skew_ps", "min": -0.5, "max": 0.5}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 18 | 20 | dB | slow_hot | 20 | 26 | met on the schematic |
| Skew | at least -0.5, at most 0.5 | 0.4 | ps | slow_cold | 0.4 | 0.4 | met on the schematic |
"""


def test_worst_is_the_value_nearest_its_limit_in_either_order():
    values = [("tt", 25.8), ("slow_hot", 19.5)]
    assert datasheet.worst(GAIN, values) == (19.5, "slow_hot")
    assert datasheet.worst(GAIN, values[::-1]) == (19.5, "slow_hot")
    both = [("a", -0.3), ("b", 0.45)]
    assert datasheet.worst(SKEW, both) == (0.45, "b")
    assert datasheet.worst(SKEW, both[::-1]) == (0.45, "b")


def test_a_missed_value_has_a_negative_margin():
    assert datasheet.margin(GAIN, 17.0) == pytest.approx(-1.0)
    assert datasheet.margin({"name": "p", "max": 30}, 31.5) == pytest.approx(-1.5)


def test_values_and_status_of_a_run(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,tt,25.8,dB,schematic\ngain,slow_hot,20.0,dB,schematic\n"
        "skew,slow_cold trel=4.75,0.4,ps,schematic\n")
    (tmp_path / "table.md").write_text(TABLE)
    values = datasheet.read_values(tmp_path / "values.csv")
    status = datasheet.read_status(tmp_path / "table.md")
    tables = datasheet.table_rows([GAIN, SKEW], values, status, None)
    gain, skew = tables["schematic"]
    assert gain[:7] == ["Gain", "≥ 18", "dB", "25.8", "", "20", ""]
    assert gain[7:] == ["slow_hot", "met on the schematic"]
    assert skew[4] == "0.4" and skew[7] == "slow_cold trel=4.75"


def test_garbled_or_missing_run_files_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\ngain,tt,abc\n")
    with pytest.raises(ResultsError, match="abc"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(ResultsError):
        datasheet.read_values(tmp_path / "none.csv")
    (tmp_path / "table.md").write_text("no table here\n")
    with pytest.raises(ResultsError, match="no results table"):
        datasheet.read_status(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE.replace("| met on the schematic |\n", "|\n", 1))
    with pytest.raises(ResultsError, match="cannot read"):
        datasheet.read_status(tmp_path / "table.md")


def test_a_row_missing_from_the_run_table_fails():
    with pytest.raises(ResultsError, match="not in the run"):
        datasheet.table_rows([GAIN], {}, {}, None)


def test_rewrite_replaces_one_marked_section(tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text(f"intro\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    datasheet.rewrite(document, "new")
    assert document.read_text() == f"intro\n\n{datasheet.BEGIN}\n\nnew\n\n{datasheet.END}\n\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(ResultsError, match="section"):
        datasheet.rewrite(document, "new")
