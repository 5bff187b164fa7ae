"""Capacitor array of the mobsca core: Cin, Cf, Cin_n and Cf_p as MIM units in a cross-coupled quad inside a ring of dummies."""

import gdstk

import kit

ROWS = 11
COLUMNS = 15
MIDDLE = (5, 7)

# The x network (Cin, Cf) fills the upper right and lower left quadrants and the xp network
# (Cin_n, Cf_p) the other two, so every group keeps its centroid at the centre while no xp top
# plate faces a bot or y bottom plate. A dummy row and column along the midlines keep the two
# networks one unit apart. Rows below run outward from the middle row, columns outward from the
# middle column: c is a Cf or Cf_p unit, a and b units of Cin's or Cin_n's halves A and B, and s a
# spare dummy. Columns 0, 1 and 3 hold half A and columns 2, 4 and 5 half B, ten units of each in
# every quadrant, so each column's bottom-plate slot carries one net.
# The spare at the inner corner keeps the x quadrants clear of the xp crossing at the centre.
# Every Cf unit faces x on three sides, as a Cin unit does on average, so the neighbours' fringe
# keeps the ratio. Cf_p keeps off the column beside the xp spine, whose fringe to vref would
# unbalance it against Cf.
QUADRANTS = {
    "x": [
        "sacabb",
        "aababb",
        "cababb",
        "aababs",
    ],
    "xp": [
        "sacabb",
        "acbabb",
        "aababb",
        "aababs",
    ],
}

# quadrant: row and column direction from the middle, network
PLACES = {
    "upper_right": (1, 1, "x"),
    "lower_left": (-1, -1, "x"),
    "upper_left": (1, -1, "xp"),
    "lower_right": (-1, 1, "xp"),
}
ROLES = {"x": {"a": "bot_a", "b": "bot_b", "c": "y"}, "xp": {"a": "botn_a", "b": "botn_b", "c": "vref"}}
TOP_OF = {"bot_a": "x", "bot_b": "x", "y": "x", "botn_a": "xp", "botn_b": "xp", "vref": "xp"}

COLUMN_GAP = 2.0
ROW_GAP = 4.0
BUS = 1.0
STUB = 2.0
RUNG = 2.0
LINE = 0.5
TRUNK = 0.4

# Metal 3 keeps 1.2 um from a MIM bottom plate of another net, which leaves the shield 1.6 um.
SHIELD_HALF = ROW_GAP / 2 - 1.2

# top plates: the bus gap of each row (gap k lies above row k)
TOP_GAPS = {
    "x": {1: 1, 2: 1, 3: 3, 4: 3, 6: 6, 7: 6, 8: 8, 9: 8},
    "xp": {1: 0, 2: 2, 3: 2, 4: 4, 6: 6, 7: 6, 8: 8, 9: 8},
}

# spines: column gap (k lies right of column k) and the span of row gaps
# x joins its two quadrants round the left edge and across the top, over xp units, where x does
# no harm. xp crosses at the centre between dummies, in gap 4 from one spine to the other.
SPINES = {
    "x": [(0, 1, 9), (7, 6, 9)],
    "xp": [(6, 4, 8), (7, 0, 4)],
}

# what each bus reaches besides its stubs: spine column gaps, and None for the right edge
BUS_ENDS = {
    "x": {1: [0], 3: [0], 6: [7], 8: [7], 9: [0, None]},
    "xp": {0: [7, None], 2: [7], 4: [6, 7], 6: [6], 8: [6]},
}
EXIT_GAP = {"x": 9, "xp": 0}

# bottom plates: metal-1 slot beside the unit centre, trunk gap of each quadrant
# The slots keep clear of the top-plate stubs, which leave the middle of each top plate. The two
# halves share a slot offset, because a column holds only one of them.
SLOT = {"bot_a": -4.4, "bot_b": -4.4, "y": 1.8, "botn_a": -3.2, "botn_b": -3.2, "vref": 3.0}
TRUNK_GAP = {"upper_right": 5, "lower_left": 2, "upper_left": 6, "lower_right": 3}

# Three trunks share each gap under its shield. Their order follows the order of swnet's lanes,
# so the jogs in the channel never cross.
TRUNK_OFFSET = {"y": -0.55, "bot_a": 0.0, "bot_b": 0.55, "vref": -0.55, "botn_b": 0.0, "botn_a": 0.55}

