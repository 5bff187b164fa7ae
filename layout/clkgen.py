#!/usr/bin/env python3
"""Layout of the mobsca clock generator: an NMOS row and a PMOS row with a routing channel between."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import LI, MET1, MET2, NWELL, TAP  # noqa: E402

LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

NMOS = "nfet_01v8"
PMOS = "pfet_01v8_lvt"

# kind, total width, length, fingers, from cells/clkgen.spice
SIZES = {
    "clkb_n": (NMOS, 0.42, 0.15, 1), "clkb_p": (PMOS, 1, 0.35, 1),
    "nor1_nclk": (NMOS, 0.42, 0.15, 1), "nor1_nfb": (NMOS, 0.42, 0.15, 1),
    "nor1_pclk": (PMOS, 2, 0.35, 1), "nor1_pfb": (PMOS, 2, 0.35, 1),
    "nor2_nclk": (NMOS, 0.42, 0.15, 1), "nor2_nfb": (NMOS, 0.42, 0.15, 1),
    "nor2_pclk": (PMOS, 2, 0.35, 1), "nor2_pfb": (PMOS, 2, 0.35, 1),
    "delay1a_n": (NMOS, 0.42, 3, 1), "delay1a_p": (PMOS, 1, 3, 1),
    "delay1b_n": (NMOS, 0.42, 3, 1), "delay1b_p": (PMOS, 1, 3, 1),
    "delay1c_n": (NMOS, 0.42, 0.15, 1), "delay1c_p": (PMOS, 1, 0.35, 1),
    "phase1_n": (NMOS, 0.84, 0.15, 1), "phase1_p": (PMOS, 2, 0.35, 1),
    "delay2a_n": (NMOS, 0.42, 3, 1), "delay2a_p": (PMOS, 1, 3, 1),
    "delay2b_n": (NMOS, 0.42, 3, 1), "delay2b_p": (PMOS, 1, 3, 1),
    "delay2c_n": (NMOS, 0.42, 0.15, 1), "delay2c_p": (PMOS, 1, 0.35, 1),
    "phase2_n": (NMOS, 0.84, 0.15, 1), "phase2_p": (PMOS, 2, 0.35, 1),
    "holdoff_a_n": (NMOS, 0.42, 2, 1), "holdoff_a_p": (PMOS, 1, 2, 1),
    "holdoff_b_n": (NMOS, 0.42, 2, 1), "holdoff_b_p": (PMOS, 1, 2, 1),
    "p1nor_na": (NMOS, 0.84, 0.15, 1), "p1nor_nb": (NMOS, 0.84, 0.15, 1),
    "p1nor_pa": (PMOS, 4, 0.35, 2), "p1nor_pb": (PMOS, 4, 0.35, 2),
    "p1e_pre_n": (NMOS, 0.42, 0.15, 1), "p1e_pre_p": (PMOS, 1, 0.35, 1),
    "p1e_n": (NMOS, 0.6, 0.15, 1), "p1e_p": (PMOS, 2, 0.35, 1),
    "p1eb_gate_n": (NMOS, 0.84, 0.15, 1), "p1eb_gate_p": (PMOS, 0.84, 0.35, 1),
    "p1eb_n": (NMOS, 0.84, 0.15, 1), "p1eb_p": (PMOS, 2, 0.35, 1),
    "p1_gate_n": (NMOS, 1, 0.15, 1), "p1_gate_p": (PMOS, 1, 0.35, 1),
    "p1_n": (NMOS, 1.5, 0.15, 1), "p1_p": (PMOS, 3, 0.35, 1),
    "p1b_pre_n": (NMOS, 0.42, 0.15, 1), "p1b_pre_p": (PMOS, 1, 0.35, 1),
    "p1b_n": (NMOS, 0.6, 0.15, 1), "p1b_p": (PMOS, 2, 0.35, 1),
    "p2_pre_n": (NMOS, 0.42, 0.15, 1), "p2_pre_p": (PMOS, 1, 0.35, 1),
    "p2_n": (NMOS, 1, 0.15, 1), "p2_p": (PMOS, 3, 0.35, 1),
    "p2b_gate_n": (NMOS, 1, 0.15, 1), "p2b_gate_p": (PMOS, 1, 0.35, 1),
    "p2b_n": (NMOS, 2.5, 0.15, 1), "p2b_p": (PMOS, 6, 0.35, 2),
    "sel_in_n": (NMOS, 0.42, 0.15, 1), "sel_in_p": (PMOS, 1, 0.35, 1),
    "g5_n": (NMOS, 0.84, 0.15, 1), "g5_p": (PMOS, 2, 0.35, 1),
    "g5b_n": (NMOS, 0.84, 0.15, 1), "g5b_p": (PMOS, 2, 0.35, 1),
    "p1gn_na": (NMOS, 0.84, 0.15, 1), "p1gn_nb": (NMOS, 0.84, 0.15, 1),
    "p1gn_pa": (PMOS, 1, 0.35, 1), "p1gn_pb": (PMOS, 1, 0.35, 1),
    "p1g_gate_n": (NMOS, 0.84, 0.15, 1), "p1g_gate_p": (PMOS, 0.84, 0.35, 1),
    "p1g_n": (NMOS, 0.6, 0.15, 1), "p1g_p": (PMOS, 2, 0.35, 1),
    "p1gb_pre_n": (NMOS, 0.42, 0.15, 1), "p1gb_pre_p": (PMOS, 1, 0.35, 1),
    "p1gb_n": (NMOS, 0.42, 0.15, 1), "p1gb_p": (PMOS, 1, 0.35, 1),
    "p2gn_na": (NMOS, 0.84, 0.15, 1), "p2gn_nb": (NMOS, 0.84, 0.15, 1),
    "p2gn_pa": (PMOS, 1, 0.35, 1), "p2gn_pb": (PMOS, 1, 0.35, 1),
    "p2g_gate_n": (NMOS, 0.84, 0.15, 1), "p2g_gate_p": (PMOS, 0.84, 0.35, 1),
    "p2g_n": (NMOS, 0.6, 0.15, 1), "p2g_p": (PMOS, 2, 0.35, 1),
    "p2gb_pre_n": (NMOS, 0.42, 0.15, 1), "p2gb_pre_p": (PMOS, 1, 0.35, 1),
    "p2gb_n": (NMOS, 0.42, 0.15, 1), "p2gb_p": (PMOS, 1, 0.35, 1),
}

# Gates left to right. The drivers come first, in the order of the core's clock pins above them,
# then the logic in signal order, and p1e and p1eb last, because the core takes them well to the
# right of the others. Each true/complement pair is drawn as two columns, first stage then driver.
#   inv:  name (devices name_n, name_p), input, output
#   tg:   name (devices name_n, name_p), input, output; gates tied on
#   nor, nand: (n, p, gate) of the left and the right column, output, series node
# In a nor the left PMOS sits on vdd, in a nand the left NMOS on vss.
GATES = [
    ("tg", "p1_gate", "p1n", "p1_pre"),
    ("inv", "p1", "p1_pre", "p1"),
    ("inv", "p1b_pre", "p1n", "p1b_pre"),
    ("inv", "p1b", "p1b_pre", "p1b"),
    ("nand", ("p1gn_nb", "p1gn_pb", "g5b"), ("p1gn_na", "p1gn_pa", "p1b_pre"), "p1gn", "p1gn_mid"),
    ("tg", "p1g_gate", "p1gn", "p1g_pre"),
    ("inv", "p1g", "p1g_pre", "p1g"),
    ("inv", "g5b", "g5", "g5b"),
    ("inv", "p1gb_pre", "p1gn", "p1gb_pre"),
    ("inv", "p1gb", "p1gb_pre", "p1gb"),
    ("inv", "p2_pre", "phase2", "p2_pre"),
    ("inv", "p2", "p2_pre", "p2"),
    ("tg", "p2b_gate", "phase2", "p2b_pre"),
    ("inv", "p2b", "p2b_pre", "p2b"),
    ("nand", ("p2gn_nb", "p2gn_pb", "g5b"), ("p2gn_na", "p2gn_pa", "phase2"), "p2gn", "p2gn_mid"),
    ("tg", "p2g_gate", "p2gn", "p2g_pre"),
    ("inv", "p2g", "p2g_pre", "p2g"),
    ("inv", "p2gb_pre", "p2gn", "p2gb_pre"),
    ("inv", "p2gb", "p2gb_pre", "p2gb"),
    ("inv", "g5", "sel_in", "g5"),
    ("inv", "sel_in", "gain5", "sel_in"),
    ("inv", "clkb", "clk", "clkb"),
    ("nor", ("nor1_nclk", "nor1_pclk", "clk"), ("nor1_nfb", "nor1_pfb", "p2"), "n1", "nor1_mid"),
    ("inv", "delay1a", "n1", "delay1a"),
    ("inv", "delay1b", "delay1a", "delay1b"),
    ("inv", "delay1c", "delay1b", "delay1c"),
    ("inv", "phase1", "delay1c", "phase1"),
    ("nor", ("nor2_nclk", "nor2_pclk", "clkb"), ("nor2_nfb", "nor2_pfb", "p1"), "n2", "nor2_mid"),
    ("inv", "delay2a", "n2", "delay2a"),
    ("inv", "delay2b", "delay2a", "delay2b"),
    ("inv", "delay2c", "delay2b", "delay2c"),
    ("inv", "phase2", "delay2c", "phase2"),
    ("inv", "holdoff_a", "phase1", "holdoff_a"),
    ("inv", "holdoff_b", "holdoff_a", "holdoff_b"),
    ("nor", ("p1nor_nb", "p1nor_pb", "holdoff_b"), ("p1nor_na", "p1nor_pa", "phase1"), "p1n", "p1nor_mid"),
    ("inv", "p1e_pre", "phase1", "p1e_pre"),
    ("inv", "p1e", "p1e_pre", "p1e"),
    ("tg", "p1eb_gate", "phase1", "p1eb_pre"),
    ("inv", "p1eb", "p1eb_pre", "p1eb"),
]

# outputs taken up to the top edge, and inputs brought in from the bottom edge
TOP_PINS = ["p1", "p1b", "p1g", "g5b", "p1gb", "p2", "p2b", "p2g", "p2gb", "g5", "p1e", "p1eb"]
BOTTOM_PINS = ["clk", "gain5"]

# heights
# NMOS diffusions are aligned at their tops and PMOS at their bottoms, so every gate pad on either
# side of the channel is at one height.
RAIL = 0.48                # vss rail on the p-tap strip, and the vdd rail on the n-tap strip
N_TOP = 3.2                # 0.375 um from the tap to the 2.5 um NMOS of p2b
LOW = 0.35                 # low jogs and input vias, above N_TOP: their pads clear the stripes by 0.19 um
TRACK_PITCH = 0.5          # metal-2 tracks: 0.32 um pads with 0.18 um between them
TRACK_WIDTH = 0.2
TRACK_MARGIN = 0.55        # low jogs to the first track, and the last track to the high jogs
HIGH = 0.75                # high jogs below P_BOT, with room above them for a series jog
SERIES = 0.3               # series node of the p1 hold-off NOR, under its PMOS
P_HEIGHT = 3.0             # tallest PMOS finger (p1, p2 and p2b)
TAP_GAP = 0.4              # diffusion to tap, with room for both implants

# spacing along the rows
PORT = 0.30                # inner edge of a column's side vertical, clear of a gate pad by 0.14
WIRE = 0.23                # metal-1 verticals and jogs
PAD = 0.16                 # half a via pad
TIE = 0.85                 # tie verticals of a transmission gate, either side of its centre
EDGE = 0.4                 # left and right margins
PIN = 0.5                  # pin length at an edge
OUTPUT_WIDTH = 0.3         # metal-2 outputs and inputs


def device(library, name, top_contact):
    kind, width, length, fingers = SIZES[name]
    contacts = dict(topc=1, botc=0) if top_contact else dict(topc=0, botc=1)
    return kit.device(library, kind, w=width / fingers, l=length, nf=fingers, guard=0, viagate=0, **contacts)


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def outline(cell):
    """A device's diffusion, metal-1 stripes left to right, gate pads and lvt implant."""
    diff = kit.shapes(cell, kit.DIFF)[0]
    stripes = [box for box in kit.shapes(cell, MET1) if box[1] < diff[3] and box[3] > diff[1]]
    pads = [box for box in kit.shapes(cell, LI) if box[1] >= diff[3] or box[3] <= diff[1]]
    lvt = kit.shapes(cell, (125, 44))
    return dict(diff=diff, stripes=sorted(stripes), pads=sorted(pads), lvt=lvt[0] if lvt else None)


