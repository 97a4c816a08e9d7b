"""The res_xhigh_po segment array: groups of series segments interleaved between dummies, in a P+ guard ring."""

import dataclasses
import string

from . import guard
from .assemble import HVI_MARGIN
from .draw import Canvas, centred, mcon_column, new_layout, via1
from .mirror import interleave
from .tech import RULE, nm

MODEL = {
    350: "sky130_fd_pr__res_xhigh_po_0p35",
    690: "sky130_fd_pr__res_xhigh_po_0p69",
    1410: "sky130_fd_pr__res_xhigh_po_1p41",
    2850: "sky130_fd_pr__res_xhigh_po_2p85",
    5730: "sky130_fd_pr__res_xhigh_po_5p73",
}
RAIL = "vss"

TO_RING = 500       # segment to the ring's tap, sideways
LANE = 260          # met2 lane, as tall as a via's met2
LANE_PITCH = 400
LANE_GAP = 300      # ring to the lanes, lanes to the heads
STUB = 260          # met1 from a head to its lane, as wide as a via's met1
PAD = RULE["via1"] // 2 + RULE["met1_enc_via1_one"]


@dataclasses.dataclass
class Spec:
    width: int
    length: int
    names: list
    counts: dict
    order: list
    taps: dict
    dummies: int


@dataclasses.dataclass
class Column:
    bottom: str
    top: str
    dummy: bool


@dataclasses.dataclass
class Link:
    net: str
    lane: int
    low: int   # column, or -1 for the left edge
    high: int  # column, or the column count for the right edge
    found: list


def size(params, key):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} is a length in um, not {value!r}")
    return nm(value)


def parse(params):
    width = size(params, "w")
    if width not in MODEL:
        raise ValueError(f"w = {params['w']} is not a res_xhigh_po width; the kit has {', '.join(f'{value / 1000:g}' for value in MODEL)}")
    length = size(params, "l")
    if length <= 2 * RULE["res_term_reach"]:
        raise ValueError(f"l = {params.get('l')} leaves no body between the contact heads")

    groups = params.get("groups")
    if not groups or not isinstance(groups, dict):
        raise ValueError("an array needs groups = {name = segments, ...}")
    for name, count in groups.items():
        if not name.isidentifier():
            raise ValueError(f"group name {name!r} is not a net name")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name} needs a whole number of segments, not {count!r}")
    if len(groups) > len(string.ascii_uppercase):
        raise ValueError("an array has at most 26 groups")
    names = list(groups)
    letters = string.ascii_uppercase[:len(names)]

    pattern = params.get("pattern") or interleave([groups[name] for name in names])
    if not isinstance(pattern, str) or sorted(pattern) != sorted("".join(letter * groups[name] for letter, name in zip(letters, names))):
        raise ValueError(f"pattern {pattern!r} does not hold each group's segments once")
    order = [names[letters.index(letter)] for letter in pattern]

    listed = params.get("taps", {})
    if not isinstance(listed, dict):
        raise ValueError("taps are {group = [junction, ...], ...}")
    taps = {name: [] for name in names}
    for name, places in listed.items():
        if name not in groups:
            raise ValueError(f"taps name {name!r}, which is not a group")
        if not isinstance(places, list):
            raise ValueError(f"taps of group {name} are a list of junctions, not {places!r}")
        for place in places:
            if isinstance(place, bool) or not isinstance(place, int) or not 0 < place < groups[name]:
                raise ValueError(f"tap {place!r} of group {name} is not a junction between two of its {groups[name]} segments")
        if len(set(places)) != len(places):
            raise ValueError(f"group {name} lists a tap twice")
        taps[name] = sorted(places)

    dummies = params.get("dummies", 1)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies is a whole number of segments at each end, not {dummies!r}")

    spec = Spec(width, length, names, dict(groups), order, taps, dummies)
    nets = [junction(spec, name, index) for name in names for index in range(groups[name] + 1)] + [RAIL]
    if len(set(nets)) != len(nets):
        raise ValueError("two groups give the same net name")
    return spec


def junction(spec, name, index):
    """The net after a group's index-th segment."""
    if index in (0, spec.counts[name]) or index in spec.taps[name]:
        return f"{name}{index}"
    return f"{name}_{index}"


def columns(spec):
    """Segments from left to right. A group runs up its first segment, then down its second, and so on."""
    dummy = [Column(RAIL, RAIL, True) for _ in range(spec.dummies)]
    done = {name: 0 for name in spec.names}
    active = []
    for name in spec.order:
        index = done[name]
        done[name] += 1
        start, end = junction(spec, name, index), junction(spec, name, index + 1)
        active.append(Column(start, end, False) if index % 2 == 0 else Column(end, start, False))
    return dummy + active + dummy


