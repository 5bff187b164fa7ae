"""Known answers for the model of the errors and noise and for its bench's own measurements.

tests/cases/model_params.json holds the parameters of one model bench run at tt on the schematic,
rounded to four digits.
"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mobsca  # noqa: E402
from model.bench import BenchError, contributions, effective_ends, gain_setting, split_flicker  # noqa: E402
from model.netlist import Device, NetlistError, find_roles  # noqa: E402
from model.netlist import value as netlist_value  # noqa: E402
from model.params import ParameterError, Params  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def data():
    return json.loads((CASES / "model_params.json").read_text())


def params(data):
    return Params.from_dict(data)


def gain_five(data):
    """The case in the gain of five: half B on its pull-downs, at their on-resistance at tt."""
    data = copy.deepcopy(data)
    data["gain"] = 5.0
    for phase in ("autozero", "hold"):
        values = data[phase]
        del values["r_input_switch_b"], values["r_input_copy_b"]
        values["r_pulldown"] = values["r_pulldown_n"] = 665.6
    return data


# kT/C

def test_input_sampled_ktc_of_one_picofarad_at_300_k():
    microvolts = mobsca.ktc_input_sampled(300 - 273.15, 1e-12, 0.1e-12) * 1e6
    assert microvolts == pytest.approx(644, rel=0.01)


def test_input_sampled_ktc_of_half_a_in_the_gain_of_five(data):
    # (0.5 pF / 0.1 pF) sqrt(kT / 0.5 pF) at 300 K is 5 x 91.0 uV
    data = gain_five(data)
    data["temp_c"] = 300 - 273.15
    data["cin_a"], data["cf"] = 0.5e-12, 0.1e-12
    data["cx"] = data["cin_a"] + data["cin_b"] + data["cf"] + 0.2e-12
    assert mobsca.closed_forms(params(data))["input kT/C"] == pytest.approx(455.1, rel=1e-3)


def test_input_sampled_ktc_of_the_whole_array_in_the_gain_of_ten(data):
    data["temp_c"] = 300 - 273.15
    data["cin_a"], data["cin_b"], data["cf"] = 0.5e-12, 0.5e-12, 0.1e-12
    data["cx"] = 1.3e-12
    assert mobsca.closed_forms(params(data))["input kT/C"] == pytest.approx(643.6, rel=1e-3)


def test_autozero_ktc_uses_the_whole_of_c_x():
    kt = mobsca.BOLTZMANN * 300
    volts = mobsca.ktc_autozero(300 - 273.15, 6.6e-12, 0.6e-12)
    assert volts ** 2 == pytest.approx((6.6 / 0.6) ** 2 * kt / 6.6e-12, rel=1e-9)


def test_xp_ktc_equals_the_x_ktc_for_identical_networks():
    kt = mobsca.BOLTZMANN * 300
    volts = mobsca.ktc_xp(300 - 273.15, 6.6e-12, 6.6e-12, 0.6e-12)
    assert volts == pytest.approx(math.sqrt(kt / 6.6e-12) * 6.6 / 0.6, rel=0.01)
    assert volts == pytest.approx(mobsca.ktc_autozero(300 - 273.15, 6.6e-12, 0.6e-12), rel=0.01)


def test_network_gives_kt_over_c_for_a_resistor_and_capacitor():
    f = mobsca.frequencies(1.0, 1e13)
    net = mobsca.Network(("a",), f)
    net.conductance("a", None, 1 / 1e3, "resistor", 26.85)
    net.capacitor("a", None, 1e-12)
    power = net.output_power({"a": 1.0}, {"all": ("resistor",)}, f)["all"]
    assert power == pytest.approx(mobsca.BOLTZMANN * 300 / 1e-12, rel=0.01)


def xp_loop(p, f):
    """The autozero phase's xp side alone: sources, copies of S1 or the pull-down, Cin_n, Cf_p, Cp_xp and S_p."""
    net = mobsca.Network(("inn", "vref", "botn_a", "botn_b", "xp"), f)
    mobsca.add_sources(net, p, flicker=False)
    mobsca.add_xp_side(net, p, p.autozero, flicker=False, held=True)
    return net


