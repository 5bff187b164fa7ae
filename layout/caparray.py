"""Capacitor array of the mobsca core: Cin and Cf as MIM units in common centroid inside a ring of dummies."""

import gdstk

import kit

# unit roles, bottom row first: b is Cin (bot), y is Cf, d is a dummy tied to vss
PLAN = [
    "ddddddddd",
    "dbbbbbbbd",
    "dbbbbbbbd",
    "ddbyyybdd",
    "dbbbbbbbd",
    "dbbbbbbbd",
    "ddddddddd",
]

COLUMN_GAP = 2.0
ROW_GAP = 3.0
BUS = 1.0
CHANNEL = 0.4
BRIDGE = 1.0
STUB = 2.0

# x buses on metal 4: the row gaps that carry one (gap k lies above row k), the bus that leaves
# the array, and the gap that each active row reaches
X_GAPS = (1, 2, 4)
X_EXIT = 2
STUB_GAP = {1: 1, 2: 1, 3: 2, 4: 4, 5: 4}

# Metal 3 that leaves a plate near the edge of its top plate picks up fringe to x, so rungs and exit
# drops leave at the right margin, beside the bottom-plate contact, wherever they can.
MARGIN = 5.0

# bot joins between rows: (gap, column, offset from the unit centre)
# Rungs under an x bus add to Cin alone, so gaps 1 and 4 are crossed past the bus end.
BOT_RUNGS = [(1, 7, MARGIN), (4, 7, MARGIN), (2, 2, 0), (2, 6, 0), (3, 2, 0)]

# exits to the right edge: (net, row of the unit, column, gap)
EXITS = [("bot", 1, 7, 0), ("y", 3, 5, 3)]


def unit_outline(unit):
    plate = kit.shapes(unit, kit.MET3)[0]
    capm = kit.shapes(unit, kit.CAPM)[0]
    metal4 = sorted(kit.shapes(unit, kit.MET4), key=lambda box: box[2] - box[0])
    return plate, capm, metal4[-1], metal4[0]


def draw(library):
    cell = gdstk.Cell("caparray")
    library.add(cell)
    unit = kit.device(library, "cap_mim_m3_1", w=9.85, l=9.85)
    plate, capm, top, tab = unit_outline(unit)
    width = plate[2] - plate[0]
    height = plate[3] - plate[1]
    rows = len(PLAN)
    columns = len(PLAN[0])

    # unit origins, lower-left plate corner at (0, 0)
    def origin(row, column):
        return (column * (width + COLUMN_GAP) - plate[0], row * (height + ROW_GAP) - plate[1])

    def box(row, column, local):
        x, y = origin(row, column)
        return (x + local[0], y + local[1], x + local[2], y + local[3])

    def gap_centre(gap):
        return (gap + 1) * height + (gap + 0.5) * ROW_GAP

    right = columns * width + (columns - 1) * COLUMN_GAP
    top_edge = rows * height + (rows - 1) * ROW_GAP

    for row in range(rows):
        for column in range(columns):
            kit.place(cell, unit, *origin(row, column))

    # dummy top plates to their own bottom contacts
    for row in range(rows):
        for column in range(columns):
            if PLAN[row][column] == "d":
                x, y = origin(row, column)
                kit.rect(cell, kit.MET4, x + top[2] - 0.5, y - 1, x + tab[2], y + 1)

    # horizontal bridges on metal 3
    for row in range(rows):
        for column in range(columns - 1):
            if PLAN[row][column] == PLAN[row][column + 1]:
                left = box(row, column, plate)
                middle = (left[1] + left[3]) / 2
                kit.rect(cell, kit.MET3, left[2] - 0.5, middle - BRIDGE / 2,
                         left[2] + COLUMN_GAP + 0.5, middle + BRIDGE / 2)

    # bot rungs between rows
    for gap, column, offset in BOT_RUNGS:
        below = box(gap, column, plate)
        middle = (below[0] + below[2]) / 2 + offset
        kit.rect(cell, kit.MET3, middle - BRIDGE / 2, below[3] - 0.5, middle + BRIDGE / 2, below[3] + ROW_GAP + 0.5)

    # bot and y to the right edge
    pins = {"x": [], "bot": [], "y": [], "vss": []}
    for net, row, column, gap in EXITS:
        plate_box = box(row, column, plate)
        middle = (plate_box[0] + plate_box[2]) / 2 + MARGIN
        level = gap_centre(gap)
        if gap >= row:
            y0, y1 = plate_box[3] - 0.5, level + CHANNEL / 2
        else:
            y0, y1 = level - CHANNEL / 2, plate_box[1] + 0.5
        kit.rect(cell, kit.MET3, middle - BRIDGE / 2, y0, middle + BRIDGE / 2, y1)
        kit.rect(cell, kit.MET3, middle, level - CHANNEL / 2, right, level + CHANNEL / 2)
        pins[net].append((kit.MET3, (right - 1, level - CHANNEL / 2, right, level + CHANNEL / 2)))

    # x stubs, buses and spine on metal 4
    spine = width + COLUMN_GAP / 2
    for row, gap in STUB_GAP.items():
        level = gap_centre(gap)
        for column in range(columns):
            if PLAN[row][column] == "d":
                continue
            plate4 = box(row, column, top)
            middle = (plate4[0] + plate4[2]) / 2
            edge = plate4[3] - 0.5 if gap >= row else plate4[1] + 0.5
            kit.rect(cell, kit.MET4, middle - STUB / 2, edge, middle + STUB / 2, level)
    for gap in X_GAPS:
        level = gap_centre(gap)
        last = box(0, columns - 2, top)
        end = right if gap == X_EXIT else (last[0] + last[2] + STUB) / 2
        kit.rect(cell, kit.MET4, spine - BUS / 2, level - BUS / 2, end, level + BUS / 2)
        if gap == X_EXIT:
            pins["x"].append((kit.MET4, (right - 1, level - BUS / 2, right, level + BUS / 2)))
    kit.rect(cell, kit.MET4, spine - BUS / 2, gap_centre(min(X_GAPS)) - BUS / 2,
             spine + BUS / 2, gap_centre(max(X_GAPS)) + BUS / 2)

    # vss ring on metal 2
    ring = [
        (0, 0, right, height),
        (0, top_edge - height, right, top_edge),
        (0, 0, width, top_edge),
        (right - width, 0, right, top_edge),
    ]
    for band in ring:
        kit.rect(cell, kit.MET2, *band)
    for row in range(rows):
        for column in range(columns):
            if row in (0, rows - 1) or column in (0, columns - 1):
                x, y = origin(row, column)
                kit.via_stack(cell, kit.MET2, kit.MET3, x + capm[2] + 0.2, y + capm[1], x + tab[0] - 0.05, y + capm[3])
    pins["vss"] += [(kit.MET2, ring[3]), (kit.MET2, ring[0])]

    return cell, pins
