"""Errors and noise of the mobsca amplifier, from block parameters at one corner."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 500e3

# band of the noise estimate: from 1/(pi T), below which the autozero cancels what both phases
# share, to 1 GHz
F_MIN = CLOCK_HZ / math.pi
F_MAX = 1e9
POINTS_PER_DECADE = 200

# the hold phase starts after the non-overlap gap, and the ADC's switch opens 5 ns before clk falls
DEAD_TIME = 10e-9


class ConsistencyError(ValueError):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def frequencies(f_min=F_MIN, f_max=F_MAX):
    decades = math.log10(f_max / f_min)
    return np.logspace(math.log10(f_min), math.log10(f_max), int(decades * POINTS_PER_DECADE) + 1)


def integrate(density, f):
    return float(np.trapezoid(density, f))


# closed forms

def ktc_input_sampled(temp_c, cin, cf):
    """kT/Cin sampled on the switched Cin, at the output: (Cin/Cf)^2 kT/Cin (Forbes et al., section V).

    In the gain of five only half A is switched, so cin is Cin_A there.
    """
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / cin) * cin / cf


def ktc_autozero(temp_c, cx, cf):
    """kT/C of the autozero switch frozen on x, at the output: kT C_x / Cf^2, C_x = Cin + Cf + Cp."""
    return math.sqrt(BOLTZMANN * kelvin(temp_c) * cx) / cf


def ktc_xp(temp_c, cxp, cx, cf):
    """kT/C frozen on xp, at the output: (C_x/Cf)^2 kT/C_xp, because a charge on xp moves x with it."""
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / cxp) * cx / cf


def ota_hold_closed_form(temp_c, gamma, gm_in, load_ratio, cc, beta):
    """OTA in the hold phase, single-pole limit: 2 gamma (1 + gm_load/gm_in) kT / (beta Cc).

    The input-referred density 2 (4kT gamma / gm_in)(1 + gm_load/gm_in) times the noise
    bandwidth beta gm_in / (4 Cc), times the gain 1/beta squared, so gm_in cancels.
    """
    density = 2 * 4 * BOLTZMANN * kelvin(temp_c) * gamma * (1 + load_ratio) / gm_in
    bandwidth = beta * gm_in / (4 * cc)
    return math.sqrt(density * bandwidth) / beta


def first_stage_gamma(ota):
    """Pair and mirror as one gamma, (gamma_in + gamma_load r) / (1 + r) with r = gm_load/gm_in."""
    ratio = ota.gm_load / ota.gm_in
    return (ota.gamma_in + ota.gamma_load * ratio) / (1 + ratio)


def flicker_closed_form(k_in, beta, f_c, period):
    """Flicker left after autozero: (1/beta)^2 K ln(pi f_c T), with S = K/f at the OTA input."""
    return math.sqrt(k_in * math.log(math.pi * f_c * period)) / beta


# small-signal networks

class Network:
    """Nodal equations Y v = i of a small-signal circuit, at every frequency at once."""

    def __init__(self, nodes, f):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.s = 2j * np.pi * np.asarray(f)
        self.y = np.zeros((len(self.s), len(nodes), len(nodes)), complex)
        self.sources = {}

    def _add(self, row, column, value):
        if row is not None and column is not None:
            self.y[:, self.index[row], self.index[column]] += value

    def admittance(self, a, b, value):
        self._add(a, a, value)
        self._add(b, b, value)
        self._add(a, b, -value)
        self._add(b, a, -value)

    def conductance(self, a, b, g, noise=None, temp_c=None):
        self.admittance(a, b, g)
        if noise:
            self.source(noise, a, b, 4 * BOLTZMANN * kelvin(temp_c) * g)

    def capacitor(self, a, b, c):
        self.admittance(a, b, self.s * c)

    def transistor(self, drain, gate, source, gm, gds, gmbs=0.0, cdg=0.0):
        """i_ds = (gm - s cdg)(v_g - v_s) + gds (v_d - v_s) - gmbs v_s, body at AC ground.

        Either polarity. cdg is the drain's share of the channel charge as the gate moves, so a
        device's transconductance falls off above gm/cdg.
        """
        transfer = gm - self.s * cdg
        for node, sign in ((drain, 1), (source, -1)):
            self._add(node, gate, sign * transfer)
            self._add(node, drain, sign * gds)
            self._add(node, source, -sign * (transfer + gds + gmbs))

    def source(self, name, a, b, density):
        """A noise current from a to b through the source, of density in A^2/Hz (per frequency)."""
        self.sources.setdefault(name, []).append((a, b, density))

    def responses(self, weights):
        """Output per unit current injected at each node, for an output sum(w_k v_k)."""
        w = np.zeros((len(self.s), len(self.index)), complex)
        for node, weight in weights.items():
            w[:, self.index[node]] = weight
        # the transposed system gives every node's transimpedance to the output at once
        return np.linalg.solve(np.transpose(self.y, (0, 2, 1)), w[:, :, None])[:, :, 0]

    def densities(self, weights, groups):
        """Output noise density of each group of sources, in V^2/Hz at every frequency."""
        z = self.responses(weights)
        result = {}
        for group, names in groups.items():
            total = np.zeros(len(self.s))
            for name in names:
                for a, b, density in self.sources.get(name, []):
                    gain = z[:, self.index[a]] - (z[:, self.index[b]] if b is not None else 0)
                    total = total + density * np.abs(gain) ** 2
            result[group] = total
        return result

    def output_power(self, weights, groups, f):
        """Integrated output power of each group of sources."""
        return {group: integrate(density, f) for group, density in self.densities(weights, groups).items()}


def add_ota(net, ota, p, f, vm, vp, flicker):
    """The two-stage OTA: PMOS pair, NMOS mirror, common-source second stage, Cc with Rz."""
    temp = p.temp_c
    four_kt = 4 * BOLTZMANN * kelvin(temp)
    f = np.asarray(f)

    def noise(gm, gamma, k):
        return (k / f) if flicker else four_kt * gamma * gm * np.ones_like(f)

    net.conductance("t", None, ota.g_tail)
    net.capacitor("t", None, ota.c_tail)
    net.source("tail", "t", None, noise(ota.gm_tail, ota.gamma_tail, ota.kf_tail))

    net.transistor("d1", vm, "t", ota.gm_in, ota.gds_in, ota.gmbs_in, ota.cdg_in)
    net.transistor("d2", vp, "t", ota.gm_in, ota.gds_in, ota.gmbs_in, ota.cdg_in)
    for node in ("d1", "d2"):
        net.source("pair", node, "t", noise(ota.gm_in, ota.gamma_in, ota.kf_in))

    net.transistor("d1", "d1", None, ota.gm_load, ota.gds_load, cdg=ota.cdg_load)
    net.transistor("d2", "d1", None, ota.gm_load, ota.gds_load, cdg=ota.cdg_load)
    net.capacitor("d1", None, ota.c_mirror)
    net.capacitor("d2", None, ota.c_first)
    for node in ("d1", "d2"):
        net.source("mirror", node, None, noise(ota.gm_load, ota.gamma_load, ota.kf_load))

    net.conductance("d2", "cz", 1 / p.rz, None if flicker else "rz", temp)
    net.capacitor("cz", "o", p.cc)
    net.capacitor("d2", "o", ota.c_miller)

    net.transistor("o", "d2", None, ota.gm_second, ota.gds_second, cdg=ota.cdg_second)
    net.conductance("o", None, ota.gds_source)
    net.capacitor("o", None, ota.c_out)
    net.source("second", "o", None, noise(ota.gm_second, ota.gamma_second, ota.kf_second))
    net.source("second", "o", None, noise(ota.gm_source, ota.gamma_source, ota.kf_source))


BOTTOM_PLATES = ("bot_a", "bot_b", "botn_a", "botn_b")
AUTOZERO_NODES = ("inp", "inn", "vref", *BOTTOM_PLATES, "y", "x", "xp", "o", "t", "d1", "d2", "cz")
HOLD_NODES = ("inn", "vref", *BOTTOM_PLATES, "y", "x", "xp", "o", "out", "sample", "t", "d1", "d2", "cz")
GROUPS = {
    "first stage": ("pair", "mirror", "tail"),
    "second stage": ("second",),
    "rz": ("rz",),
    "switches and sources": ("switch", "source"),
    "xp switch": ("xp switch",),
    "vref source": ("vref source",),
    "inn source": ("inn source",),
}
SOURCES = {"inp": "source", "inn": "inn source", "vref": "vref source"}


def loop_gain(p, phase, f):
    """Loop gain of a phase, broken at the OTA's inverting input: x drives a copy of that input."""
    build = {"autozero": autozero_network, "hold": hold_network}[phase]
    net = build(p, f, opened=True)
    drive = np.zeros((len(net.s), len(net.index)), complex)
    drive[:, net.index["xg"]] = 1.0
    v = np.linalg.solve(net.y, drive[:, :, None])[:, :, 0]
    return -v[:, net.index["x"]]