# planning: columns, their places and their channel ports

def columns_of(library):
    """One entry a column: the gate it belongs to, its two devices and their outlines about x = 0."""
    columns = []
    for index, gate in enumerate(GATES):
        if gate[0] in ("inv", "tg"):
            members = [(gate[1] + "_n", gate[1] + "_p", gate[2] if gate[0] == "inv" else None)]
        else:
            members = [gate[1], gate[2]]
        for n_name, p_name, net in members:
            n_cell = device(library, n_name, True)
            p_cell = device(library, p_name, False)
            n, p = outline(n_cell), outline(p_cell)
            centre_n = (n["diff"][0] + n["diff"][2]) / 2
            centre_p = (p["diff"][0] + p["diff"][2]) / 2
            columns.append(dict(gate=index, kind=gate[0], n_cell=n_cell, p_cell=p_cell,
                                n_shift=-centre_n, p_shift=-centre_p, gate_net=net,
                                n=n, p=p, fingers=SIZES[p_name][3]))
    return columns


def extents(column):
    """Half-widths left and right of the centre: diffusions, lvt implant and metal 1."""
    def half(box, shift):
        return -(box[0] + shift), box[2] + shift

    stripes = [half(box, column["n_shift"]) for box in column["n"]["stripes"]]
    stripes += [half(box, column["p_shift"]) for box in column["p"]["stripes"]]
    left = max(side[0] for side in stripes)
    right = max([side[1] for side in stripes] + [port_offset(column) + WIRE / 2 + PAD])
    if column["kind"] == "tg":
        left = right = max(right, TIE + 0.145)
    return dict(ndiff=half(column["n"]["diff"], column["n_shift"]), pdiff=half(column["p"]["diff"], column["p_shift"]),
                lvt=half(column["p"]["lvt"], column["p_shift"]), metal=(left, right))


