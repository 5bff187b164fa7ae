"""The core's devices by role, found by their connections in a schematic or extracted netlist."""

import re
from dataclasses import dataclass

KIT = "sky130_fd_pr__"
MOS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A kit device inside the core, with its instance path and nets in the core's own names."""

    path: str
    model: str
    nets: tuple
    line: str

    @property
    def kind(self):
        return self.model[len(KIT):]

    @property
    def is_mos(self):
        return self.kind in MOS

    @property
    def is_pmos(self):
        return self.kind.startswith("pfet")

    @property
    def primitive(self):
        """Instance path of the kit's own device, one level down for a fixed-width resistor."""
        return f"{self.path}.x0" if re.fullmatch(r"res_\w+_po_\d+p\d+", self.kind) else self.path

    def ends(self):
        """Drain and source, as one set, for a MOS device."""
        return frozenset((self.nets[0], self.nets[2]))


def value(text):
    """A SPICE number such as 2.1e-15, 0.49f or 3meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[a-z]?)[a-z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    if unit not in UNITS:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * UNITS[unit]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and body lines, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            current = words[1]
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


JOINED = {"vdda": "vdd"}


def flatten(text, top="core"):
    """The kit devices and capacitors of one subcircuit, with the project's subcircuits expanded."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    devices = []
    wiring = []

    def expand(name, path, mapping):
        ports, body = cells[name]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                pins = [word for word in words[1:] if "=" not in word]
                if len(pins) < 2:
                    raise NetlistError(f"instance without a model: {line}")
                model, nets = pins[-1], pins[:-1]
                inner = f"{path}{words[0].lower()}"
                if model in cells:
                    child_ports = cells[model][0]
                    if len(child_ports) != len(nets):
                        raise NetlistError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(child_ports)} ports")
                    child = dict(zip(child_ports, (net_name(net, path, mapping) for net in nets)))
                    expand(model, inner + ".", child)
                elif model.startswith(KIT):
                    devices.append(Device(inner, model, tuple(net_name(net, path, mapping) for net in nets), line))
                else:
                    raise NetlistError(f"{words[0]} uses {model}, which is neither a subcircuit here nor a kit device")
            elif kind == "c":
                if len(words) < 4:
                    raise NetlistError(f"capacitor line too short: {line}")
                wiring.append((net_name(words[1], path, mapping), net_name(words[2], path, mapping), value(words[3])))
            elif kind in "rlmdvie":
                raise NetlistError(f"unexpected element in the core: {line}")

    # the top level joins the OTA's supply to vdd
    expand(top, "", {port: JOINED.get(port, port) for port in cells[top][0]})
    return devices, wiring


def net_name(net, path, mapping):
    net = net.lower()
    if net in mapping:
        return mapping[net]
    if net in ("0", "gnd"):
        return "0"
    return f"{path}{net}"


@dataclass
class Roles:
    """The core's devices grouped by what they do, and the inner nets that the groups define."""

    devices: dict
    nets: dict
    wiring: list

    def group(self, name):
        return self.devices[name]


def mos(devices, kind=None):
    return [device for device in devices if device.is_mos and (kind is None or device.is_pmos == (kind == "p"))]


def between(devices, a, b):
    return [device for device in mos(devices) if device.ends() == frozenset((a, b))]


def other_end(device, net):
    ends = set(device.ends())
    ends.discard(net)
    if len(ends) != 1:
        raise NetlistError(f"{device.path} does not have {net} at one end")
    return ends.pop()


def single_net(devices, net, what):
    nets = {other_end(device, net) for device in devices}
    if len(nets) != 1:
        raise NetlistError(f"{what}: expected one net, found {sorted(nets)}")
    return nets.pop()


def need(group, what):
    if not group:
        raise NetlistError(f"no devices found for {what}")
    return group


