"""Layout of the ota block: input pair, mirror, second stage, stacked current sources, Cc and Rz."""

import gdstk

import kit
from kit import MET1, MET2, MET3, MET4, NWELL

# sizes of cells/ota.spice: total width of one device, length, finger width
PAIR = dict(w=200, l=1, finger=10)                 # xm1, xm2
MIRROR = dict(w=180, l=2, finger=22.5)             # xm3, xm4
SECOND = dict(w=450, l=2, finger=10)               # xm6
TAIL = dict(w=1600, l=2, finger=16, piece=50)      # xmt over xmu, fingers of one stacked piece
SOURCE = dict(w=960, l=2, finger=16, piece=30)     # xm8, in two pieces
SOURCE_TOP = dict(w=384, l=1, finger=16)           # xm7, one piece beside them
RZ_LENGTH = 7
CC_UNITS = [30] * 6 + [15]

STACK_ROW = 2                            # stacked pieces in a row
LEFT = 6.0                               # margin for the left pins
RAIL = 2.5                               # supply rail height
RISER = 1.0                              # met3 riser width
XP_STRAP_LENGTH = 34.0                   # about 0.09 fF of xp to vdd per um


def fingers(size, parts):
    count, rest = divmod(size["w"], size["finger"] * parts)
    if rest:
        raise ValueError(f"{size} does not split into {parts} pieces")
    return int(count)


def mos(library, kind, size, nf):
    return kit.device(library, kind, w=size["finger"], l=size["l"], nf=nf, guard=1, viagt=100, viagb=100)


# device outline

def geometry(device, x, y):
    """Stripes, gate pads, ring strips and ring of a placed device, in the parent's coordinates."""
    def move(box):
        return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    metal = kit.shapes(device, MET1)
    stripes = [move(b) for b in metal if b[3] - b[1] > 1]
    flat = [b for b in metal if b[3] - b[1] <= 1]
    low = min(b[1] for b in flat)
    high = max(b[1] for b in flat)
    taps = kit.shapes(device, kit.TAP)
    return dict(
        stripes=sorted(stripes),
        top=sorted(move(b) for b in flat if 0 < b[1] < high),
        bottom=sorted(move(b) for b in flat if low < b[1] < 0),
        strips=[move(b) for b in flat if b[1] in (low, high)],
        ring=move((min(b[0] for b in taps), min(b[1] for b in taps), max(b[2] for b in taps), max(b[3] for b in taps))),
    )


def row(cell, devices, x, y):
    """Devices left to right at height y, each guard ring laid over its neighbour's."""
    pieces = []
    for device in devices:
        taps = kit.shapes(device, kit.TAP)
        left = min(b[0] for b in taps)
        origin = x - left if not pieces else pieces[-1]["ring"][2] - 0.17 - left
        kit.place(cell, device, origin, y)
        pieces.append(geometry(device, origin, y))
    return pieces


def ring_width(device):
    taps = kit.shapes(device, kit.TAP)
    return max(b[2] for b in taps) - min(b[0] for b in taps)


def span(pieces):
    return pieces[0]["ring"][0], pieces[-1]["ring"][2]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# straps and risers

def track(cell, pieces, nets, net, y0, y1, x0=None, x1=None):
    """A met2 bar across the stripes, with vias to every stripe of one net."""
    stripes = [s for piece, names in zip(pieces, nets) for s, name in zip(piece["stripes"], names)]
    chosen = [s for piece, names in zip(pieces, nets) for s, name in zip(piece["stripes"], names) if name == net]
    kit.rect(cell, MET2, stripes[0][0] if x0 is None else x0, y0, stripes[-1][2] if x1 is None else x1, y1)
    for s in chosen:
        kit.via_stack(cell, MET1, MET2, s[0], y0, s[2], y1)


def gate_bar(cell, pads):
    """Gate pads of one net joined in met1 along their row."""
    kit.rect(cell, MET1, pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])


