"""Draws the oscillator's top cell from instances of the primitive cells, routed on met1 to met4."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from ..primitives import caparray
from ..primitives.assemble import write
from ..primitives.draw import new_layout
from ..primitives.tech import GRID, LABEL, LAYER, PIN
from .schematic import PORTS, cells, read

UM = 1000
GAP = 2500           # cell to cell in the floorplan
MIN_GAP = 2000       # least cell to cell, nwell.8 between the boxes' wells
WIRE = 400           # met3 tracks and met4 runs
PAD = 500            # met2 to met4 pads of a via stack, above the met3 and met4 area rules
RUN_SPACE = 300      # met4 run to met4 run, m4.2
VIA3 = 200
VIA2 = 200
VIA1 = 150
STEP = 50            # search step of a run's height
ESCAPE = 600         # met2 stub of a resistor array out of its cell
ESCAPE_TURN = 1200   # and away from its neighbour
SPINE_EXIT = 1000    # capacitor spine's met2 out of the array
TAB = 350            # met1 from a tap ring out to its via stack
REACH = 1000         # a port column's extension past its cell, under half the gap
JOG = 8000           # met4 from a port's via up or down to its run


@dataclasses.dataclass
class Place:
    """An instance's bounding box corner in um and its orientation."""
    x: float
    y: float
    flip: bool = False     # mirrored left to right
    turn: int = 0          # quarter turns, counter-clockwise


# floorplan: tuning branch and resistor at the left, bias mirrors in the middle, ring at the right of the channel
FLOOR = {
    "tune_chain0": Place(0, 0, flip=True),
    "tune_res0": Place(2, 6.5),
    "tune0": Place(12, 6.5),
    "core_trim0": Place(1, 60),
    "core_rb0": Place(21, 36.5, flip=True),
    "bias_diode0": Place(73, 6.5),
    "sum_mirror0": Place(73, 14.6),
    "ptat_copy0": Place(73, 23.9),
    "core_mirror0": Place(73, 30.9),
    "core_pair0": Place(73, 40.2),
    "core_tri0": Place(73, 49.8),
    "startup_inject0": Place(172, 61),
    "startup_cap0": Place(148, 61),
    "inverter_out0": Place(270, 6.5),
    "inverter_second0": Place(270, 20.2),
    "inverter_first0": Place(270, 32.3),
    "stage5": Place(270, 43.8),
    "stage0": Place(270, 65.3),
    "stage4": Place(270, 86.8),
    "stage1": Place(270, 108.3),
    "stage3": Place(270, 129.8),
    "stage2": Place(270, 151.3),
    "ring_caps0": Place(321, 65.3),
    "ring_caps1": Place(321, 108.3),
    "ring_caps2": Place(321, 151.3),
    "ring_caps3": Place(321, 129.8),
    "ring_caps4": Place(321, 86.8),
}

# vertical met3 tracks: x in um; the ring's tracks sit apart to keep the stages' inputs and outputs apart
CHANNEL = 249
TRACKS = {
    "vdd": (CHANNEL, -2.4), "rt": CHANNEL + 0.8, "rb": CHANNEL + 1.6, "ng": CHANNEL + 2.4, "pg": CHANNEL + 3.2,
    "pc": CHANNEL + 4.0, "sx": CHANNEL + 4.8, "sp": CHANNEL + 5.6, "nb": CHANNEL + 6.4, "vss": (CHANNEL + 7.4, -1.4, 344),
    "n1": 306.6, "n2": 308.6, "n3": 310.6, "n4": 312.6, "n5": 314.6,
    "o6": 305.0, "o7": 297.6, "o8": 298.8,
    "ts": 10.4, "tr": 9.6, "s4": 16.4, "s2": 17.2, "s1": 18.0,
}

RING = ("n1", "n2", "n3", "n4", "n5")

# ports run on met4 to the cell's edge and are labelled there
EDGE = {"vctrl": "left", "trim0": "left", "trim1": "left", "trim2": "left", "out": "right"}


def nm(value):
    return round(value * UM / GRID) * GRID


def snap(value):
    return value // GRID * GRID


@dataclasses.dataclass
class Access:
    """Where a net can be reached on met4: x, and the heights allowed, preferred first."""
    net: str
    x: int
    heights: list
    owner: str
    draw: object = None     # draws the escape for the chosen height
    optional: bool = False  # drawn, with no run of its own