def phase_margin(p, phase):
    """Crossover frequency in Hz and phase margin in degrees of one phase's loop."""
    f = frequencies(1e3, 3e9)
    gain = loop_gain(p, phase, f)
    above = np.nonzero(np.abs(gain) >= 1)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ConsistencyError(f"the {phase} loop has no crossover between 1 kHz and 3 GHz")
    k = above[-1]
    # between the last point above unity and the next one, on a log scale
    share = math.log(abs(gain[k])) / (math.log(abs(gain[k])) - math.log(abs(gain[k + 1])))
    crossing = f[k] * (f[k + 1] / f[k]) ** share
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return crossing, 180 + at_crossing


def new_network(nodes, f, opened):
    return Network(nodes + (("xg",) if opened else ()), f)


def add_sources(net, p, flicker):
    """The bench's 100 ohm source resistors on inp, inn and vref, where the phase has those nodes."""
    for node, name in SOURCES.items():
        if node in net.index:
            net.conductance(node, None, 1 / p.r_source, None if flicker else name, p.temp_c)


def add_input_side(net, p, phase, source, flicker):
    """S1 or S2 in front of each half of Cin, and Cp on x.

    In the gain of five, half B's bottom plate sits on its pull-down to vss in both phases.
    """
    switch = None if flicker else "switch"
    net.conductance(source, "bot_a", 1 / phase.r_input_switch_a, switch, p.temp_c)
    if p.gain_five:
        net.conductance("bot_b", None, 1 / phase.r_pulldown, switch, p.temp_c)
    else:
        net.conductance(source, "bot_b", 1 / phase.r_input_switch_b, switch, p.temp_c)
    for plate, cin, c_plate in (("bot_a", p.cin_a, phase.c_bot_a), ("bot_b", p.cin_b, phase.c_bot_b)):
        net.capacitor(plate, None, c_plate)
        net.capacitor(plate, "x", cin)
    net.capacitor("x", None, p.cp)


