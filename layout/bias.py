#!/usr/bin/env python3
"""Draws the mobsca bias reference as one cell and writes build/gds/bias.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import DIFF, MET1, MET2, MET3, NWELL, TAP  # noqa: E402

# devices of cells/bias.spice, each in its own guard ring
# Magic's w is one finger. It is kept at the schematic's finger width, so the drawn devices fall
# in the same model bins. PMOS gates are contacted at the bottom only and NMOS gates at the top
# only, which leaves the other end free for the sources to reach their rings in metal 1.
RING = dict(guard=1, viagt=100, viagb=100)
UNIT = ("pfet_01v8", dict(w=16, l=2, nf=2, topc=0, **RING))          # xm1
HALF = ("pfet_01v8", dict(w=16, l=2, nf=4, topc=0, **RING))          # xm2 in two halves, one each side of xm1
MIRROR = ("nfet_01v8", dict(w=8, l=4, nf=4, botc=0, **RING))         # xm3 and xm4, fingers A B B A
SENSE = ("pfet_01v8", dict(w=0.42, l=20, nf=1, topc=0, **RING))      # xs1 and xs2
RELEASE = ("nfet_01v8", dict(w=1, l=4, nf=1, botc=0, **RING))        # xs3
INJECTOR = ("nfet_01v8", dict(w=1, l=1, nf=1, botc=0, **RING))       # xs4

# xr between two dummies, drawn straight because a fold would add a second end resistance
RESISTOR = ("res_high_po_1p41", dict(w=1.41, l=35, nx=3, **RING))

# mirror stripes left to right, xm3 (A) outside and xm4 (B) inside
MIRROR_NETS = ["vn", "vss", "vbp", "vss", "vn"]

RAIL = 1.2          # vss and vdd rails along the bottom and top edges
PIN = 1.0           # vbp pin down the left edge
LEFT = 1.6          # left edge of the rings, clear of the vbp pin
WELL_GAP = 1.3      # n-wells of different nets (1.27 minimum)
TAP_GAP = 0.4       # n-well to a p-tap ring (0.13 minimum)
TAP_APART = 0.7     # p-tap rings that stand apart (0.38 between their implants)
TRACK = 1.0         # metal-2 tracks over the PMOS stripes
RISER = 0.8         # metal-3 verticals


def outline(device, x=0.0, y=0.0):
    """A device's ring, well, stripes, gate pads and ring strips, moved by (x, y)."""
    def move(box):
        return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    metal = kit.shapes(device, MET1)
    taps = kit.shapes(device, TAP)
    wells = kit.shapes(device, NWELL)
    bottom = min(metal, key=lambda box: box[1])
    top = max(metal, key=lambda box: box[3])
    inner = [box for box in metal if box not in (bottom, top)]

    # a resistor has no diffusion, and its end pads split about its middle
    diffusion = kit.shapes(device, DIFF)
    if diffusion:
        low, high = diffusion[0][1], diffusion[0][3]
    else:
        low = high = (bottom[1] + top[3]) / 2

    return dict(
        ring=move((min(b[0] for b in taps), min(b[1] for b in taps), max(b[2] for b in taps), max(b[3] for b in taps))),
        well=move(wells[0]) if wells else None,
        stripes=[move(b) for b in inner if b[1] < high and b[3] > low],
        top_pads=[move(b) for b in inner if b[1] >= high],
        bottom_pads=[move(b) for b in inner if b[3] <= low],
        bottom=move(bottom),
        top=move(top),
    )


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def span(box):
    return box[1], box[3]


def put(cell, library, kind, left, low=None, high=None):
    """Place a device by its ring's left edge and the centre of its lower or upper ring strip."""
    device = kit.device(library, kind[0], **kind[1])
    shape = outline(device)
    x = kit.snap(left - shape["ring"][0])
    y = kit.snap(low - middle(shape["bottom"])[1] if low is not None else high - middle(shape["top"])[1])
    kit.place(cell, device, x, y)
    return outline(device, x, y)


def jumper(cell, stripe, pad):
    """Carry a stripe in metal 1 up or down to a pad or ring strip."""
    if pad[1] > stripe[3]:
        kit.rect(cell, MET1, stripe[0], stripe[3], stripe[2], pad[1] + 0.05)
    else:
        kit.rect(cell, MET1, stripe[0], pad[3] - 0.05, stripe[2], stripe[1])


def tab(cell, stripe, side):
    """A via to metal 2 on a metal-1 tab beside a short stripe, towards its ring (-1 left, +1 right)."""
    # A 0.42 um stripe lies too close to its gate pad for a via's enclosure, so the via sits beside it.
    x0, x1 = (stripe[0] - 0.34, stripe[2]) if side < 0 else (stripe[0], stripe[2] + 0.34)
    kit.via_stack(cell, MET1, MET2, x0, stripe[1], x1, stripe[3])
    return (x0, stripe[1], x1, stripe[3])


def vertical(cell, x, y0, y1, width=RISER):
    return kit.rect(cell, MET3, x - width / 2, y0, x + width / 2, y1)


