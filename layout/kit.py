"""SKY130 drawing primitives for the mobsca core: kit devices, contact stacks, wires and labels."""

import hashlib
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICE_FOLDER = ROOT / "build" / "layout" / "devices"
GRID = 0.005

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# label (text) datatypes of the routing layers
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# metal stack from the bottom, with the cut above each metal
STACK = [LI, MET1, MET2, MET3, MET4]
CUT_ABOVE = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}

# cut size, cut spacing, enclosure by the metal below and by the metal above
# The enclosures are the larger of the kit's two values on every side, so a cut may sit at any
# corner of a wire without a directional rule.
CUT_RULES = {
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.065),
    VIA3: (0.20, 0.20, 0.09, 0.065),
}

# least width of each routing layer
WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.30, MET4: 0.30}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a (layer, datatype) pair, snapped to the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    """A Manhattan path drawn as one rectangle a segment, each extended by half the width at both ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {xa, ya} to {xb, yb} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def cut_array(cell, cut, x0, y0, x1, y1, inset):
    """Fill a rectangle with cuts, keeping each cut inset from the rectangle's edge."""
    size, spacing, _, _ = CUT_RULES[cut]
    pitch = size + spacing
    width = x1 - x0 - 2 * inset
    height = y1 - y0 - 2 * inset
    columns = max(1, int((width - size) / pitch + 1e-9) + 1)
    rows = max(1, int((height - size) / pitch + 1e-9) + 1)
    if width < size - 1e-9 or height < size - 1e-9:
        raise ValueError(f"no room for one {cut} cut in {x0, y0, x1, y1}")
    # Starts are snapped, because a centre between grid points would give cuts 5 nm too long. A
    # centre off the grid always leaves at least 5 nm of slack, so the enclosure still holds.
    start_x = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    start_y = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            rect(cell, cut, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Join two routing layers over a rectangle: metal on every layer from bottom to top, and cut arrays between."""
    low = STACK.index(bottom)
    high = STACK.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")

    # grow a rectangle too small for one cut and its enclosures about its centre
    least = max(CUT_RULES[CUT_ABOVE[STACK[level]]][0] + 2 * max(CUT_RULES[CUT_ABOVE[STACK[level]]][2:])
                for level in range(low, high))
    least = max([least] + [WIDTH[STACK[level]] for level in range(low, high + 1)])
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = middle - least / 2, middle + least / 2
    if y1 - y0 < least:
        middle = (y0 + y1) / 2
        y0, y1 = middle - least / 2, middle + least / 2

    for level in range(low, high + 1):
        rect(cell, STACK[level], x0, y0, x1, y1)
    for level in range(low, high):
        cut = CUT_ABOVE[STACK[level]]
        _, _, below, above = CUT_RULES[cut]
        cut_array(cell, cut, x0, y0, x1, y1, max(below, above))


def label(cell, layer, text, x, y):
    """A port label on a routing layer, which Magic reads as a pin of the top cell."""
    text_layer, text_type = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer, texttype=text_type))


def _magic(script, folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise FileNotFoundError(f"no Magic set-up for sky130A at {rcfile}")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError(f"Magic failed on {script}:\n{run.stdout}\n{run.stderr}")


def device(library, kind, **params):
    """A kit device drawn by Magic's own generator, read into the library once per parameter set.

    kind is the generator's name without the sky130::sky130_fd_pr__ prefix, for example nfet_01v8,
    pfet_01v8_lvt, cap_mim_m3_1 or res_high_po_2p85. params override the generator's defaults; note
    that Magic's w is the width of one finger.
    """
    settings = " ".join(f"{key} {value}" for key, value in sorted(params.items()))
    digest = hashlib.sha1(f"{kind} {settings}".encode()).hexdigest()[:10]
    name = f"{kind}_{digest}"
    for cell in library.cells:
        if cell.name == name:
            return cell

    DEVICE_FOLDER.mkdir(parents=True, exist_ok=True)
    gds = DEVICE_FOLDER / f"{name}.gds"
    if not gds.exists():
        script = DEVICE_FOLDER / f"{name}.tcl"
        script.write_text(
            f"load {name} -silent\n"
            "box 0 0 0 0\n"
            f"set params [dict merge [sky130::sky130_fd_pr__{kind}_defaults] {{{settings}}}]\n"
            f"sky130::sky130_fd_pr__{kind}_draw $params\n"
            f"gds write {name}.gds\n"
            "quit -noprompt\n")
        _magic(script, DEVICE_FOLDER)
        if not gds.exists():
            raise RuntimeError(f"Magic wrote no GDS for {kind} {settings}")

    drawn = gdstk.read_gds(str(gds))
    top = drawn.top_level()
    if len(top) != 1:
        raise RuntimeError(f"{gds} has {len(top)} top cells")
    for cell in drawn.cells:
        if cell is not top[0]:
            cell.name = f"{name}_{cell.name}"
        library.add(cell)
    top[0].name = name
    return top[0]


def shapes(cell, layer):
    """Bounding boxes of a device's own shapes on one layer, as (x0, y0, x1, y1), left to right."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(boxes)


def place(parent, cell, x, y):
    """Place a cell with its origin at (x, y)."""
    reference = gdstk.Reference(cell, (snap(x), snap(y)))
    parent.add(reference)
    return reference


def write(draw, name):
    """Draw one cell into a fresh library and write it to the path on the command line, or build/gds/NAME.gds."""
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{name}.gds"
    library = gdstk.Library("mobsca", unit=1e-6, precision=5e-9)
    draw(library)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = [cell for cell in library.top_level() if cell.name == name][0].bounding_box()
    print(f"wrote {output}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")
