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

GAP_SWITCHES = 8.6        # caparray to swnet, room for bot and y
GAP_OTA = 12.1            # swnet to ota, room for vref and vdd


def moved(rects, dx, dy):
    return [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in rects]


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def draw(library):
    core = gdstk.Cell("core")
    library.add(core)
    array_cell, array_pins = caparray.draw(library)
    switch_cell, switch_pins = swnet.draw(library)
    amplifier_cell, amplifier_pins = ota.draw(library)

    # placement: x on one metal-4 line from the array through swnet to the OTA's vm
    array_x = array_pins["x"][0][1]
    switch_left_x = next(box for _, box in switch_pins["x"] if box[0] == 0)
    array_right = array_cell.bounding_box()[1][0]
    switch_dx = array_right + GAP_SWITCHES
    switch_dy = middle(array_x)[1] - middle(switch_left_x)[1]
    switch_right = switch_dx + switch_cell.bounding_box()[1][0]
    amplifier_dx = switch_right + GAP_OTA
    amplifier_dy = middle(array_x)[1] - middle(amplifier_pins["vm"][0][1])[1]
    kit.place(core, array_cell, 0, 0)
    kit.place(core, switch_cell, switch_dx, switch_dy)
    kit.place(core, amplifier_cell, amplifier_dx, amplifier_dy)
    array = array_pins
    switches = {net: moved(rects, switch_dx, switch_dy) for net, rects in switch_pins.items()}
    amplifier = {net: moved(rects, amplifier_dx, amplifier_dy) for net, rects in amplifier_pins.items()}

    # x, alone on metal 4
    x_low, x_high = switch_left_x[1] + switch_dy, switch_left_x[3] + switch_dy
    kit.rect(core, MET4, array_right - 0.5, x_low, switch_dx + 0.5, x_high)
    vm = amplifier["vm"][0][1]
    kit.rect(core, MET4, switch_right - 0.5, x_low, vm[0] + 3.5, x_high)
    kit.via_stack(core, MET2, MET4, vm[0] + 0.5, x_low, vm[0] + 3.5, x_high)

    # vss, array band to the OTA rail
    rail = amplifier["vss"][0][1]
    kit.rect(core, MET2, array_right - 1.0, rail[1], rail[0] + 1.0, rail[3])

    # vss shield under x, from swnet's shield down to that rail
    # It stops 1.3 um short of the array, because metal 3 must keep 1.2 um from a MIM bottom plate.
    shield = next(box for _, box in switches["vss"] if box[0] == switch_dx)
    riser = switch_dx - 4.0
    kit.rect(core, MET3, array_right + 1.3, shield[1], switch_dx + 0.5, shield[3])
    kit.rect(core, MET3, riser - 0.5, rail[1], riser + 0.5, shield[3])
    kit.via_stack(core, MET2, MET3, riser - 0.5, rail[1], riser + 0.5, rail[3])

    # y, above x: array metal 3 to swnet metal 2
    array_y = array["y"][0][1]
    switch_y = switches["y"][0][1]
    y_column = switch_dx - 2.0
    kit.rect(core, MET3, array_right - 0.5, array_y[1], y_column + 0.3, array_y[3])
    kit.via_stack(core, MET2, MET3, y_column - 0.3, array_y[1], y_column + 0.3, array_y[3])
    kit.rect(core, MET2, y_column - 0.2, switch_y[1], y_column + 0.2, array_y[3])
    kit.rect(core, MET2, y_column - 0.2, switch_y[1], switch_dx + 0.5, switch_y[3])

    # bot, up the gap on metal 2 under the shield, then metal 3 over the y column
    array_bot = array["bot"][0][1]
    switch_bot = switches["bot"][0][1]
    bot_column = array_right + 2.0
    kit.rect(core, MET3, array_right - 0.5, array_bot[1], bot_column + 0.3, array_bot[3])
    kit.via_stack(core, MET2, MET3, bot_column - 0.3, array_bot[1], bot_column + 0.3, array_bot[3])
    kit.rect(core, MET2, bot_column - 0.2, array_bot[1], bot_column + 0.2, switch_bot[3])
    kit.via_stack(core, MET2, MET3, bot_column - 0.3, switch_bot[1], bot_column + 0.3, switch_bot[3])
    kit.rect(core, MET3, bot_column - 0.3, switch_bot[1], switch_dx + 0.2, switch_bot[3])
    kit.via_stack(core, MET2, MET3, switch_dx - 0.2, switch_bot[1], switch_dx + 0.4, switch_bot[3])

    # vref, from the OTA's vp up the second gap to swnet's top pin
    vp = amplifier["vp"][0][1]
    vref_pin = switches["vref"][0][1]
    vref_column = switch_right + 3.0
    vref_top = vref_pin[3] + 3.0
    kit.rect(core, MET2, vref_column - 0.2, vp[1], vp[0] + 2.0, vp[3])
    kit.rect(core, MET2, vref_column - 0.2, vp[1], vref_column + 0.2, vref_top + 0.2)
    kit.via_stack(core, MET2, MET3, vref_column - 0.3, vref_top - 0.3, vref_column + 0.3, vref_top + 0.3)
    vref_x = middle(vref_pin)[0]
    kit.rect(core, MET3, vref_x - 0.2, vref_top - 0.2, vref_column + 0.3, vref_top + 0.2)
    kit.rect(core, MET3, vref_x - 0.185, vref_pin[1], vref_x + 0.185, vref_top + 0.2)

    # vdd, swnet's metal-1 rail to the OTA's rail
    switch_vdd = next(box for _, box in switches["vdd"] if box[2] == switch_right)
    amplifier_vdd = amplifier["vdd"][0][1]
    vdd_column = switch_right + 7.0
    kit.rect(core, MET1, switch_vdd[0], switch_vdd[1], vdd_column + 0.3, switch_vdd[3])
    kit.via_stack(core, MET1, MET2, vdd_column - 0.3, switch_vdd[1], vdd_column + 0.3, switch_vdd[3])
    kit.rect(core, MET2, vdd_column - 0.3, switch_vdd[1], vdd_column + 0.3, amplifier_vdd[3])
    kit.rect(core, MET2, vdd_column - 0.3, amplifier_vdd[1], amplifier_vdd[0] + 1.0, amplifier_vdd[3])

    # port labels
    ports = {
        "vdd": amplifier["vdd"][0], "vss": array["vss"][1], "inp": switches["inp"][0],
        "inn": switches["inn"][0], "vref": switches["vref"][0], "vbp": amplifier["vbp"][0],
        "out": switches["out"][0], "oo": amplifier["out"][0], "oa": switches["oa"][0],
    }
    for clock in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b"):
        ports[clock] = switches[clock][0]
    for net, (layer, box) in ports.items():
        kit.label(core, layer, net, *middle(box))
    return core


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else kit.ROOT / "build" / "gds" / "core.gds"
    library = gdstk.Library("mobsca", unit=1e-6, precision=5e-9)
    draw(library)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