def add_xp_side(net, p, phase, flicker, held):
    """Cin_n from xp to botn_a and botn_b behind the copies of S1, Cf_p to vref, Cp_xp, and S_p to vref when held.

    In the gain of five, botn_b sits on its pull-down to vss instead of its copy of S1. S_p stands
    for its T of gates in series with the resistor, R_p = R_gates + R_xrp.
    """
    temp = p.temp_c
    # the copies of S1 are in series with the inn source, so they go in that group
    copy = None if flicker else "inn source"
    net.conductance("inn", "botn_a", 1 / phase.r_input_copy_a, copy, temp)
    if p.gain_five:
        net.conductance("botn_b", None, 1 / phase.r_pulldown_n, None if flicker else "switch", temp)
    else:
        net.conductance("inn", "botn_b", 1 / phase.r_input_copy_b, copy, temp)
    for plate, cin_n, c_plate in (("botn_a", p.cin_n_a, phase.c_botn_a), ("botn_b", p.cin_n_b, phase.c_botn_b)):
        net.capacitor(plate, None, c_plate)
        net.capacitor(plate, "xp", cin_n)
    net.capacitor("xp", "vref", p.cf_p)
    net.capacitor("xp", None, p.cp_xp)
    if held:
        net.conductance("xp", "vref", 1 / (phase.r_xp_switch + p.rp), None if flicker else "xp switch", temp)


def close(net, p, phase, f, flicker, opened):
    """The OTA from xp and x to o, or with its inverting input on a copy of x when the loop is opened."""
    add_ota(net, phase.ota, p, f, vm="xg" if opened else "x", vp="xp", flicker=flicker)
    if opened:
        net.conductance("xg", None, 1.0)
    return net


def autozero_network(p, f, flicker=False, opened=False):
    """Autozero phase: the OTA in unity gain onto x through S_az, Cin on inp, Cf on vref, xp held at vref by S_p."""
    az = p.autozero
    switch = None if flicker else "switch"
    net = new_network(AUTOZERO_NODES, f, opened)
    add_sources(net, p, flicker)
    add_input_side(net, p, az, "inp", flicker)
    add_xp_side(net, p, az, flicker, held=True)

    net.conductance("vref", "y", 1 / az.r_reference_switch, switch, p.temp_c)
    net.capacitor("y", None, az.c_y)
    net.capacitor("y", "x", p.cf)
    net.conductance("x", "o", 1 / az.r_autozero_switch, switch, p.temp_c)
    return close(net, p, az, f, flicker, opened)


