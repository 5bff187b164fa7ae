#!/usr/bin/env python3
"""Coupling from x to the nets that move in the hold phase, read from the extracted core."""

import os
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOVING = ("oa", "oo", "out")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE capacitance such as 0.49f, 4.9e-16, 1.2fF or 2p, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    number, unit = match.group(1), match.group(2).lower()
    if len(unit) == 2 and unit.endswith("f"):
        unit = unit[0]
    if unit not in SUFFIXES:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(number) * SUFFIXES[unit]


def subcircuit(text, name):
    """The lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no subcircuit {name} in the netlist")


def couplings(body):
    """Capacitance between each pair of nets from C elements, and MIM units by plate pair."""
    pairs = {}
    units = {}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + value(words[3])
        elif kind == "x" and MIM in words:
            plates = frozenset(words[1:3])
            units[plates] = units.get(plates, 0) + 1
    return pairs, units


def measure(text, cell="core"):
    pairs, units = couplings(subcircuit(text, cell))
    cin_units = units.get(frozenset(("x", "bot")), 0)
    cf_units = units.get(frozenset(("x", "y")), 0)
    if cin_units == 0 or cf_units == 0:
        raise NetlistError(f"no MIM units found between x and bot ({cin_units}) or x and y ({cf_units})")

    figures = {f"x_{net}_ff": pairs.get(frozenset(("x", net)), 0.0) * 1e15 for net in MOVING + ("y", "bot")}

    # The Cf units carry the same fringe as the Cin units, which keeps the ratio, so only the
    # x to y coupling beyond Cin's share per unit is counted.
    figures["x_y_beyond_cf_ff"] = figures["x_y_ff"] - figures["x_bot_ff"] * cf_units / cin_units
    figures["x_coupling_ff"] = sum(figures[f"x_{net}_ff"] for net in MOVING) + figures["x_y_beyond_cf_ff"]
    figures["cin_units"] = cin_units
    figures["cf_units"] = cf_units
    return figures


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(path).read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