# The left quadrants' trunks reach the middle column, where slots under its dummies carry them to
# the right quadrants' trunks. bot and y keep the middle of the column, away from both spines.
MIDDLE_SLOT = {"botn_a": -3.2, "botn_b": -2.4, "y": -0.8, "bot_a": 0.0, "bot_b": 0.8, "vref": 2.4}
EXIT_QUADRANT = {"bot_a": "upper_right", "bot_b": "upper_right", "y": "upper_right",
                 "botn_a": "lower_right", "botn_b": "lower_right", "vref": "lower_right"}
FAR_QUADRANT = {"bot_a": "lower_left", "bot_b": "lower_left", "y": "lower_left",
                "botn_a": "upper_left", "botn_b": "upper_left", "vref": "upper_left"}


def plan():
    """Role of every unit by (row, column): a bottom-plate net, or vss for a dummy."""
    roles = {(row, column): "vss" for row in range(ROWS) for column in range(COLUMNS)}
    for row_step, column_step, network in PLACES.values():
        for depth, line in enumerate(QUADRANTS[network]):
            for across, mark in enumerate(line):
                if mark in ROLES[network]:
                    position = (MIDDLE[0] + row_step * (depth + 1), MIDDLE[1] + column_step * (across + 1))
                    roles[position] = ROLES[network][mark]
    return roles


