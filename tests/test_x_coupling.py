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


def test_known_answer_xp():
    figures = x_coupling.measure(CASE.read_text())
    assert figures["cin_n_units"] == 10
    assert figures["cf_p_units"] == 1
    # 50 fF to half A and 30 fF to half B
    assert figures["xp_botn_ff"] == pytest.approx(80.0)
    assert figures["xp_y_ff"] == pytest.approx(0.05)
    # oa 0.04, oo 0.02, out 0.01 and y 0.05
    assert figures["xp_coupling_ff"] == pytest.approx(0.12)
    # 0.25 fF to half A and 50 aF to half B
    assert figures["xp_bot_ff"] == pytest.approx(0.3)


def test_known_answer_notes():
    figures = x_coupling.measure(CASE.read_text())
    # 8.03 fF less the Cf_p unit's share of Cin_n's fringe, 80 fF / 10
    assert figures["xp_vref_beyond_cf_p_ff"] == pytest.approx(0.03)
    assert figures["x_xp_ff"] == pytest.approx(0.3)
    assert figures["x_botn_ff"] == pytest.approx(0.2)


def test_known_answer_supply():
    figures = x_coupling.measure(CASE.read_text())
    # the OTA's supply and the switches' count together
    assert figures["x_supply_ff"] == pytest.approx(19.28)
    assert figures["xp_supply_ff"] == pytest.approx(13.47)
    assert figures["supply_imbalance_ff"] == pytest.approx(5.81)


def test_supply_imbalance_follows_xp():
    text = CASE.read_text().replace("C21 xp vdda 13.47f", "C21 xp vdda 19.28f")
    assert x_coupling.measure(text)["supply_imbalance_ff"] == pytest.approx(0.0)


def test_xp_to_y_counts_in_full():
    text = CASE.read_text().replace("C13 y xp 0.05f", "C13 y xp 0.15f")
    figures = x_coupling.measure(text)
    assert figures["xp_coupling_ff"] == pytest.approx(0.22)
    assert figures["x_coupling_ff"] == pytest.approx(0.18)


def test_xp_to_vref_stays_out():
    text = CASE.read_text().replace("C9 xp vref 8.03f", "C9 xp vref 9.03f")
    figures = x_coupling.measure(text)
    assert figures["xp_vref_beyond_cf_p_ff"] == pytest.approx(1.03)
    assert figures["xp_coupling_ff"] == pytest.approx(0.12)


def test_xp_to_bot_has_its_own_figure():
    text = CASE.read_text().replace("C16 bot_a xp 0.25f", "C16 bot_a xp 2.25f")
    figures = x_coupling.measure(text)
    assert figures["xp_bot_ff"] == pytest.approx(2.3)
    assert figures["xp_coupling_ff"] == pytest.approx(0.12)
    assert figures["x_coupling_ff"] == pytest.approx(0.18)


def test_halves_count_together():
    # a unit and a coupling moved from half A to half B change no figure
    text = CASE.read_text().replace("X4 x bot_a", "X4 x bot_b").replace("C16 bot_a xp", "C16 bot_b xp")
    text = text.replace("C0 x bot_a 60f", "C0 x bot_b 60f")
    figures = x_coupling.measure(text)
    assert figures["cin_units"] == 10
    assert figures["x_bot_ff"] == pytest.approx(99.0)
    assert figures["xp_bot_ff"] == pytest.approx(0.3)
    assert figures["x_coupling_ff"] == pytest.approx(0.18)


def test_half_without_units_still_counts():
    text = CASE.read_text().replace("xp botn_b sky130", "xp botn_a sky130")
    figures = x_coupling.measure(text)
    assert figures["cin_n_units"] == 10
    assert figures["xp_botn_ff"] == pytest.approx(80.0)


def test_doubled_coupling_is_seen():
    text = CASE.read_text().replace("C3 x oa 0.1f", "C3 x oa 0.2f")
    assert x_coupling.measure(text)["x_coupling_ff"] == pytest.approx(0.28)


def test_swapped_array_changes_the_answer():
    # Cin and Cf swapped: one unit to bot_a and ten to y
    text = CASE.read_text().replace("X10 x y", "X10 x BOT").replace("x bot_a sky130", "x y sky130")
    text = text.replace("x bot_b sky130", "x y sky130").replace("X10 x BOT", "X10 x bot_a")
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


def test_missing_cf_p_fails():
    text = CASE.read_text().replace("X21 xp vref", "X21 xp botn_a")
    with pytest.raises(NetlistError, match="cf_p"):
        x_coupling.measure(text)


def test_garbled_xp_capacitance_fails():
    text = CASE.read_text().replace("C10 xp oa 0.04f", "C10 xp oa 0.04z")
    with pytest.raises(NetlistError, match="unit"):
        x_coupling.measure(text)


def test_garbled_xp_bot_fails():
    text = CASE.read_text().replace("+ bot_b 50a", "+ bot_b fifty")
    with pytest.raises(NetlistError):
        x_coupling.measure(text)


def test_short_xp_bot_line_fails():
    text = CASE.read_text().replace("+ bot_b 50a", "+ bot_b")
    with pytest.raises(NetlistError, match="too short"):
        x_coupling.measure(text)


def run_script(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "x_coupling.py")], env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures():
    run = run_script({**os.environ, "SIGNOFF_NETLIST": str(CASE)})
    assert run.returncode == 0
    assert "x_coupling_ff = 0.18" in run.stdout
    assert "xp_coupling_ff = 0.12" in run.stdout
    assert "xp_bot_ff = 0.3" in run.stdout


def test_command_without_netlist_fails():
    environment = {key: item for key, item in os.environ.items() if key != "SIGNOFF_NETLIST"}
    assert run_script(environment).returncode != 0
    assert run_script({**environment, "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "missing.spice")}).returncode != 0
