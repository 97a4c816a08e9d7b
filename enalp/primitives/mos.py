"""The MOS row: unit devices on a common diffusion in their guard ring, with routing tracks (doc/primitives.rst)."""

import dataclasses

import klayout.db as db

from . import guard
from .draw import Canvas, centred, licon_column, mcon_column, via1, via2
from .tech import RULE

MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}

STRIP = RULE["licon"] + 2 * max(RULE["licon_to_gate"], RULE["diff_enc_licon_one"])
BARE = max(RULE["poly_space"], STRIP)
TRACK = 300
TRACK_PITCH = 500
COLUMN = 400
COLUMN_PITCH = 800
GAP = 400          # ring to track, track to row, row to ring
ROW_TO_RING = 600  # diffusion to the ring's inner edge, sideways
STRAP = 230
GATE_STRAP = 260


@dataclasses.dataclass
class Finger:
    left: str
    gate: str
    right: str
    w: int
    l: int
    device: str = ""  # empty for a dummy

    @property
    def dummy(self):
        return not self.device


@dataclasses.dataclass
class Strip:
    net: str
    x1: int
    x2: int
    w: int
    contacted: bool

    @property
    def centre(self):
        return (self.x1 + self.x2) // 2


@dataclasses.dataclass
class Gate:
    finger: Finger
    x1: int
    x2: int

    @property
    def centre(self):
        return (self.x1 + self.x2) // 2


@dataclasses.dataclass
class Row:
    kind: str
    rail: str
    fingers: list
    strips: list
    gates: list
    islands: list  # (x1, x2, w)

    @property
    def width(self):
        return self.islands[-1][1]

    @property
    def diffusion_nets(self):
        return list(dict.fromkeys(strip.net for strip in self.strips if strip.contacted and strip.net != self.rail))

    @property
    def gate_nets(self):
        return list(dict.fromkeys(gate.finger.gate for gate in self.gates if gate.finger.gate != self.rail))

    @property
    def nets(self):
        return list(dict.fromkeys(self.diffusion_nets + self.gate_nets))


def arrange(kind, fingers, rail, keep=()):
    """Place the fingers from x = 0. The diffusion breaks where neighbours differ in net or width."""
    if kind not in MODEL:
        raise ValueError(f"device type is 'n' or 'p', not {kind!r}")
    if not fingers:
        raise ValueError("a row needs at least one finger")
    for finger in fingers:
        if finger.l < RULE["gate_length_mv"] or finger.w < RULE["gate_width_mv"]:
            raise ValueError(f"{finger.device or 'dummy'}: W {finger.w} nm, L {finger.l} nm is below the 5 V device's least size")
        if finger.dummy and not (finger.left == finger.gate == finger.right):
            raise ValueError("a dummy has its gate and both sides on one net, so that it is shorted")

    # strips: (net, width class, shared)
    pieces, runs = [], [[fingers[0]]]
    for before, after in zip(fingers, fingers[1:]):
        if before.right == after.left and before.w == after.w:
            runs[-1].append(after)
        else:
            runs.append([after])
    for run in runs:
        pieces.append([("end", run[0].left)] + [("shared", a.right) for a in run[:-1]] + [("end", run[-1].right)])
    seen = {}
    for piece in pieces:
        for _, net in piece:
            seen[net] = seen.get(net, 0) + 1

    strips, gates, islands, x = [], [], [], 0
    for run, piece in zip(runs, pieces):
        start = x
        for index, (where, net) in enumerate(piece):
            contacted = where == "end" or net == rail or net in keep or seen[net] > 1
            width = STRIP if contacted else BARE
            strips.append(Strip(net, x, x + width, run[0].w, contacted))
            x += width
            if index < len(run):
                gates.append(Gate(run[index], x, x + run[index].l))
                x += run[index].l
        islands.append((start, x, run[0].w))
        x += RULE["diff_space_mv"]
    return Row(kind, rail, fingers, strips, gates, islands)


@dataclasses.dataclass
class Block:
    canvas: Canvas
    height: int
    tracks: dict  # net: [y of each track]


def head(kind):
    """Poly beyond the diffusion at the contacted end of a gate."""
    spacing = RULE["poly_licon_to_pdiff"] if kind == "p" else RULE["poly_licon_to_diff"]
    return spacing + RULE["licon"] + RULE["poly_enc_licon_one"]


