import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "step"))

import report  # noqa: E402
import sweep  # noqa: E402


def sweep_runs(folder, peak_corner="ff_hot", skip=None):
    """Made-up sweep runs: every copy reads 0.1 mV, and one copy at one corner reads -4 mV."""
    for corner in report.CORNERS:
        log = folder / "sweep_1" / "spec" / "sweep_1" / corner / "run.log"
        log.parent.mkdir(parents=True)
        lines = ["out_fall = 0.85"]
        for copy in sweep.sweep_copies():
            name = sweep.copy_name(*copy)
            if (corner, name) != skip:
                value = -4.0 if (corner, name) == (peak_corner, "p1e_fall_5") else 0.1
                lines.append(f"step_{name}_mv = {value}")
        log.write_text("\n".join(lines) + "\n")
    return folder


def test_worst_offset_and_sign(tmp_path):
    errors = report.read(sweep_runs(tmp_path))
    assert report.worst(errors, "ff_hot", "p1e", "fall", sweep.P1E_OFFSETS_NS) == (5, -4.0)
    assert report.worst(errors, "tt", "p1e", "fall", sweep.P1E_OFFSETS_NS)[1] == pytest.approx(0.1)


def test_table_names_the_worst(tmp_path):
    rows = "\n".join(report.table(report.read(sweep_runs(tmp_path)), "a folder"))
    assert "-4.00 mV at +5 ns" in rows


def test_missing_copy_fails(tmp_path):
    with pytest.raises(report.SweepError, match="p1e_rise_m2p5"):
        report.read(sweep_runs(tmp_path, skip=("ss_cold", "p1e_rise_m2p5")))


def test_offset_names():
    assert sweep.tag(-27.5) == "m27p5"
    assert sweep.tag(2.5) == "2p5"
    assert sweep.tag(0) == "0"