def find_roles(text, top="core"):
    """Every group of devices that the model reads, found by connection alone."""
    devices, wiring = flatten(text, top)
    pmos = mos(devices, "p")
    nmos = mos(devices, "n")

    pair_x = need([d for d in pmos if d.nets[1] == "x"], "the input pair on x")
    pair_xp = need([d for d in pmos if d.nets[1] == "xp"], "the input pair on xp")
    tail_net = (set.intersection(*(set(d.ends()) for d in pair_x + pair_xp)))
    if len(tail_net) != 1:
        raise NetlistError(f"the input pair shares no single tail net: {sorted(tail_net)}")
    tail = tail_net.pop()
    d1 = single_net(pair_x, tail, "the drain of the pair on x")
    d2 = single_net(pair_xp, tail, "the drain of the pair on xp")

    mirror_d1 = need([d for d in nmos if d.nets[1] == d1 and d.ends() == frozenset((d1, "vss"))], "the mirror diode")
    mirror_d2 = need([d for d in nmos if d.nets[1] == d1 and d.ends() == frozenset((d2, "vss"))], "the mirror output")
    second = need([d for d in nmos if d.nets[1] == d2 and d.ends() == frozenset(("oo", "vss"))], "the second stage")
    source = need([d for d in pmos if d.nets[1] == "vbp" and "oo" in d.ends()], "the second stage's current source")
    source_net = single_net(source, "oo", "the second stage's current source")
    source_top = need(between(pmos, source_net, "vdd"), "the upper half of the second stage's source")
    tail_low = need([d for d in pmos if d.nets[1] == "vbp" and tail in d.ends()], "the tail")
    tail_mid = single_net(tail_low, tail, "the tail")
    tail_top = need(between(pmos, tail_mid, "vdd"), "the upper half of the tail")

    resistors = [d for d in devices if d.kind.startswith("res_high_po")]
    rz = need([d for d in resistors if d2 in d.nets[:2]], "Rz")
    cz = single_net_plain(rz, d2, "Rz")
    mims = [d for d in devices if d.kind == "cap_mim_m3_1"]
    cc = need([d for d in mims if frozenset(d.nets[:2]) == frozenset((cz, "oo"))], "Cc")

    def plates(upper, lower, what):
        return need([d for d in mims if frozenset(d.nets[:2]) == frozenset((upper, lower))], what)

    cin_a, cin_b = plates("x", "bot_a", "Cin's half A"), plates("x", "bot_b", "Cin's half B")
    cin_n_a, cin_n_b = plates("xp", "botn_a", "Cin_n's half A"), plates("xp", "botn_b", "Cin_n's half B")
    cf = plates("x", "y", "Cf")
    cf_p = plates("xp", "vref", "Cf_p")

    # Half B is the half with the pull-down to vss. One on half A means the halves are swapped,
    # and the model would then switch the held half.
    for half_a in ("bot_a", "botn_a"):
        if between(devices, half_a, "vss"):
            raise NetlistError(f"{half_a} has a pull-down to vss, which only half B may have: are the halves swapped?")

    on_x = [d for d in mos(devices) if "x" in d.ends() and d.ends() != frozenset(("x",))]
    az_net = single_net(need(on_x, "S_az"), "x", "S_az")
    s5 = [d for d in mos(devices) if "oa" in d.ends() and not d.ends() & {az_net, "y", "x"}]
    s5_net = single_net(need(s5, "S5"), "oa", "S5")

    # S_p: a T from xp through its middle to the resistor on vrefp, the middle held at vref in phase 2
    on_xp = [d for d in mos(devices) if "xp" in d.ends() and d.ends() != frozenset(("xp",))]
    p_net = single_net(need(on_xp, "S_p"), "xp", "S_p")
    p_hold = need(between(devices, p_net, "vref"), "S_p's hold switch to vref")
    p_out = [d for d in mos(devices) if p_net in d.ends() and d not in on_xp + p_hold]
    rp_net = single_net(need(p_out, "S_p's gate to the resistor"), p_net, "S_p's gate to the resistor")
    rp = need([d for d in resistors if frozenset(d.nets[:2]) == frozenset((rp_net, "vrefp"))], "S_p's resistor")

    groups = {
        "pair_x": pair_x, "pair_xp": pair_xp,
        "mirror_d1": mirror_d1, "mirror_d2": mirror_d2,
        "second": second, "source": source, "source_top": source_top,
        "tail": tail_low, "tail_top": tail_top,
        "rz": rz, "cc": cc, "cf": cf,
        "cin_a": cin_a, "cin_b": cin_b, "cin_n_a": cin_n_a, "cin_n_b": cin_n_b,
        "s_az": on_x, "s_az_out": need(between(devices, az_net, "oa"), "S_az's gate to oa"),
        "s1_a": need(between(devices, "inp", "bot_a"), "S1 of half A"),
        "s1_b": need(between(devices, "inp", "bot_b"), "S1 of half B"),
        "s2_a": need(between(devices, "inn", "bot_a"), "S2 of half A"),
        "s2_b": need(between(devices, "inn", "bot_b"), "S2 of half B"),
        "pulldown": need(between(devices, "bot_b", "vss"), "half B's pull-down to vss"),
        "s3": need(between(devices, "vref", "y"), "S3"),
        "s4": need(between(devices, "y", "oa"), "S4"),
        "s5_in": s5,
        "s5_out": need(between(devices, s5_net, "out"), "S5's gate to out"),
        "cf_p": cf_p,
        "s1_copy_a": need(between(devices, "inn", "botn_a"), "the copy of S1 on half A of Cin_n"),
        "s1_copy_b": need(between(devices, "inn", "botn_b"), "the copy of S1 on half B of Cin_n"),
        "pulldown_n": need(between(devices, "botn_b", "vss"), "the pull-down to vss of half B of Cin_n"),
        "s_p": on_xp, "s_p_out": p_out, "s_p_hold": p_hold, "rp": rp,
    }
    nets = {"tail": tail, "d1": d1, "d2": d2, "cz": cz, "az": az_net, "s5": s5_net,
            "source_mid": source_net, "tail_mid": tail_mid, "p": p_net, "rp": rp_net}
    return Roles(groups, nets, wiring)


def single_net_plain(devices, net, what):
    nets = set()
    for device in devices:
        ends = set(device.nets[:2])
        ends.discard(net)
        nets |= ends
    if len(nets) != 1:
        raise NetlistError(f"{what}: expected one net, found {sorted(nets)}")
    return nets.pop()
