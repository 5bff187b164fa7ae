"""Switch network of the mobsca core: S1 to S5, the autozero T and its dummy on x, and their copies on xp, in two rows."""

import gdstk

import kit

# kind, total width, length, fingers
SIZES = {
    "s1an": ("nfet_01v8", 4, 0.15, 1),
    "s1ap": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "s1bn": ("nfet_01v8", 4, 0.15, 1),
    "s1bp": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "s2an": ("nfet_01v8", 4, 0.15, 1),
    "s2ap": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "s2bn": ("nfet_01v8", 4, 0.15, 1),
    "s2bp": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "pdn": ("nfet_01v8", 1, 0.15, 1),
    "s3n": ("nfet_01v8", 4, 0.15, 1),
    "s3p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "s4n": ("nfet_01v8", 4, 0.15, 1),
    "s4p": ("pfet_01v8_lvt", 12, 0.35, 2),
    "s5n": ("nfet_01v8", 6, 0.15, 1),
    "s5p": ("pfet_01v8_lvt", 36, 0.35, 6),
    "s6n": ("nfet_01v8", 6, 0.15, 1),
    "s6p": ("pfet_01v8_lvt", 36, 0.35, 6),
    "s7n": ("nfet_01v8", 1, 0.15, 1),
    "s7p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "s8n": ("nfet_01v8", 30, 0.15, 6),
    "s8p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "s9n": ("nfet_01v8", 1, 0.15, 1),
    "s9p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "azn": ("nfet_01v8", 6, 0.15, 2),
    "dmn": ("nfet_01v8", 4.5, 0.15, 1),
    "s1can": ("nfet_01v8", 4, 0.15, 2),
    "s1cap": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "s1cbn": ("nfet_01v8", 4, 0.15, 1),
    "s1cbp": ("pfet_01v8_lvt", 0.5, 0.35, 1),
    "pdcn": ("nfet_01v8", 1, 0.15, 1),
}

# xrp, mirrored from cells/swnet.spice
RP_WIDTH = 2.85
RP_LENGTH = 1.6

# transmission gates: outer stripe net, inner stripe net, NMOS gate, PMOS gate
SWITCHES = {
    "s1a": ("bot_a", "inp", "p1", "p1b"),
    "s1b": ("bot_b", "inp", "p1g", "p1gb"),
    "s2a": ("bot_a", "inn", "p2", "p2b"),
    "s2b": ("bot_b", "inn", "p2g", "p2gb"),
    "s3": ("y", "vref", "p1", "p1b"),
    "s4": ("y", "oa", "p2", "p2b"),
    "s5": ("mid", "oa", "p2", "p2b"),
    "s6": ("mid", "out", "p2", "p2b"),
    "s7": ("mid", "vref", "p1", "p1b"),
    "s8": ("m", "oa", "p1", "p1b"),
    "s9": ("m", "vref", "p2", "p2b"),
}

# the xp row: the S1 copy, half A's held on and half B's on in the gain of ten, and S_p with its
# dummy, drawn as the same devices as the S_az T of the x row
# Half A's copy has two fingers, because its gate reaches the vdd rail round the device and a
# single finger has no contact on that side.
SWITCHES_XP = {
    "s1ca": ("botn_a", "inn", "vdd", "vss"),
    "s1cb": ("botn_b", "inn", "g5b", "g5"),
    "s8": ("mp", "rp", "p1", "p1b"),
    "s9": ("mp", "vref", "p2", "p2b"),
}

# S_az gets only short metal-1 pieces, x at the bottom of its fingers and m at the top, because
# full-length stripes on both sides of x add about 0.6 fF between them.
OPTIONS = {"azn": {"viasrc": "+10", "viadrn": "-10"}}
AUTOZERO_CLOCKS = {"azn": "p1e", "dmn": "p1eb"}

# pull-downs of half B: drain net and gate, with the source on the body ring
PULL_DOWNS = {"pdn": ("bot_b", "g5")}
PULL_DOWNS_XP = {"pdcn": ("botn_b", "g5")}