def hold_network(p, f, flicker=False, opened=False):
    """Hold phase: Cin on inn, Cf from oa to x through S4, oa to the ADC through S5, xp floating."""
    hold = p.hold
    switch = None if flicker else "switch"
    net = new_network(HOLD_NODES, f, opened)
    add_sources(net, p, flicker)
    add_input_side(net, p, hold, "inn", flicker)
    add_xp_side(net, p, hold, flicker, held=False)

    net.conductance("o", "y", 1 / hold.r_feedback_switch, switch, p.temp_c)
    net.capacitor("y", None, hold.c_y)
    net.capacitor("y", "x", p.cf)

    net.conductance("o", "out", 1 / hold.r_output_switch, switch, p.temp_c)
    net.capacitor("out", None, hold.c_pin)
    net.conductance("out", "sample", 1 / hold.r_adc_switch, switch, p.temp_c)
    net.capacitor("sample", None, hold.c_adc)
    return close(net, p, hold, f, flicker, opened)


# noise terms, each an output power in V^2

def x_weights(p):
    """The charge frozen on x over Cf: Q_x = Cin_A (v_x - v_bot_a) + Cin_B (v_x - v_bot_b) + Cf (v_x - v_y) + Cp v_x."""
    return {"x": p.cx / p.cf, "bot_a": -p.cin_a / p.cf, "bot_b": -p.cin_b / p.cf, "y": -1.0}


def xp_weights(p):
    """The charge frozen on xp at the output: -w Q_xp / Cf, w = C_x / C_xp.

    Q_xp = Cin_n_A (v_xp - v_botn_a) + Cin_n_B (v_xp - v_botn_b) + Cf_p (v_xp - v_vref) + Cp_xp v_xp.
    In the hold phase that charge moves xp by Q_xp / C_xp, and the loop moves x with it.
    """
    w = p.xp_weight
    return {"xp": -w * p.cxp / p.cf, "botn_a": w * p.cin_n_a / p.cf, "botn_b": w * p.cin_n_b / p.cf,
            "vref": w * p.cf_p / p.cf}


def autozero_weights(p):
    """The output that the charges frozen on x and xp give in the hold phase, (Q_x - w Q_xp) / Cf.

    When x and xp move together, the two charges cancel.
    """
    return {**x_weights(p), **xp_weights(p)}


def autozero_terms(p, f=None):
    """Every device's noise frozen on x and xp in the autozero phase, by group, white part.

    In unity gain the loop's bandwidth reaches the second stage's own pole, so the second stage
    and Rz reach x without the first stage's gain in front of them (noise budget, doc).
    """
    f = frequencies() if f is None else f
    return autozero_network(p, f).output_power(autozero_weights(p), GROUPS, f)


def hold_terms(p, f=None):
    """The OTA output that the ADC samples in the hold phase, by group, white part."""
    f = frequencies() if f is None else f
    return hold_network(p, f).output_power({"o": 1.0}, GROUPS, f)


def flicker_terms(p, f=None):
    """Flicker left in the band above 1/(pi T) in both phases, after the autozero."""
    f = frequencies() if f is None else f
    groups = {"flicker": ("pair", "mirror", "tail", "second")}
    autozero = autozero_network(p, f, flicker=True).output_power(autozero_weights(p), groups, f)
    hold = hold_network(p, f, flicker=True).output_power({"o": 1.0}, groups, f)
    return {"autozero": autozero["flicker"], "hold": hold["flicker"]}


def output_density(p, f):
    """Each phase's output noise density in V/sqrt(Hz), white and flicker parts together."""
    everything = {"all": tuple(name for names in GROUPS.values() for name in names)}
    result = {}
    for phase, network, weights in (("autozero", autozero_network, autozero_weights(p)),
                                    ("hold", hold_network, {"o": 1.0})):
        power = sum(network(p, f, flicker).densities(weights, everything)["all"] for flicker in (False, True))
        result[phase] = np.sqrt(power)
    return result


def noise(p):
    """Output noise in uV rms, in all and term by term, each term's power in V^2."""
    f = frequencies()
    terms = {}
    for group, power in autozero_terms(p, f).items():
        terms[f"autozero {group}"] = power
    for group, power in hold_terms(p, f).items():
        terms[f"hold {group}"] = power
    for phase, power in flicker_terms(p, f).items():
        terms[f"{phase} flicker"] = power
    total = math.sqrt(sum(terms.values()))
    return total * 1e6, terms


