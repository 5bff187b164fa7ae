"""The datasheet's table script: the worst figure of a row at each corner, and missing runs."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


def folder_with(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    return tmp_path


def test_worst_of_each_corner(tmp_path):
    shutil.copy(CASE, tmp_path / "values.csv")
    table = datasheet_tables.values(tmp_path)
    assert table[("supply_shift", "tt")] == pytest.approx(-0.31)
    assert table[("supply_shift", "ss_hot")] == pytest.approx(0.12)
    assert table[("offset", "tt")] == pytest.approx(-0.185)


def test_worst_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    reordered = "\n".join([lines[0], *reversed(lines[1:])]) + "\n"
    table = datasheet_tables.values(folder_with(tmp_path, reordered))
    assert table[("supply_shift", "tt")] == pytest.approx(-0.31)
    assert table[("supply_shift", "ss_hot")] == pytest.approx(0.12)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_tables.MissingRun):
        datasheet_tables.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    text = CASE.read_text().replace("-0.31", "n/a")
    with pytest.raises(datasheet_tables.MissingRun, match="supply_shift"):
        datasheet_tables.values(folder_with(tmp_path, text))


def test_missing_figure_names_the_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_noise_uv = 820.5\n")
    figures = datasheet_tables.printed(log)
    assert figures["model_noise_uv"] == pytest.approx(820.5)
    with pytest.raises(datasheet_tables.MissingRun, match="model_pm_hold_deg"):
        figures["model_pm_hold_deg"]