class Top:
    def __init__(self, name):
        self.layout = new_layout()
        self.cell = self.layout.create_cell(name)
        self.lengths = {}    # (net, metal): um of routed wire

    def wire(self, net, metal, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        key = (net, metal)
        self.lengths[key] = self.lengths.get(key, 0.0) + max(abs(x2 - x1), abs(y2 - y1)) / UM

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def via(self, kind, x, y):
        size = {"via1": VIA1, "via2": VIA2, "via3": VIA3}[kind]
        self.square(kind, x, y, size)

    def stack(self, x, y, low="met1"):
        """Vias from low up to met4 at one point, each metal a pad."""
        metals = ["met1", "met2", "met3", "met4"]
        for lower, upper, via in zip(metals, metals[1:], ["via1", "via2", "via3"]):
            if metals.index(lower) < metals.index(low):
                continue
            self.via(via, x, y)
            self.square(lower, x, y, PAD)
            self.square(upper, x, y, PAD)

    def label(self, metal, text, x, y):
        for table in (LABEL, PIN):
            self.cell.shapes(self.layout.layer(*table[metal])).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def shapes(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).merged()


def ports_of(cell, layout):
    """(text, metal, box) of each label, with the merged metal under it."""
    found = []
    for metal, (layer, datatype) in LABEL.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = shapes(cell, layout, metal)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            hits = [polygon for polygon in region.each() if polygon.inside(point) or polygon.bbox().contains(point)]
            if not hits:
                raise ValueError(f"{cell.name}: label {text.string} on {metal} is over no {metal}")
            found.append((text.string, metal, hits[0]))
    return found


def orientation(place):
    return db.Trans((place.turn + (2 if place.flip else 0)) % 4, place.flip, 0, 0)


def placement(cell, place):
    turn = orientation(place)
    box = cell.bbox().transformed(turn)
    return db.Trans(nm(place.x) - box.left, nm(place.y) - box.bottom) * turn


def column(top, net, box, owner, span):
    """A met3 column or stub: a via3 along it, or along its extension over the cell's other columns' height."""
    if box.width() > box.height():
        raise ValueError(f"{owner}: port {net} is a horizontal met3 bar; columns are vertical")
    x = (box.left + box.right) // 2
    margin = VIA3 // 2 + 90
    low, high = box.bottom + margin, box.top - margin
    middle = (low + high) // 2 // GRID * GRID
    inside = sorted(range(low, high + 1, STEP), key=lambda y: abs(y - middle))
    outside = [y for y in range(span[0] + margin, span[1] - margin + 1, STEP) if y < low or y > high]
    outside.sort(key=lambda y: min(abs(y - low), abs(y - high)))

    def draw(y):
        if y < box.bottom + margin:
            top.box("met3", box.left, y - margin, box.right, box.bottom + WIRE)
        elif y > box.top - margin:
            top.box("met3", box.left, box.top - WIRE, box.right, y + margin)
        top.via("via3", x, y)
        top.square("met4", x, y, WIRE)

    return Access(net, x, inside + outside, owner, draw)


def check_floor(boxes, gap=MIN_GAP):
    """Fails on two cells closer than the gap that keeps their wells, taps and markers apart."""
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            one, other = boxes[first], boxes[second]
            dx = max(other.left - one.right, one.left - other.right)
            dy = max(other.bottom - one.top, one.bottom - other.top)
            if max(dx, dy) < gap:
                raise ValueError(f"{first} and {second} are {max(dx, dy) / UM:g} um apart, under {gap / UM:g} um")


def build(sizes, name="vco"):
    _, table = read(sizes)
    top = Top(name)
    accesses, blocked, boxes = [], [], {}

    # place: the floorplan's cells, then any other in a row above them
    placed, spare = [], []
    for cell_name, generator, params, instances in cells(table):
        source = generator.layout(cell_name, params)
        for index, nets in enumerate(instances):
            key = f"{cell_name}{index}"
            item = (key, cell_name, generator, params, source, nets)
            (placed if key in FLOOR else spare).append(item)
    places = {key: FLOOR[key] for key, *_ in placed}
    for key in FLOOR:
        if key not in places:
            print(f"note: the floorplan's {key} is not in {sizes}", file=sys.stderr)
    ceiling = max(source.top_cell().bbox().transformed(placement(source.top_cell(), places[key])).top
                  for key, _, _, _, source, _ in placed) if placed else 0
    x = 0
    for key, _, _, _, source, _ in spare:
        places[key] = Place(x / UM, (ceiling + 2 * GAP) / UM)
        x += source.top_cell().bbox().width() + 2 * GAP
    for key, _, _, _, source, _ in placed + spare:
        boxes[key] = source.top_cell().bbox().transformed(placement(source.top_cell(), places[key]))
    check_floor(boxes)

    copies = {}
    for key, cell_name, generator, params, source, nets in placed + spare:
        source_cell = source.top_cell()
        ports = generator.ports(params)
        labels = ports_of(source_cell, source)
        if cell_name not in copies:
            copy = top.layout.create_cell(f"{name}_{cell_name}")
            copy.copy_tree(source_cell)
            for metal in LABEL:
                index = top.layout.find_layer(*LABEL[metal])
                if index is not None:
                    copy.shapes(index).clear()
            copies[cell_name] = copy
        trans = placement(source_cell, places[key])
        top.cell.insert(db.CellInstArray(copies[cell_name].cell_index(), trans))
        box = boxes[key]
        if generator.__name__.endswith("caparray"):
            blocked.append((key, box.enlarged(500, 500)))
        mapping = dict(zip(ports, nets))
        sides = [(mapping[text], (polygon.transformed(trans).bbox().top + polygon.transformed(trans).bbox().bottom) // 2,
                  polygon.transformed(trans).bbox().right >= box.right - 600) for text, metal, polygon in labels if metal == "met2"]
        span = (box.bottom - REACH, box.top + REACH)
        kind = generator.__name__.rsplit(".", 1)[-1]
        for text, metal, polygon in labels:
            net = mapping.get(text)
            if net is None:
                raise ValueError(f"{key}: label {text} is no port of {cell_name}")
            shape = polygon.transformed(trans).bbox()
            accesses.extend(reach(top, key, kind, net, metal, shape, box, text, sides, trans, source_cell.bbox(), span, labels))
    route(top, accesses, blocked, boxes)
    top.layout.wire_lengths = top.lengths
    top.layout.cell_boxes = boxes
    return top.layout


PARTS = {
    "tuning branch": ("tune", "tune_res", "tune_chain"),
    "beta multiplier and trim": ("core_pair", "core_mirror", "core_tri", "core_rb", "core_trim"),
    "start-up": ("startup_inject", "startup_cap"),
    "bias copies": ("ptat_copy", "sum_mirror", "bias_diode"),
    "ring stages": ("stage",),
    "ring capacitors": ("ring_caps",),
    "output inverters": ("inverter_first", "inverter_second", "inverter_out"),
}


def areas(drawn):
    """{part: um2} of the placed cells' boxes by part, the rest of the outline as wiring and space."""
    found = {part: 0.0 for part in PARTS}
    for key, box in drawn.cell_boxes.items():
        cell = key.rstrip("0123456789")
        part = next((name for name, members in PARTS.items() if cell in members), "other cells")
        found[part] = found.get(part, 0.0) + box.width() * box.height() / UM ** 2
    outline = drawn.top_cell().bbox()
    found["wiring and space"] = outline.width() * outline.height() / UM ** 2 - sum(found.values())
    return found


def reach(top, key, kind, net, metal, shape, box, text, sides, trans, own, span, labels):
    """The accesses of one labelled port."""
    if metal == "met3" and kind in ("mirror", "stage", "diffpair"):
        return [column(top, net, shape, key, span)]
    if metal == "met1":
        return rail(top, key, net, shape, box)
    if metal == "met2" and kind == "resarray":
        return stub(top, key, net, shape, box, sides)
    if metal == "met3" and kind == "caparray" and net == "vss":
        spines = [polygon.bbox() for text, metal, polygon in labels if metal == "met3" and text != "vss"]
        return cap_rail(top, key, trans, own, spines)
    if metal == "met3" and kind == "caparray":
        return cap_port(top, key, net, shape, box, text)
    raise ValueError(f"{key}: no way to reach port {text} on {metal}")


def tracks(net):
    value = TRACKS[net]
    return [nm(x) for x in (value if isinstance(value, tuple) else (value,))]


def rail(top, key, net, ring, box):
    """A tab from the tap ring's side facing the nearest track of its net to a via stack."""
    centre = (ring.left + ring.right) // 2
    facing_right = min(tracks(net), key=lambda x: abs(x - centre)) > centre
    edge = ring.right if facing_right else ring.left
    x = edge + TAB if facing_right else edge - TAB
    low, high = ring.bottom + 600, ring.top - 600
    middle = (low + high) // 2 // GRID * GRID
    heights = sorted(range(low, high + 1, STEP), key=lambda y: abs(y - middle))
    heights += sorted((y for y in range(ring.bottom - REACH + PAD, ring.top + REACH - PAD + 1, STEP) if y < low or y > high),
                      key=lambda y: min(abs(y - low), abs(y - high)))

    def draw(y):
        level = min(max(y, low), high)
        top.box("met1", edge - 290 if facing_right else edge + 290, level - PAD // 2, x, level + PAD // 2)
        if y != level:
            inner = edge - 290 if facing_right else edge + 290
            top.box("met1", min(inner, x - PAD // 2), min(level, y) - PAD // 2, max(inner, x + PAD // 2), max(level, y) + PAD // 2)
        top.stack(x, y)

    return [Access(net, x, heights, key, draw)]


def stub(top, key, net, shape, box, sides):
    """A resistor array's met2 stub, led out of the cell and turned away from the next stub of another net."""
    right = shape.right >= box.right - 600
    edge = shape.right if right else shape.left
    x = edge + ESCAPE if right else edge - ESCAPE
    y = (shape.top + shape.bottom) // 2
    side = [(other_net, centre) for other_net, centre, other_right in sides if other_right == right]
    group = sorted(centre for other_net, centre in side if other_net == net and abs(centre - y) < 1000 * len(side))
    if group and y != group[0]:
        return [Access(net, x, [], key, lambda _: top.box("met2", edge, y - 130, x, y + 130), optional=True)]
    others = [centre for other_net, centre in side if other_net != net and abs(centre - y) < 1000]
    down = not others or min(others, key=lambda value: abs(value - y)) > y
    step = -ESCAPE_TURN if down else ESCAPE_TURN
    reach = max(group) if group and not down else y
    heights = [reach + step * count // 2 for count in range(2, 9)]

    def draw(end):
        half = 130
        for centre in group or [y]:
            top.box("met2", edge, centre - half, x + half if right else x - half, centre + half)
        low, high = sorted((min(group or [y]), max(group or [y])))
        top.box("met2", x - half, min(low, end), x + half, max(high, end))
        top.stack(x, end, low="met2")

    return [Access(net, x, heights, key, draw)]


def cap_port(top, key, net, shape, box, text):
    """A capacitor array's spine, reached through met2 out of the array's spine side."""
    if shape.height() > shape.width():
        exit_x = box.right + SPINE_EXIT
        low, high = shape.bottom + 600, shape.top - 600
        heights = sorted(range(low, high + 1, STEP), key=lambda y: abs(y - (low + high) // 2))

        def draw(y):
            centre = (shape.left + shape.right) // 2
            top.via("via2", centre, y)
            top.square("met3", centre, y, PAD)
            top.box("met2", centre - PAD // 2, y - 150, exit_x, y + 150)
            top.stack(exit_x, y, low="met2")

        return [Access(net, exit_x, heights, key, draw)]
    centre_y = (shape.top + shape.bottom) // 2
    x = (shape.left + shape.right) // 2

    def draw_down(exit_y):
        top.via("via2", x, centre_y)
        top.square("met3", x, centre_y, PAD)
        top.box("met2", x - 150, exit_y, x + 150, centre_y + PAD // 2)
        top.stack(x, exit_y, low="met2")

    return [Access(net, x, [box.bottom - SPINE_EXIT - 600 * count for count in range(6)], key, draw_down)]


def cap_rail(top, key, trans, own, spines):
    """The bottom plate's frame, led out on met3 from its spine side and up to met4."""
    frame = min(spine.left for spine in spines) - caparray.SPINE_SPACE - caparray.FRAME
    options = {}
    for count in range(6):
        reach = 1250 + 600 * count
        point = trans * db.Point(frame + 250, own.bottom - reach)
        tab = db.Box(frame, own.bottom - reach - 250, frame + caparray.FRAME, own.bottom + 250).transformed(trans)
        options.setdefault(point.y, (point, tab))
    first, _ = next(iter(options.values()))

    def draw(y):
        point, tab = options[y]
        top.box("met3", tab.left, tab.bottom, tab.right, tab.top)
        top.via("via3", point.x, point.y)
        top.square("met3", point.x, point.y, PAD)
        top.square("met4", point.x, point.y, PAD)

    return [Access("vss", first.x, list(options), key, draw)]


def route(top, accesses, blocked, boxes):
    placed, spans = [], {}
    right_edge = max(box.right for box in boxes.values())
    left_edge = min(box.left for box in boxes.values())
    for access in accesses:
        if access.optional:
            access.draw(None)
    def target_of(access):
        if access.net in EDGE:
            return left_edge - 4000 if EDGE[access.net] == "left" else right_edge + 1000
        if access.net in TRACKS:
            return min(tracks(access.net), key=lambda x: abs(x - access.x))
        raise ValueError(f"{access.owner}: net {access.net} has no track")

    # fewest choices first, then the ports nearest their tracks
    ordered = sorted((access for access in accesses if not access.optional),
                     key=lambda access: (len(access.heights) > 8, abs(target_of(access) - access.x)))
    for access in ordered:
        target = target_of(access)
        chosen = None
        for y, via in candidates(access):
            shapes = [db.Box(min(access.x, target) - PAD // 2, y - PAD // 2, max(access.x, target) + PAD // 2, y + PAD // 2)]
            if via != y:
                shapes.append(db.Box(access.x - PAD // 2, min(via, y) - PAD // 2, access.x + PAD // 2, max(via, y) + PAD // 2))
            if all(clear(shape, access, placed, blocked) for shape in shapes):
                chosen = y, via, shapes
                break
        if chosen is None:
            raise ValueError(f"{access.owner}: no free height for a met4 run of {access.net} from x = {access.x / UM:g} um")
        y, via, shapes = chosen
        placed.extend((access.net, shape) for shape in shapes)
        if access.draw:
            access.draw(y)
        else:
            top.via("via3", access.x, via)
            top.wire(access.net, "met4", access.x - WIRE // 2, min(via, y) - WIRE // 2, access.x + WIRE // 2, max(via, y) + WIRE // 2)
        top.wire(access.net, "met4", min(access.x, target) - PAD // 2, y - WIRE // 2, max(access.x, target) + PAD // 2, y + WIRE // 2)
        if access.net in EDGE:
            top.label("met4", access.net, target, y)
            continue
        top.via("via3", target, y)
        top.square("met3", target, y, PAD)
        top.square("met4", target, y, PAD)
        spans.setdefault((access.net, target), []).append(y)

    # power tracks joined over the top, labelled there
    top_edge = max(box.top for box in boxes.values())
    for index, net in enumerate(("vss", "vdd")):
        y = top_edge + 1500 + index * 1000
        xs = tracks(net)
        for x in xs:
            spans.setdefault((net, x), []).append(y)
            top.via("via3", x, y)
            top.square("met3", x, y, PAD)
        top.box("met4", min(xs) - PAD // 2, y - WIRE // 2, max(xs) + PAD // 2, y + WIRE // 2)
        top.label("met4", net, min(xs), y)
    for (net, x), heights in spans.items():
        low, high = min(heights), max(heights)
        top.wire(net, "met3", x - WIRE // 2, low - PAD // 2, x + WIRE // 2, high + PAD // 2)


def candidates(access):
    """(run height, via height): along a column first, then jogged above or below it on met4."""
    if access.draw:
        return [(y, y) for y in access.heights]
    low, high = min(access.heights), max(access.heights)
    middle = access.heights[0]
    found = [(y, y) for y in access.heights]
    for distance in range(STEP, JOG + 1, STEP):
        found.append((high + distance, high))
        found.append((low - distance, low))
    return found


def clear(shape, access, placed, blocked):
    grown = shape.enlarged(RUN_SPACE - GRID, RUN_SPACE - GRID)
    if any(grown.overlaps(other) for net, other in placed if net != access.net):
        return False
    return not any(shape.overlaps(other) for owner, other in blocked if owner != access.owner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.layout")
    parser.add_argument("sizes", nargs="?", default="cells/vco_sizes.toml")
    parser.add_argument("out", nargs="?", default="build/vco/vco.gds")
    parser.add_argument("--report", action="store_true", help="print the area by part and the ring nodes' routed wire")
    args = parser.parse_args(argv)
    layout = build(args.sizes)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(layout, args.out)
    print(f"wrote {args.out}")
    if args.report:
        for part, value in areas(layout).items():
            print(f"area {part}: {value:.0f} um2")
        for net in RING:
            print(f"wire {net}: " + ", ".join(f"{metal} {layout.wire_lengths.get((net, metal), 0.0):.1f} um" for metal in ("met3", "met4")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
