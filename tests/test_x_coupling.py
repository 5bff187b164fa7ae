import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import x_coupling  # noqa: E402
from x_coupling import NetlistError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "x_coupling_core.spice"


def test_known_answer():
    figures = x_coupling.measure(CASE.read_text())
    assert figures["cin_units"] == 10
    assert figures["cf_units"] == 1
    assert figures["x_bot_ff"] == pytest.approx(99.0)
    assert figures["x_oa_ff"] == pytest.approx(0.1)
    assert figures["x_oo_ff"] == pytest.approx(0.01)
    assert figures["x_out_ff"] == pytest.approx(0.02)
    # 9.95 fF less the Cf unit's share of Cin's fringe, 99 fF / 10
    assert figures["x_y_beyond_cf_ff"] == pytest.approx(0.05)
    assert figures["x_coupling_ff"] == pytest.approx(0.18)


def test_doubled_coupling_is_seen():
    text = CASE.read_text().replace("C3 x oa 0.1f", "C3 x oa 0.2f")
    assert x_coupling.measure(text)["x_coupling_ff"] == pytest.approx(0.28)


def test_swapped_array_changes_the_answer():
    # Cin and Cf swapped: one unit to bot and ten to y
    text = CASE.read_text().replace("X10 x y", "X10 x BOT").replace("x bot sky130", "x y sky130").replace("X10 x BOT", "X10 x bot")
    figures = x_coupling.measure(text)
    assert figures["cin_units"] == 1
    assert figures["cf_units"] == 10
    assert figures["x_coupling_ff"] != pytest.approx(0.18, abs=1.0)


def test_garbled_capacitance_fails():
    text = CASE.read_text().replace("C3 x oa 0.1f", "C3 x oa 0.1q")
    with pytest.raises(NetlistError, match="unit"):
        x_coupling.measure(text)


def test_short_capacitor_line_fails():
    text = CASE.read_text().replace("C3 x oa 0.1f", "C3 x oa")
    with pytest.raises(NetlistError, match="too short"):
        x_coupling.measure(text)


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit core"):
        x_coupling.measure(CASE.read_text().replace(".subckt core", ".subckt other"))


def test_missing_array_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "cap_mim" not in line)
    with pytest.raises(NetlistError, match="no MIM units"):
        x_coupling.measure(text)


def run_script(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "x_coupling.py")], env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures():
    run = run_script({**os.environ, "SIGNOFF_NETLIST": str(CASE)})
    assert run.returncode == 0
    assert "x_coupling_ff = 0.18" in run.stdout


def test_command_without_netlist_fails():
    environment = {key: item for key, item in os.environ.items() if key != "SIGNOFF_NETLIST"}
    assert run_script(environment).returncode != 0
    assert run_script({**environment, "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "missing.spice")}).returncode != 0