def side_strips(pieces, side):
    """The ring strips of a row on one side, as one box; the pieces' own strips leave 50 nm gaps."""
    middle = (pieces[0]["ring"][1] + pieces[0]["ring"][3]) / 2
    strips = [s for piece in pieces for s in piece["strips"] if (s[1] > middle) == (side == "top")]
    return (min(s[0] for s in strips), strips[0][1], max(s[2] for s in strips), strips[0][3])


def join_strips(cell, pieces):
    for side in ("top", "bottom"):
        kit.rect(cell, MET1, *side_strips(pieces, side))


def ring_straps(cell, pieces, side):
    """Vias from the ring strip on one side to met2; returns the strap's y range."""
    strip = side_strips(pieces, side)
    kit.via_stack(cell, MET1, MET2, *strip)
    y = (strip[1] + strip[3]) / 2
    return y - 0.16, y + 0.16


def riser(cell, x, landings, width=RISER):
    """A met3 riser at x with via2 onto each met2 range in landings."""
    low = min(y0 for y0, _ in landings)
    high = max(y1 for _, y1 in landings)
    kit.rect(cell, MET3, x - width / 2, low, x + width / 2, high)
    for y0, y1 in landings:
        kit.via_stack(cell, MET2, MET3, x - width / 2, y0, x + width / 2, y1)


def pad_riser(cell, pad, landing, width=0.4):
    """Gate pad to a met2 track through met3."""
    x, y = centre(pad)
    kit.via_stack(cell, MET1, MET3, x - 0.185, pad[1], x + 0.185, pad[3])
    kit.rect(cell, MET3, x - width / 2, min(y, landing[0]), x + width / 2, max(y, landing[1]))
    kit.via_stack(cell, MET2, MET3, x - width / 2, landing[0], x + width / 2, landing[1])


def tie_dummy(cell, piece):
    """Stripes and gate of a dummy shorted to its ring."""
    stripes = piece["stripes"]
    low = min(s[1] for s in piece["strips"])
    high = max(s[3] for s in piece["strips"])
    kit.rect(cell, MET1, stripes[0][0], low, stripes[-1][2], high)


def alternate(count, first, second):
    return [first if index % 2 == 0 else second for index in range(count)]


# rows

def nmos_row(cell, library, y):
    dummy = mos(library, "nfet_01v8_lvt", MIRROR, 1)
    unit = mos(library, "nfet_01v8_lvt", MIRROR, fingers(MIRROR, 2))
    second = mos(library, "nfet_01v8_lvt", SECOND, fingers(SECOND, 1))
    pieces = row(cell, [dummy, unit, unit, unit, unit, dummy, second], LEFT, y)
    join_strips(cell, pieces)
    mirror = pieces[1:5]
    ms = len(mirror[0]["stripes"])
    nets = [["vss"] * 2] + [alternate(ms, "vss", d) for d in ("d1", "d2", "d2", "d1")] + [["vss"] * 2]
    nets.append(alternate(len(pieces[6]["stripes"]), "vss", "out"))
    for piece in (pieces[0], pieces[5]):
        tie_dummy(cell, piece)

    tracks = dict(a=(y + 2.3, y + 4.3), b=(y - 1.0, y + 1.0), c=(y - 4.3, y - 2.3))
    track(cell, mirror, nets[1:5], "d1", *tracks["a"])
    out_end = pieces[6]["ring"][2] + 1.2
    track(cell, pieces[6:], nets[6:], "out", *tracks["a"], x1=out_end)
    track(cell, pieces, nets, "d2", *tracks["b"])
    track(cell, pieces, nets, "vss", *tracks["c"])

    # mirror gates on d1, second-stage gates on d2
    gate_bar(cell, [p for piece in mirror for p in piece["top"]])
    gate_bar(cell, pieces[6]["bottom"])
    for finger in range(4, len(pieces[6]["bottom"]), 8):
        pad_riser(cell, pieces[6]["bottom"][finger], tracks["b"])

    # sources to the rail
    rail = ring_straps(cell, pieces, "bottom")
    for piece, names in zip(pieces[1:], nets[1:]):
        for index in range(0, len(names) - 1, 8 if len(names) > 8 else 2):
            if names[index] == "vss" and piece is not pieces[5]:
                riser(cell, centre(piece["stripes"][index])[0], [tracks["c"], rail])
    return pieces, tracks, out_end