def lanes(cols, side, ports):
    """Links of one side's heads, each on a lane that no overlapping link shares. Returns them and the lane count."""
    found = {}
    for index, column in enumerate(cols):
        if not column.dummy:
            found.setdefault(getattr(column, side), []).append(index)
    spans = []
    for net, places in found.items():
        low, high = min(places), max(places)
        if net in ports:
            if low + high < len(cols) - 1:
                low = -1
            else:
                high = len(cols)
        spans.append((low, high, net, places))

    ends, links = [], []
    for low, high, net, places in sorted(spans):
        lane = next((lane for lane, end in enumerate(ends) if end < low), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        links.append(Link(net, lane, low, high, places))
    return links, len(ends)


def head(canvas, x, width, y1, y2, body_above):
    """Contacts of one end of a segment, between y1 and y2. Returns its met1 box."""
    reach, edge = RULE["res_term_reach"], RULE["poly_enc_licon_one"]
    slot_width, slot_length = RULE["res_slot_width"], RULE["res_slot_length"]

    # li1 covers the contact region as Magic reads it, which reaches into POLYRES
    if body_above:
        canvas.box("li", x, y1, x + width, y2 + reach)
    else:
        canvas.box("li", x, y1 - reach, x + width, y2)

    slot_low = y1 + (y2 - y1 - slot_length) // 2
    boxes = []
    for slot_x in centred(x + edge, x + width - edge, slot_width, RULE["res_slot_space"]):
        canvas.box("licon", slot_x, slot_low, slot_x + slot_width, slot_low + slot_length)
        boxes.append(mcon_column(canvas, slot_x + (slot_width - RULE["mcon"]) // 2, slot_low, slot_low + slot_length))

    centre = x + width // 2
    box = (min(boxes[0][0], centre - STUB // 2), boxes[0][1], max(boxes[-1][2], centre + STUB // 2), boxes[0][3])
    canvas.box("met1", *box)
    return box


def layout(name, params):
    spec = parse(params)
    cols = columns(spec)
    named = set(ports(params))
    below, below_count = lanes(cols, "bottom", named)
    above, above_count = lanes(cols, "top", named)

    width, length, end = spec.width, spec.length, RULE["res_head"]
    pitch = width + RULE["res_space"]
    poly_low = LANE_GAP + below_count * LANE_PITCH + LANE_GAP
    body_low, body_high = poly_low + end, poly_low + end + length
    poly_high = body_high + end
    inner_top = poly_high + LANE_GAP + above_count * LANE_PITCH + LANE_GAP
    inner_right = 2 * TO_RING + len(cols) * pitch - RULE["res_space"]

    layout = new_layout()
    top = Canvas(layout, name)

    # segments
    heads = {}
    for index in range(len(cols)):
        x = TO_RING + index * pitch
        top.box("poly", x, poly_low, x + width, poly_high)
        top.box("polyres", x, body_low, x + width, body_high)
        heads[index, "bottom"] = head(top, x, width, poly_low, body_low, True)
        heads[index, "top"] = head(top, x, width, body_high, poly_high, False)

    # lanes and stubs
    band = guard.BAND
    for links, side in ((below, "bottom"), (above, "top")):
        for link in links:
            if side == "bottom":
                y = poly_low - LANE_GAP - LANE_PITCH // 2 - link.lane * LANE_PITCH
            else:
                y = poly_high + LANE_GAP + LANE_PITCH // 2 + link.lane * LANE_PITCH
            centre = [TO_RING + index * pitch + width // 2 for index in link.found]
            left = -band if link.low < 0 else min(centre) - PAD
            right = inner_right + band if link.high >= len(cols) else max(centre) + PAD
            top.box("met2", left, y - LANE // 2, right, y + LANE // 2)
            for index, x in zip(link.found, centre):
                via1(top, x, y)
                met1 = heads[index, side]
                top.box("met1", x - STUB // 2, min(y, met1[1]), x + STUB // 2, max(y, met1[3]))
            if link.low < 0:
                top.label("met2", link.net, left + PAD, y)
            elif link.high >= len(cols):
                top.label("met2", link.net, right - PAD, y)

    # dummies strapped to the ring
    if spec.dummies:
        for side in ("bottom", "top"):
            inner = heads[spec.dummies - 1, side]
            top.box("met1", -band, inner[1], inner[2], inner[3])
            inner = heads[len(cols) - spec.dummies, side]
            top.box("met1", inner[0], inner[1], inner_right + band, inner[3])

    # ring
    outer = guard.ring(top, 0, 0, inner_right, inner_top, "p")
    top.label("met1", RAIL, -band // 2, inner_top // 2)

    # implants and markers
    poly_left, poly_right = TO_RING, inner_right - TO_RING
    grow = RULE["urpm_enc_poly"]
    left, right = poly_left - grow, poly_right + grow
    short = RULE["urpm_width"] - (right - left)
    if short > 0:
        left, right = left - (short + 9) // 10 * 5, right + (short + 9) // 10 * 5
    top.box("urpm", left, poly_low - grow, right, poly_high + grow)
    grow = RULE["npc_enc_res"]
    top.box("npc", poly_left - grow, poly_low - grow, poly_right + grow, poly_high + grow)
    # Magic reads uhrpoly without PSDM but writes PSDM over it, so one PSDM covers the segments and the ring
    grow = RULE["implant_enc_diff"]
    top.box("psdm", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    top.box("hvi", outer[0] - HVI_MARGIN, outer[1] - HVI_MARGIN, outer[2] + HVI_MARGIN, outer[3] + HVI_MARGIN)
    return layout


def units(params):
    """Active segments of each group."""
    return dict(parse(params).counts)


def ports(params):
    spec = parse(params)
    names = []
    for name in spec.names:
        for index in [0] + spec.taps[name] + [spec.counts[name]]:
            names.append(junction(spec, name, index))
    return names + [RAIL]


def netlist(name, params):
    spec = parse(params)
    model = MODEL[spec.width]
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    for group in spec.names:
        for index in range(spec.counts[group]):
            start, end = junction(spec, group, index), junction(spec, group, index + 1)
            lines.append(f"x{group}{index} {start} {end} {RAIL} {model} l={params['l']:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