def port_offset(column):
    """Centre of the column's right-hand vertical, which meets the NMOS's right stripe."""
    stripe = column["n"]["stripes"][-1]
    inner = max(stripe[0] + column["n_shift"], PORT)
    return inner + WIRE / 2


def place_columns(columns):
    # Each pitch is the least that keeps diffusion 0.27 um apart, lvt implants 0.38 um apart and
    # metal 1 0.16 um apart, on a 10 nm grid.
    previous = None
    for column in columns:
        column["extents"] = extents(column)
        if previous is None:
            column["x"] = kit.snap(EDGE + max(column["extents"]["metal"][0], column["extents"]["pdiff"][0]))
        else:
            a, b = previous["extents"], column["extents"]
            pitch = max(a["ndiff"][1] + b["ndiff"][0] + 0.27, a["pdiff"][1] + b["pdiff"][0] + 0.27,
                        a["lvt"][1] + b["lvt"][0] + 0.38, a["metal"][1] + b["metal"][0] + 0.16)
            column["x"] = kit.snap(previous["x"] + math.ceil(round(pitch * 100, 6)) / 100)
        previous = column
    last = columns[-1]["extents"]
    return kit.snap(columns[-1]["x"] + max(last["metal"][1], last["pdiff"][1]) + EDGE)


