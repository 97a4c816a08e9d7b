"""Tap rings and array dummies of a drawn primitive, read back from its GDS."""

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import tech

KINDS = ("stage", "mirror", "diffpair", "resarray", "caparray")
MOS_ARRAYS = ("mirror", "diffpair")

# layers that the generators never draw, looked for as unclassified devices
LAYER = {
    **tech.LAYER,
    "rpm": (86, 20),
    "capm2": (97, 44),
}
GDS_HEADER = b"\x00\x06\x00\x02"

# failed devices closer than this are reported together
CLUSTER_REACH = 3000

RING_NAME = {"p": "P+", "n": "N+"}
DEVICE_NAME = {"nmos": ("NMOS gate", "NMOS gates"), "pmos": ("PMOS gate", "PMOS gates"),
               "xhigh_po": ("xhigh_po resistor body", "xhigh_po resistor bodies")}
RING_FOR = {"nmos": "p", "pmos": "n", "xhigh_po": "p"}
ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


class LayoutCheckError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    kind: str
    region: db.Region
    box: db.Box
    well: db.Region = None
    ring: "Ring" = None


@dataclasses.dataclass
class Ring:
    tap: str
    polygon: db.Polygon
    holes: list

    @property
    def box(self):
        return self.polygon.bbox()


@dataclasses.dataclass
class Result:
    cell: str
    problems: list = dataclasses.field(default_factory=list)
    rings: set = dataclasses.field(default_factory=set)
    end_dummies: int = 0
    ring_dummies: int = 0

    def summary(self):
        parts = [f"ring {tap} closed" for tap in sorted(self.rings)]
        if self.end_dummies:
            parts.append(f"{self.end_dummies} end dummies")
        if self.ring_dummies:
            parts.append(f"{self.ring_dummies} ring dummies")
        return ", ".join(parts)


def check(path, kind):
    """Problems of the GDS at path drawn by a generator of this kind; empty when clean."""
    return inspect(path, kind).problems


def inspect(path, kind):
    if kind not in KINDS:
        raise LayoutCheckError(f"unknown generator kind {kind!r}; known: {', '.join(KINDS)}")
    layout, top = load(path)
    return Inspection(layout, top, kind).run()


def load(path, flatten=True):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutCheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if not tops:
        raise LayoutCheckError(f"{path}: no top cell")
    if len(tops) > 1:
        raise LayoutCheckError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}); one is needed")
    top = tops[0]
    if flatten:
        top.flatten(True)
    return layout, top


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def inside(inner, outer):
    return (inner - outer).is_empty()


def centre(box, axis):
    return box.center().x if axis == "x" else box.center().y


