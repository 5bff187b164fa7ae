#!/usr/bin/env python3
"""The supply step's paths on the extracted cells: one supply group, or one group of the core's
wiring capacitors to the OTA's supply, stepped at a time.

Each copy takes a 50 mV falling step with a 5 ns edge at the corner's worst offset across p1e, and
is read against the same copy stepped 800 ns earlier, in the autozero phase, so that both end at
the same supplies. The wiring capacitors from vdda to oo, to the tail and to x and xp are moved
onto supplies of their own in a copy of the extracted core, which shows each group's share.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from model.bench import BenchError, prepare, run  # noqa: E402
from model.netlist import NetlistError, logical_lines  # noqa: E402

# worst offset across p1e of a falling step at each corner, ns after the rise of clk, from the
# full sweep (benches/step/sweep.py)
OFFSET_NS = {"tt": 2.5, "ss_hot": 5.0, "ff_cold": 2.5, "ss_cold": 2.5, "ff_hot": 5.0}
CLOCK_RISE_NS = 1000.0
EARLY_NS = 800.0
STEP_V = 0.05
EDGE_NS = 5.0

# wiring capacitors of the extracted core from vdda, by the net at their other end
WIRING = {"oo": ("oo",), "tail": ("xota_tail",), "inputs": ("x", "xp")}

# supplies of each copy: analog (vdda), switches (core vdd), bias, clocks, and the wiring groups
GROUPS = ("analog", "switches", "bias", "clocks", "oo", "tail", "inputs")
COPIES = {
    "all": GROUPS,
    "ota": ("analog", "oo", "tail", "inputs"),
    "ota_devices": ("analog",),
    "switches": ("switches",),
    "bias": ("bias",),
    "clocks": ("clocks",),
    "all_but_oo": tuple(g for g in GROUPS if g != "oo"),
    "all_but_tail": tuple(g for g in GROUPS if g != "tail"),
    "all_but_inputs": tuple(g for g in GROUPS if g != "inputs"),
}


def split_core(netlist):
    """The extracted core as core_split, with vdda's wiring capacitors to the named nets on ports of their own."""
    lines = logical_lines(netlist)
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt core ")), None)
    if start is None:
        raise NetlistError("no subcircuit core in the netlist")
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    ports = lines[start].split()[2:]
    if "vdda" not in ports:
        raise NetlistError("the core has no vdda port")
    moved = {group: 0 for group in WIRING}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4:
            ends = [word.lower() for word in words[1:3]]
            if "vdda" in ends:
                other = ends[1 - ends.index("vdda")]
                for group, nets in WIRING.items():
                    if other in nets:
                        line = " ".join([words[0], f"vdda_{group}", other, *words[3:]])
                        moved[group] += 1
        body.append(line)
    missing = [group for group, count in moved.items() if count == 0]
    if missing:
        raise NetlistError(f"no wiring capacitor from vdda to {', '.join(missing)} in the extracted core")
    header = " ".join([".subckt core_split", *ports, *(f"vdda_{group}" for group in WIRING)])
    return [header, *body, ".ends core_split"], ports


def deck(header, netlist, core_lines, ports, offset_ns):
    mapping = {"vdd": "switches", "vdda": "analog", "vss": "0", "vrefp": "vref", "oo": "oa"}
    pins = " ".join(mapping.get(port, port) for port in ports)
    wiring = " ".join(group for group in WIRING)
    lines = [
        "mobsca supply-step paths",
        f".include {header}",
        f".include {netlist}",
        *core_lines,
        "",
        ".subckt split_copy analog switches bias clocks oo tail inputs vddq clk_s adc_s adcb_s sample",
        "vref vref_s 0 0.35",
        "rref vref_s vref 100",
        "vinp inp_s 0 0.05",
        "rinp inp_s inp 100",
        "rinn 0 inn 100",
        "rclk clk_s clk 200",
        "xbias bias 0 vbp bias",
        f"xcore {pins} {wiring} core_split",
        "xclk clocks 0 clk 0 p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b clkgen",
        "cw_vbp vbp 0 5f",
        *(f"cw_{clock} {clock} 0 {load}f" for clock, load in (
            ("p1", 8), ("p1b", 8), ("p1e", 9), ("p1eb", 9), ("p2", 8), ("p2b", 8), ("p1g", 8), ("p1gb", 8),
            ("p2g", 8), ("p2gb", 8), ("g5", 8), ("g5b", 8))),
        "radc adc_s adc 200",
        "radcb adcb_s adcb 200",
        "xadcn out adc sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xadcp out adcb sample vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xadcc sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        ".ends split_copy",
        "",
        "vdd vdd 0 {vdd}",
        "vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)",
        "vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)",
        "vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)",
    ]
    saved = []
    for name, stepped in COPIES.items():
        for timing, start in (("late", CLOCK_RISE_NS + offset_ns), ("early", CLOCK_RISE_NS - EARLY_NS)):
            tag = f"{name}_{timing}"
            lines.append(f"v{tag} s_{tag} 0 pwl(0 {{vdd}} {start:g}n {{vdd}} {start + EDGE_NS:g}n {{vdd - {STEP_V:g}}})")
            supplies = " ".join(f"s_{tag}" if group in stepped else "vdd" for group in GROUPS)
            lines.append(f"x{tag} {supplies} vdd clk_s adc_s adcb_s sample_{tag} split_copy")
            saved.append(f"v(x{tag}.out)")
    lines += [".control", "save " + " ".join(saved), "tran 1n 2.1u 0 5n"]
    for name in COPIES:
        lines += [f"meas tran {name}_late find v(x{name}_late.out) at=1.99u",
                  f"meas tran {name}_early find v(x{name}_early.out) at=1.99u",
                  f"let path_{name}_mv = ({name}_late - {name}_early) * 1000",
                  f"print path_{name}_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1
    if corner not in OFFSET_NS:
        print(f"error: no step offset for the corner {corner}", file=sys.stderr)
        return 1
    try:
        core_lines, ports = split_core(netlist.read_text())
        prepare(work)
        printed = run(work, "paths", deck(header, netlist, core_lines, ports, OFFSET_NS[corner]), timeout=3000)
    except (OSError, NetlistError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    missing = [name for name in COPIES if f"path_{name}_mv" not in printed]
    if missing:
        print(f"error: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"offset_ns = {OFFSET_NS[corner]:g}")
    for name in COPIES:
        print(f"path_{name}_mv = {printed[f'path_{name}_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
