"""Stacks row blocks into one flat top cell, joins their tracks with met3 columns and labels the ports."""

import klayout.db as db

from . import guard, mos
from .draw import Canvas, new_layout

RING_GAP = 1000   # N+ ring in its well to a P+ ring, difftap.20
WELL_GAP = 2700   # two 5 V wells, nwell.8 with the well's overlap of each ring
COLUMN_END = 350
HVI_MARGIN = 185


def assemble(name, rows, ports):
    """rows: (Row, flipped) from the bottom up. Returns the layout."""
    layout = new_layout()
    top = Canvas(layout, name)
    counts = {}
    for row, _ in rows:
        for net in row.nets:
            counts[net] = counts.get(net, 0) + 1
    nets = [net for net in counts if net in ports or counts[net] > 1]
    columns = mos.column_places([row for row, _ in rows], nets)
    right = mos.inner_right([row for row, _ in rows], columns)

    ys, y, previous = {}, 0, None
    for index, (row, flipped) in enumerate(rows):
        block = mos.draw(layout, f"{name}_row{index}", row, columns, right)
        if previous:
            y += WELL_GAP if previous == row.kind == "p" else RING_GAP
        place = db.Trans(0, y) * (mos.flip_up(block.height) if flipped else db.Trans())
        top.place(block.canvas, place)
        for net, found in block.tracks.items():
            ys.setdefault(net, []).extend((place * db.Point(0, value)).y for value in found)
        label = place * db.Point(guard.BAND // 2, block.height // 2)
        top.label("met1", row.rail, label.x, label.y)
        y += block.height
        previous = row.kind

    half = mos.COLUMN // 2
    for net in nets:
        column, low, high = columns[net], min(ys[net]), max(ys[net])
        top.box("met3", column - half, low - COLUMN_END, column + half, high + COLUMN_END)
        top.label("met3", net, column, (low + high) // 2)

    top.cell.flatten(True)
    wells = top.region("tap") + top.region("nwell") + top.region("diff")
    box = wells.bbox().enlarged(HVI_MARGIN, HVI_MARGIN)
    top.box("hvi", box.left, box.bottom, box.right, box.top)
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)

