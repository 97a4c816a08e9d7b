"""MIM capacitor array: unit capacitors of named groups inside a ring of dummy units, all on one met3 sheet."""

import re
import string
from dataclasses import dataclass

import klayout.db as db

from .draw import Canvas, centred, new_layout
from .tech import GRID, LAYER, RULE, nm

MODEL = "sky130_fd_pr__cap_mim_m3_1"
RAIL = "vss"

SPACE = RULE["met4_wide_space"]
CLEAR = RULE["met4_space"]
LANE = 400
SHIELD = RULE["via3"] + 2 * RULE["met4_enc_via3"]
GAP = 2 * SPACE + 3 * SHIELD + 4 * CLEAR + 2 * LANE
ROW_GAP = 2 * SPACE + SHIELD
STRAP = 1000
DROP = RULE["capm_to_via3"] + 10
MARGIN = DROP + RULE["via3"] + 100
SPINE = 500
SPINE_SPACE = 800
SPINE_END = 100
FRAME = 500


@dataclass
class Array:
    width: int
    length: int
    groups: list
    rows: list

    @property
    def columns(self):
        return len(self.rows[0])


def parse(params):
    unit = params.get("unit")
    if not isinstance(unit, (list, tuple)) or len(unit) != 2 or not all(isinstance(value, (int, float)) for value in unit):
        raise ValueError("a capacitor array needs unit = [w, l] in um")
    width, length = nm(unit[0]), nm(unit[1])
    if min(width, length) < RULE["capm_width"]:
        raise ValueError(f"unit {params['unit']} is under {RULE['capm_width'] / 1000:g} um on a side")

    rows, columns = params.get("rows"), params.get("columns")
    if not all(isinstance(count, int) and count > 0 for count in (rows, columns)):
        raise ValueError("rows and columns are whole numbers of units, 1 or more")

    groups = params.get("groups")
    if not groups or not isinstance(groups, list) or len(groups) > 26:
        raise ValueError("groups is a list of 1 to 26 net names")
    if len(set(groups)) != len(groups) or RAIL in groups:
        raise ValueError(f"group names are distinct and none is {RAIL}")
    if not all(isinstance(group, str) and re.fullmatch(r"[a-z][a-z0-9_]*", group) for group in groups):
        raise ValueError(f"group names {groups} are not plain lower-case net names")

    pattern = params.get("pattern") or default_pattern(rows, columns, len(groups))
    if not isinstance(pattern, list) or len(pattern) != rows or any(not isinstance(row, str) or len(row) != columns for row in pattern):
        raise ValueError(f"pattern {pattern} is not {rows} rows of {columns} units")
    letters = string.ascii_uppercase[:len(groups)]
    for letter in "".join(pattern):
        if letter not in letters:
            raise ValueError(f"pattern letter {letter!r} names no group")
    for letter, group in zip(letters, groups):
        if letter not in "".join(pattern):
            raise ValueError(f"group {group} has no unit in the pattern")
    units = [[groups[letters.index(letter)] for letter in row] for row in pattern]

    for column in range(columns):
        if len({row[column] for row in units}) > 2:
            raise ValueError(f"column {column} holds more than two groups, which the met4 lanes cannot reach")
    return Array(width, length, list(groups), units)


def default_pattern(rows, columns, count):
    """Two groups alternate in a checkerboard mirrored about both centre lines, so both share one centroid."""
    if count == 1:
        return ["A" * columns] * rows
    if count != 2:
        raise ValueError("a pattern is needed for more than two groups")
    pattern = []
    for row in range(rows):
        mirrored_row = min(row, rows - 1 - row)
        pattern.append("".join("AB"[(mirrored_row + min(column, columns - 1 - column)) % 2] for column in range(columns)))
    return pattern


def units(params):
    """Active units of each group."""
    array = parse(params)
    return {group: sum(row.count(group) for row in array.rows) for group in array.groups}


def ports(params):
    return parse(params).groups + [RAIL]


