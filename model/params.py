"""Block parameters of the model at one corner, read and checked by name."""

import json
import math
from dataclasses import dataclass, fields


# the two settings of the gain5 pin, low and high
GAIN_TEN = 10.0
GAIN_FIVE = 5.0
GAINS = (GAIN_TEN, GAIN_FIVE)


class ParameterError(ValueError):
    pass


def _number(data, path, name, signed=False, zero=False):
    if name not in data:
        raise ParameterError(f"parameter {path}{name} is missing")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"parameter {path}{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"parameter {path}{name} is not finite: {value!r}")
    if not signed and (value < 0 if zero else value <= 0):
        raise ParameterError(f"parameter {path}{name} must be {'zero or more' if zero else 'above zero'}: {value!r}")
    return float(value)


def _list(data, path, name):
    if name not in data:
        raise ParameterError(f"parameter {path}{name} is missing")
    values = data[name]
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"parameter {path}{name} must be a list of two numbers or more: {values!r}")
    return [_number({name: value}, path, name) for value in values]


def _section(data, path, name):
    if name not in data:
        raise ParameterError(f"parameter {path}{name} is missing")
    if not isinstance(data[name], dict):
        raise ParameterError(f"parameter {path}{name} is not a table: {data[name]!r}")
    return data[name]


class _Numbers:
    """A block of positive numbers; those in SIGNED may take either sign, those in ZERO may be 0."""

    SIGNED = ()
    ZERO = ()

    @classmethod
    def read(cls, data, path="", absent=()):
        """Every number of the block except those in absent, which the data must not hold either."""
        values = {}
        for field in fields(cls):
            if field.name in absent:
                if field.name in data:
                    raise ParameterError(f"parameter {path}{field.name} does not belong to this gain setting")
            elif field.type is float or field.type == "float":
                values[field.name] = _number(data, path, field.name, field.name in cls.SIGNED, field.name in cls.ZERO)
        return values


@dataclass(frozen=True)
class Ota(_Numbers):
    """One phase's operating point of the OTA: each group's gm, gds, noise and node capacitance."""

    SIGNED = ("cdg_in", "cdg_load", "cdg_second")
    ZERO = ("kf_in", "kf_load", "kf_tail", "kf_second", "kf_source", "c_miller")

    gm_in: float
    gds_in: float
    gmbs_in: float
    cdg_in: float
    gamma_in: float
    kf_in: float
    gm_load: float
    gds_load: float
    cdg_load: float
    gamma_load: float
    kf_load: float
    gm_tail: float
    g_tail: float
    gamma_tail: float
    kf_tail: float
    gm_second: float
    gds_second: float
    cdg_second: float
    gamma_second: float
    kf_second: float
    gm_source: float
    gds_source: float
    gamma_source: float
    kf_source: float
    c_tail: float
    c_mirror: float
    c_first: float
    c_out: float
    c_miller: float

    @classmethod
    def from_dict(cls, data, path):
        return cls(**cls.read(data, path))


class _Phase(_Numbers):
    """A phase's switches and loads, with the OTA's operating point in that phase.

    Half B of Cin and of Cin_n has its own gates in the gain of ten and its pull-downs to vss in
    the gain of five, so each setting has only its own half-B resistances.
    """

    GAIN_TEN_ONLY = ("r_input_switch_b", "r_input_copy_b")
    GAIN_FIVE_ONLY = ("r_pulldown", "r_pulldown_n")

    @classmethod
    def from_dict(cls, data, path, gain):
        absent = cls.GAIN_FIVE_ONLY if gain == GAIN_TEN else cls.GAIN_TEN_ONLY
        return cls(ota=Ota.from_dict(_section(data, path, "ota"), f"{path}ota."), **cls.read(data, path, absent))


@dataclass(frozen=True)
class Autozero(_Phase):
    ota: Ota
    r_autozero_switch: float
    r_input_switch_a: float
    r_reference_switch: float
    r_input_copy_a: float
    r_xp_switch: float
    c_bot_a: float
    c_bot_b: float
    c_botn_a: float
    c_botn_b: float
    c_y: float
    r_input_switch_b: float = None
    r_input_copy_b: float = None
    r_pulldown: float = None
    r_pulldown_n: float = None


@dataclass(frozen=True)
class Hold(_Phase):
    ota: Ota
    r_input_switch_a: float
    r_input_copy_a: float
    r_feedback_switch: float
    r_output_switch: float
    r_adc_switch: float
    c_bot_a: float
    c_bot_b: float
    c_botn_a: float
    c_botn_b: float
    c_y: float
    c_pin: float
    c_adc: float
    r_input_switch_b: float = None
    r_input_copy_b: float = None
    r_pulldown: float = None
    r_pulldown_n: float = None


@dataclass(frozen=True)
class Params(_Numbers):
    """Everything the model needs at one corner, in SI units (temperature in degrees C)."""

    SIGNED = ("temp_c", "ota_offset")

    gain: float
    temp_c: float
    vref: float
    cin_a: float
    cin_b: float
    cf: float
    cx: float
    cin_n_a: float
    cin_n_b: float
    cf_p: float
    cxp: float
    cc: float
    rz: float
    rp: float
    r_source: float
    ota_offset: float
    i_tail: float
    tau: float
    autozero: Autozero
    hold: Hold
    a0_levels: list
    a0_values: list

    @property
    def gain_five(self):
        return self.gain == GAIN_FIVE

    @property
    def cin(self):
        return self.cin_a + self.cin_b

    @property
    def cin_n(self):
        return self.cin_n_a + self.cin_n_b

    @property
    def cin_sampled(self):
        """The part of Cin that samples the input: half A alone in the gain of five."""
        return self.cin_a if self.gain_five else self.cin

    @property
    def cp(self):
        return self.cx - self.cin - self.cf

    @property
    def cp_xp(self):
        return self.cxp - self.cin_n - self.cf_p

    @property
    def xp_weight(self):
        """C_x/C_xp: a charge on xp moves x and xp together, so it reaches the output with this weight."""
        return self.cx / self.cxp

    @property
    def beta(self):
        return self.cf / self.cx

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError(f"parameters must be a table, not {type(data).__name__}")
        values = cls.read(data)
        if values["gain"] not in GAINS:
            raise ParameterError(f"parameter gain must be {GAIN_TEN:g} or {GAIN_FIVE:g}, not {values['gain']:g}")
        levels = _list(data, "", "a0_levels")
        gains = _list(data, "", "a0_values")
        if len(levels) != len(gains):
            raise ParameterError(f"parameter a0_values has {len(gains)} entries for {len(levels)} a0_levels")
        if levels != sorted(levels):
            raise ParameterError("parameter a0_levels must rise")
        if values["cx"] <= values["cin_a"] + values["cin_b"] + values["cf"]:
            raise ParameterError("parameter cx must exceed cin + cf, because C_x also holds the parasitic Cp")
        if values["cxp"] <= values["cin_n_a"] + values["cin_n_b"] + values["cf_p"]:
            raise ParameterError("parameter cxp must exceed cin_n + cf_p, because C_xp also holds its own parasitic")
        gain = values["gain"]
        return cls(autozero=Autozero.from_dict(_section(data, "", "autozero"), "autozero.", gain),
                   hold=Hold.from_dict(_section(data, "", "hold"), "hold.", gain),
                   a0_levels=levels, a0_values=gains, **values)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameters are not JSON: {error}") from None
        return cls.from_dict(data)