def gate_columns(columns, index):
    return [column for column in columns if column["gate"] == index]


def ports_of(columns):
    """Channel ports by net: ('li', x) on a gate strip or ('m1', x) on a vertical."""
    ports = {}

    def add(net, layer, x):
        ports.setdefault(net, []).append((layer, kit.snap(x)))

    for index, gate in enumerate(GATES):
        members = gate_columns(columns, index)
        kind = gate[0]
        if kind == "inv":
            column = members[0]
            add(gate[2], "li", column["x"])
            add(gate[3], "m1", column["x"] + port_offset(column))
        elif kind == "tg":
            column = members[0]
            add(gate[2], "m1", column["x"] - port_offset(column))
            add(gate[3], "m1", column["x"] + port_offset(column))
        else:
            for column in members:
                add(column["gate_net"], "li", column["x"])
            right = members[1]
            add(gate[3], "m1", right["x"] + port_offset(right))
    return ports


def assign_tracks(ports):
    """Left-edge channel assignment: every net with two or more ports gets one metal-2 track."""
    spans = []
    for net, places in ports.items():
        if len(places) < 2:
            continue
        xs = [x for _, x in places]
        spans.append((min(xs) - PAD, max(xs) + PAD, net))
    spans.sort()
    ends = []
    tracks = {}
    for x0, x1, net in spans:
        for index, end in enumerate(ends):
            if end + 0.3 <= x0:
                ends[index] = x1
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


# drawing helpers

