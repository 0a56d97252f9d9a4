# ==============================================================================
# test_datasheet.py: the datasheet's generated results table
# ==============================================================================
from pathlib import Path

import pytest

from rouleau import datasheet

CASES = Path(__file__).parent / "cases"


def spec_rows():
    return datasheet.rows(datasheet.LIMITS, datasheet.CONFIG)


def test_rows_figures_and_sources():
    found = datasheet.values(CASES / "datasheet_values.csv")
    lines = datasheet.table_lines(spec_rows(), found, "test run")
    band = next(line for line in lines if line.startswith("band_low "))
    assert band.split()[1:4] == ["1.597", "0.9547", "2.612"]
    assert "at most 2.8 GHz" in band and band.rstrip().endswith("osc")
    power = next(line for line in lines if line.startswith("power "))
    assert "5.504" in power and "not measured" not in power
    lock_time = next(line for line in lines if line.startswith("lock_time "))
    assert "model" in lock_time and lock_time.count("not measured") == 2
    jitter = next(line for line in lines if line.startswith("jitter "))
    assert jitter.count("not measured") == 3


def test_every_row_once():
    lines = datasheet.table_lines(spec_rows(), {}, "test run")
    names = [row["name"] for row in spec_rows()]
    assert len(names) == len(set(names))
    for name in names:
        assert sum(line.split()[0] == name for line in lines if line and not line.startswith(("..", "="))) == 1


def test_rewrite_between_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.rewrite(sheet, ["new"])
    assert sheet.read_text() == f"before\n{datasheet.BEGIN}\n\nnew\n\n{datasheet.END}\nafter\n"


def test_missing_marker_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(sheet, ["new"])


def test_unreadable_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\nband_low,typical,abc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(bad)