def draw(layout, name, row, columns, inner_right):
    """Draw the row in its ring. columns gives the x of the met3 column of each net that leaves the row."""
    canvas = Canvas(layout, name)
    band = guard.BAND
    sd_nets, gate_nets = row.diffusion_nets, row.gate_nets

    # vertical plan
    sd_track = {net: band + GAP + TRACK // 2 + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    tracks_top = band + GAP + len(sd_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK) if sd_nets else band
    bottom = max(tracks_top + GAP, band + ROW_TO_RING)
    tallest = max(w for _, _, w in row.islands)
    head_top = bottom + tallest + head(row.kind)
    gate_track = {net: head_top + GAP + TRACK // 2 + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    gates_top = head_top + GAP + len(gate_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK) if gate_nets else head_top
    inner_top = gates_top + GAP
    left = band + ROW_TO_RING

    def x(value):
        return left + value

    # diffusion and implants
    for x1, x2, w in row.islands:
        canvas.box("diff", x(x1), bottom, x(x2), bottom + w)
    grow = RULE["implant_enc_diff"]
    span = (x(row.islands[0][0]), bottom, x(row.islands[-1][1]), bottom + tallest)
    canvas.box("nsdm" if row.kind == "n" else "psdm", span[0] - grow, span[1] - grow, span[2] + grow, span[3] + grow)
    if row.kind == "n":
        grow = RULE["hvntm_enc_ndiff"]
        canvas.box("hvntm", span[0] - grow, span[1] - grow, span[2] + grow, span[3] + grow)

    rail_bottom, rail_top = band // 2, inner_top + band // 2
    reached = {}  # (track y, net): [x of each via1]

    # source and drain straps
    margin = RULE["diff_enc_licon_one"] + 5
    for strip in row.strips:
        if not strip.contacted:
            continue
        cx = x(strip.centre)
        low, high = licon_column(canvas, cx - RULE["licon"] // 2, bottom + margin, bottom + strip.w - margin)
        x1, y1, x2, y2 = mcon_column(canvas, cx - RULE["mcon"] // 2, max(low, bottom + margin), min(high, bottom + strip.w - margin))
        if strip.net == row.rail:
            canvas.box("met1", cx - STRAP // 2, rail_bottom, cx + STRAP // 2, y2)
        else:
            target = sd_track[strip.net]
            canvas.box("met1", cx - STRAP // 2, target, cx + STRAP // 2, y2)
            via1(canvas, cx, target)
            reached.setdefault((target, strip.net), []).append(cx)

    # gates and their contacted heads
    for island_x1, island_x2, w in row.islands:
        heads = [gate for gate in row.gates if island_x1 <= gate.x1 < island_x2]
        low = bottom + w + head(row.kind) - RULE["poly_enc_licon_one"] - RULE["licon"]
        npc = RULE["npc_enc_poly_licon"]
        first, last = None, None
        for gate in heads:
            g1, g2 = x(gate.x1), x(gate.x2)
            canvas.box("poly", g1, bottom - RULE["poly_ext_gate"], g2, bottom + w + head(row.kind))
            cuts = centred(g1 + RULE["poly_enc_licon"], g2 - RULE["poly_enc_licon"], RULE["licon"], RULE["licon_space"])
            for cx in cuts:
                canvas.box("licon", cx, low, cx + RULE["licon"], low + RULE["licon"])
            reach = RULE["li_enc_licon_one"] + 5
            li1, li2 = cuts[0] - reach, cuts[-1] + RULE["licon"] + reach
            shortest = RULE["li_area"] // RULE["licon"] + 20
            if li2 - li1 < shortest:
                li1, li2 = (li1 + li2) // 2 - shortest // 2, (li1 + li2) // 2 + shortest // 2
            canvas.box("li", li1, low, li2, low + RULE["licon"])
            first = cuts[0] if first is None else first
            last = cuts[-1] + RULE["licon"]
            mcuts = centred(li1, li2, RULE["mcon"], RULE["mcon_space"])
            for cx in mcuts:
                canvas.box("mcon", cx, low, cx + RULE["mcon"], low + RULE["mcon"])
            side, end = RULE["met1_enc_mcon"], RULE["met1_enc_mcon_one"]
            pad = (mcuts[0] - end, low - side, mcuts[-1] + RULE["mcon"] + end, low + RULE["mcon"] + side)
            canvas.box("met1", *pad)
            gx = x(gate.centre) // 5 * 5
            net = gate.finger.gate
            if net == row.rail:
                canvas.box("met1", gx - GATE_STRAP // 2, pad[1], gx + GATE_STRAP // 2, rail_top)
            else:
                target = gate_track[net]
                canvas.box("met1", gx - GATE_STRAP // 2, pad[1], gx + GATE_STRAP // 2, target)
                via1(canvas, gx, target)
                reached.setdefault((target, net), []).append(gx)
        if heads:
            canvas.box("npc", first - npc, low - npc, last + npc, low + RULE["licon"] + npc)

    # tracks and their vias to the columns
    tracks = {}
    for (y, net), xs in reached.items():
        if net in columns:
            xs = xs + [columns[net]]
            via2(canvas, columns[net], y)
        canvas.box("met2", min(xs) - 200, y - TRACK // 2, max(xs) + 200, y + TRACK // 2)
        tracks.setdefault(net, []).append(y)

    outer = guard.ring(canvas, band, band, inner_right, inner_top, "p" if row.kind == "n" else "n")
    if row.kind == "p":
        grow = RULE["nwell_enc_ntap_mv"]
        canvas.box("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return Block(canvas, outer[3], tracks)


def right_edge(rows):
    """x of the rightmost diffusion, in block coordinates, over several rows."""
    return guard.BAND + ROW_TO_RING + max(row.width for row in rows)


def column_places(rows, nets):
    start = right_edge(rows) + ROW_TO_RING + COLUMN // 2
    return {net: start + k * COLUMN_PITCH for k, net in enumerate(nets)}


def inner_right(rows, columns):
    last = max(columns.values()) + COLUMN // 2 if columns else right_edge(rows)
    return last + ROW_TO_RING


def flip_up(height):
    """Mirror a block about its x axis and put it back above y = 0."""
    return db.Trans(db.Trans.M0, db.Vector(0, height))