def levels(count):
    low = N_TOP + LOW
    first = low + TRACK_MARGIN
    high = first + (count - 1) * TRACK_PITCH + TRACK_MARGIN
    p_bottom = high + HIGH
    p_top = p_bottom + P_HEIGHT
    tap = (p_top + TAP_GAP, p_top + TAP_GAP + 0.17)
    return dict(low=low, first=first, high=high, p_bottom=p_bottom, p_top=p_top, tap=tap,
                vdd=((tap[0] + tap[1]) / 2 - RAIL / 2, (tap[0] + tap[1]) / 2 + RAIL / 2),
                top=tap[1] + 0.18)


def tap_strip(cell, x0, x1, y0, implant):
    """A tap 0.17 um high with its contacts and li, inside an implant 0.125 um wider."""
    kit.rect(cell, TAP, x0, y0, x1, y0 + 0.17)
    kit.rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.295)
    kit.rect(cell, LI, x0, y0, x1, y0 + 0.17)
    for cut, pitch, inset in ((LICON, 0.34, 0.12), (kit.MCON, 0.36, 0.0)):
        count = int((x1 - x0 - 2 * inset - 0.17) / pitch) + 1
        start = kit.snap((x0 + x1) / 2 - ((count - 1) * pitch + 0.17) / 2)
        for index in range(count):
            x = start + index * pitch
            kit.rect(cell, cut, x, y0, x + 0.17, y0 + 0.17)


def vertical(cell, x, y0, y1, layer=MET1, width=WIRE):
    kit.rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def jog(cell, x0, x1, y):
    """A metal-1 jog at height y whose ends cover verticals centred at x0 and x1."""
    kit.rect(cell, MET1, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)


def centre(box):
    return (box[0] + box[2]) / 2


def to_vss(cell, stripe):
    kit.rect(cell, MET1, stripe[0], RAIL / 2, stripe[2], stripe[1] + 0.1)


def to_vdd(cell, stripe, level):
    kit.rect(cell, MET1, stripe[0], stripe[3] - 0.1, stripe[2], sum(level["vdd"]) / 2)


def bridge(cell, left, right):
    """Join facing stripes of two neighbouring devices over their common height."""
    kit.rect(cell, MET1, left[0], max(left[1], right[1]), right[2], min(left[3], right[3]))


def gate_strip(cell, column):
    """li from the NMOS gate pad up to the PMOS gate pads, which are joined first."""
    n_pad = column["n_pads"][0]
    p_pads = column["p_pads"]
    kit.rect(cell, LI, p_pads[0][0], p_pads[0][1], p_pads[-1][2], p_pads[0][3])
    x = column["x"]
    kit.rect(cell, LI, x - 0.085, n_pad[1], x + 0.085, p_pads[0][3])


