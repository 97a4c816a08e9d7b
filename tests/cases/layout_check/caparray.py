"""A 3 x 3 grid of MIM units on one met3 sheet, drawn for the layout check's tests."""

import klayout.db as db

from enalp.primitives.draw import Canvas, new_layout

NAME = "cap_grid"
CAPM = (89, 44)
CAPM2 = (97, 44)

UNIT = 2000
PITCH = 3000
MARGIN = 2000
SIZE = 3
VIA = 200
PLATE_INSET = 100

VARIANTS = ("good", "untied_right", "no_dummies", "missing_corner", "capm2")


def tie_direction(row, column):
    """Outward step of a boundary unit's tie, or None for an inner unit."""
    if column == 0:
        return (-1, 0)
    if column == SIZE - 1:
        return (1, 0)
    if row == 0:
        return (0, -1)
    if row == SIZE - 1:
        return (0, 1)
    return None


def draw(variant):
    if variant not in VARIANTS:
        raise ValueError(f"no variant {variant!r}")
    layout = new_layout()
    canvas = Canvas(layout, NAME)
    side = 2 * MARGIN + (SIZE - 1) * PITCH + UNIT
    canvas.box("met3", 0, 0, side, side)
    canvas.label("met3", "vss", MARGIN // 4, MARGIN // 4)

    for row in range(SIZE):
        for column in range(SIZE):
            direction = tie_direction(row, column)
            if variant == "no_dummies" and direction:
                continue
            if variant == "missing_corner" and (row, column) == (0, 0):
                continue
            x1, y1 = MARGIN + column * PITCH, MARGIN + row * PITCH
            x2, y2 = x1 + UNIT, y1 + UNIT
            canvas.cell.shapes(layout.layer(*CAPM)).insert(db.Box(x1, y1, x2, y2))
            cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
            canvas.box("via3", cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)
            canvas.box("met4", x1 + PLATE_INSET, y1 + PLATE_INSET, x2 - PLATE_INSET, y2 - PLATE_INSET)
            if direction is None:
                canvas.label("met4", "top", cx, cy)
                continue
            if variant == "untied_right" and column == SIZE - 1:
                continue

            # met4 runs out past the capm to a via3 on the bare sheet
            dx, dy = direction
            reach = UNIT // 2 + MARGIN // 2
            tx, ty = cx + dx * reach, cy + dy * reach
            canvas.box("met4", min(cx, tx) - 200, min(cy, ty) - 200, max(cx, tx) + 200, max(cy, ty) + 200)
            canvas.box("via3", tx - VIA // 2, ty - VIA // 2, tx + VIA // 2, ty + VIA // 2)

    if variant == "capm2":
        canvas.cell.shapes(layout.layer(*CAPM2)).insert(db.Box(MARGIN, MARGIN, MARGIN + UNIT, MARGIN + UNIT))
    return layout