@pytest.mark.parametrize("setting", ["ten", "five"])
def test_xp_loop_freezes_kt_c_xp(data, setting):
    # every node of that RC network has capacitance, so the charge on xp is kT C_xp whatever the resistors
    p = params(gain_five(data) if setting == "five" else data)
    f = mobsca.frequencies(1.0, 1e13)
    groups = {"all": ("xp switch", "vref source", "inn source", "switch")}
    power = xp_loop(p, f).output_power(mobsca.xp_weights(p), groups, f)["all"]
    assert math.sqrt(power) == pytest.approx(mobsca.ktc_xp(p.temp_c, p.cxp, p.cx, p.cf), rel=0.01)


def test_x_and_xp_moving_together_give_no_output(data):
    p = params(data)
    weights = mobsca.autozero_weights(p)
    assert weights["x"] + weights["xp"] == pytest.approx(0, abs=1e-12)


def inn_response(data):
    """The hold phase's output per unit current into inn, at every frequency."""
    p = params(data)
    net = mobsca.hold_network(p, mobsca.frequencies())
    return np.abs(net.responses({"o": 1.0})[:, net.index["inn"]])


def test_inn_reaching_x_and_xp_alike_cancels_in_the_hold_phase(data):
    data["cin_n_a"], data["cin_n_b"] = data["cin_a"], data["cin_b"]
    data["cf_p"], data["cxp"] = data["cf"], data["cx"]
    hold = data["hold"]
    for half in ("a", "b"):
        hold[f"r_input_copy_{half}"] = hold[f"r_input_switch_{half}"]
        hold[f"c_botn_{half}"] = hold[f"c_bot_{half}"]
    balanced = inn_response(data)
    # the copies of S1 opened, so inn reaches x alone
    hold["r_input_copy_a"] = hold["r_input_copy_b"] = 1e15
    single = inn_response(data)
    # Above the loop's crossover Cf still carries x's step to the output, which xp lacks.
    crossing, _ = mobsca.phase_margin(params(data), "hold")
    inside = mobsca.frequencies() < crossing
    assert np.max(balanced[inside] / single[inside]) < 0.01


# OTA term

def test_ota_term_unchanged_when_gm_in_doubles():
    base = mobsca.ota_hold_closed_form(125, 0.9, 1.5e-3, 0.7, 12e-12, 0.08)
    doubled = mobsca.ota_hold_closed_form(125, 0.9, 3.0e-3, 0.7, 12e-12, 0.08)
    assert doubled == pytest.approx(base, rel=1e-12)


def test_ota_term_halves_when_cc_doubles():
    base = mobsca.ota_hold_closed_form(125, 0.9, 1.5e-3, 0.7, 12e-12, 0.08)
    doubled = mobsca.ota_hold_closed_form(125, 0.9, 1.5e-3, 0.7, 24e-12, 0.08)
    assert doubled ** 2 == pytest.approx(base ** 2 / 2, rel=1e-12)


def single_pole(data):
    """The case's OTA with its second stage made fast, so the hold loop has one pole."""
    single = copy.deepcopy(data)
    ota = single["hold"]["ota"]
    ota["gm_second"] *= 100
    for name in ("c_first", "c_mirror", "c_tail", "c_out"):
        ota[name] /= 100
    single["rz"] = 1.0
    return single


def first_stage(data):
    p = params(data)
    f = mobsca.frequencies(1e3, 1e11)
    return mobsca.hold_network(p, f).output_power({"o": 1.0}, {"first": ("pair", "mirror", "tail")}, f)["first"]


def test_network_ota_term_unchanged_when_the_first_stage_gm_doubles(data):
    single = single_pole(data)
    doubled = copy.deepcopy(single)
    for name in ("gm_in", "gm_load", "gm_tail"):
        doubled["hold"]["ota"][name] *= 2
    assert first_stage(doubled) == pytest.approx(first_stage(single), rel=0.05)


def test_network_ota_term_halves_when_cc_doubles(data):
    single = single_pole(data)
    doubled = copy.deepcopy(single)
    doubled["cc"] *= 2
    assert first_stage(doubled) == pytest.approx(first_stage(single) / 2, rel=0.05)