def quadrant_of(row, column):
    vertical = "upper" if row > MIDDLE[0] else "lower"
    horizontal = "right" if column > MIDDLE[1] else "left"
    return f"{vertical}_{horizontal}"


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
    roles = plan()

    def centre(row, column):
        return (column * (width + COLUMN_GAP) + width / 2, row * (height + ROW_GAP) + height / 2)

    def gap_centre(gap):
        return (gap + 1) * height + (gap + 0.5) * ROW_GAP

    def column_gap(column):
        return (column + 1) * width + (column + 0.5) * COLUMN_GAP

    right = COLUMNS * width + (COLUMNS - 1) * COLUMN_GAP
    for (row, column) in roles:
        x, y = centre(row, column)
        kit.place(cell, unit, x - (plate[0] + plate[2]) / 2, y - (plate[1] + plate[3]) / 2)

    def local(row, column, box):
        x, y = centre(row, column)
        dx, dy = x - (plate[0] + plate[2]) / 2, y - (plate[1] + plate[3]) / 2
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    def ring(row, column):
        return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)

    # dummies: top plate to its own bottom contact
    for (row, column), role in roles.items():
        if role == "vss":
            x0, y0, x1, y1 = local(row, column, top)
            tab_box = local(row, column, tab)
            middle = (y0 + y1) / 2
            kit.rect(cell, kit.MET4, x1 - 0.5, middle - 1, tab_box[2], middle + 1)

    # vss on metal 3: the ring's bridges and rungs, a rung from every inner dummy to the gap above,
    # and the shields in every row gap
    for (row, column), role in roles.items():
        if role != "vss":
            continue
        box = local(row, column, plate)
        x_mid, y_mid = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        if row in (0, ROWS - 1) and column < COLUMNS - 1:
            kit.rect(cell, kit.MET3, box[2] - 0.5, y_mid - 0.5, box[2] + COLUMN_GAP + 0.5, y_mid + 0.5)
        if column in (0, COLUMNS - 1) and row < ROWS - 1:
            kit.rect(cell, kit.MET3, x_mid - RUNG / 2, box[3] - 0.5, x_mid + RUNG / 2, box[3] + ROW_GAP + 0.5)
        elif not ring(row, column):
            kit.rect(cell, kit.MET3, x_mid - RUNG / 2, box[3] - 0.5, x_mid + RUNG / 2, gap_centre(row))
    left_rung = centre(0, 0)[0]
    for gap in range(ROWS - 1):
        level = gap_centre(gap)
        kit.rect(cell, kit.MET3, left_rung, level - SHIELD_HALF, right, level + SHIELD_HALF)

    # bottom ring band on metal 2, the core's vss
    kit.rect(cell, kit.MET2, 0, 0, right, height)
    for column in range(COLUMNS):
        x0, y0, x1, y1 = local(0, column, capm)
        tab_box = local(0, column, tab)
        kit.via_stack(cell, kit.MET2, kit.MET3, x1 + 0.2, y0, tab_box[0] - 0.05, y1)

    # bottom plates: via at the contact margin, metal-2 stub to the net's metal-1 slot
    # Via 2 must keep 0.1 um from capm, so it can only sit in the margin beside the contact.
    lines = {}
    for (row, column), role in roles.items():
        if role == "vss":
            continue
        x, y = centre(row, column)
        capm_box = local(row, column, capm)
        tab_box = local(row, column, tab)
        slot = x + SLOT[role]
        kit.via_stack(cell, kit.MET2, kit.MET3, capm_box[2] + 0.2, y - 0.3, tab_box[0] - 0.05, y + 0.3)
        kit.rect(cell, kit.MET2, slot - LINE / 2, y - 0.2, capm_box[2] + 0.3, y + 0.2)
        kit.via_stack(cell, kit.MET1, kit.MET2, slot - LINE / 2, y - LINE / 2, slot + LINE / 2, y + LINE / 2)
        lines.setdefault((role, quadrant_of(row, column), slot), []).append(y)

    # slots under the middle column from the far quadrant's trunk to the exit quadrant's
    middle_x = centre(0, MIDDLE[1])[0]
    for role, offset in MIDDLE_SLOT.items():
        exit_trunk = gap_centre(TRUNK_GAP[EXIT_QUADRANT[role]]) + TRUNK_OFFSET[role]
        lines[role, FAR_QUADRANT[role], middle_x + offset] = [exit_trunk]
        lines[role, EXIT_QUADRANT[role], middle_x + offset] = []

    # metal-1 slots down or up to their trunks, metal-2 trunks to the middle column or the right edge
    pins = {"vss": [(kit.MET2, (right - 1, 0, right, height))]}
    spans = {}
    for (role, quadrant, slot), levels in lines.items():
        trunk = gap_centre(TRUNK_GAP[quadrant]) + TRUNK_OFFSET[role]
        kit.rect(cell, kit.MET1, slot - LINE / 2, min(levels + [trunk]) - LINE / 2,
                 slot + LINE / 2, max(levels + [trunk]) + LINE / 2)
        kit.via_stack(cell, kit.MET1, kit.MET2, slot - LINE / 2, trunk - TRUNK / 2, slot + LINE / 2, trunk + TRUNK / 2)
        spans.setdefault((role, quadrant), []).append(slot)
    for (role, quadrant), slots in spans.items():
        trunk = gap_centre(TRUNK_GAP[quadrant]) + TRUNK_OFFSET[role]
        end = right if quadrant == EXIT_QUADRANT[role] else max(slots) + LINE / 2
        kit.rect(cell, kit.MET2, min(slots) - LINE / 2, trunk - TRUNK / 2, end, trunk + TRUNK / 2)
        if quadrant == EXIT_QUADRANT[role]:
            pins[role] = [(kit.MET2, (right - 1, trunk - TRUNK / 2, right, trunk + TRUNK / 2))]

    # top plates: stubs to the bus gap of their row, buses to the spines, one exit each
    stubs = {}
    for (row, column), role in roles.items():
        if role == "vss":
            continue
        net = TOP_OF[role]
        gap = TOP_GAPS[net][row]
        plate4 = local(row, column, top)
        middle = (plate4[0] + plate4[2]) / 2
        edge = plate4[3] - 0.5 if gap >= row else plate4[1] + 0.5
        kit.rect(cell, kit.MET4, middle - STUB / 2, edge, middle + STUB / 2, gap_centre(gap))
        stubs.setdefault((net, gap), []).extend([middle - STUB / 2, middle + STUB / 2])
    for net, ends in BUS_ENDS.items():
        for gap, anchors in ends.items():
            level = gap_centre(gap)
            reach = stubs.get((net, gap), [])
            for anchor in anchors:
                reach = reach + ([right] if anchor is None else [column_gap(anchor) - BUS / 2, column_gap(anchor) + BUS / 2])
            kit.rect(cell, kit.MET4, min(reach), level - BUS / 2, max(reach), level + BUS / 2)
        for column, low, high in SPINES[net]:
            spine = column_gap(column)
            kit.rect(cell, kit.MET4, spine - BUS / 2, gap_centre(low) - BUS / 2, spine + BUS / 2, gap_centre(high) + BUS / 2)
        level = gap_centre(EXIT_GAP[net])
        pins[net] = [(kit.MET4, (right - 1, level - BUS / 2, right, level + BUS / 2))]
        pins["shield_" + net] = [(kit.MET3, (right - 1, level - SHIELD_HALF, right, level + SHIELD_HALF))]

    return cell, pins
