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


def ripple_logs(tmp_path, skip=None):
    for bench in ("ripple_ground", "ripple_supply"):
        for index, corner in enumerate(datasheet_tables.CORNERS):
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{bench}_mv_{tag} = {0.1 * (index + 1) + 0.01 * number:.3f}"
                     for number, (tag, _) in enumerate(datasheet_tables.RIPPLE_TAGS)
                     if (bench, corner, tag) != skip]
            (folder / "run.log").write_text("quiet = 0.85\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_ripple_table_by_corner_and_frequency(tmp_path):
    lines = datasheet_tables.ripple_table(ripple_logs(tmp_path))
    rows = "\n".join(lines)
    # ground at 3.0625 MHz: 0.12 at tt, up to 0.52 at ff_hot
    start = rows.index("3.0625 MHz")
    assert rows[start:].split("\n")[1:6] == ["     - 0.12", "     - 0.22", "     - 0.32", "     - 0.42", "     - 0.52"]


def test_ripple_table_missing_figure_fails(tmp_path):
    folder = ripple_logs(tmp_path, skip=("ripple_supply", "ff_hot", "1p5625"))
    with pytest.raises(datasheet_tables.MissingRun, match="ripple_supply_mv_1p5625"):
        datasheet_tables.ripple_table(folder)


def five_figures():
    return {("gain_error_typ", "tt"): -0.29, ("gain_error_five", "tt"): -0.27,
            ("gain_error", "ff_hot"): -0.40, ("gain_error_five", "ff_hot"): -0.38,
            ("noise", "tt"): 950.0, ("noise", "ff_cold"): 1060.0,
            ("noise_five", "tt"): 880.0, ("noise_five", "ff_cold"): 990.0}


def test_gain_five_beside_gain_ten(tmp_path):
    rows = "\n".join(datasheet_tables.gain_five_table(tmp_path, five_figures()))
    # tt takes the typical row of the gain of ten, ff_hot the every-corner row
    assert "     - tt\n     - -0.29 %\n     - -0.27 %" in rows
    assert "     - ff_hot\n     - -0.40 %\n     - -0.38 %" in rows
    # input-referred: the worst output noise of each setting over its gain
    assert rows.endswith("     - 106 uV\n     - 198 uV")


def test_gain_five_without_noise_fails(tmp_path):
    figures = {key: value for key, value in five_figures().items() if key[0] != "noise_five"}
    with pytest.raises(datasheet_tables.MissingRun, match="noise_five"):
        datasheet_tables.gain_five_table(tmp_path, figures)