def test_network_ota_term_near_its_closed_form(data):
    single = single_pole(data)
    p = params(single)
    ota = p.hold.ota
    gamma = mobsca.first_stage_gamma(ota)
    closed = mobsca.ota_hold_closed_form(p.temp_c, gamma, ota.gm_in, ota.gm_load / ota.gm_in, p.cc, p.beta)
    # the tail adds a little
    assert math.sqrt(first_stage(single)) == pytest.approx(closed, rel=0.1)


def test_single_pole_hold_loop_crosses_at_beta_gm_over_cc(data):
    single = single_pole(data)
    for name in ("cdg_in", "cdg_load", "cdg_second"):
        single["hold"]["ota"][name] = 0.0
    p = params(single)
    crossing, margin = mobsca.phase_margin(p, "hold")
    expected = p.beta * p.hold.ota.gm_in / (2 * math.pi * p.cc)
    assert crossing == pytest.approx(expected, rel=0.1)
    assert margin == pytest.approx(90, abs=5)


def test_no_crossover_fails(data):
    data["hold"]["ota"]["gm_in"] = 1e-12
    with pytest.raises(mobsca.ConsistencyError, match="crossover"):
        mobsca.phase_margin(params(data), "hold")


# consistency with the gain of ten

def test_case_passes_the_gain_check(data):
    assert mobsca.check_gain(params(data)) == pytest.approx(10, rel=0.02)


def enough_c_x(data):
    data["cx"] = max(data["cx"], (data["cin_a"] + data["cin_b"] + data["cf"]) * 1.1)


@pytest.mark.parametrize("names", [("cin_a", "cin_b"), ("cf",)])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_capacitor_off_by_two_fails(data, names, factor):
    for name in names:
        data[name] *= factor
    enough_c_x(data)
    with pytest.raises(mobsca.ConsistencyError, match="gain"):
        mobsca.check_gain(params(data))


def test_swapped_cin_and_cf_fails(data):
    data["cin_a"], data["cin_b"], data["cf"] = data["cf"] / 2, data["cf"] / 2, data["cin_a"] + data["cin_b"]
    with pytest.raises(mobsca.ConsistencyError):
        mobsca.check_gain(params(data))


# consistency with the gain of five

def test_half_a_over_cf_of_five_passes():
    data = gain_five(json.loads((CASES / "model_params.json").read_text()))
    assert data["cin_a"] / data["cf"] == pytest.approx(5)
    assert mobsca.check_gain(params(data)) == pytest.approx(5, rel=0.02)


def test_unsplit_array_read_as_the_gain_of_five_fails(data):
    # all 40 units on half A, as before the split, give Cin_A/Cf = 10
    data = gain_five(data)
    data["cin_a"], data["cin_b"] = data["cin_a"] + data["cin_b"], 1e-15
    with pytest.raises(mobsca.ConsistencyError, match="Cin_A/Cf is 10.*gain of 5"):
        mobsca.check_gain(params(data))


def test_gain_of_five_reads_half_a_not_half_b(data):
    # 20 and 12 units: half A gives five, and the halves swapped give three
    data = gain_five(data)
    unit = data["cf"] / 4
    data["cin_a"], data["cin_b"] = 20 * unit, 12 * unit
    assert mobsca.check_gain(params(data)) == pytest.approx(5)
    data["cin_a"], data["cin_b"] = data["cin_b"], data["cin_a"]
    with pytest.raises(mobsca.ConsistencyError, match="Cin_A/Cf is 3"):
        mobsca.check_gain(params(data))


def test_gain_of_ten_array_read_as_the_gain_of_five_fails(data):
    # both halves of a gain-of-ten reading taken as half A
    data = gain_five(data)
    data["cin_a"] *= 2
    enough_c_x(data)
    with pytest.raises(mobsca.ConsistencyError, match="not the gain of 5"):
        mobsca.check_gain(params(data))


def test_gain_of_five_array_read_as_the_gain_of_ten_fails(data):
    data["cin_b"] = 1e-15
    with pytest.raises(mobsca.ConsistencyError, match="not the gain of 10"):
        mobsca.check_gain(params(data))


@pytest.mark.parametrize("gain", [7.5, 20.0, 1.0])
def test_gain_other_than_ten_or_five_fails(data, gain):
    data["gain"] = gain
    with pytest.raises(ParameterError, match="gain must be 10 or 5"):
        params(data)


