#======================================================================
# test_crossings.py    crossing-corner record
#======================================================================

import pytest

from conftest import CASES
from moudet.crossings import cell, read_table
from moudet.records import MeasureError


def test_table_rows_keep_value_and_verdict():
    rows = read_table(CASES / "crossing_table.md")
    assert list(rows) == ["bias generator from enable to nbias within 2%", "current of one nbias unit"]
    assert cell(rows["bias generator from enable to nbias within 2%"]) == "38.594 (met)"
    assert cell(rows["current of one nbias unit"]) == "1.2 (missed on the schematic)"


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "table.md")


def test_short_row_fails():
    with pytest.raises(MeasureError, match="cells"):
        read_table(CASES / "crossing_table_short_row.md")


def test_other_header_fails(tmp_path):
    garbled = tmp_path / "table.md"
    garbled.write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(MeasureError, match="header"):
        read_table(garbled)