class Drawing:
    """The placed columns with the heights of one layout."""

    def __init__(self, cell, columns, level):
        self.cell = cell
        self.level = level
        for column in columns:
            x = column["x"]
            n_dx, n_dy = x + column["n_shift"], N_TOP - column["n"]["diff"][3]
            p_dx, p_dy = x + column["p_shift"], level["p_bottom"] - column["p"]["diff"][1]
            kit.place(cell, column["n_cell"], n_dx, n_dy)
            kit.place(cell, column["p_cell"], p_dx, p_dy)
            column["ns"] = [moved(box, n_dx, n_dy) for box in column["n"]["stripes"]]
            column["ps"] = [moved(box, p_dx, p_dy) for box in column["p"]["stripes"]]
            column["n_pads"] = [moved(box, n_dx, n_dy) for box in column["n"]["pads"]]
            column["p_pads"] = [moved(box, p_dx, p_dy) for box in column["p"]["pads"]]
        self.pins = {}

    def port(self, column, sign, into_n, into_p):
        """A side vertical through the channel, reaching into the stripes above and below if asked."""
        level = self.level
        x = column["x"] + sign * port_offset(column)
        y0 = N_TOP - 0.2 if into_n else level["low"] - WIRE / 2
        y1 = level["p_bottom"] + 0.2 if into_p else level["high"] + WIRE / 2
        vertical(self.cell, x, y0, y1)
        return x

    def drop_middle(self, column, port_x):
        """Bring a middle PMOS stripe down to the high jog and across to the column's vertical."""
        stripe = column["ps"][1]
        high = self.level["high"]
        kit.rect(self.cell, MET1, stripe[0], high - WIRE / 2, stripe[2], stripe[1] + 0.1)
        jog(self.cell, centre(stripe), port_x, high)

    def output_pin(self, net, stripe):
        """Take a driver's output from its PMOS drain stripe up to the top edge in metal 2."""
        x = centre(stripe)
        y = stripe[3] - 0.25
        kit.via_stack(self.cell, MET1, MET2, x - PAD, y - PAD, x + PAD, y + PAD)
        top = self.level["top"]
        vertical(self.cell, x, y - PAD, top, MET2, OUTPUT_WIDTH)
        self.pins[net] = [(MET2, (x - OUTPUT_WIDTH / 2, top - PIN, x + OUTPUT_WIDTH / 2, top))]

    def input_pin(self, net, column):
        """Bring an input up from the bottom edge in metal 2 onto a gate strip."""
        x, y = column["x"], self.level["low"]
        kit.via_stack(self.cell, LI, MET2, x - PAD, y - PAD, x + PAD, y + PAD)
        vertical(self.cell, x, 0, y + PAD, MET2, OUTPUT_WIDTH)
        self.pins[net] = [(MET2, (x - OUTPUT_WIDTH / 2, 0, x + OUTPUT_WIDTH / 2, PIN))]

    def inverter(self, column, output):
        n, p = column["ns"], column["ps"]
        to_vss(self.cell, n[0])
        to_vdd(self.cell, p[0], self.level)
        gate_strip(self.cell, column)
        if column["fingers"] == 1:
            self.port(column, 1, True, True)
            drain = p[1]
        else:
            # two PMOS fingers: vdd on both outer stripes, the output on the middle one
            to_vdd(self.cell, p[2], self.level)
            self.drop_middle(column, self.port(column, 1, True, False))
            drain = p[1]
        if output in TOP_PINS:
            self.output_pin(output, drain)
        if column["gate_net"] in BOTTOM_PINS:
            self.input_pin(column["gate_net"], column)

    def transmission_gate(self, column):
        """Both sides of a gate that is always on, with its NMOS gate tied to vdd and its PMOS gate to vss.

        The ties come in from the rails on verticals beside the gate, and reach the gate pads in li under
        the side verticals.
        """
        self.port(column, -1, True, True)
        self.port(column, 1, True, True)
        x = column["x"]
        n_pad = column["n_pads"][0]
        p_pad = column["p_pads"][0]
        y = (n_pad[1] + n_pad[3]) / 2
        kit.rect(self.cell, LI, x - TIE, n_pad[1], n_pad[2], n_pad[3])
        kit.via_stack(self.cell, LI, MET1, x - TIE - 0.145, y - 0.145, x - TIE + 0.145, y + 0.145)
        vertical(self.cell, x - TIE, y, sum(self.level["vdd"]) / 2)
        y = (p_pad[1] + p_pad[3]) / 2
        kit.rect(self.cell, LI, p_pad[0], p_pad[1], x + TIE, p_pad[3])
        kit.via_stack(self.cell, LI, MET1, x + TIE - 0.145, y - 0.145, x + TIE + 0.145, y + 0.145)
        vertical(self.cell, x + TIE, RAIL / 2, y)

    def nor(self, left, right):
        """Parallel NMOS joined between the columns, series PMOS from vdd on the left."""
        cell, level = self.cell, self.level
        to_vss(cell, left["ns"][0])
        to_vss(cell, right["ns"][-1])
        bridge(cell, left["ns"][-1], right["ns"][0])
        gate_strip(cell, left)
        gate_strip(cell, right)

        # output: from the NMOS join up to the low jog, across to the right column's vertical
        middle = (left["ns"][-1][2] + right["ns"][0][0]) / 2
        vertical(cell, middle, N_TOP - 0.2, level["low"] + WIRE / 2)
        if right["fingers"] == 1:
            port = self.port(right, 1, False, True)
            to_vdd(cell, left["ps"][0], level)
            bridge(cell, left["ps"][-1], right["ps"][0])
        else:
            # Two fingers each: the left device has vdd outside and the series node in the middle,
            # the right one the series node outside and the output in the middle. The series node
            # crosses under the PMOS row, and the right device's outer stripes join above it.
            port = self.port(right, 1, False, False)
            self.drop_middle(right, port)
            to_vdd(cell, left["ps"][0], level)
            to_vdd(cell, left["ps"][2], level)
            series = level["p_bottom"] - SERIES
            for stripe in (left["ps"][1], right["ps"][0]):
                kit.rect(cell, MET1, stripe[0], series - WIRE / 2, stripe[2], stripe[1] + 0.1)
            jog(cell, centre(left["ps"][1]), centre(right["ps"][0]), series)
            outer = right["ps"][0], right["ps"][2]
            above = outer[0][3] + 0.2
            for stripe in outer:
                kit.rect(cell, MET1, stripe[0], stripe[3] - 0.1, stripe[2], above + WIRE)
            kit.rect(cell, MET1, outer[0][0], above, outer[1][2], above + WIRE)
        jog(cell, middle, port, level["low"])

    def nand(self, left, right):
        """Series NMOS from vss on the left, parallel PMOS joined between the columns."""
        cell, level = self.cell, self.level
        to_vss(cell, left["ns"][0])
        bridge(cell, left["ns"][-1], right["ns"][0])
        to_vdd(cell, left["ps"][0], level)
        to_vdd(cell, right["ps"][-1], level)
        bridge(cell, left["ps"][-1], right["ps"][0])
        gate_strip(cell, left)
        gate_strip(cell, right)
        port = self.port(right, 1, True, False)
        middle = (left["ps"][-1][2] + right["ps"][0][0]) / 2
        vertical(cell, middle, level["high"] - WIRE / 2, level["p_bottom"] + 0.2)
        jog(cell, middle, port, level["high"])