def pair_row(cell, library, y):
    dummy = mos(library, "pfet_01v8_lvt", PAIR, 1)
    unit = mos(library, "pfet_01v8_lvt", PAIR, fingers(PAIR, 2))
    pieces = row(cell, [dummy, unit, unit, unit, unit, dummy], LEFT, y)
    join_strips(cell, pieces)
    middle = pieces[1:5]
    count = len(middle[0]["stripes"])
    nets = [alternate(count, "tail", d) for d in ("d1", "d2", "d2", "d1")]
    for piece in (pieces[0], pieces[5]):
        tie_dummy(cell, piece)

    tracks = dict(tail=(y + 2.3, y + 4.3), d1=(y - 1.0, y + 1.0), d2=(y - 4.3, y - 2.3))
    for net, (y0, y1) in tracks.items():
        track(cell, middle, nets, net, y0, y1)

    # vm on the outer pieces from the top, vp on the inner pieces from the bottom
    gates = {}
    for net, side, chosen in (("vm", "top", (0, 3)), ("vp", "bottom", (1, 2))):
        pads = [p for index in chosen for p in middle[index][side]]
        for p in pads:
            kit.via_stack(cell, MET1, MET2, *p)
        y_mid = centre(pads[0])[1]
        kit.rect(cell, MET2, 0, y_mid - 0.16, pads[-1][2], y_mid + 0.16)
        gates[net] = (MET2, kit.rect(cell, MET2, 0, y_mid - 0.2, LEFT - 2, y_mid + 0.2))
    return pieces, tracks, gates


