#======================================================================
# test_datasheet.py    electrical table of the datasheet
#======================================================================

import shutil

import pytest

from moudet.datasheet import (BEGIN, END, electrical_table, insert, read_benches, read_netlists,
                              read_specs, read_table)
from moudet.records import MeasureError

CASES = "tests/cases/datasheet"


def table(name="table.md", values="values.csv", benches=None):
    benches = read_benches(f"{CASES}/run") if benches is None else benches
    return electrical_table(read_specs(f"{CASES}/rows.toml"), read_table(f"{CASES}/{name}"),
                            read_netlists(f"{CASES}/{values}"), benches)


def test_each_row_names_its_view():
    lines = table()
    assert lines[2].endswith("| extracted det_array, other blocks schematic |")
    assert lines[3].endswith("| schematic, nbias from an ideal 5 uA source instead of bias_gen |")
    assert lines[4].endswith("| model against the extracted core |")


def test_bench_without_deck_fails(tmp_path):
    shutil.copytree(f"{CASES}/run", tmp_path / "run")
    (tmp_path / "run" / "spec" / "testpin" / "tt" / "run.sp").unlink()
    with pytest.raises(MeasureError):
        read_benches(tmp_path / "run")


def test_command_bench_needs_no_deck(tmp_path):
    shutil.copytree(f"{CASES}/run", tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "testpin" / "tt"
    (folder / "run.sp").unlink()
    (folder / "header.spice").write_text("* tt\n")
    assert read_benches(tmp_path / "run")["testpin"] == "schematic"


def test_rows_out_of_order_fail():
    with pytest.raises(MeasureError):
        table("table_swapped.md")


def test_row_without_values_fails():
    with pytest.raises(MeasureError):
        table(values="values_missing_row.csv")


def test_missing_table_fails():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/absent.md")


def test_insert_replaces_between_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"intro\n{BEGIN}\nold\n{END}\noutro\n")
    insert(document, ["new"])
    assert document.read_text() == f"intro\n{BEGIN}\nnew\n{END}\noutro\n"


def test_insert_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("no markers\n")
    with pytest.raises(MeasureError):
        insert(document, ["new"])


def test_bench_without_cell_list_fails():
    with pytest.raises(MeasureError):
        table(benches={"sweep": "schematic"})