def land(cell, bottom, x, levels, width=RISER):
    """Vias from a lower layer up to a metal-3 vertical at x, over levels (y0, y1)."""
    kit.via_stack(cell, bottom, MET3, x - width / 2, levels[0], x + width / 2, levels[1])


def draw(library):
    cell = gdstk.Cell("bias")
    library.add(cell)

    # The resistor is the tallest part, so its ring strips, centred on the two rails, set the height.
    probe = outline(kit.device(library, RESISTOR[0], **RESISTOR[1]))
    low = RAIL / 2
    height = kit.snap(middle(probe["top"])[1] - middle(probe["bottom"])[1] + RAIL)
    high = height - RAIL / 2

    # PMOS row under the vdd rail
    # xm2's halves sit either side of xm1 for a common centroid. Each device has its own well,
    # because xm2's wells sit on nr and a shared well at vdd would add body effect to xm2.
    pmos = []
    left = LEFT
    for kind in (HALF, UNIT, HALF):
        device = put(cell, library, kind, left, high=high)
        pmos.append(device)
        left = device["well"][2] + WELL_GAP + (device["ring"][0] - device["well"][0])
    halves = [pmos[0], pmos[2]]
    unit = pmos[1]

    # resistor down the right side, and the rails
    resistor = put(cell, library, RESISTOR, pmos[2]["well"][2] + TAP_GAP, low=low)
    width = kit.snap(resistor["ring"][2] + 0.2)
    vss_rail = kit.rect(cell, MET2, 0, 0, width, RAIL)
    vdd_rail = kit.rect(cell, MET2, 0, height - RAIL, width, height)

    # NMOS row on the vss rail
    # xs4 and xs3 share a ring side. The mirror's ring is taller and stands apart, because two
    # rings of different heights laid over each other put their tap contacts too close.
    injector = put(cell, library, INJECTOR, LEFT, low=low)
    release = put(cell, library, RELEASE, injector["ring"][2] - 0.17, low=low)
    mirror = put(cell, library, MIRROR, release["ring"][2] + TAP_APART, low=low)
    kit.rect(cell, MET1, injector["top"][0], injector["top"][1], release["top"][2], release["top"][3])
    shared = (injector["bottom"][0], injector["bottom"][1], release["bottom"][2], release["bottom"][3])
    for strip in (shared, mirror["bottom"], resistor["bottom"]):
        kit.via_stack(cell, MET1, MET2, *strip)

    # start-up pull-up over the mirror, xs2 under xs1 with one ring strip between them
    probe = outline(kit.device(library, SENSE[0], **SENSE[1]))
    lift = middle(probe["bottom"])[1] - probe["well"][1]
    xs2 = put(cell, library, SENSE, LEFT, low=mirror["ring"][3] + TAP_GAP + lift)
    xs1 = put(cell, library, SENSE, LEFT, low=middle(xs2["top"])[1])
    if pmos[0]["well"][1] - xs1["well"][3] < WELL_GAP:
        raise RuntimeError("the start-up well is too close to the PMOS row")

    # PMOS sources up to their rings, xm1's drain down to its gate pads
    for device in pmos:
        for stripe in device["stripes"][0::2]:
            jumper(cell, stripe, device["top"])
    drain = unit["stripes"][1]
    pads = unit["bottom_pads"]
    kit.rect(cell, MET1, pads[0][2] - 0.05, pads[0][1], pads[1][0] + 0.05, drain[1])

    # vbp gate bar across the row and out to the pin
    gate_pads = [pad for device in pmos for pad in device["bottom_pads"]]
    bar = kit.rect(cell, MET1, 0, gate_pads[0][1], gate_pads[-1][2], gate_pads[0][3])
    kit.via_stack(cell, MET1, MET3, 0, bar[1], PIN, bar[3])

    # nr and vn tracks over the PMOS stripes, nr on to the resistor's top end
    stripe = halves[0]["stripes"][0]
    nr_track = (stripe[3] - 0.6 - TRACK, stripe[3] - 0.6)
    vn_track = (stripe[1] + 0.6, stripe[1] + 0.6 + TRACK)
    sources = [s for device in halves for s in device["stripes"][0::2]]
    drains = [s for device in halves for s in device["stripes"][1::2]]
    resistor_top = resistor["top_pads"][1]
    kit.rect(cell, MET2, sources[0][0], nr_track[0], middle(resistor_top)[0] + 0.4, nr_track[1])
    kit.rect(cell, MET2, drains[0][0], vn_track[0], drains[-1][2], vn_track[1])
    for stripe in sources + [resistor_top]:
        kit.via_stack(cell, MET1, MET2, stripe[0], nr_track[0], stripe[2], nr_track[1])
    for stripe in drains:
        kit.via_stack(cell, MET1, MET2, stripe[0], vn_track[0], stripe[2], vn_track[1])

    # xm1's ring into the vdd rail
    kit.via_stack(cell, MET1, MET2, *unit["top"])

    # dummy resistors shorted to their ring, so LVS drops them
    for pads, strip in ((resistor["top_pads"], resistor["top"]), (resistor["bottom_pads"], resistor["bottom"])):
        for pad in (pads[0], pads[2]):
            jumper(cell, pad, strip)

    # xr's bottom end up to vdd, its vias clear of the vss rail
    resistor_bottom = resistor["bottom_pads"][1]
    x_resistor = middle(resistor_bottom)[0]
    kit.via_stack(cell, MET1, MET3, resistor_bottom[0], RAIL + 0.6, resistor_bottom[2], resistor_bottom[3])
    vertical(cell, x_resistor, RAIL + 0.6, height)
    land(cell, MET2, x_resistor, span(vdd_rail))

    # mirror sources down to the ring, A drains up into the gate bar
    for stripe, net in zip(mirror["stripes"], MIRROR_NETS):
        if net == "vss":
            jumper(cell, stripe, mirror["bottom"])
    pads = mirror["top_pads"]
    ends = (mirror["stripes"][0], mirror["stripes"][-1])
    mirror_bar = kit.rect(cell, MET1, ends[0][0], pads[0][1], ends[1][2], pads[0][3])
    for stripe in ends:
        kit.rect(cell, MET1, stripe[0], stripe[3], stripe[2], mirror_bar[3])

    # xs3 and xs4 sources
    for device in (release, injector):
        jumper(cell, device["stripes"][1], device["bottom"])

    # vbp from the mirror's B drain and xs4's drain, on metal 3 along the bottom to the pin
    # The vias start above the vss rail, to keep their metal 2 off it.
    injector_drain = injector["stripes"][0]
    vbp_low = (RAIL + 0.3, injector_drain[3])
    b_drain = mirror["stripes"][2]
    kit.rect(cell, MET3, 0, vbp_low[0], middle(b_drain)[0] + RISER / 2, vbp_low[1])
    for stripe in (b_drain, injector_drain):
        kit.via_stack(cell, MET1, MET3, stripe[0], vbp_low[0], stripe[2], vbp_low[1])
    vbp_pin = kit.rect(cell, MET3, 0, vbp_low[0], PIN, bar[3])

    # vn from xs3's gate to the mirror's first A drain
    gate = release["top_pads"][0]
    gate_x = middle(gate)[0] + 0.8
    a_drain = mirror["stripes"][0]
    kit.via_stack(cell, MET1, MET2, gate_x - 0.3, gate[1], gate_x + 0.3, gate[3])
    kit.via_stack(cell, MET1, MET2, a_drain[0], gate[1], a_drain[2], gate[3])
    kit.rect(cell, MET2, gate_x - 0.3, gate[1] - 0.045, a_drain[2], gate[3] + 0.045)

    # vn riser from the mirror's gate bar through the start-up gates to the PMOS vn track
    x_vn = middle(mirror["top_pads"][0])[0]
    vertical(cell, x_vn, mirror_bar[1] - 0.1, vn_track[1])
    land(cell, MET1, x_vn, span(mirror_bar))
    for device in (xs2, xs1):
        land(cell, MET1, x_vn, span(device["bottom_pads"][0]))
    land(cell, MET2, x_vn, vn_track)

    # s1, xs1's drain down to xs2's source across their shared ring strip
    jumper(cell, xs1["stripes"][0], xs1["top"])
    upper = tab(cell, xs1["stripes"][1], +1)
    lower = tab(cell, xs2["stripes"][1], +1)
    kit.rect(cell, MET2, lower[0], lower[1], upper[2], upper[3])

    # s, xs2's drain down to xs3's drain and xs4's gate
    s_tab = tab(cell, xs2["stripes"][0], -1)
    s_drain = release["stripes"][0]
    x_s = middle(s_drain)[0]
    kit.via_stack(cell, MET1, MET2, s_drain[0], vbp_low[0], s_drain[2], s_drain[3])
    kit.rect(cell, MET2, x_s - 0.16, vbp_low[0], x_s + 0.16, s_tab[3])
    kit.rect(cell, MET2, s_tab[0], s_tab[1], x_s + 0.16, s_tab[3])
    injector_gate = injector["top_pads"][0]
    x_gate = middle(injector_gate)[0]
    kit.via_stack(cell, MET1, MET2, x_gate - 0.16, injector_gate[1], x_gate + 0.16, injector_gate[3])
    kit.rect(cell, MET2, x_gate - 0.16, injector_gate[1] - 0.045, x_s + 0.16, injector_gate[3] + 0.045)

    # vdd down through xm1 to the start-up ring
    x_vdd = middle(unit["stripes"][0])[0] + 1.0
    vertical(cell, x_vdd, xs1["top"][1] - 0.07, height)
    land(cell, MET1, x_vdd, span(xs1["top"]))
    land(cell, MET2, x_vdd, span(vdd_rail))

    # port labels
    pins = dict(vdd=[(MET2, vdd_rail)], vss=[(MET2, vss_rail)], vbp=[(MET3, vbp_pin)])
    for net, [(layer, box)] in pins.items():
        kit.label(cell, layer, net, *middle(box))
    return cell, pins


if __name__ == "__main__":
    kit.write(draw, "bias")
