#!/usr/bin/env python3
"""Draws the mobsca core (caparray, swnet and ota) as one cell and writes build/gds/core.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import caparray  # noqa: E402
import kit  # noqa: E402
import ota  # noqa: E402
import swnet  # noqa: E402
from kit import MET1, MET2, MET3, MET4  # noqa: E402

CHANNEL = 9.5             # caparray to swnet: the x and xp columns, bottom-plate jogs, vref and inn
GAP_OTA = 10.0            # swnet to ota: the xp jog, vdd and vss
SHIELD = 1.15             # half width of a vss shield under x or xp
LINE = 0.4
JOG_PITCH = 0.8

# x's route round the array carries about 25 fF more than xp's, which turns a common-mode step
# into an output error. A metal-4 plate on xp over vss, about 0.8 fF per um, makes up the difference.
XP_TRIM_LENGTH = 30.0
XP_TRIM_WIDTH = 8.0


def moved(rects, dx, dy):
    return [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in rects]


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def shielded(cell, points, width, head=0.0, tail=0.0):
    """A metal-4 path over a metal-3 vss shield of the same course, the shield trimmed at either end."""
    kit.wire(cell, MET4, points, width)

    def trimmed(end, toward, length):
        step = (toward[0] > end[0]) - (toward[0] < end[0]), (toward[1] > end[1]) - (toward[1] < end[1])
        return (end[0] + step[0] * length, end[1] + step[1] * length)

    course = [trimmed(points[0], points[1], head)] + points[1:-1] + [trimmed(points[-1], points[-2], tail)]
    kit.wire(cell, MET3, course, 2 * SHIELD)


def draw(library):
    core = gdstk.Cell("core")
    library.add(core)
    array_cell, array = caparray.draw(library)
    switch_cell, switch_pins = swnet.draw(library)
    amplifier_cell, amplifier_pins = ota.draw(library)

    # placement: swnet between the array's trunks, the OTA's vm level with the x band
    # swnet's bot and y lanes must lie above the array's y trunk and its botn lanes below the botn
    # trunks, because a jog that turned the other way would cross the vref and inn lanes.
    array_right = array_cell.bounding_box()[1][0]
    x_band = middle(switch_pins["x"][0][1])[1]
    trunks = (middle(array["y"][0][1])[1] + middle(array["botn_a"][0][1])[1]) / 2
    lanes = (middle(switch_pins["lane_y"][0][1])[1] + middle(switch_pins["lane_botn_a"][0][1])[1]) / 2
    switch_dx = array_right + CHANNEL
    switch_dy = kit.snap(trunks - lanes)
    switch_right = switch_dx + switch_pins["width"]
    amplifier_dx = switch_right + GAP_OTA
    amplifier_dy = kit.snap(x_band + switch_dy - middle(amplifier_pins["vm"][0][1])[1])
    kit.place(core, array_cell, 0, 0)
    kit.place(core, switch_cell, switch_dx, switch_dy)
    kit.place(core, amplifier_cell, amplifier_dx, amplifier_dy)
    switches = {net: moved(rects, switch_dx, switch_dy) for net, rects in switch_pins.items() if isinstance(rects, list)}
    amplifier = {net: moved(rects, amplifier_dx, amplifier_dy) for net, rects in amplifier_pins.items()}

    # x and xp, each alone on metal 4 over vss, down and up the first channel and on through swnet
    # Their shields start just inside the array's edge, because Magic wants 1.34 um from a ring
    # unit's capm to other metal 3.
    column = array_right + 2.0
    for net in ("x", "xp"):
        exit_y = middle(array[net][0][1])[1]
        band_y = middle(switches[net][0][1])[1]
        shielded(core, [(array_right - 0.5, exit_y), (column, exit_y), (column, band_y), (switch_dx + 0.5, band_y)], 1.0,
                 head=1.35)

    # xp trim plate, right of the xp column where nothing moves
    xp_exit = middle(array["xp"][0][1])[1]
    kit.rect(core, MET4, column, xp_exit - XP_TRIM_WIDTH / 2, column + XP_TRIM_LENGTH, xp_exit + XP_TRIM_WIDTH / 2)
    kit.rect(core, MET3, column, xp_exit - XP_TRIM_WIDTH / 2 - 1.0, column + XP_TRIM_LENGTH + 1.0,
             xp_exit + XP_TRIM_WIDTH / 2 + 1.0)

    vm = amplifier["vm"][0][1]
    vp = amplifier["vp"][0][1]
    x_y = middle(switches["x"][1][1])[1]
    xp_y = middle(switches["xp"][1][1])[1]
    vp_y = middle(vp)[1]
    xp_column = switch_right + 3.0
    shielded(core, [(switch_right - 0.5, x_y), (vm[0] - 0.6, x_y)], 0.6, tail=1.6)
    kit.rect(core, MET4, vm[0] - 1.0, x_y - 0.3, vm[0] + 3.5, x_y + 0.3)
    kit.via_stack(core, MET2, MET4, vm[0] + 0.5, x_y - 0.3, vm[0] + 3.5, x_y + 0.3)
    shielded(core, [(switch_right - 0.5, xp_y), (xp_column, xp_y), (xp_column, vp_y), (vp[0] - 0.6, vp_y)], 0.6, tail=1.6)
    kit.rect(core, MET4, vp[0] - 1.0, vp_y - 0.3, vp[0] + 3.5, vp_y + 0.3)
    kit.via_stack(core, MET2, MET4, vp[0] + 0.5, vp_y - 0.3, vp[0] + 3.5, vp_y + 0.3)

    # bottom plates to swnet's lanes
    # Each side's wires keep the order of their trunks and jog so that they never cross: the
    # outermost trunk, which has the furthest lane, turns first.
    jogs = {}
    for group in (("y", "bot_a", "bot_b"), ("botn_b", "botn_a")):
        rising = middle(switches["lane_" + group[0]][0][1])[1] > middle(array[group[0]][0][1])[1]
        order = sorted(group, key=lambda net: middle(array[net][0][1])[1], reverse=rising)
        for index, net in enumerate(order):
            jogs[net] = array_right + 6.5 + JOG_PITCH * index
    for net, x in jogs.items():
        trunk = array[net][0][1]
        target = switches["lane_" + net][0][1]
        trunk_y, lane_y = middle(trunk)[1], middle(target)[1]
        kit.rect(core, MET2, array_right - 0.5, trunk[1], x + LINE / 2, trunk[3])
        kit.rect(core, MET2, x - LINE / 2, min(trunk_y, lane_y) - LINE / 2, x + LINE / 2, max(trunk_y, lane_y) + LINE / 2)
        kit.rect(core, MET2, x - LINE / 2, target[1], switch_dx + 0.5, target[3])

    # vref and inn join the two rows on metal 1, under every wire of the channel
    vref_column = array_right + 4.5
    inn_column = array_right + 5.5
    vref_trunk = array["vref"][0][1]
    kit.rect(core, MET2, array_right - 0.5, vref_trunk[1], vref_column + LINE / 2, vref_trunk[3])
    for net, x, lanes, extra in (("vref", vref_column, ("lane_vref", "lane_vref_xp"), [middle(vref_trunk)[1]]),
                                 ("inn", inn_column, ("lane_inn", "lane_inn_xp"), [])):
        levels = [middle(switches[lane][0][1])[1] for lane in lanes] + extra
        kit.rect(core, MET1, x - LINE / 2, min(levels) - LINE / 2, x + LINE / 2, max(levels) + LINE / 2)
        for level in levels:
            kit.via_stack(core, MET1, MET2, x - LINE / 2, level - LINE / 2, x + LINE / 2, level + LINE / 2)
        for lane in lanes:
            box = switches[lane][0][1]
            kit.rect(core, MET2, x - LINE / 2, box[1], switch_dx + 0.5, box[3])

    # vdd, both rows' rails joined by a column of their own. The OTA's rail stays apart as vdda,
    # which the top level joins to vdd, so that a bench can step either supply alone.
    vdd_column = switch_right + 6.0
    for rail in ("vdd", "vdd_xp"):
        box = switches[rail][1][1]
        kit.rect(core, MET1, box[0], box[1], vdd_column + 0.3, box[3])
        kit.via_stack(core, MET1, MET2, vdd_column - 0.3, box[1], vdd_column + 0.3, box[3])
    low = switches["vdd_xp"][1][1][1]
    high = switches["vdd"][1][1][3]
    vdd_pin = (vdd_column - 0.3, min(low, high), vdd_column + 0.3, max(low, high))
    kit.rect(core, MET2, *vdd_pin)

    # vss, the xp shield down to the OTA's rail
    rail = amplifier["vss"][0][1]
    vss_column = switch_right + 8.0
    kit.rect(core, MET2, vss_column - 0.3, rail[1], vss_column + 0.3, xp_y)
    kit.via_stack(core, MET2, MET3, vss_column - 0.3, xp_y - 0.8, vss_column + 0.3, xp_y + 0.8)
    kit.rect(core, MET3, xp_column, xp_y - SHIELD, vss_column + 0.3, xp_y + SHIELD)
    kit.rect(core, MET2, vss_column - 0.3, rail[1], rail[0] + 1.0, rail[3])

    # port labels, and labels that name x and xp in the extracted netlist
    ports = {
        "vdd": (MET2, vdd_pin), "vdda": amplifier["vdd"][0], "vss": array["vss"][0], "inp": switches["inp"][0],
        "inn": switches["inn"][0], "vref": switches["vref"][0], "vrefp": switches["vrefp"][0],
        "vbp": amplifier["vbp"][0], "out": switches["out"][0], "oo": amplifier["out"][0],
        "oa": switches["oa"][0], "x": switches["x"][0], "xp": switches["xp"][0],
    }
    for clock in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p1g", "p1gb", "p2g", "p2gb", "g5", "g5b"):
        ports[clock] = switches[clock][0]
    for net, (layer, box) in ports.items():
        kit.label(core, layer, net, *middle(box))
    return core


if __name__ == "__main__":
    kit.write(draw, "core")
