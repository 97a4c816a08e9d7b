"""A row of xhigh_po bars with contacted heads in a P+ ring, drawn for the layout check's tests."""

import klayout.db as db

from enalp.primitives import guard
from enalp.primitives.draw import Canvas, new_layout, via1

NAME = "res_row"
MARKER = {"polyres": (66, 13), "urpm": (79, 20), "rpm": (86, 20)}

BAR = 350
PITCH = 1500
HEAD = 700
BODY = 3000
MARGIN = 1000
RING_PITCH = 1500

VARIANTS = {
    "good": ["dummy", "active", "dummy"],
    "no_left_dummy": ["active", "dummy"],
    "no_dummies": ["active"],
    "untied_head": ["dummy", "active", "one_head"],
    "no_ring": ["dummy", "active", "dummy"],
    "high_po": ["dummy", "active", "dummy"],
    "nested": ["dummy", "active", "dummy"],
    "tied_outside": ["outside", "active", "outside"],
}


def marker(canvas, name, x1, y1, x2, y2):
    canvas.cell.shapes(canvas.layout.layer(*MARKER[name])).insert(db.Box(x1, y1, x2, y2))


def head(canvas, x, y):
    """Contact on a head centred at (x, y). Returns the met1 pad."""
    canvas.box("licon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("li", x - 85, y - 165, x + 85, y + 165)
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("met1", x - 115, y - 145, x + 115, y + 145)
    return x - 115, y - 145, x + 115, y + 145


def draw(variant):
    bars = VARIANTS[variant]
    layout = new_layout()
    canvas = Canvas(layout, NAME)
    length = 2 * HEAD + BODY
    right = MARGIN + len(bars) * PITCH
    top = 2 * MARGIN + length

    # bars and markers
    for index, role in enumerate(bars):
        x1 = MARGIN + index * PITCH
        canvas.box("poly", x1, MARGIN, x1 + BAR, MARGIN + length)
        marker(canvas, "polyres", x1, MARGIN + HEAD, x1 + BAR, MARGIN + HEAD + BODY)
    span = (MARGIN - 200, MARGIN - 200, right - PITCH + BAR + 200, MARGIN + length + 200)
    marker(canvas, "urpm", *span)
    canvas.box("psdm", *span)
    canvas.box("npc", *span)
    if variant == "high_po":
        marker(canvas, "rpm", *span)

    # ring
    band = guard.BAND
    if variant != "no_ring":
        guard.ring(canvas, band, band, right, top, "p")
        canvas.label("met1", "vss", band // 2, top // 2)
    if variant in ("nested", "tied_outside"):
        shift = RING_PITCH
        guard.ring(canvas, band - shift, band - shift, right + shift, top + shift, "p")
        canvas.label("met1", "sub", band // 2 - shift, top // 2)

    # heads and their ties
    for index, role in enumerate(bars):
        centre = MARGIN + index * PITCH + BAR // 2
        low = head(canvas, centre, MARGIN + HEAD // 2)
        high = head(canvas, centre, MARGIN + length - HEAD // 2)
        if role in ("dummy", "one_head"):
            canvas.box("met1", centre - 115, band, centre + 115, low[3])
        if role == "dummy":
            canvas.box("met1", centre - 115, high[1], centre + 115, top)
        if role == "active":
            canvas.label("met1", f"end{index}a", centre, MARGIN + HEAD // 2)
            canvas.label("met1", f"end{index}b", centre, MARGIN + length - HEAD // 2)
        if role == "outside":
            # met2 crosses the inner ring to reach the outer one
            for pad, edge in ((low, band // 2 - RING_PITCH), (high, top + RING_PITCH + band // 2)):
                y = (pad[1] + pad[3]) // 2
                via1(canvas, centre, y)
                via1(canvas, centre, edge)
                canvas.box("met2", centre - 200, min(y, edge), centre + 200, max(y, edge))
    return layout