# The l=0.15 generator puts every other gate contact above the fingers. Those are brought round
# the device in metal 1, on this side (+1 right, -1 left).
RETURN_SIDE = {"s1can": 1, "s8n": 1, "azn": -1}

ROW_X = dict(
    name="swnet_x",
    order=["s1an", "s1ap", "s1bn", "s1bp", "s2an", "s2ap", "s2bn", "s2bp", "pdn", "s3n", "s3p", "s4n", "s4p",
           "s5n", "s5p", "s6n", "s6p", "s7n", "s7p", "s8n", "s8p", "s9n", "s9p", "azn", "dmn"],
    switches=SWITCHES,
    pull_downs=PULL_DOWNS,
    band="x", middle="m",
    top_pins=["inp", "inn", "vref", "out"],
    lanes=["oa", "y", "bot_a", "bot_b", "mid", "vref", "m", "inn", "inp"],
    edge_lanes=["y", "bot_a", "bot_b", "vref", "inn"],
    resistor=False,
)
ROW_XP = dict(
    name="swnet_xp",
    order=["s1can", "s1cap", "s1cbn", "s1cbp", "pdcn", "s8n", "s8p", "s9n", "s9p", "azn", "dmn"],
    switches=SWITCHES_XP,
    pull_downs=PULL_DOWNS_XP,
    band="xp", middle="mp",
    top_pins=[],
    lanes=["rp", "botn_a", "botn_b", "vref", "mp", "inn"],
    edge_lanes=["botn_a", "botn_b", "vref", "inn"],
    resistor=True,
)

# spacing across the row
GAP = 0.7
RETURN_ROOM = 0.5
MARGIN = 0.5

# heights from the bottom edge
# Every clock and gain line has a bus, so the x row's buses can be joined to the mirrored xp row's
# at the left.
CLOCKS = ["p1e", "p1eb", "p1", "p1b", "p2", "p2b", "p1g", "p1gb", "p2g", "p2gb", "g5", "g5b"]
BUSES = {clock: 0.7 + 0.8 * index for index, clock in enumerate(CLOCKS)}
JUMPERS = {clock: 0.25 + 0.45 * index for index, clock in enumerate(CLOCKS)}
BUS_TOP = max(BUSES.values())
SHIELD = (BUS_TOP + 0.7, BUS_TOP + 3.0)
XBAND = (BUS_TOP + 1.55, BUS_TOP + 2.15)
GATE_Y = BUS_TOP + 3.5
ROW = BUS_TOP + 4.9
LOWER = (ROW, ROW + 0.37)
UPPER = (ROW + 0.51, ROW + 0.88)
ROW_GAP = 1.0

GATE_WIDTH = 0.23
VERTICAL = 0.37
LANE_WIDTH = 0.4


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def place_row(library, cell, order):
    """Place every device with its stripe bottoms on ROW and return their outlines and shapes."""
    row = {}
    cursor = max(JUMPERS.values()) + MARGIN
    for name in order:
        kind, width, length, fingers = SIZES[name]
        device = kit.device(library, kind, w=width / fingers, l=length, nf=fingers, guard=1, topc=0, botc=1,
                            **OPTIONS.get(name, {}))
        metal = kit.shapes(device, kit.MET1)
        diffusion = kit.shapes(device, kit.DIFF)[0]
        stripes = [box for box in metal if box[3] > diffusion[1] and box[1] < diffusion[3]]
        (x0, _), (x1, _) = device.bounding_box()
        side = RETURN_SIDE.get(name, 0)
        dx = cursor - x0 + (RETURN_ROOM if side < 0 else 0)
        dy = ROW - diffusion[1]
        kit.place(cell, device, dx, dy)
        taps = kit.shapes(device, kit.TAP)
        row[name] = {
            "nmos": kind.startswith("nfet"),
            "stripes": [shifted(box, dx, dy) for box in stripes],
            "bottom_pads": [shifted(box, dx, dy) for box in metal if box[3] < diffusion[1]],
            "top_pads": [shifted(box, dx, dy) for box in metal if box[1] > diffusion[3]],
            "ring_bottom": shifted(min(taps, key=lambda box: box[1]), dx, dy),
            "ring_top": shifted(max(taps, key=lambda box: box[3]), dx, dy),
            "side": side,
        }
        cursor = x1 + dx + GAP + (RETURN_ROOM if side > 0 else 0)
    return row, cursor - GAP + MARGIN


