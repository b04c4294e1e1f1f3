"""Datasheet table from signoff's values."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from make_datasheet_table import (BEGIN, END, SOURCES, TableError, conditions, load_rows,  # noqa: E402
                                  load_values, table_lines, write_table)

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


def line_of(lines, about_start):
    matches = [line for line in lines if line.startswith(f"| {about_start}")]
    assert len(matches) == 1
    return [cell.strip() for cell in matches[0].strip("|").split("|")]


def test_min_row_takes_the_least_corner():
    lines = table_lines(load_rows(ROOT), load_values([CASE]), SOURCES)
    cells = line_of(lines, "Held-output SFDR at 4.9 MHz, full scale (")
    assert cells[2:5] == ["95.3", "100.9", "101"]
    assert cells[7] == "slow"


def test_max_row_takes_the_greatest_corner_in_any_order():
    lines = table_lines(load_rows(ROOT), load_values([CASE]), SOURCES)
    cells = line_of(lines, "Largest differential residue over 64")
    assert cells[2:5] == ["0.3113", "0.3122", "0.3124"]
    assert cells[7] == "fast"
    assert line_of(lines, "Power-down current")[1] == "fast, 100 C"


def test_unmeasured_row_is_shown_as_such():
    lines = table_lines(load_rows(ROOT), load_values([CASE]), SOURCES)
    cells = line_of(lines, "Residue amplifier differential loop phase margin")
    assert cells[7] == "not measured" and cells[2:5] == ["", "", ""]


def test_loop_rows_name_the_back_end_load():
    figures = [("typ", 71.7, "deg"), ("slow", 76.0, "deg"), ("cold", 80.0, "deg"), ("fast", 66.3, "deg")]
    assert conditions("loop", figures) == "typ, slow, cold, fast, back-end 100 fF a side"
    assert conditions("stage", figures) == "typ, slow, cold, fast"


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(CASE.read_text().replace("95.3", "95.3x"))
    with pytest.raises(TableError):
        load_values([garbled])
    with pytest.raises(TableError):
        load_values([tmp_path / "missing.csv"])


def test_datasheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n")
    with pytest.raises(TableError):
        write_table(datasheet, ["| a |"], "a run")
    datasheet.write_text(f"# Datasheet\n\n{BEGIN}\nold\n{END}\n\nAfter.\n")
    write_table(datasheet, ["| a |"], "a run")
    text = datasheet.read_text()
    assert "| a |" in text and "old" not in text and text.endswith("After.\n")