def span(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def cross(axis):
    return "y" if axis == "x" else "x"


def groups(items, joined):
    """Partition items into the classes of the transitive closure of joined(a, b)."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if joined(items[first], items[second]):
                parent[root(first)] = root(second)
    classes = {}
    for index, item in enumerate(items):
        classes.setdefault(root(index), []).append(item)
    return list(classes.values())


class Inspection:
    def __init__(self, layout, top, kind):
        self.layout, self.top, self.kind = layout, top, kind
        self.dbu = layout.dbu
        self.result = Result(top.name)
        self.flat = {name: self.shapes(spec).merged() for name, spec in LAYER.items()}
        self.devices = []

    def shapes(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def um(self, value):
        return f"{round(value * self.dbu, 3):g}"

    def at(self, box):
        point = box.center()
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def fail(self, text):
        self.result.problems.append(f"{self.result.cell}: {text}")

    def run(self):
        self.classify()
        self.extract()
        self.find_rings()
        self.check_rings()
        if self.kind in MOS_ARRAYS:
            self.check_mos_rows()
        elif self.kind == "resarray":
            self.check_resistor_rows()
        elif self.kind == "caparray":
            self.check_mim_grid()
        return self.result

    # devices

    def classify(self):
        flat = self.flat
        gates = (flat["poly"] & flat["diff"]).merged()
        for polygon in gates.each():
            region = db.Region(polygon)
            box = polygon.bbox()
            wells = flat["nwell"].overlapping(region)
            if wells.is_empty():
                kind, implant = "nmos", "nsdm"
            elif inside(region, flat["nwell"]):
                kind, implant = "pmos", "psdm"
            else:
                self.unclassified(box, "a gate across an n-well edge")
                continue
            if not inside(region, flat[implant]):
                self.unclassified(box, f"a gate {'outside' if kind == 'nmos' else 'inside'} an n-well without {implant}")
                continue
            if self.axis_of_gate(box) is None:
                self.unclassified(box, "a gate whose poly does not extend past the diffusion")
                continue
            self.devices.append(Device(kind, region, box, wells))

        for polygon in flat["diff"].not_interacting(flat["poly"]).each():
            self.unclassified(polygon.bbox(), "a diffusion with no gate")

        bodies = (flat["poly"] & flat["polyres"]).merged()
        for polygon in bodies.each():
            region = db.Region(polygon)
            if inside(region, flat["urpm"]) and (region & flat["rpm"]).is_empty():
                self.devices.append(Device("xhigh_po", region, polygon.bbox()))
            else:
                self.unclassified(polygon.bbox(), "a POLYRES body that is not URPM alone")

        for polygon in flat["capm"].each():
            region = db.Region(polygon)
            if inside(region, flat["met3"]):
                self.devices.append(Device("mim", region, polygon.bbox()))
            else:
                self.unclassified(polygon.bbox(), "capm not wholly over met3")
        for polygon in flat["capm2"].each():
            self.unclassified(polygon.bbox(), "capm2, a MIM over met4")

    def unclassified(self, box, what):
        self.fail(f"device at {self.at(box)} is of a kind the check cannot classify ({what})")

    def axis_of_gate(self, box):
        """The axis along which gates line up: across the poly, which runs past the diffusion."""
        poly = self.flat["poly"]
        step = tech.GRID
        if not (poly & db.Region(db.Box(box.left, box.top, box.right, box.top + step))).is_empty() or \
                not (poly & db.Region(db.Box(box.left, box.bottom - step, box.right, box.bottom))).is_empty():
            return "x"
        if not (poly & db.Region(db.Box(box.right, box.bottom, box.right + step, box.top))).is_empty() or \
                not (poly & db.Region(db.Box(box.left - step, box.bottom, box.left, box.top))).is_empty():
            return "y"
        return None

    # connectivity

    def extract(self):
        layout = self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        layer = {}
        for name in ("tap", "diff", "poly", "polyres", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
                     "met3", "via3", "capm", "met4"):
            index = layout.find_layer(*LAYER[name])
            if index is None:
                index = layout.layer(*LAYER[name])
            layer[name] = l2n.make_layer(index, name)

        # the resistor body is cut out so that its two heads are separate nets
        wire = layer["poly"] - layer["polyres"]
        l2n.register(wire, "poly_wire")
        source_drain = layer["diff"] - layer["poly"]
        l2n.register(source_drain, "source_drain")
        top_via = layer["via3"].inside(layer["capm"])
        bottom_via = layer["via3"].outside(layer["capm"])
        l2n.register(top_via, "via3_capm")
        l2n.register(bottom_via, "via3_met3")

        chain = [(layer["tap"], layer["licon"]), (source_drain, layer["licon"]), (wire, layer["licon"]),
                 (layer["licon"], layer["li"]), (layer["li"], layer["mcon"]), (layer["mcon"], layer["met1"]),
                 (layer["met1"], layer["via1"]), (layer["via1"], layer["met2"]), (layer["met2"], layer["via2"]),
                 (layer["via2"], layer["met3"]), (layer["met3"], bottom_via), (bottom_via, layer["met4"]),
                 (layer["capm"], top_via), (top_via, layer["met4"])]
        for region in {id(region): region for pair in chain for region in pair}.values():
            l2n.connect(region)
        for lower, upper in chain:
            l2n.connect(lower, upper)
        for metal, spec in tech.LABEL.items():
            index = layout.find_layer(*spec)
            if index is not None:
                texts = l2n.make_text_layer(index, f"{metal}_label")
                l2n.connect(layer[metal], texts)
        l2n.extract_netlist()
        self.l2n, self.layer, self.wire, self.source_drain = l2n, layer, wire, source_drain

    def net(self, region, point):
        return self.l2n.probe_net(region, point)

    def net_name(self, net):
        if net is None:
            return "no net"
        return net.name if net.name else "an unlabelled net"

    @staticmethod
    def same(first, second):
        return first is not None and second is not None and first.cluster_id == second.cluster_id

    # rings

    def find_rings(self):
        flat = self.flat
        self.rings = []
        for tap, taps in (("p", (flat["tap"] & flat["psdm"]) - flat["nwell"]), ("n", flat["tap"] & flat["nsdm"])):
            for polygon in taps.merged().each():
                self.rings.append(Ring(tap, polygon, holes(polygon)))

    def candidates(self, device):
        tap = RING_FOR[device.kind]
        for ring in self.rings:
            if ring.tap != tap:
                continue
            if device.kind == "pmos" and not inside(db.Region(ring.polygon), device.well):
                continue
            yield ring

    def closed_ring(self, device):
        """The innermost ring of the right type with a hole round the device, or None."""
        best, area = None, None
        for ring in self.candidates(device):
            for hole in ring.holes:
                if inside(device.region, hole) and (area is None or hole.area() < area):
                    best, area = ring, hole.area()
        return best

    def open_ring(self, devices):
        """The smallest ring of the right type whose extent covers the devices, closed or not."""
        box = db.Box()
        for device in devices:
            box += device.box
        found = [ring for ring in self.candidates(devices[0]) if ring.box.contains(box.p1) and ring.box.contains(box.p2)]
        return min(found, key=lambda ring: ring.box.area(), default=None)

    def check_rings(self):
        if self.kind in ("stage", *MOS_ARRAYS) and not any(device.kind in ("nmos", "pmos") for device in self.devices):
            self.fail("no MOS gates")
        failed = {}
        for device in self.devices:
            if device.kind not in RING_FOR:
                continue
            ring = self.closed_ring(device)
            device.ring = ring
            if ring:
                self.result.rings.add(ring.tap)
            else:
                failed.setdefault(device.kind, []).append(device)

        reach = CLUSTER_REACH // 2
        for kind, devices in failed.items():
            ring = f"closed {RING_NAME[RING_FOR[kind]]} tap ring"
            for group in groups(devices, lambda a, b: a.box.enlarged(reach, reach).touches(b.box.enlarged(reach, reach))):
                box = db.Box()
                for device in group:
                    box += device.box
                one, many = DEVICE_NAME[kind]
                if len(group) == 1:
                    where = " in its n-well" if kind == "pmos" else ""
                    self.fail(f"{one} at {self.at(box)} has no {ring}{where}")
                else:
                    where = " in their n-well" if kind == "pmos" else ""
                    self.fail(f"{many} at {self.at(box)} have no {ring}{where}")

    # rows

    def rows(self, devices, axis_of):
        """Devices of one kind in rows: same axis, same ring, overlapping across the axis."""
        placed = [(device, axis_of(device)) for device in devices]

        def joined(first, second):
            (a, axis), (b, other) = first, second
            if axis != other or a.kind != b.kind or a.ring is not b.ring:
                return False
            low, high = span(a.box, cross(axis))
            low2, high2 = span(b.box, cross(axis))
            return low < high2 and low2 < high

        rows = []
        for group in groups(placed, joined):
            axis = group[0][1]
            members = sorted((device for device, _ in group), key=lambda device: centre(device.box, axis))
            rows.append((axis, members))
        return rows

    def ring_net(self, members, axis, what):
        ring = members[0].ring or self.open_ring(members)
        box = db.Box()
        for device in members:
            box += device.box
        place = f"{what} at {cross(axis)} = {self.um(centre(box, cross(axis)))} um"
        if ring is None:
            self.fail(f"{place} has no {RING_NAME[RING_FOR[members[0].kind]]} tap ring to tie its end dummies to")
            return place, None
        net = self.net(self.layer["tap"], inner_point(ring.polygon))
        if net is None:
            self.fail(f"{place} has a tap ring with no net")
        return place, net

    def check_mos_rows(self):
        gates = [device for device in self.devices if device.kind in ("nmos", "pmos")]
        for axis, members in self.rows(gates, lambda device: self.axis_of_gate(device.box)):
            place, rail = self.ring_net(members, axis, "row")
            if rail is None:
                continue
            for end, device in zip(ENDS[axis], (members[0], members[-1])):
                gate = self.net(self.wire, inner_point(next(device.region.each())))
                sides = self.sides(device.box, axis)
                if all(self.same(gate, side) for side in sides):
                    self.result.end_dummies += 1
                else:
                    names = " and ".join(self.net_name(side) for side in sides)
                    self.fail(f"{place} has no dummy at its {end} end (the gate at {axis} = "
                              f"{self.um(centre(device.box, axis))} um is on {self.net_name(gate)} and its sides on "
                              f"{names}, where a dummy has all three on one net)")

    def sides(self, box, axis):
        """Nets of the source and drain strips on either side of a gate."""
        step = tech.GRID
        middle = centre(box, cross(axis))
        if axis == "x":
            points = (db.Point(box.left - step, middle), db.Point(box.right + step, middle))
        else:
            points = (db.Point(middle, box.bottom - step), db.Point(middle, box.top + step))
        return [self.net(self.source_drain, point) for point in points]

    def check_resistor_rows(self):
        bodies = [device for device in self.devices if device.kind == "xhigh_po"]
        if not bodies:
            self.fail("no xhigh_po resistor bodies")
            return
        wire = (self.flat["poly"] - self.flat["polyres"]).merged()
        heads = {}
        for body in bodies:
            found = list(wire.interacting(body.region.sized(1)).each())
            if len(found) != 2:
                self.fail(f"xhigh_po resistor body at {self.at(body.box)} has {len(found)} contact heads, not 2")
                continue
            heads[id(body)] = found

        def axis_of(body):
            first, second = (polygon.bbox().center() for polygon in heads[id(body)])
            return "x" if abs(first.y - second.y) > abs(first.x - second.x) else "y"

        bodies = [body for body in bodies if id(body) in heads]
        for axis, members in self.rows(bodies, axis_of):
            place, rail = self.ring_net(members, axis, "resistor row")
            if rail is None:
                continue
            for end, body in zip(ENDS[axis], (members[0], members[-1])):
                nets = [self.net(self.wire, inner_point(polygon)) for polygon in heads[id(body)]]
                off = [net for net in nets if not self.same(net, rail)]
                if off:
                    self.fail(f"{place} has no dummy at its {end} end (the segment at {axis} = "
                              f"{self.um(centre(body.box, axis))} um has a head on {self.net_name(off[0])}, "
                              f"not on the ring's {self.net_name(rail)})")
                else:
                    self.result.end_dummies += 1

    def check_mim_grid(self):
        units = [device for device in self.devices if device.kind == "mim"]
        if not units:
            self.fail("no MIM units")
            return
        smallest = min(min(unit.box.width(), unit.box.height()) for unit in units)
        columns = self.grid([unit.box.center().x for unit in units], smallest // 2)
        rows = self.grid([unit.box.center().y for unit in units], smallest // 2)
        place = {}
        for unit in units:
            key = (rows[unit.box.center().y], columns[unit.box.center().x])
            if key in place:
                self.fail(f"MIM units at {self.at(unit.box)} and {self.at(place[key].box)} share one grid place")
            place[key] = unit
        last_row, last_column = max(rows.values()), max(columns.values())
        for row in range(last_row + 1):
            for column in range(last_column + 1):
                if row not in (0, last_row) and column not in (0, last_column):
                    continue
                unit = place.get((row, column))
                if unit is None:
                    self.fail(f"the MIM unit grid has no unit at row {row + 1}, column {column + 1} of its boundary")
                    continue
                point = inner_point(next(unit.region.each()))
                plate, bottom = self.net(self.layer["capm"], point), self.net(self.layer["met3"], point)
                if self.same(plate, bottom):
                    self.result.ring_dummies += 1
                else:
                    self.fail(f"MIM unit at {self.at(unit.box)} on the boundary of the unit grid is not a dummy "
                              f"(its top plate is on {self.net_name(plate)}, not on the met3 {self.net_name(bottom)})")

    @staticmethod
    def grid(values, tolerance):
        """Index of each value's place along one axis; values closer than tolerance share a place."""
        index, places, previous = -1, {}, None
        for value in sorted(set(values)):
            if previous is None or value - previous > tolerance:
                index += 1
            places[value] = index
            previous = value
        return places


# command line

def run_table(sizes, folder):
    try:
        table = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"layout_check: {sizes}: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"layout_check: {sizes} names no instance", file=sys.stderr)
        return 1
    status = 0
    for name, params in table.items():
        kind = params.get("generator") if isinstance(params, dict) else None
        path = Path(folder) / f"{name}.gds"
        try:
            result = inspect(path, kind)
        except LayoutCheckError as error:
            print(f"layout_check {name}: {error}")
            status = 1
            continue
        problems = list(result.problems)
        if result.cell != name:
            problems.append(f"{name}: {path} holds top cell {result.cell}, not {name}")
        if problems:
            status = 1
            for problem in problems:
                print(f"layout_check {problem}")
        else:
            print(f"layout_check {name}: {result.summary()}")
    return status


# blocks assembled from primitive instances

DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "polyres", "capm")