def current_sources(cell, library, y_first, gap):
    """Stacked tail rows, then the second-stage source row on top."""
    rows = []
    y = y_first
    height = TAIL["finger"] / 2
    for _ in range(2 * fingers(TAIL, TAIL["piece"]) // STACK_ROW):
        device = mos(library, "pfet_01v8", TAIL, TAIL["piece"])
        pieces = row(cell, [device] * STACK_ROW, LEFT, y)
        nets = [[("vdd", "mt", "tail", "mt")[index % 4] for index in range(len(p["stripes"]))] for p in pieces]
        tracks = dict(tail=(y - height + 0.5, y - 3.5), mt=(y - 1.8, y + 1.8), vdd=(y + 3.5, y + height - 0.5))
        for net, (y0, y1) in tracks.items():
            track(cell, pieces, nets, net, y0, y1)
        rows.append(finish_row(cell, pieces, tracks))
        ring = pieces[0]["ring"]
        y += ring[3] - ring[1] + gap

    # xm8 in two pieces and xm7 beside them, shorter and narrower, so that out carries less of the
    # supply's junction and overlap. Narrow tracks, because each one crosses the out stripes, and
    # vdd and m7 move with the OTA's supply.
    # The row ends where the tail rows end, so that xm7 sits next to Cc.
    lower = mos(library, "pfet_01v8", SOURCE, SOURCE["piece"])
    upper = mos(library, "pfet_01v8", SOURCE_TOP, fingers(SOURCE_TOP, 1))
    devices = [lower] * fingers(SOURCE, SOURCE["piece"]) + [upper]
    width = sum(ring_width(device) for device in devices) - 0.17 * (len(devices) - 1)
    pieces = row(cell, devices, span(rows[0][0])[1] - width, y)
    nets = [alternate(len(p["stripes"]), "vdd", "m7") for p in pieces[:-1]]
    nets.append(alternate(len(pieces[-1]["stripes"]), "m7", "out"))
    tracks = dict(vdd=(y - 6.0, y - 5.0), m7=(y - 0.5, y + 0.5), out=(y + 4.75, y + 5.25))
    track(cell, pieces[:-1], nets[:-1], "vdd", *tracks["vdd"])
    track(cell, pieces, nets, "m7", *tracks["m7"])
    track(cell, pieces[-1:], nets[-1:], "out", *tracks["out"])
    rows.append(finish_row(cell, pieces, tracks))
    return rows


def finish_row(cell, pieces, tracks):
    """Ring strips and the vbp gate bar of a current-source row, and its entry in the row list."""
    join_strips(cell, pieces)
    pads = [p for piece in pieces for p in piece["top"]]
    if len({(p[1], p[3]) for p in pads}) != 1:
        raise ValueError("the gate pads of a current-source row are not level")
    kit.rect(cell, MET1, 0, pads[0][1], pads[-1][2], pads[0][3])
    return pieces, tracks, centre(pads[0])[1]


# Miller capacitor and nulling resistor

def miller(cell, library, x, bus):
    """Cc units in columns of three above a cz bus, bottom plates (out) joined in met3 and top plates (cz) in met4."""
    pitch_x, pitch_y = 32.86, 31.4
    y = bus[1] + 0.4
    plates = []
    for index, side in enumerate(CC_UNITS):
        unit = kit.device(library, "cap_mim_m3_1", w=side, l=side)
        column, level = divmod(index, 3)
        cx = x + 15.93 + column * pitch_x
        cy = y + 15.2 + level * pitch_y
        kit.place(cell, unit, cx, cy)
        bottom = kit.shapes(unit, MET3)[0]
        top = max(kit.shapes(unit, MET4), key=lambda b: b[2] - b[0])
        plates.append(dict(column=column, level=level,
                           bottom=(bottom[0] + cx, bottom[1] + cy, bottom[2] + cx, bottom[3] + cy),
                           top=(top[0] + cx, top[1] + cy, top[2] + cx, top[3] + cy)))

    # The bottom-plate contact strip on met4 at each unit's right keeps the top plates from
    # joining sideways, so they join up the columns and through the bus.
    for a in plates:
        for b in plates:
            if b["column"] == a["column"] and b["level"] == a["level"] + 1:
                kit.rect(cell, MET3, max(a["bottom"][0], b["bottom"][0]), a["bottom"][3],
                         min(a["bottom"][2], b["bottom"][2]), b["bottom"][1])
                kit.rect(cell, MET4, a["top"][0] + 2, a["top"][3], a["top"][0] + 20, b["top"][1])
            if b["column"] == a["column"] + 1 and b["level"] == a["level"]:
                kit.rect(cell, MET3, a["bottom"][2], max(a["bottom"][1], b["bottom"][1]),
                         b["bottom"][0], min(a["bottom"][3], b["bottom"][3]))
    for p in plates:
        if p["level"] == 0:
            kit.rect(cell, MET4, p["top"][0] + 2, bus[0], p["top"][0] + 10, p["top"][1])
    return plates


def nulling(cell, library, x, y):
    device = kit.device(library, "res_high_po_2p85", w=2.85, l=RZ_LENGTH, guard=1, viagb=100)
    taps = kit.shapes(device, kit.TAP)
    origin = x - min(b[0] for b in taps)
    kit.place(cell, device, origin, y)
    ends = sorted(b for b in kit.shapes(device, MET1) if b[3] - b[1] > 1)
    ends = sorted(((b[0] + origin, b[1] + y, b[2] + origin, b[3] + y) for b in ends), key=lambda b: b[1])
    strip = min(kit.shapes(device, MET1), key=lambda b: b[1])
    strip = (strip[0] + origin, strip[1] + y, strip[2] + origin, strip[3] + y)
    kit.via_stack(cell, MET1, MET2, *strip)
    ring = (min(b[0] for b in taps) + origin, min(b[1] for b in taps) + y,
            max(b[2] for b in taps) + origin, max(b[3] for b in taps) + y)
    return ends[0], ends[1], ring


# block

def draw(library):
    cell = gdstk.Cell("ota")
    library.add(cell)

    # NMOS row on the vss rail
    probe = mos(library, "nfet_01v8_lvt", MIRROR, 1)
    y_nmos = RAIL - 0.16 - centre(min(kit.shapes(probe, MET1), key=lambda b: b[1]))[1]
    nmos, ntracks, out_end = nmos_row(cell, library, y_nmos)

    # Rz beside the second stage, ring on the same rail
    probe = kit.device(library, "res_high_po_2p85", w=2.85, l=RZ_LENGTH, guard=1, viagb=100)
    y_rz = RAIL - 0.16 - centre(min(kit.shapes(probe, MET1), key=lambda b: b[1]))[1]
    cz_end, d2_end, rz_ring = nulling(cell, library, nmos[-1]["ring"][2] + 2.5, y_rz)
    x_rz = centre(d2_end)[0]
    kit.rect(cell, MET2, nmos[-1]["stripes"][-1][0], ntracks["b"][0], x_rz + 1.0, ntracks["b"][1])
    kit.rect(cell, MET2, x_rz - 1.0, ntracks["b"][0], x_rz + 1.0, d2_end[3])
    kit.via_stack(cell, MET1, MET2, *d2_end)

    # input pair above
    probe = mos(library, "pfet_01v8_lvt", PAIR, 1)
    half = kit.shapes(probe, NWELL)[0][3]
    y_pair = nmos[0]["ring"][3] + 4.0 + half
    pair, ptracks, gates = pair_row(cell, library, y_pair)

    # xp trim: a vdd strap on the pair's lower ring beside xp's gate bar, which balances the two
    # inputs' coupling to the supply within 0.1 fF (the outer pieces, x's, sit beside the dummies)
    strip = side_strips(pair, "bottom")
    kit.via_stack(cell, MET1, MET2, strip[0], strip[1], strip[0] + XP_STRAP_LENGTH, strip[3])
    pair_span = span(pair)

    # current sources above the pair, wells merged
    probe = mos(library, "pfet_01v8", TAIL, TAIL["piece"])
    well = kit.shapes(probe, NWELL)[0]
    tap = max(b[3] for b in kit.shapes(probe, kit.TAP))
    rows = current_sources(cell, library, y_pair + half + 2.0 - well[1], 2.0 + 2 * (well[3] - tap))
    kit.rect(cell, NWELL, pair_span[0], y_pair + half - 0.1, pair_span[1], y_pair + half + 2.1)
    for (below, _, _), (above, _, _) in zip(rows, rows[1:]):
        x0, x1 = span(below)
        kit.rect(cell, NWELL, x0, below[0]["ring"][3], x1, above[0]["ring"][1])

    # vdd straps between the wells and the rail on top
    # The pair's strap starts in metal 1 and rises to metal 2 only near the tail row, because a
    # metal 2 strap on the pair's ring ran beside x's gate bar and coupled it to vdd about 6 fF
    # more than xp.
    straps = []
    pair_strip = side_strips(pair, "top")
    tail_strip = side_strips(rows[0][0], "bottom")
    kit.rect(cell, MET1, pair_span[0], pair_strip[1], pair_span[1], tail_strip[3])
    upper = ring_straps(cell, rows[0][0], "bottom")
    straps.append((tail_strip[1] - 1.0, upper[1], pair_span))
    for (below, _, _), (above, _, _) in zip(rows, rows[1:]):
        lower = ring_straps(cell, below, "top")
        upper = ring_straps(cell, above, "bottom")
        straps.append((lower[0], upper[1], span(below)))
    for y0, y1, (x0, x1) in straps:
        kit.rect(cell, MET2, x0, y0, x1, y1)
    top = ring_straps(cell, rows[-1][0], "top")
    x_right = span(rows[0][0])[1]
    vdd_rail = kit.rect(cell, MET2, 0, top[0], x_right, top[0] + RAIL)
    vss_rail = kit.rect(cell, MET2, 0, 0, rz_ring[2], RAIL)

    # risers
    # Places are 5 um apart. vdd takes the odd ones, and tail and mt, which run lower down, share
    # the even ones between them.
    middle = (pair[1]["ring"][0] + 1.5, pair[4]["ring"][2] - 1.5)
    places = [x for x in range(int(LEFT) + 6, int(x_right) - 2, 5)]
    tail_places = [x for x in places[::2] if middle[0] < x < middle[1]]
    for x in tail_places[::2]:
        riser(cell, x, [ptracks["tail"]] + [tracks["tail"] for _, tracks, _ in rows if "tail" in tracks])
    for x in [x for x in places[::2] if x not in tail_places[::2]][1::2]:
        riser(cell, x, [tracks["mt"] for _, tracks, _ in rows if "mt" in tracks])
    # No vdd riser crosses xm7, whose out track would see it.
    upper_ring = rows[-1][0][-1]["ring"]
    lower_right = rows[-1][0][-2]["ring"][2]
    for x in places[1::2]:
        if upper_ring[0] - 1.0 < x < upper_ring[2] + 1.0:
            continue
        landings = [(vdd_rail[1] + 0.4, vdd_rail[3] - 0.4)] + [tracks["vdd"] for _, tracks, _ in rows[:-1]]
        if span(rows[-1][0])[0] + 1.0 < x < lower_right - 1.0:
            landings.append(rows[-1][1]["vdd"])
        landings += [(y0, y1) for y0, y1, (x0, x1) in straps if x0 + 1 < x < x1 - 1]
        riser(cell, x, landings)

    # d1 and d2 down to the mirror
    mirror_pads = [p for piece in nmos[1:5] for p in piece["top"]]
    width = middle[1] - middle[0]
    for share in (0.3, 0.7):
        pad = min(mirror_pads, key=lambda p: abs(centre(p)[0] - middle[0] - share * width))
        x = centre(pad)[0]
        kit.via_stack(cell, MET1, MET3, x - 0.185, pad[1], x + 0.185, pad[3])
        riser(cell, x, [ptracks["d1"], ntracks["a"]])
    for share in (0.45, 0.55):
        riser(cell, middle[0] + share * width, [ptracks["d2"], ntracks["b"]])

    # Miller capacitor right of the rows, clear of the source row's well
    source_right = span(rows[-1][0])[1]
    x_array = max(x_right, source_right, rz_ring[2]) + 3.0
    bus = (cz_end[1] + 0.3, cz_end[3] - 0.3)
    plates = miller(cell, library, x_array, bus)
    kit.via_stack(cell, MET1, MET4, *cz_end)
    kit.rect(cell, MET4, cz_end[0], bus[0], max(p["top"][0] + 10 for p in plates), bus[1])

    # out from the second stage below and from the source row's end, each straight to Cc
    # The source row's out track leaves past the ring rather than rising over the vdd rail, which
    # put 33 fF of the OTA's supply on out.
    first = [p for p in plates if p["column"] == 0]
    y_out = max(nmos[0]["ring"][3], rz_ring[3]) + 2.0
    riser(cell, out_end - 0.6, [ntracks["a"], (y_out - 1.0, y_out + 1.0)])
    kit.rect(cell, MET3, out_end - 1.1, y_out - 1.0, first[0]["bottom"][0] + 1.0, y_out + 1.0)
    out_track = rows[-1][1]["out"]
    exit_x = source_right + 1.5
    kit.rect(cell, MET2, source_right - 1.0, out_track[0], exit_x + 0.5, out_track[1])
    top_plate = first[-1]["bottom"]
    out_pin = kit.rect(cell, MET3, exit_x - 0.5, top_plate[3] - 1.0, top_plate[0] + 1.0, out_track[1])
    kit.via_stack(cell, MET2, MET3, exit_x - 0.5, out_track[0], exit_x + 0.5, out_track[1])

    # vbp down the left edge
    pad_rows = [y for _, _, y in rows]
    for y in pad_rows:
        kit.via_stack(cell, MET1, MET3, 0, y - 0.115, 1.2, y + 0.115)
    vbp = kit.rect(cell, MET3, 0, pad_rows[0] - 0.185, 1.2, pad_rows[-1] + 0.185)

    pins = dict(
        vdd=[(MET2, vdd_rail)],
        vss=[(MET2, vss_rail)],
        vp=[gates["vp"]],
        vm=[gates["vm"]],
        out=[(MET3, out_pin)],
        vbp=[(MET3, vbp)],
    )
    return cell, pins
