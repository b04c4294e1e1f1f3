"""Corner table from bench logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from make_corner_table import CORNERS, FIGURES, CornerTableError, printed, table_lines  # noqa: E402


def fill(spec, skip=None):
    """Write every figure of the table into fake run logs, each corner's value its index."""
    for bench, name, _, _ in FIGURES:
        for index, corner in enumerate(CORNERS):
            folder = spec / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            if (bench, name) == skip:
                continue
            with (folder / "run.log").open("a") as log:
                log.write(f"{name} = {index + 0.25}e0\n")


def test_each_corner_keeps_its_own_figure(tmp_path):
    fill(tmp_path)
    lines = table_lines(tmp_path)
    assert len(lines) == len(FIGURES) + 2
    wake = [line for line in lines if line.startswith("| Wake time")][0]
    assert wake.split("|")[2:6] == [" 0.2 ", " 1.2 ", " 2.2 ", " 3.2 "]


def test_last_printed_value_wins(tmp_path):
    (tmp_path / "run.log").write_text("sfdr_db = 12\nnoise\nsfdr_db = 13.5\n")
    assert printed(tmp_path)["sfdr_db"] == 13.5


def test_missing_figure_or_log_fails(tmp_path):
    fill(tmp_path, skip=("loop", "pm_deg"))
    with pytest.raises(CornerTableError):
        table_lines(tmp_path)
    with pytest.raises(CornerTableError):
        printed(tmp_path / "empty")