def draw(library):
    cell = gdstk.Cell("clkgen")
    library.add(cell)
    columns = columns_of(library)
    width = place_columns(columns)
    ports = ports_of(columns)
    tracks, count = assign_tracks(ports)
    level = levels(count)
    drawing = Drawing(cell, columns, level)

    # gates
    for index, gate in enumerate(GATES):
        members = gate_columns(columns, index)
        if gate[0] == "inv":
            drawing.inverter(members[0], gate[3])
        elif gate[0] == "tg":
            drawing.transmission_gate(members[0])
        elif gate[0] == "nor":
            drawing.nor(*members)
        else:
            drawing.nand(*members)

    # channel tracks, each with a via at every port of its net
    for net, track in tracks.items():
        y = level["first"] + track * TRACK_PITCH
        xs = [x for _, x in ports[net]]
        kit.rect(cell, MET2, min(xs) - PAD, y - TRACK_WIDTH / 2, max(xs) + PAD, y + TRACK_WIDTH / 2)
        for layer, x in ports[net]:
            bottom = LI if layer == "li" else MET1
            kit.via_stack(cell, bottom, MET2, x - PAD, y - PAD, x + PAD, y + PAD)

    # One implant over each row, because the devices' own are closer than 0.38 um in places.
    for key, implant in (("n", NSDM), ("p", PSDM)):
        boxes = [moved(column[key]["diff"], column["x"] + column[key + "_shift"], 0) for column in columns]
        if key == "n":
            y0, y1 = N_TOP - max(column["n"]["diff"][3] - column["n"]["diff"][1] for column in columns), N_TOP
        else:
            y0 = level["p_bottom"]
            y1 = y0 + max(column["p"]["diff"][3] - column["p"]["diff"][1] for column in columns)
        kit.rect(cell, implant, boxes[0][0] - 0.125, y0 - 0.125, boxes[-1][2] + 0.125, y1 + 0.125)

    # rails on their taps, and the n-well over the PMOS row
    kit.rect(cell, MET1, 0, 0, width, RAIL)
    tap_strip(cell, EDGE, width - EDGE, (RAIL - 0.17) / 2, PSDM)
    kit.rect(cell, MET1, 0, level["vdd"][0], width, level["vdd"][1])
    tap_strip(cell, EDGE, width - EDGE, level["tap"][0], NSDM)
    kit.rect(cell, NWELL, EDGE - 0.3, level["p_bottom"] - 0.5, width - EDGE + 0.3, level["top"])

    # port labels
    pins = drawing.pins
    pins["vss"] = [(MET1, (0, 0, PIN, RAIL))]
    pins["vdd"] = [(MET1, (0, level["vdd"][0], PIN, level["vdd"][1]))]
    for net, rects in pins.items():
        layer, box = rects[0]
        kit.label(cell, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell, {net: [(layer, tuple(kit.snap(value) for value in box)) for layer, box in rects]
                  for net, rects in pins.items()}


if __name__ == "__main__":
    kit.write(draw, "clkgen")