def netlist(name, params):
    array = parse(params)
    width, length = params["unit"]
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    units = [group for row in array.rows for group in row]
    for index, group in enumerate(units):
        lines.append(f"xc{index} {group} {RAIL} {MODEL} w={width:g} l={length:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def sides(array):
    """Which lane, left or right of its column, each active unit's top plate joins."""
    order = {group: index for index, group in enumerate(array.groups)}
    side = {}
    for column in range(array.columns):
        groups = [row[column] for row in array.rows]
        present = sorted(set(groups), key=order.get)
        for row, group in enumerate(groups):
            if len(present) == 2:
                side[row, column] = "left" if group == present[0] else "right"
            else:
                side[row, column] = "left" if row % 2 == 0 else "right"
    return side


def channel(gap, pitch, width):
    """x extents of the lines in gap k, which lies left of active column k, from left to right."""
    x = gap * pitch + width + SPACE
    found = {}
    for part, size in (("low_shield", SHIELD), ("low", LANE), ("middle", SHIELD), ("high", LANE), ("high_shield", SHIELD)):
        found[part] = (x, x + size)
        x += size + CLEAR
    return found


def lanes(array, side):
    """Group of each lane as {(gap, edge): group}, where the low lane of a gap serves the column on its left."""
    found = {}
    for (row, column), where in side.items():
        found[(column, "high") if where == "left" else (column + 1, "low")] = array.rows[row][column]
    return found


def contacts(canvas, x1, y1, x2, y2):
    size, space = RULE["via3"], RULE["via3_space"]
    for x in centred(x1, x2, size, space):
        for y in centred(y1, y2, size, space):
            canvas.box("via3", x, y, x + size, y + size)


def tie_dummy(canvas, x, y, width, length, direction):
    """Carries a dummy's top plate past its capm edge and down to the sheet by a row of via3."""
    inset, size, reach = RULE["capm_enc_via3"], RULE["via3"], RULE["met4_enc_via3"]
    if direction in ("down", "up"):
        low = y - DROP - size if direction == "down" else y + length + DROP
        strip = (x + inset, low, x + width - inset, low + size)
    else:
        low = x - DROP - size if direction == "left" else x + width + DROP
        strip = (low, y + inset, low + size, y + length - inset)
    contacts(canvas, *strip)
    canvas.box("met4", min(x, strip[0] - reach), min(y, strip[1] - reach),
               max(x + width, strip[2] + reach), max(y + length, strip[3] + reach))


def outward(i, j, rows, columns):
    """Where a unit of the full grid ties its top plate to the sheet: None for an active unit."""
    # the bottom row ties up into the first rung, because dummy met4 below the array would couple to the first spine alone
    if j in (0, rows + 1):
        return "up"
    if i == 0:
        return "left"
    if i == columns + 1:
        return "right"
    return None


def pieces(low, high, cuts):
    """The parts of [low, high] left between the cuts."""
    found = []
    for cut_low, cut_high in sorted(cuts):
        if cut_low > low:
            found.append((low, cut_low))
        low = max(low, cut_high)
    if high > low:
        found.append((low, high))
    return found


def layout(name, params):
    array = parse(params)
    width, length = array.width, array.length
    rows, columns = len(array.rows), array.columns
    pitch_x, pitch_y = width + GAP, length + ROW_GAP
    inset, size = RULE["capm_enc_via3"], RULE["via3"]
    channels = [channel(gap, pitch_x, width) for gap in range(columns + 1)]
    side = sides(array)
    found = lanes(array, side)
    layout = new_layout()
    top = Canvas(layout, name)

    # heights
    spine_top = {group: -RULE["capm_to_met3"] - index * (SPINE + SPINE_SPACE) for index, group in enumerate(array.groups)}
    floor = min(spine_top.values()) - SPINE - SPINE_SPACE - FRAME
    sheet_bottom = -RULE["capm_to_met3"] + SPINE_SPACE
    lane_bottom = floor + FRAME
    lane_top = rows * pitch_y + length
    rungs = [j * pitch_y + length + SPACE for j in range(rows + 1)]
    shield_top = rungs[-1] + SHIELD

    # units and dummies
    for j in range(rows + 2):
        for i in range(columns + 2):
            x, y = i * pitch_x, j * pitch_y
            top.box("capm", x, y, x + width, y + length)
            top.box("met4", x, y, x + width, y + length)
            contacts(top, x + inset, y + inset, x + width - inset, y + length - inset)
            direction = outward(i, j, rows, columns)
            if direction:
                tie_dummy(top, x, y, width, length, direction)

    # bottom-plate sheet, slotted under the lanes to keep their load down
    # every lane place is slotted, used or not, since Magic's met3.3c refuses the strip left under a lone slot
    sheet_right = (columns + 1) * pitch_x + width + MARGIN
    sheet_top = (rows + 1) * pitch_y + length + MARGIN
    sheet = db.Region(db.Box(-MARGIN, sheet_bottom, sheet_right, sheet_top))
    for parts in channels:
        for edge in ("low", "high"):
            x1, x2 = parts[edge]
            sheet -= db.Region(db.Box(x1 - CLEAR, 0, x2 + CLEAR, lane_top + CLEAR))
    top.cell.shapes(layout.layer(*LAYER["met3"])).insert(sheet)
    corner = -MARGIN // 2 // GRID * GRID
    top.label("met3", RAIL, corner, corner)

    # straps, each through a break in the shield beside its unit
    breaks = {}
    for (row, column), where in side.items():
        x, y = (column + 1) * pitch_x, (row + 1) * pitch_y
        low = y + (length - STRAP) // 2 // GRID * GRID
        if where == "left":
            gap, wall = column, "high_shield"
            top.box("met4", channels[gap]["high"][1], low, x, low + STRAP)
        else:
            gap, wall = column + 1, "low_shield"
            top.box("met4", x + width, low, channels[gap]["low"][0], low + STRAP)
        breaks.setdefault((gap, wall), []).append((low - CLEAR, low + STRAP + CLEAR))

    # lanes and shields
    for gap, parts in enumerate(channels):
        for wall in ("low_shield", "middle", "high_shield"):
            x1, x2 = parts[wall]
            bottom = lane_bottom if wall == "middle" else rungs[0]
            for y1, y2 in pieces(bottom, shield_top, breaks.get((gap, wall), [])):
                top.box("met4", x1, y1, x2, y2)
            for y in rungs:
                contacts(top, x1, y, x2, y + SHIELD)
        for edge in ("low", "high"):
            if (gap, edge) in found:
                x1, x2 = parts[edge]
                top.box("met4", x1, lane_bottom, x2, lane_top)
                via_x, via_y = x1 + (LANE - size) // 2, spine_top[found[gap, edge]] - (SPINE + size) // 2
                top.box("via3", via_x, via_y, via_x + size, via_y + size)

    # rungs, and below the array a shield down the middle of each column so that no lane faces another column's lanes
    for column in range(columns):
        x1, x2 = channels[column]["high_shield"][0], channels[column + 1]["low_shield"][1]
        for y in rungs:
            top.box("met4", x1, y, x2, y + SHIELD)
        x = (column + 1) * pitch_x + (width - SHIELD) // 2 // GRID * GRID
        top.box("met4", x, lane_bottom, x + SHIELD, 0)

    # spines, each as wide as all lanes, so that every lane crosses each other group's spine once
    left = min(channels[gap][edge][0] for gap, edge in found) - SPINE_END
    right = max(channels[gap][edge][1] for gap, edge in found) + SPINE_END
    for group in array.groups:
        top.box("met3", left, spine_top[group] - SPINE, right, spine_top[group])
        top.label("met3", group, (left + right) // 2 // GRID * GRID, spine_top[group] - SPINE // 2)

    # frame
    left, right = left - SPINE_SPACE, right + SPINE_SPACE
    top.box("met3", left - FRAME, floor, right + FRAME, lane_bottom)
    top.box("met3", left - FRAME, floor, left, sheet_bottom)
    top.box("met3", right, floor, right + FRAME, sheet_bottom)

    box = top.cell.bbox()
    top.cell.transform(db.Trans(-box.left, -box.bottom))
    return layout