def inspect_block(sizes, path):
    """Problems of a block whose top cell places one cell TOP_NAME for each generated entry of its sizes table.

    Each placed cell is checked as its generator's kind, the flattened block for rings, and the top cell for devices
    of its own.
    """
    try:
        table = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutCheckError(f"{sizes}: {error}") from None
    entries = {name: params["generator"] for name, params in table.items() if isinstance(params, dict) and "generator" in params}
    if not entries:
        raise LayoutCheckError(f"{sizes} names no generated cell")
    layout, top = load(path, flatten=False)
    problems, summaries = [], []
    for name, kind in entries.items():
        cell = layout.cell(f"{top.name}_{name}")
        if cell is None:
            problems.append(f"{top.name}: no cell {top.name}_{name} for [{name}]")
            continue
        if not cell.parent_cells():
            problems.append(f"{top.name}: cell {cell.name} is placed nowhere")
        part = db.Layout()
        part.dbu = layout.dbu
        copy = part.create_cell(cell.name)
        copy.copy_tree(cell)
        copy.flatten(True)
        result = Inspection(part, copy, kind).run()
        problems += result.problems
        summaries.append(f"{cell.name}: {result.summary()}")
    for name in DEVICE_LAYERS:
        index = layout.find_layer(*LAYER[name])
        if index is not None and not top.shapes(index).is_empty():
            problems.append(f"{top.name}: the top cell draws {name} of its own")
    whole = Inspection(layout, top, "block")
    whole.classify()
    whole.extract()
    whole.find_rings()
    whole.check_rings()
    problems += whole.result.problems
    return problems, summaries


def run_block(sizes, path):
    try:
        problems, summaries = inspect_block(sizes, path)
    except LayoutCheckError as error:
        print(f"layout_check: {error}")
        return 1
    for line in problems or summaries:
        print(f"layout_check {line}")
    if not problems:
        print(f"layout_check {path}: every device in its closed ring, every placed cell clean")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.primitives.layout_check")
    parser.add_argument("sizes", help="sizes table, such as cells/primitives.toml")
    parser.add_argument("folder", help="folder of NAME.gds, such as build/gds, or with --block the block's GDS")
    parser.add_argument("--block", action="store_true", help="check one block assembled from the table's cells")
    args = parser.parse_args(argv)
    if args.block:
        return run_block(args.sizes, args.folder)
    return run_table(args.sizes, args.folder)


if __name__ == "__main__":
    sys.exit(main())
