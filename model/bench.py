#!/usr/bin/env python3
"""Model bench: block parameters from ngspice at one corner, the model's noise and the transistors'."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mobsca  # noqa: E402
from model.netlist import NetlistError, find_roles, flatten, value  # noqa: E402
from model.params import GAIN_FIVE, GAIN_TEN, ParameterError, Params  # noqa: E402
from model.raw import read_raw  # noqa: E402

NOISE_DECK = ROOT / "benches" / "noise.sp"
OPEN_TOP = ROOT / "cells" / "mobsca.spice"
PHASES = {"autozero": "xaz", "hold": "xhold"}
REPLICA_GROUPS = {
    "in": ("pair_xp", None),
    "load": ("mirror_d2", None),
    "second": ("second", None),
    "source": ("source", "source_top"),
    "tail": ("tail", "tail_top"),
}
MOS_PARAMETERS = ("gm", "gds", "gmbs", "id", "cgg", "cgd", "cdg", "cdd", "css", "capbd", "capbs")
A0_LEVELS = (0.30, 0.55, 0.85, 1.10, 1.40)
TIMEOUT_S = 1800


class BenchError(RuntimeError):
    pass


# decks and runs

SPICEINIT = ["set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set norefvalue"]


def prepare(work):
    """ngspice's settings for every deck of the bench, written once before any deck runs."""
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run(work, name, deck, timeout=TIMEOUT_S):
    """Run one deck in the bench's folder and return what it printed as name = number."""
    path = work / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "could not find" in line.lower()]
    if result.returncode != 0 or errors:
        shown = "\n".join((errors or log.splitlines())[-10:])
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log:\n{shown}")
    printed = {}
    for line in log.splitlines():
        match = re.match(r"\s*([\w.@\[\]()]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    return printed


def circuit(header, netlist, gain):
    """The noise bench's two copies of the amplifier, on the netlist that signoff gives, in one gain setting."""
    top = [line for line in OPEN_TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    bench, control = [], []
    inside = False
    for line in NOISE_DECK.read_text().splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            inside = True
        if inside:
            control.append(line)
        elif lowered.startswith(".include") or lowered == ".end":
            continue
        elif lowered.startswith(".param"):
            # the corner's supply comes from the header, and the gain setting from the bench's own reading
            kept = [word for word in line.split()[1:] if not word.lower().startswith(("vdd=", "gain_five="))]
            if kept:
                bench.append(" ".join([".param", *kept]))
        else:
            bench.append(line)
        if lowered.startswith(".endc"):
            inside = False
    setting = f".param gain_five={1 if gain == GAIN_FIVE else 0}"
    lines = [f".include {header}", setting, f".include {netlist}", *top, *bench]
    return lines, control


class Probes:
    """Numbered let/print lines, so any ngspice expression comes back under a plain name."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.names = {}
        self.lines = []

    def add(self, key, expression):
        name = f"{self.prefix}{len(self.names)}"
        self.names[key] = name
        self.lines += [f"let {name} = {expression}", f"print {name}"]

    def read(self, printed):
        missing = [key for key, name in self.names.items() if name not in printed]
        if missing:
            raise BenchError(f"ngspice printed no value for {missing[0]} (and {len(missing) - 1} more)")
        return {key: printed[name] for key, name in self.names.items()}


def mos_probe(copy, device, parameter):
    return f"@m.{copy}.xcore.{device.path}.m{device.model}[{parameter}]"


BENCH_PORTS = ("inp", "inn", "vref", "out", "oo", "oa")
CLOCK_PORTS = ("vbp", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p1g", "p1gb", "p2g", "p2gb", "g5", "g5b")


def node(copy, net):
    """The ngspice voltage of a core net in one of the noise bench's two copies."""
    number = 1 if copy == PHASES["autozero"] else 2
    if net == "vdd":
        return "v(vdd)"
    if net in ("vss", "0"):
        return "0"
    if net in BENCH_PORTS:
        return f"v({net}{number})"
    if net in CLOCK_PORTS:
        return f"v({copy}.{net})"
    return f"v({copy}.xcore.{net})"


# deck A: the noise bench itself, with the operating point of every device in the core

def operating_point(work, header, netlist, roles, devices, gain):
    lines, control = circuit(header, netlist, gain)
    probes = Probes("mq")
    nets = sorted({net for device in devices if device.is_mos for net in device.nets} - {"vdd", "vss", "0"})
    probes.add("vdd", "v(vdd)")
    # Fingers with the same nets and sizes share one operating point, so one of them is probed.
    # ngspice looks up every @ probe among all devices, which made a probe of each finger of the
    # extracted core take most of the run.
    alike = {}
    for device in devices:
        if device.is_mos:
            sizes = tuple(sorted(word.lower() for word in device.line.split()[1:] if "=" in word))
            alike.setdefault((device.model, device.nets, sizes), []).append(device)
    for phase, copy in PHASES.items():
        for net in nets:
            probes.add((phase, "v", net), node(copy, net))
        for first, *_ in alike.values():
            for parameter in MOS_PARAMETERS:
                probes.add((phase, first.path, parameter), mos_probe(copy, first, parameter))
        for group in ("rz", "rp"):
            for device in roles.group(group):
                probes.add((phase, group), f"@r.{copy}.xcore.{device.primitive}.rbody[resistance]"
                                           f" + @r.{copy}.xcore.{device.primitive}.rhead[resistance]")
        for group in ("cc", "cin_a", "cin_b", "cf", "cin_n_a", "cin_n_b", "cf_p"):
            for device in roles.group(group):
                probes.add((phase, device.path, "c"), f"@c.{copy}.xcore.{device.path}.c1[capacitance]")
    probes.add(("hold", "adc", "c"), "@c.xadcc2.c1[capacitance]")
    for suffix, model in (("n2", "nfet_01v8"), ("p2", "pfet_01v8_lvt")):
        for parameter in ("gds", "cdd", "capbd"):
            probes.add(("hold", f"adc{suffix}", parameter), f"@m.xadc{suffix}.msky130_fd_pr__{model}[{parameter}]")
    for source in ("rref1", "rinp1"):
        probes.add(("source", source), f"@{source}[resistance]")
    probes.add(("autozero", "vref"), "v(vref1)")

    out = []
    for line in control:
        lowered = line.strip().lower()
        if lowered.startswith("noise "):
            line = line + " 1"
        out.append(line)
        if lowered == "op":
            out += probes.lines
        if lowered.startswith("print noise_autozero_uv"):
            out += ["set filetype=ascii", "write contributions_autozero.raw all"]
        if lowered.startswith("print noise_hold_uv"):
            out += ["write contributions_hold.raw all"]
    deck = ["mobsca model: operating point and transistor noise", *lines, *out, ".end"]
    printed = run(work, "operating_point", "\n".join(deck) + "\n")
    for name in ("noise_uv", "noise_autozero_uv", "noise_hold_uv", "c_x_pf", "c_xp_pf"):
        if name not in printed:
            raise BenchError(f"the noise estimate printed no {name}")
    values = probes.read(printed)
    for first, *others in alike.values():
        for device in others:
            for phase in PHASES:
                for parameter in MOS_PARAMETERS:
                    values[(phase, device.path, parameter)] = values[(phase, first.path, parameter)]
    return printed, values


# the transistor estimate, device by device, in the model's groups

TRANSISTOR_GROUPS = {
    "first stage": ("pair_x", "pair_xp", "mirror_d1", "mirror_d2", "tail", "tail_top"),
    "second stage": ("second", "source", "source_top"),
    "rz": ("rz",),
    "xp switch": ("s_p", "s_p_out", "s_p_hold", "rp"),
    "inn source": ("s1_copy_a", "s1_copy_b"),
}
BENCH_SOURCES = {"rref": "vref source", "rinp": "switches and sources", "rinn": "inn source"}


def contributions(path, copy, roles, devices):
    """Each group's share of one phase's integrated noise, from ngspice's device summary."""
    group_of = {device.primitive: "switches and sources" for device in devices}
    for group, roles_in_group in TRANSISTOR_GROUPS.items():
        for role in roles_in_group:
            for device in roles.group(role):
                group_of[device.primitive] = group
    power = {group: 0.0 for group in mobsca.GROUPS}
    power["rest"] = 0.0
    prefix = f"{copy}.xcore."
    total = None
    for name, vector in read_raw(Path(path)).items():
        number = vector[0]
        name = name[2:-1] if name.startswith("v(") else name
        if name == "onoise_total":
            total = number ** 2
            continue
        match = (re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+", name)
                 or re.fullmatch(r"onoise_total_r\.(.+)\.r(?:body|head)", name)
                 or re.fullmatch(r"onoise_total_(r[a-z]+\d)", name))
        if not match:
            continue
        instance = match.group(1)
        source = instance.rstrip("0123456789")
        if instance.startswith(prefix):
            group = group_of.get(instance[len(prefix):], "rest")
        elif source in BENCH_SOURCES:
            group = BENCH_SOURCES[source]
        else:
            group = "rest"
        power[group] += number ** 2
    if total is None:
        raise BenchError(f"{path}: no onoise_total")
    if abs(sum(power.values()) / total - 1) > 0.01:
        raise BenchError(f"{path}: the devices' shares add up to {sum(power.values()):.4g} V^2, not {total:.4g} V^2")
    return power


# deck B: drain-current noise of one finger of each group, at its own bias

def replicas(work, header, roles, values):
    lines = ["mobsca model: drain-current noise of one finger of each group", f".include {header}"]
    control = [".control", "set num_threads=1"]
    probes = Probes("rq")
    index = 0
    plan = {}
    for phase in PHASES:
        voltage = phase_voltage(values, phase)
        for name, (low_group, top_group) in REPLICA_GROUPS.items():
            index += 1
            low = roles.group(low_group)[0]
            drain, source = effective_ends(low, voltage)
            body = low.nets[3]
            tag = f"r{index}"
            gate_v = voltage(low.nets[1])
            lines.append(f"vg{tag} {tag}g 0 dc {gate_v:.6g} ac 1")
            lines.append(f"vb{tag} {tag}b 0 {voltage(body):.6g}")
            lines.append(f"vd{tag} {tag}dd 0 {voltage(drain):.6g}")
            lines.append(f"vsense{tag} {tag}dd {tag}d 0")
            lines.append(f"h{tag} {tag}i 0 vsense{tag} 1")
            if top_group is None:
                lines.append(f"vs{tag} {tag}s 0 {voltage(source):.6g}")
                lines.append(replica_line(f"x{tag}", low, f"{tag}d", f"{tag}g", f"{tag}s", f"{tag}b"))
            else:
                top = roles.group(top_group)[0]
                supply = "vdd" if "vdd" in top.ends() else "vss"
                lines.append(f"vs{tag} {tag}s 0 {voltage(supply):.6g}")
                top_gate = voltage(top.nets[1])
                lines.append(f"vt{tag} {tag}tg 0 {top_gate:.6g}")
                lines.append(replica_line(f"x{tag}", low, f"{tag}d", f"{tag}g", f"{tag}m", f"{tag}b"))
                scale = width(roles.group(top_group)) / width(roles.group(low_group)) * device_width(low) / device_width(top)
                lines.append(replica_line(f"x{tag}t", top, f"{tag}m", f"{tag}tg", f"{tag}s", f"{tag}b", scale))
            # each noise run makes a spectrum plot and a summary plot, numbered in turn
            spectrum = f"noise{2 * index - 1}.onoise_spectrum"
            control += [f"noise v({tag}i) vg{tag} dec 1 1e3 1e8",
                        f"let {tag}lo = {spectrum}[0]^2",
                        f"let {tag}hi = {spectrum}[length({spectrum}) - 1]^2",
                        f"print {tag}lo {tag}hi"]
            probes.add((phase, name, "gm"), f"@m.x{tag}.m{low.model}[gm]")
            plan[(phase, name)] = (tag, width(roles.group(low_group)) / device_width(low))
    control[2:2] = ["op", *probes.lines]
    printed = run(work, "replicas", "\n".join(lines + control + [".endc", ".end"]) + "\n")
    gms = probes.read(printed)
    noise = {}
    for (phase, name), (tag, scale) in plan.items():
        low_density, high_density = printed.get(f"{tag}lo"), printed.get(f"{tag}hi")
        if low_density is None or high_density is None:
            raise BenchError(f"no drain-current noise for the {name} group in the {phase} phase")
        white, flicker = split_flicker(low_density, high_density, 1e3, 1e8)
        noise[(phase, name)] = (white / gms[(phase, name, "gm")], flicker * scale)
    return noise


def split_flicker(low_density, high_density, f_low, f_high):
    """A + K/f through two points: the white density A and the flicker coefficient K."""
    white = (high_density * f_high - low_density * f_low) / (f_high - f_low)
    return white, max(0.0, (low_density - white) * f_low)


def phase_voltage(values, phase):
    """A core net's operating-point voltage in one phase's copy, by the net's name."""
    def voltage(net):
        if net in ("vss", "0"):
            return 0.0
        return values["vdd"] if net == "vdd" else values[(phase, "v", net)]
    return voltage


def effective_ends(device, voltage):
    """Drain and source as the device runs: the NMOS drain is the higher end, the PMOS drain the lower."""
    a, b = device.nets[0], device.nets[2]
    higher = voltage(a) >= voltage(b)
    if device.is_pmos:
        higher = not higher
    return (a, b) if higher else (b, a)


def replica_line(name, device, drain, gate, source, body, scale=1.0):
    words = device.line.split()
    params = [word for word in words[1:] if "=" in word]
    if scale != 1.0:
        params = [f"w={device_width(device) * scale:.6g}" if word.lower().startswith("w=") else word for word in params]
    return " ".join([name, drain, gate, source, body, device.model, *params])


def device_width(device):
    for word in device.line.split():
        if word.lower().startswith("w="):
            return value(word[2:])
    raise NetlistError(f"{device.path} has no width")


def width(devices):
    return sum(device_width(device) for device in devices)


# deck C: open-loop gain against output level and the hold loop's time constant

def loop_figures(work, header, netlist, gain, pool):
    """Start the hold copy's two decks on the pool, A0 at the three lower output levels and A0 at
    the two upper ones with the closed loop, and return the call that collects their figures."""
    lines, _ = circuit(header, netlist, gain)
    # xp floats in the hold copy and moves with x, so a gain read against it is mostly the OTA's
    # common-mode gain. A bench-only 1 F holds xp at AC, as vref held vp before the core had xp.
    lines.append("cbigp xhold.xcore.xp 0 1")
    decks = {"loop_low": [], "loop_high": []}
    for index, level in enumerate(A0_LEVELS):
        # the hold copy's output sits at x plus the DC path's source, which is open at AC
        decks["loop_low" if index < 3 else "loop_high"] += [
            f"alter vdc2 dc = {level - 0.35:.6g}", "op",
            f"let level_{index} = v(oa2)", f"print level_{index}",
            "ac lin 1 10 10",
            f"let a0_{index} = abs(v(oa2) / (v(xhold.xcore.xp) - v(xhold.xcore.x)))",
            f"print a0_{index}"]
    decks["loop_high"] += ["alter vdc2 dc = 0.5", "alter vinp1 ac = 0", "alter vinp2 ac = 0", "alter vinn2 ac = 1",
                           "ac dec 50 1e3 1e9",
                           "let closed = abs(v(oa2)) / abs(v(oa2)[0])",
                           "meas ac f_3db when closed = 0.70710678 fall = 1",
                           "let dc_gain = abs(v(oa2)[0])",
                           "print dc_gain f_3db"]
    futures = []
    for name, commands in decks.items():
        deck = ["mobsca model: open-loop gain and the hold loop", *lines,
                ".control", "set num_threads=1", *commands, ".endc", ".end"]
        futures.append(pool.submit(run, work, name, "\n".join(deck) + "\n"))

    def collect():
        printed = {}
        for future in futures:
            printed.update(future.result())
        indices = range(len(A0_LEVELS))
        for name in [f"level_{index}" for index in indices] + [f"a0_{index}" for index in indices] + ["dc_gain", "f_3db"]:
            if name not in printed:
                raise BenchError(f"the hold loop gave no {name}")
        if abs(printed["dc_gain"] / gain - 1) > 0.1:
            raise BenchError(f"the hold loop's gain from inn is {printed['dc_gain']:.4g}, not the setting's {gain:g}")
        levels = [printed[f"level_{index}"] for index in indices]
        gains = [printed[f"a0_{index}"] for index in indices]
        return levels, gains, 1 / (2 * math.pi * printed["f_3db"])

    return collect


# parameters from the runs

def gather(roles, devices, values, noise, loop, c_x, c_xp, temp, gain):
    """The model's parameters, in its own names, from the three runs, in one gain setting."""
    levels, gains, tau = loop
    wiring = roles.wiring

    def total(phase, group, parameter):
        return sum(values[(phase, device.path, parameter)] for device in roles.group(group))

    def resistance(phase, *groups):
        return sum(1 / sum(values[(phase, device.path, "gds")] for device in roles.group(group)) for group in groups)

    def capacitance(group):
        return sum(values[("autozero", device.path, "c")] for device in roles.group(group))

    # Wiring beside a capacitor's plates adds to it. Between d2 and the output it is Miller
    # feedthrough, beside Cc rather than in series with Rz.
    output = ("oo", "oa")
    pairs = {"cin_a": [("x", "bot_a")], "cin_b": [("x", "bot_b")], "cf": [("x", "y")],
             "cin_n_a": [("xp", "botn_a")], "cin_n_b": [("xp", "botn_b")], "cf_p": [("xp", "vref")],
             "cc": [(roles.nets["cz"], net) for net in output], "miller": [(roles.nets["d2"], net) for net in output]}
    coupled = {name: 0.0 for name in pairs}
    for a, b, c in wiring:
        for name, nets in pairs.items():
            if frozenset((a, b)) in {frozenset(pair) for pair in nets}:
                coupled[name] += c
    plates = {name: capacitance(name) + coupled[name] for name in ("cin_a", "cin_b", "cf", "cin_n_a", "cin_n_b", "cf_p")}

    model_nodes = {"t": {roles.nets["tail"]}, "d1": {roles.nets["d1"]}, "d2": {roles.nets["d2"]},
                   "o": {"oo", "oa"}, "y": {"y"}, "out": {"out", roles.nets["s5"]},
                   **{plate: {plate} for plate in mobsca.BOTTOM_PLATES}}

    inside_ota = {frozenset(pair) for name in ("cc", "miller") for pair in pairs[name]}

    def node_caps(phase):
        voltage = phase_voltage(values, phase)
        caps = {name: 0.0 for name in model_nodes}
        where = {net: name for name, nets in model_nodes.items() for net in nets}
        for device in devices:
            if not device.is_mos:
                continue
            drain, source = effective_ends(device, voltage)
            get = lambda parameter: values[(phase, device.path, parameter)]
            for net, cap in ((device.nets[1], get("cgg")), (drain, get("cdd") + get("capbd")),
                             (source, get("css") + get("capbs"))):
                if net in where:
                    caps[where[net]] += abs(cap)
        for a, b, c in wiring:
            if {"x", "xp"} & {a, b} or frozenset((a, b)) in inside_ota:
                continue
            for net in (a, b):
                if net in where:
                    caps[where[net]] += c
        return caps

    def ota(phase):
        tail_gm = total(phase, "tail", "gm")
        tail_gds, top_gds = total(phase, "tail", "gds"), total(phase, "tail_top", "gds")
        caps = node_caps(phase)
        miller = sum(abs(values[(phase, device.path, "cgd")]) for device in roles.group("second"))
        data = {
            "gm_in": total(phase, "pair_xp", "gm"), "gds_in": total(phase, "pair_xp", "gds"),
            "gmbs_in": total(phase, "pair_xp", "gmbs"),
            # ngspice gives cdg as the drain charge's slope against the gate, negative in saturation
            "cdg_in": -total(phase, "pair_xp", "cdg"), "cdg_load": -total(phase, "mirror_d2", "cdg"),
            "cdg_second": -total(phase, "second", "cdg"),
            "gm_load": total(phase, "mirror_d2", "gm"), "gds_load": total(phase, "mirror_d2", "gds"),
            "gm_tail": tail_gm,
            "g_tail": tail_gds * top_gds / (tail_gm + total(phase, "tail", "gmbs") + tail_gds + top_gds),
            "gm_second": total(phase, "second", "gm"), "gds_second": total(phase, "second", "gds"),
            "gm_source": total(phase, "source", "gm"), "gds_source": total(phase, "source", "gds"),
            "c_tail": caps["t"], "c_mirror": caps["d1"], "c_first": caps["d2"] - miller, "c_out": caps["o"],
            "c_miller": miller + coupled["miller"],
        }
        for name in REPLICA_GROUPS:
            gamma_density, kf = noise[(phase, name)]
            data[f"gamma_{name}"] = gamma_density / (4 * mobsca.BOLTZMANN * mobsca.kelvin(temp))
            data[f"kf_{name}"] = kf
        return data, caps

    def half_b(phase, switch):
        """Half B's resistances: its own gates in the gain of ten, its pull-downs to vss in the gain of five."""
        if gain == GAIN_FIVE:
            return {"r_pulldown": resistance(phase, "pulldown"), "r_pulldown_n": resistance(phase, "pulldown_n")}
        return {"r_input_switch_b": resistance(phase, f"{switch}_b"), "r_input_copy_b": resistance(phase, "s1_copy_b")}

    def bottom_plates(caps):
        return {f"c_{plate}": caps[plate] for plate in mobsca.BOTTOM_PLATES}

    autozero_ota, autozero_caps = ota("autozero")
    hold_ota, hold_caps = ota("hold")
    adc_caps = sum(values[("hold", f"adc{suffix}", parameter)] for suffix in ("n2", "p2") for parameter in ("cdd", "capbd"))
    data = {
        "gain": gain,
        "temp_c": temp,
        "vref": values[("autozero", "vref")],
        **plates, "cx": c_x, "cxp": c_xp,
        "cc": capacitance("cc") + coupled["cc"],
        "rz": values[("autozero", "rz")],
        "rp": values[("autozero", "rp")],
        "r_source": values[("source", "rref1")],
        "ota_offset": values[("autozero", "v", "x")] - values[("autozero", "vref")],
        "i_tail": abs(total("hold", "tail", "id")),
        "tau": tau,
        "autozero": {
            "ota": autozero_ota,
            "r_autozero_switch": resistance("autozero", "s_az", "s_az_out"),
            "r_input_switch_a": resistance("autozero", "s1_a"),
            "r_reference_switch": resistance("autozero", "s3"),
            "r_input_copy_a": resistance("autozero", "s1_copy_a"),
            "r_xp_switch": resistance("autozero", "s_p", "s_p_out"),
            **half_b("autozero", "s1"),
            **bottom_plates(autozero_caps), "c_y": autozero_caps["y"],
        },
        "hold": {
            "ota": hold_ota,
            "r_input_switch_a": resistance("hold", "s2_a"),
            "r_input_copy_a": resistance("hold", "s1_copy_a"),
            **half_b("hold", "s2"),
            "r_feedback_switch": resistance("hold", "s4"),
            "r_output_switch": resistance("hold", "s5_in", "s5_out"),
            "r_adc_switch": 1 / (values[("hold", "adcn2", "gds")] + values[("hold", "adcp2", "gds")]),
            **bottom_plates(hold_caps), "c_y": hold_caps["y"],
            "c_pin": hold_caps["out"] + adc_caps,
            "c_adc": values[("hold", "adc", "c")],
        },
        "a0_levels": levels,
        "a0_values": gains,
    }
    return data


def gain_setting(environ):
    """The gain from the bench's gain_five parameter: 0 (or unset) for ten, 1 for five."""
    text = environ.get("SIGNOFF_GAIN_FIVE", "0")
    try:
        level = float(text)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_GAIN_FIVE is {text!r}, not 0 (gain of ten) or 1 (gain of five)")
    return GAIN_FIVE if level else GAIN_TEN


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; the model bench runs under signoff", file=sys.stderr)
        return 1
    try:
        gain = gain_setting(os.environ)
        text = netlist.read_text()
        roles = find_roles(text)
        devices = flatten(text)[0]
        prepare(work)
        # the hold copy's two decks run beside the operating point and the replicas, which need
        # nothing from them
        with ThreadPoolExecutor(max_workers=2) as pool:
            loop_collect = loop_figures(work, header, netlist, gain, pool)
            printed, values = operating_point(work, header, netlist, roles, devices, gain)
            if abs(values["vdd"] - vdd) > 1e-3:
                raise BenchError(f"the deck ran at {values['vdd']} V, not the corner's {vdd} V")
            noise = replicas(work, header, roles, values)
            loop = loop_collect()
        c_x, c_xp = (printed[name] * 1e-12 for name in ("c_x_pf", "c_xp_pf"))
        data = gather(roles, devices, values, noise, loop, c_x, c_xp, temp, gain)
        params = Params.from_dict(data)
        mobsca.check_gain(params)
        model_uv, terms = mobsca.noise(params)
        margins = {phase: mobsca.phase_margin(params, phase) for phase in PHASES}
        shares = {phase: contributions(work / f"contributions_{phase}.raw", copy, roles, devices)
                  for phase, copy in PHASES.items()}
    except (OSError, ValueError, NetlistError, ParameterError, BenchError, mobsca.ConsistencyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (work / "params.json").write_text(json.dumps(data, indent=1) + "\n")
    transistor_uv = printed["noise_uv"]
    for name, power in terms.items():
        print(f"model_{name.replace(' ', '_')}_uv = {math.sqrt(power) * 1e6:.4g}")
    for name, microvolts in mobsca.closed_forms(params).items():
        print(f"closed_form_{re.sub('[^a-z]+', '_', name.lower()).strip('_')}_uv = {microvolts:.4g}")
    for phase, power in shares.items():
        for group, share in power.items():
            print(f"transistor_{phase}_{group.replace(' ', '_')}_uv = {math.sqrt(share) * 1e6:.4g}")
    print(f"transistor_autozero_uv = {printed['noise_autozero_uv']:.4g}")
    print(f"transistor_hold_uv = {printed['noise_hold_uv']:.4g}")
    for phase, (crossing, margin) in margins.items():
        print(f"model_fc_{phase}_mhz = {crossing / 1e6:.4g}")
        print(f"model_pm_{phase}_deg = {margin:.4g}")
    print(f"model_gain_error_pct = {mobsca.step_gain_error(params):.4g}")
    print(f"model_offset_mv = {mobsca.offset(params) * 1e3:.4g}")
    print(f"model_noise_uv = {model_uv:.4g}")
    print(f"transistor_noise_uv = {transistor_uv:.4g}")
    print(f"noise_error_pct = {100 * (model_uv / transistor_uv - 1):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