def test_pull_down_in_the_gain_of_ten_fails(data):
    data["hold"]["r_pulldown"] = 150.0
    with pytest.raises(ParameterError, match=r"hold\.r_pulldown does not belong"):
        params(data)


def test_missing_pull_down_in_the_gain_of_five_is_named(data):
    data = gain_five(data)
    del data["autozero"]["r_pulldown_n"]
    with pytest.raises(ParameterError, match=r"autozero\.r_pulldown_n.*missing"):
        params(data)


# worst corner

@pytest.mark.parametrize("values", [{"tt": -0.21, "ff_hot": -0.32}, {"ff_hot": -0.32, "tt": -0.21}])
def test_worst_picks_the_largest_magnitude_in_either_order(values):
    assert mobsca.worst(values) == ("ff_hot", -0.32)


@pytest.mark.parametrize("values", [{"a": 830.0, "b": 1054.0}, {"b": 1054.0, "a": 830.0}])
def test_worst_picks_the_largest_in_either_order(values):
    assert mobsca.worst(values, key=lambda figure: figure) == ("b", 1054.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        mobsca.worst({})


# missing and garbled parameters

def test_missing_parameter_is_named(data):
    del data["cc"]
    with pytest.raises(ParameterError, match=r"\bcc\b.*missing"):
        params(data)


def test_missing_nested_parameter_is_named(data):
    del data["autozero"]["ota"]["gm_in"]
    with pytest.raises(ParameterError, match=r"autozero\.ota\.gm_in"):
        params(data)


@pytest.mark.parametrize("garbled", ["11.9p", None, True, float("nan"), -1e-12, 0.0])
def test_garbled_parameter_is_named(data, garbled):
    data["hold"]["c_adc"] = garbled
    with pytest.raises(ParameterError, match=r"hold\.c_adc"):
        params(data)


def test_gain_table_of_unequal_length_fails(data):
    data["a0_values"] = data["a0_values"][:-1]
    with pytest.raises(ParameterError, match="a0_values"):
        params(data)


def test_c_x_below_cin_plus_cf_fails(data):
    data["cx"] = data["cin_a"] + data["cin_b"]
    with pytest.raises(ParameterError, match="cx"):
        params(data)


def test_c_xp_below_cin_n_plus_cf_p_fails(data):
    data["cxp"] = data["cin_n_a"] + data["cin_n_b"]
    with pytest.raises(ParameterError, match="cxp"):
        params(data)


def test_unreadable_json_fails():
    with pytest.raises(ParameterError, match="JSON"):
        Params.from_json("{\"cin\": 6e-12,")


# errors from finite gain and settling

def test_finite_gain_error(data):
    data["a0_values"] = [1000.0] * len(data["a0_levels"])
    data["cx"] = 10 * data["cf"]
    data["cin_a"] = data["cin_b"] = 4.5 * data["cf"] - 1e-15
    p = params(data)
    error, a0 = mobsca.gain_error(p, 1.0)
    assert a0 == pytest.approx(1000)
    assert error == pytest.approx(-1.0, abs=0.01)


def test_gain_error_grows_where_the_gain_falls(data):
    data["a0_values"] = [5000.0] * (len(data["a0_levels"]) - 1) + [500.0]
    p = params(data)
    top, middle = data["a0_levels"][-1], data["a0_levels"][2]
    assert mobsca.gain_error(p, top)[0] < 1.2 * mobsca.gain_error(p, middle)[0] < 0


def test_finite_gain_shift_integrates_over_the_swing(data):
    # 1/A0 rising linearly from 1/5000 at vref to 1/1000 at 1.35 V: the mean is 1/1667
    data["a0_levels"] = [0.35, 1.35]
    data["a0_values"] = [5000.0, 1000.0]
    p = params(data)
    levels = np.linspace(0.35, 1.35, 2001)
    expected = -np.trapezoid(1 / np.interp(levels, [0.35, 1.35], [5000.0, 1000.0]), levels) / p.beta
    assert mobsca.finite_gain_shift(p, 1.35) == pytest.approx(expected, rel=1e-3)
    assert mobsca.finite_gain_shift(p, 1.35) < -1.0 / (5000 * p.beta)


def test_settling_error_is_exp_of_the_time_left(data):
    data["i_tail"] = 1.0
    p = params(data)
    left = 1e-6 - mobsca.DEAD_TIME
    assert mobsca.settling_error(p, 0.001) == pytest.approx(-math.exp(-left / p.tau), rel=1e-6)


# the bench's own measurements

def test_flicker_and_white_parts_of_a_known_density():
    white, flicker = 2e-23, 3e-19
    density = {f: white + flicker / f for f in (1e3, 1e8)}
    found = split_flicker(density[1e3], density[1e8], 1e3, 1e8)
    assert found == pytest.approx((white, flicker), rel=1e-9)


def test_white_density_has_no_flicker():
    assert split_flicker(2e-23, 2e-23, 1e3, 1e8) == pytest.approx((2e-23, 0.0))


@pytest.mark.parametrize("model, high, expected", [
    ("sky130_fd_pr__nfet_01v8", "a", ("a", "b")),
    ("sky130_fd_pr__nfet_01v8", "b", ("b", "a")),
    ("sky130_fd_pr__pfet_01v8", "a", ("b", "a")),
    ("sky130_fd_pr__pfet_01v8", "b", ("a", "b")),
])
def test_effective_drain_in_either_order(model, high, expected):
    device = Device("x1", model, ("a", "g", "b", "vss"), "")
    voltage = {"a": 1.0, "b": 0.2} if high == "a" else {"a": 0.2, "b": 1.0}
    assert effective_ends(device, voltage.get) == expected


@pytest.mark.parametrize("environ, gain", [({}, 10), ({"SIGNOFF_GAIN_FIVE": "0"}, 10),
                                           ({"SIGNOFF_GAIN_FIVE": "1.0"}, 5), ({"SIGNOFF_GAIN_FIVE": "1"}, 5)])
def test_gain_setting_from_the_environment(environ, gain):
    assert gain_setting(environ) == gain


@pytest.mark.parametrize("text", ["0.5", "2", "yes", "", "nan"])
def test_garbled_gain_setting_fails(text):
    with pytest.raises(BenchError, match="SIGNOFF_GAIN_FIVE"):
        gain_setting({"SIGNOFF_GAIN_FIVE": text})


@pytest.mark.parametrize("text, number", [("0.49f", 0.49e-15), ("1.2fF", 1.2e-15), ("2.1e-15", 2.1e-15),
                                          ("3Meg", 3e6), ("3m", 3e-3), ("9.85", 9.85), ("1k", 1e3),
                                          ("40a", 40e-18)])
def test_spice_numbers(text, number):
    assert netlist_value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "f", "1..2", "1.2x"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(NetlistError):
        netlist_value(text)


def core_schematic():
    return "\n".join((ROOT / "cells" / name).read_text() for name in ("ota.spice", "swnet.spice", "caparray.spice", "core.spice"))


def test_roles_of_the_core_schematic():
    roles = find_roles(core_schematic())
    assert roles.nets["d2"] == "xota.d2"
    assert [device.path for device in roles.group("second")] == ["xota.xm6"]
    assert [device.path for device in roles.group("pair_x")] == ["xota.xm1"]
    assert len(roles.group("cin_a")) == len(roles.group("cin_b")) == 5 * len(roles.group("cf"))
    assert roles.group("rz")[0].nets[:2] == ("xota.d2", "xota.cz")
    assert [device.path for device in roles.group("pair_xp")] == ["xota.xm2"]
    assert len(roles.group("cin_n_a")) == len(roles.group("cin_n_b")) == len(roles.group("cin_a"))
    assert len(roles.group("cf_p")) == len(roles.group("cf"))
    assert [device.path for device in roles.group("s1_a")] == ["xsw.xs1an", "xsw.xs1ap"]
    assert [device.path for device in roles.group("s2_b")] == ["xsw.xs2bn", "xsw.xs2bp"]
    assert [device.path for device in roles.group("pulldown")] == ["xsw.xs6n"]
    assert [device.path for device in roles.group("s1_copy_a")] == ["xsw.xs1can", "xsw.xs1cap"]
    assert [device.path for device in roles.group("s1_copy_b")] == ["xsw.xs1cbn", "xsw.xs1cbp"]
    assert [device.path for device in roles.group("pulldown_n")] == ["xsw.xs6cn"]
    assert [device.path for device in roles.group("s_p")] == ["xsw.xpazn"]
    assert [device.path for device in roles.group("s_p_out")] == ["xsw.xpaz2n", "xsw.xpaz2p"]
    assert [device.path for device in roles.group("s_p_hold")] == ["xsw.xpazsn", "xsw.xpazsp"]
    assert [device.path for device in roles.group("rp")] == ["xsw.xrp"]


def test_roles_fail_without_rz():
    text = "\n".join(line for line in core_schematic().splitlines() if not line.startswith("xrz"))
    with pytest.raises(NetlistError, match="Rz"):
        find_roles(text)


def test_roles_fail_without_the_resistor_of_s_p():
    text = "\n".join(line for line in core_schematic().splitlines() if not line.startswith("xrp"))
    with pytest.raises(NetlistError, match="S_p's resistor"):
        find_roles(text)


def test_roles_fail_without_the_pull_down_of_half_b():
    text = "\n".join(line for line in core_schematic().splitlines() if not line.startswith("xs6n "))
    with pytest.raises(NetlistError, match="half B's pull-down"):
        find_roles(text)


@pytest.mark.parametrize("old, new", [("xs6n bot_b", "xs6n bot_a"), ("xs6cn botn_b", "xs6cn botn_a")])
def test_roles_fail_with_the_halves_swapped(old, new):
    text = core_schematic()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(NetlistError, match="halves swapped"):
        find_roles(text)


def test_roles_fail_on_an_unknown_element():
    line = "xcap x xp bot_a bot_b botn_a botn_b y vref vss caparray"
    text = core_schematic()
    assert line in text
    text = text.replace(line, line + "\nrleak x vss 1g")
    with pytest.raises(NetlistError, match="unexpected"):
        find_roles(text)


def test_contributions_by_group():
    roles = find_roles(core_schematic())
    devices = [device for group in roles.devices.values() for device in group]
    power = contributions(CASES / "model_contributions.txt", "xaz", roles, devices)
    assert math.sqrt(power["second stage"]) == pytest.approx(5e-4)
    assert math.sqrt(power["first stage"]) == pytest.approx(math.hypot(3e-4, 4e-4))
    assert math.sqrt(power["rz"]) == pytest.approx(2e-4)
    assert math.sqrt(power["switches and sources"]) == pytest.approx(1e-4)
    assert math.sqrt(power["vref source"]) == pytest.approx(1e-4)
    assert math.sqrt(power["xp switch"]) == pytest.approx(math.hypot(1.2e-4, 1.5e-4))
    assert math.sqrt(power["inn source"]) == pytest.approx(math.hypot(0.6e-4, 0.8e-4))
    assert math.sqrt(power["rest"]) == pytest.approx(1e-4)


def test_contributions_that_do_not_add_up_fail(tmp_path):
    text = (CASES / "model_contributions.txt").read_text().replace("7.854298e-04", "9.854298e-04")
    path = tmp_path / "short.raw"
    path.write_text(text)
    roles = find_roles(core_schematic())
    with pytest.raises(BenchError, match="add up"):
        contributions(path, "xaz", roles, [])


# the whole model on the case

def test_model_noise_of_the_case(data):
    total, terms = mobsca.noise(params(data))
    assert total == pytest.approx(math.sqrt(sum(terms.values())) * 1e6)
    assert set(terms) >= {"autozero second stage", "autozero first stage", "autozero rz", "hold first stage"}
    # the second stage's autozero term is about a fifth of the whole, as in the transistor
    # estimate of the same run (18 %)
    assert 0.15 * sum(terms.values()) < terms["autozero second stage"] < 0.25 * sum(terms.values())
    assert 500 < total < 1200


def test_flicker_follows_ln_of_f_c_t(data):
    p = params(data)
    f = mobsca.frequencies()
    low = mobsca.flicker_terms(p, f)["autozero"]
    scaled = copy.deepcopy(data)
    for phase in ("autozero", "hold"):
        for name in ("kf_in", "kf_load", "kf_tail", "kf_second", "kf_source"):
            scaled[phase]["ota"][name] *= 4
    assert mobsca.flicker_terms(params(scaled), f)["autozero"] == pytest.approx(4 * low, rel=1e-9)
    assert np.isfinite(low) and low > 0
