#!/usr/bin/env python3
"""Coupling from x and xp to the nets that move in the hold phase, read from the extracted core."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.netlist import NetlistError, subcircuits, value  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
MOVING = ("oa", "oo", "out")

# Cin and Cin_n are drawn in two halves, whose bottom plates are counted together
HALVES = {"bot": ("bot_a", "bot_b"), "botn": ("botn_a", "botn_b")}


def subcircuit(text, name):
    """The lines of one subcircuit, with continuation lines joined."""
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return cells[name][1]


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

    def coupling(first, second):
        return sum(pairs.get(frozenset((first, net)), 0.0) for net in HALVES.get(second, (second,))) * 1e15

    def count(top, bottom):
        return sum(units.get(frozenset((top, net)), 0) for net in HALVES.get(bottom, (bottom,)))

    counts = {name: count(*plates) for name, plates in
              (("cin", ("x", "bot")), ("cf", ("x", "y")), ("cin_n", ("xp", "botn")), ("cf_p", ("xp", "vref")))}
    missing = [name for name, number in counts.items() if number == 0]
    if missing:
        raise NetlistError(f"no MIM units found for {', '.join(missing)} "
                           f"(x-bot, x-y, xp-botn, xp-vref: {', '.join(str(number) for number in counts.values())})")

    figures = {f"x_{net}_ff": coupling("x", net) for net in MOVING + ("y", "bot")}

    # The Cf units carry the same fringe as the Cin units, which keeps the ratio, so only the
    # x to y coupling beyond Cin's share per unit is counted.
    figures["x_y_beyond_cf_ff"] = figures["x_y_ff"] - figures["x_bot_ff"] * counts["cf"] / counts["cin"]
    figures["x_coupling_ff"] = sum(figures[f"x_{net}_ff"] for net in MOVING) + figures["x_y_beyond_cf_ff"]

    # xp: everything that moves with the output counts in full, because xp has no unit on those nets.
    # xp to bot (both halves) acts as a negative piece of Cin and gets a figure of its own.
    figures.update({f"xp_{net}_ff": coupling("xp", net) for net in MOVING + ("y", "vref", "botn")})
    figures["xp_coupling_ff"] = sum(figures[f"xp_{net}_ff"] for net in MOVING + ("y",))
    figures["xp_bot_ff"] = coupling("xp", "bot")

    # for the notes
    figures["xp_vref_beyond_cf_p_ff"] = figures["xp_vref_ff"] - figures["xp_botn_ff"] * counts["cf_p"] / counts["cin_n"]
    figures["x_xp_ff"] = coupling("x", "xp")
    figures["x_botn_ff"] = coupling("x", "botn")

    # a supply step between p1e and the sample reaches x and xp in the ratio of their coupling to
    # the supplies, so only the difference turns into an output error
    supply = ("vdd", "vdda")
    figures["x_supply_ff"] = sum(coupling("x", net) for net in supply)
    figures["xp_supply_ff"] = sum(coupling("xp", net) for net in supply)
    figures["supply_imbalance_ff"] = figures["x_supply_ff"] - figures["xp_supply_ff"]

    figures["cin_units"] = counts["cin"]
    figures["cf_units"] = counts["cf"]
    figures["cin_n_units"] = counts["cin_n"]
    figures["cf_p_units"] = counts["cf_p"]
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