def gate(cell, device):
    """Join a device's gate contacts in metal 1 and drop to metal 2 at GATE_Y; return the via's x."""
    pads = device["bottom_pads"]
    x0, y0, x1, y1 = min(pad[0] for pad in pads), pads[0][1], max(pad[2] for pad in pads), pads[0][3]
    kit.rect(cell, kit.MET1, x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    via_x = middle
    if device["top_pads"]:
        ring = device["ring_top"]
        top = device["top_pads"][0]
        kit.rect(cell, kit.MET1, top[0], top[1], device["top_pads"][-1][2], top[3])
        over = device["ring_top"][3] + 0.25
        via_x = ring[2] + 0.3 if device["side"] > 0 else ring[0] - 0.3
        pad_x = (top[0] + top[2]) / 2
        kit.wire(cell, kit.MET1, [(pad_x, (top[1] + top[3]) / 2), (pad_x, over), (via_x, over),
                                  (via_x, GATE_Y), (middle, GATE_Y), (middle, (y0 + y1) / 2)], GATE_WIDTH)
    else:
        kit.wire(cell, kit.MET1, [(middle, (y0 + y1) / 2), (middle, GATE_Y)], GATE_WIDTH)
    kit.via_stack(cell, kit.MET1, kit.MET2, via_x - 0.16, GATE_Y - 0.16, via_x + 0.16, GATE_Y + 0.16)
    return via_x


def body(cell, device, rail_y):
    """Tie an NMOS ring down to the vss shield, or a PMOS ring up to the vdd rail."""
    if device["nmos"]:
        ring = device["ring_bottom"]
        x0 = ring[2] - 0.29 if device["side"] < 0 else ring[0]
        y = (ring[1] + ring[3]) / 2
        kit.via_stack(cell, kit.LI, kit.MET1, x0, ring[1], x0 + 0.29, ring[3])
        kit.rect(cell, kit.MET1, x0, y, x0 + 0.29, SHIELD[1] - 0.3)
        kit.via_stack(cell, kit.MET1, kit.MET3, x0 - 0.04, SHIELD[1] - 0.4, x0 + 0.33, SHIELD[1] - 0.03)
    else:
        ring = device["ring_top"]
        x0 = ring[2] - 0.29
        kit.via_stack(cell, kit.LI, kit.MET1, x0, ring[1], x0 + 0.29, ring[3])
        kit.rect(cell, kit.MET1, x0, (ring[1] + ring[3]) / 2, x0 + 0.29, rail_y)


def strap(cell, stripes, span):
    """Join stripes of one net with a metal-2 strap across span (y0, y1)."""
    # A narrow device's stripes end below the upper strap, so they are carried up to it in metal 1.
    for box in stripes:
        if box[3] < span[1]:
            kit.rect(cell, kit.MET1, box[0], box[1], box[2], span[1])
        kit.via_stack(cell, kit.MET1, kit.MET2, box[0], span[0] + 0.025, box[2], span[1] - 0.025)
    kit.rect(cell, kit.MET2, stripes[0][0], span[0], stripes[-1][2], span[1])


def riser(cell, stripe, span, top):
    """A metal-3 vertical from a strap over one stripe up to top; return its centre x."""
    x = (stripe[0] + stripe[2]) / 2
    kit.via_stack(cell, kit.MET2, kit.MET3, x - VERTICAL / 2, span[0], x + VERTICAL / 2, span[1])
    kit.rect(cell, kit.MET3, x - VERTICAL / 2, span[0], x + VERTICAL / 2, top)
    return x


def switches(cell, row, lanes, top, config):
    """Strap each transmission gate and raise its two nets; return the risers by net."""
    risers = {}
    for name, (outer, inner, _, _) in config["switches"].items():
        stripes = row[name + "n"]["stripes"] + row[name + "p"]["stripes"]
        nets = [outer if index % 2 == 0 else inner for index in range(len(row[name + "n"]["stripes"]))]
        nets += [outer if index % 2 == 0 else inner for index in range(len(row[name + "p"]["stripes"]))]
        lower = [box for box, net in zip(stripes, nets) if net == outer]
        upper = [box for box, net in zip(stripes, nets) if net == inner]
        strap(cell, lower, LOWER)
        strap(cell, upper, UPPER)
        for net, boxes, span in ((outer, lower[:1], LOWER), (inner, upper[-1:], UPPER)):
            end = top if net in config["top_pins"] else lanes[net] + LANE_WIDTH / 2
            risers.setdefault(net, []).append(riser(cell, boxes[0], span, end))
    return risers


def pull_down(cell, device, net, lanes, risers):
    """A pull-down with its drain raised to the lane and its source taken up to the body ring's top."""
    drain, source = device["stripes"]
    strap(cell, [drain], LOWER)
    risers.setdefault(net, []).append(riser(cell, drain, LOWER, lanes[net] + LANE_WIDTH / 2))
    ring = device["ring_top"]
    kit.rect(cell, kit.MET1, source[0], source[1], source[2], ring[3])
    kit.via_stack(cell, kit.LI, kit.MET1, source[0], ring[1], source[2], ring[3])


def autozero(cell, row, lanes, risers, middle_net):
    """S_az with x on its inner stripe, the dummy beside it, and both taken down to the band in metal 4."""
    outer_left, inner, outer_right = row["azn"]["stripes"]
    span = (outer_left[3] - 0.37, outer_left[3])
    strap(cell, [outer_left, outer_right], span)
    risers[middle_net].append(riser(cell, outer_right, span, lanes[middle_net] + LANE_WIDTH / 2))

    # The dummy comes down over its right stripe, clear of its own gate drop.
    dummy = row["dmn"]["stripes"]
    for x0, x1, down in ((inner[0], inner[2], inner), (dummy[0][0], dummy[-1][2], dummy[-1])):
        kit.via_stack(cell, kit.MET1, kit.MET4, x0, ROW, x1, ROW + 0.38)
        middle = (down[0] + down[2]) / 2
        kit.rect(cell, kit.MET3, middle - 0.19, ROW - 0.3, middle + 0.19, ROW + 0.38)
        kit.rect(cell, kit.MET4, middle - 0.2, XBAND[0], middle + 0.2, ROW + 0.38)


def resistor(library, cell, x, lanes, risers):
    """xrp at the row's right end: rp from its upper end to the lane, vrefp on its lower end."""
    device = kit.device(library, "res_high_po_2p85", w=RP_WIDTH, l=RP_LENGTH, guard=1, viagb=100)
    taps = kit.shapes(device, kit.TAP)
    metal = kit.shapes(device, kit.MET1)
    strip = min(metal, key=lambda box: box[1])
    dx = x - min(box[0] for box in taps)
    dy = ROW - 0.6 - strip[1]
    kit.place(cell, device, dx, dy)
    lower, upper = sorted((shifted(box, dx, dy) for box in metal if box[3] - box[1] > 1), key=lambda box: box[1])
    strip = shifted(strip, dx, dy)

    # ring down to the vss shield, like an NMOS body
    kit.rect(cell, kit.MET1, strip[0], SHIELD[1] - 0.3, strip[0] + 0.29, strip[3])
    kit.via_stack(cell, kit.MET1, kit.MET3, strip[0] - 0.04, SHIELD[1] - 0.4, strip[0] + 0.33, SHIELD[1] - 0.03)

    middle = (upper[0] + upper[2]) / 2
    kit.via_stack(cell, kit.MET1, kit.MET3, middle - VERTICAL / 2, upper[1], middle + VERTICAL / 2, upper[1] + 0.6)
    kit.rect(cell, kit.MET3, middle - VERTICAL / 2, upper[1], middle + VERTICAL / 2, lanes["rp"] + LANE_WIDTH / 2)
    risers["rp"].append(middle)
    return lower, max(box[2] for box in taps) + dx


def draw_row(library, config):
    cell = gdstk.Cell(config["name"])
    library.add(cell)
    row, width = place_row(library, cell, config["order"])
    band = config["band"]

    # heights above the row
    row_top = max(device["ring_top"][3] + (0.4 if device["top_pads"] else 0) for device in row.values())
    base = kit.snap(row_top + 0.6)
    lanes = {net: base + 0.2 + 0.8 * index for index, net in enumerate(config["lanes"])}
    rail = (base + 2.4, base + 3.2)
    height = max(rail[1], max(lanes.values()) + LANE_WIDTH / 2)

    # gates and bodies
    clocks = {}
    for name, device in row.items():
        if name in AUTOZERO_CLOCKS:
            clock = AUTOZERO_CLOCKS[name]
        elif name in config["pull_downs"]:
            clock = config["pull_downs"][name][1]
        else:
            clock = config["switches"][name[:-1]][2 if device["nmos"] else 3]
        clocks.setdefault(clock, []).append(gate(cell, device))
        body(cell, device, rail[0] + 0.1)

    # sources and drains
    risers = switches(cell, row, lanes, height, config)
    for name, (net, _) in config["pull_downs"].items():
        pull_down(cell, row[name], net, lanes, risers)
    autozero(cell, row, lanes, risers, config["middle"])
    pins = {}
    if config["resistor"]:
        lower, right = resistor(library, cell, width - MARGIN + GAP, lanes, risers)
        width = right + MARGIN
        pins["vrefp"] = [(kit.MET1, lower)]

    # lanes to the left and right edges
    for net, y in lanes.items():
        x0 = 0 if net in config["edge_lanes"] else min(risers[net]) - VERTICAL / 2
        kit.rect(cell, kit.MET2, x0, y - LANE_WIDTH / 2, max(risers[net]) + VERTICAL / 2, y + LANE_WIDTH / 2)
        for x in risers[net]:
            kit.via_stack(cell, kit.MET2, kit.MET3, x - VERTICAL / 2, y - LANE_WIDTH / 2, x + VERTICAL / 2, y + LANE_WIDTH / 2)
    if "oa" in lanes:
        oa_y = lanes["oa"]
        kit.rect(cell, kit.MET2, max(risers["oa"]), oa_y - LANE_WIDTH / 2, width, oa_y + LANE_WIDTH / 2)
        pins["oa"] = [(kit.MET2, (width - 0.5, oa_y - LANE_WIDTH / 2, width, oa_y + LANE_WIDTH / 2))]

    # clock buses and drops, each bus carried left to its jumper to the other row
    # Half A's S1 copy has its gates tied on: NMOS up to the vdd rail, PMOS down to the vss shield.
    for clock, xs in clocks.items():
        if clock == "vdd":
            for x in xs:
                kit.rect(cell, kit.MET1, x - GATE_WIDTH / 2, GATE_Y, x + GATE_WIDTH / 2, rail[1])
            continue
        if clock == "vss":
            for x in xs:
                kit.rect(cell, kit.MET2, x - 0.1, SHIELD[1] - 0.4, x + 0.1, GATE_Y)
                kit.via_stack(cell, kit.MET2, kit.MET3, x - 0.185, SHIELD[1] - 0.4, x + 0.185, SHIELD[1] - 0.03)
            continue
        bus = BUSES[clock]
        for index, x in enumerate(xs):
            end = 0 if index == 0 else bus - 0.2
            kit.rect(cell, kit.MET2, x - 0.1, end, x + 0.1, GATE_Y)
            kit.via_stack(cell, kit.MET2, kit.MET3, x - 0.185, bus - 0.2, x + 0.185, bus + 0.2)
        jumper = JUMPERS[clock]
        kit.rect(cell, kit.MET3, jumper - 0.185, bus - 0.2, max(xs) + 0.185, bus + 0.2)
        kit.via_stack(cell, kit.MET2, kit.MET3, jumper - 0.185, bus - 0.2, jumper + 0.185, bus + 0.2)
        kit.rect(cell, kit.MET2, jumper - 0.1, 0, jumper + 0.1, bus)
        pins[clock] = [(kit.MET2, (xs[0] - 0.1, 0, xs[0] + 0.1, 0.3))]

    # band over its vss shield, and the vdd rail
    kit.rect(cell, kit.MET3, 0, SHIELD[0], width, SHIELD[1])
    kit.rect(cell, kit.MET4, 0, XBAND[0], width, XBAND[1])
    kit.rect(cell, kit.MET1, 0, rail[0], width, rail[1])

    # edge pins
    edge = 0.5
    pins[band] = [(kit.MET4, (0, XBAND[0], edge, XBAND[1])), (kit.MET4, (width - edge, XBAND[0], width, XBAND[1]))]
    pins["vss"] = [(kit.MET3, (0, SHIELD[0], edge, SHIELD[1])), (kit.MET3, (width - edge, SHIELD[0], width, SHIELD[1]))]
    pins["vdd"] = [(kit.MET1, (0, rail[0], edge, rail[1])), (kit.MET1, (width - edge, rail[0], width, rail[1]))]
    for net in config["edge_lanes"]:
        y = lanes[net]
        pins["lane_" + net] = [(kit.MET2, (0, y - LANE_WIDTH / 2, edge, y + LANE_WIDTH / 2))]
    for net in config["top_pins"]:
        x = risers[net][0]
        pins[net] = [(kit.MET3, (x - VERTICAL / 2, height - edge, x + VERTICAL / 2, height))]
    return cell, pins, width, height


def draw(library):
    """The x row on top of the xp row, which is drawn the same way and mirrored, so the two rows share the
    clock region between them."""
    cell = gdstk.Cell("swnet")
    library.add(cell)
    upper, upper_pins, upper_width, upper_height = draw_row(library, ROW_X)
    lower, lower_pins, lower_width, lower_height = draw_row(library, ROW_XP)
    cell.add(gdstk.Reference(lower, (0, lower_height), x_reflection=True))
    kit.place(cell, upper, 0, lower_height + ROW_GAP)
    for jumper in JUMPERS.values():
        kit.rect(cell, kit.MET2, jumper - 0.1, lower_height - 0.1, jumper + 0.1, lower_height + ROW_GAP + 0.1)

    # xp band and its shield carried on to the x row's right edge
    band = lower_height - (XBAND[0] + XBAND[1]) / 2
    shield = lower_height - (SHIELD[0] + SHIELD[1]) / 2
    width = max(upper_width, lower_width)
    kit.rect(cell, kit.MET4, lower_width - 0.5, band - (XBAND[1] - XBAND[0]) / 2, width, band + (XBAND[1] - XBAND[0]) / 2)
    kit.rect(cell, kit.MET3, lower_width - 0.5, shield - (SHIELD[1] - SHIELD[0]) / 2, width, shield + (SHIELD[1] - SHIELD[0]) / 2)
    rail = lower_pins["vdd"][1][1]
    kit.rect(cell, kit.MET1, lower_width - 0.5, lower_height - rail[3], width, lower_height - rail[1])

    def mirrored(box):
        return (box[0], lower_height - box[3], box[2], lower_height - box[1])

    def raised(box):
        return (box[0], box[1] + lower_height + ROW_GAP, box[2], box[3] + lower_height + ROW_GAP)

    pins = {}
    for net, rects in upper_pins.items():
        pins[net] = [(layer, raised(box)) for layer, box in rects]
    for net, rects in lower_pins.items():
        key = net if net not in pins else net + "_xp"
        pins[key] = [(layer, mirrored(box)) for layer, box in rects]
    pins["xp"][1] = (kit.MET4, (width - 0.5, band - 0.3, width, band + 0.3))
    pins["vss_xp"][1] = (kit.MET3, (width - 0.5, shield - 1.15, width, shield + 1.15))
    pins["vdd_xp"][1] = (kit.MET1, (width - 0.5, lower_height - rail[3], width, lower_height - rail[1]))
    pins["width"] = width
    pins["height"] = lower_height + ROW_GAP + upper_height
    return cell, {net: [(layer, tuple(kit.snap(value) for value in box)) for layer, box in rects]
                  if isinstance(rects, list) else rects for net, rects in pins.items()}
