"""Shapes, contacts and vias on a klayout.db cell, in nm."""

import klayout.db as db

from .tech import GRID, LABEL, LAYER, RULE


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{layer} box ({x1}, {y1}, {x2}, {y2}) is off the {GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{layer} box ({x1}, {y1}, {x2}, {y2}) is empty")
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.Text(text, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYER[layer])))

    def place(self, other, trans):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def count(length, size, space):
    """How many cuts of this size and spacing fit in a length."""
    return max(0, (length - size) // (size + space) + 1)


def centred(low, high, size, space):
    """Lower edges of the cuts that fit between low and high, centred on the grid."""
    number = count(high - low, size, space)
    span = number * size + (number - 1) * space
    start = low + (high - low - span) // 2 // GRID * GRID
    return [start + k * (size + space) for k in range(number)]


def licon_column(canvas, x, y1, y2):
    """Diffusion contacts in a column from y1 to y2, with li1 over them. Returns the li1 extent."""
    size, space, reach = RULE["licon"], RULE["licon_space"], RULE["li_enc_licon_one"] + GRID
    cuts = centred(y1, y2, size, space)
    if not cuts:
        raise ValueError(f"no contact fits between {y1} and {y2}")
    for y in cuts:
        canvas.box("licon", x, y, x + size, y + size)
    low, high = cuts[0] - reach, cuts[-1] + size + reach
    canvas.box("li", x, low, x + size, high)
    return low, high


def mcon_column(canvas, x, y1, y2):
    """li1-to-met1 contacts in a column from y1 to y2. Returns the met1 extent that encloses them."""
    size, space = RULE["mcon"], RULE["mcon_space"]
    cuts = centred(y1, y2, size, space)
    if not cuts:
        raise ValueError(f"no mcon fits between {y1} and {y2}")
    for y in cuts:
        canvas.box("mcon", x, y, x + size, y + size)
    side, end = RULE["met1_enc_mcon"], RULE["met1_enc_mcon_one"]
    return x - side, cuts[0] - end, x + size + side, cuts[-1] + size + end


def via1(canvas, x, y):
    """A via1 centred on (x, y), met1 long in y and met2 long in x."""
    half, side, end = RULE["via1"] // 2, RULE["met1_enc_via1"], RULE["met1_enc_via1_one"]
    x1, y1 = snap_down(x - half), snap_down(y - half)
    size = RULE["via1"]
    canvas.box("via1", x1, y1, x1 + size, y1 + size)
    canvas.box("met1", x1 - side, y1 - end, x1 + size + side, y1 + size + end)
    canvas.box("met2", x1 - end, y1 - side, x1 + size + end, y1 + size + side)


def via2(canvas, x, y):
    """A via2 centred on (x, y), met2 long in x."""
    size = RULE["via2"]
    x1, y1 = x - size // 2, y - size // 2
    side, end, top = RULE["met2_enc_via2"] + GRID, RULE["met2_enc_via2_one"], RULE["met3_enc_via2"] + GRID
    canvas.box("via2", x1, y1, x1 + size, y1 + size)
    canvas.box("met2", x1 - end, y1 - side, x1 + size + end, y1 + size + side)
    canvas.box("met3", x1 - top, y1 - top, x1 + size + top, y1 + size + top)


def snap_down(value):
    return value // GRID * GRID