def closed_forms(p):
    """The textbook terms at this corner, in uV, for comparison with the networks above."""
    az = p.autozero.ota
    ratio = az.gm_load / az.gm_in
    hold = ota_hold_closed_form(p.temp_c, first_stage_gamma(az), az.gm_in, ratio, p.cc, p.beta)
    kt = BOLTZMANN * kelvin(p.temp_c)
    second = math.sqrt(az.gamma_second * (1 + az.gm_source / az.gm_second) * kt * p.cx) / p.cf
    k_in = 2 * (az.kf_in + az.kf_load) / az.gm_in ** 2
    f_c = az.gm_in / (2 * math.pi * p.cc)
    values = {
        "input kT/C": ktc_input_sampled(p.temp_c, p.cin_sampled, p.cf),
        "autozero kT/C": ktc_autozero(p.temp_c, p.cx, p.cf),
        "autozero xp kT/C": ktc_xp(p.temp_c, p.cxp, p.cx, p.cf),
        "autozero first stage": hold / math.sqrt(p.beta),
        "autozero second stage": second,
        "hold first stage": hold,
        "flicker": flicker_closed_form(k_in, p.beta, f_c, 1 / CLOCK_HZ),
    }
    return {name: volts * 1e6 for name, volts in values.items()}


# static errors

def finite_gain_shift(p, output, points=200):
    """Output shift from finite gain: (1/beta) times the integral of dv/A0(v) from vref to the output.

    The OTA's input moves by that integral between the autozero level and the output, and Cf
    carries it to the output with the gain 1/beta. A0(v) is the small-signal gain at each level.
    """
    levels = np.linspace(p.vref, output, points)
    inverse_gain = 1 / np.interp(levels, p.a0_levels, p.a0_values)
    return -integrate(inverse_gain, levels) / p.beta


def gain_error(p, output):
    """Gain error in % at an output level: finite gain and the hold phase's settling."""
    swing = output - p.vref
    finite = finite_gain_shift(p, output) / swing
    return 100 * (finite + settling_error(p, swing)), float(np.interp(output, p.a0_levels, p.a0_values))


def step_gain_error(p, low=0.05, high=0.1):
    """Gain error in % as the gain bench reads it, from the outputs at two inputs."""
    error = {vin: gain_error(p, p.vref + p.gain * vin)[0] / 100 for vin in (low, high)}
    out = {vin: p.gain * vin * (1 + error[vin]) for vin in (low, high)}
    return 100 * ((out[high] - out[low]) / (p.gain * (high - low)) - 1)


def settling_error(p, step):
    """Relative error left at the end of the hold phase: slewing at I_tail/Cc, then exp(-t/tau)."""
    slew_rate = p.i_tail / p.cc
    linear_limit = slew_rate * p.tau
    slewing = max(0.0, (abs(step) - linear_limit) / slew_rate)
    remaining = max(0.0, 0.5 / CLOCK_HZ - DEAD_TIME - slewing)
    return -math.exp(-remaining / p.tau) * min(1.0, linear_limit / max(abs(step), 1e-12))


def offset(p):
    """Output offset left by the OTA's own offset after autozero: V_os / (A0 beta)."""
    a0 = np.interp(p.vref, p.a0_levels, p.a0_values)
    return p.ota_offset / (a0 * p.beta)


def check_gain(p, tolerance=0.02):
    """The switched Cin over Cf must give the setting's gain within the tolerance, or the array is wrong.

    That is Cin_A/Cf in the gain of five and (Cin_A + Cin_B)/Cf in the gain of ten.
    """
    ratio = p.cin_sampled / p.cf
    if abs(ratio / p.gain - 1) > tolerance:
        switched = "Cin_A" if p.gain_five else "Cin"
        raise ConsistencyError(f"{switched}/Cf is {ratio:.3g}, not the gain of {p.gain:g} "
                               f"(cin_a {p.cin_a:.4g} F, cin_b {p.cin_b:.4g} F, cf {p.cf:.4g} F)")
    if p.cx < p.cin + p.cf:
        raise ConsistencyError(f"C_x {p.cx:.4g} F is less than Cin + Cf {p.cin + p.cf:.4g} F")
    return ratio


def worst(values, key=abs):
    """The corner whose figure is worst (largest by key), and that figure."""
    if not values:
        raise ValueError("no corners to pick from")
    name = max(values, key=lambda corner: key(values[corner]))
    return name, values[name]


