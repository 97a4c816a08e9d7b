"""Current mirror: unit devices of one type interdigitated on one diffusion, dummies at both ends."""

import dataclasses
import re
import string

from . import mos
from .assemble import assemble
from .tech import nm

RAIL = {"n": "vss", "p": "vdd"}
FORMS = ("plain", "cascode", "gated")
BIAS = "bias"
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NODE = re.compile(r"n\d+(_\d+)+")


@dataclasses.dataclass
class Mirror:
    kind: str
    form: str
    branches: list
    names: list    # the branches, then the bias leg in the cascoded form
    units: list    # branch of each unit in pattern order
    fingers: int
    gates: dict
    sources: dict
    series: dict

    @property
    def rail(self):
        return RAIL[self.kind]


def parse(params):
    kind = params.get("type")
    if kind not in RAIL:
        raise ValueError(f"mirror type is 'n' or 'p', not {kind!r}")
    form = params.get("form", "plain")
    if form not in FORMS:
        raise ValueError(f"mirror form is one of {', '.join(FORMS)}, not {form!r}")
    branches = params.get("branches")
    if not branches or not all(isinstance(count, int) and count > 0 for count in branches.values()):
        raise ValueError("a mirror needs branches = {name = units, ...}, the first one diode connected")
    names = list(branches)
    rail = RAIL[kind]
    if BIAS in names or rail in names:
        raise ValueError(f"a branch may not be called {BIAS!r} or {rail!r}")
    fingers = params.get("fingers", 2)
    if fingers < 1:
        raise ValueError("a unit has one finger or more")
    gates, sources, series = connections(params, form, names, rail)
    counts = list(branches.values())
    default = interleave(counts)
    if form == "cascode":
        default += string.ascii_uppercase[len(names)]
        names.append(BIAS)
        counts.append(1)
    pattern = params.get("pattern") or default
    letters = string.ascii_uppercase[:len(names)]
    if sorted(pattern) != sorted("".join(letter * count for letter, count in zip(letters, counts))):
        raise ValueError(f"pattern {pattern!r} does not hold each branch's units once")
    units = [names[letters.index(letter)] for letter in pattern]
    return Mirror(kind, form, list(branches), names, units, fingers, gates, sources, series)


def connections(params, form, branches, rail):
    """Gate net, source net and series count of each branch."""
    for key in ("sources", "series"):
        if form == "cascode" and key in params:
            raise ValueError(f"{key} is for the plain and gated forms, not the cascoded one")
    if form != "gated" and "gates" in params:
        raise ValueError("gates is for the gated form, where every branch keeps its own gate")
    if form == "gated":
        gates = table(params, "gates", branches)
        missing = [branch for branch in branches if branch not in gates]
        if missing:
            raise ValueError(f"the gated form needs a gate net for every branch; none given for {', '.join(missing)}")
    else:
        gates = {branch: branches[0] for branch in branches}
    sources = {branch: rail for branch in branches} | table(params, "sources", branches)
    series = {branch: 1 for branch in branches} | table(params, "series", branches)

    for branch in branches:
        if sources[branch] == branch:
            raise ValueError(f"branch {branch!r} has its source on its own drain")
        count = series[branch]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"series of {branch!r} is {count!r}; it is a whole number of devices, 1 or more")
    for net in branches + list(gates.values()) + list(sources.values()):
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise ValueError(f"{net!r} is not a net name of letters, digits and underscores")
        if NODE.fullmatch(net):
            raise ValueError(f"{net!r} has the form of an inner node name (n0_1)")
    return gates, sources, series


def table(params, key, branches):
    given = params.get(key, {})
    if not isinstance(given, dict):
        raise ValueError(f"{key} is a table of {{branch = value, ...}}")
    unknown = [name for name in given if name not in branches]
    if unknown:
        raise ValueError(f"{key} names {', '.join(map(repr, unknown))}, which is not a branch ({', '.join(branches)})")
    return dict(given)


def interleave(counts):
    """A pattern symmetric about the row's centre: half the units, odd ones in the middle, the half mirrored."""
    left = [count // 2 for count in counts]
    half = []
    while sum(left):
        for index, count in enumerate(left):
            if count:
                half.append(string.ascii_uppercase[index])
                left[index] -= 1
    middle = [string.ascii_uppercase[index] for index, count in enumerate(counts) if count % 2]
    return "".join(half + middle + half[::-1])


def cascode(params):
    """Cascode finger length in um, and the number of mirror fingers in series in the bias leg."""
    length, stack = params.get("lc"), params.get("stack", 2)
    if not isinstance(length, (int, float)) or not isinstance(stack, int) or stack < 1:
        raise ValueError("a cascoded mirror needs lc = cascode length in um and stack = 1 or more")
    return length, stack


def chain(branch, index, part, gate, rail, stack, length, cascode_length, width):
    """One finger of a cascoded unit from the rail up: stack mirror fingers, then the cascode finger."""
    nets = [rail] + [f"{branch}{index}_{part}_{level}" for level in range(stack)] + [branch]
    gates = [gate] * stack + [BIAS]
    lengths = [length] * stack + [cascode_length]
    return [mos.Finger(nets[k], gates[k], nets[k + 1], width, lengths[k], f"{branch}{index}") for k in range(stack + 1)]


def unit_finger(mirror, branch, index, part, length, width):
    """One finger of a plain or gated unit from its source up: its series devices under the unit's gate."""
    count = mirror.series[branch]
    # the dots keep inner nodes apart from every port name and from each other
    nets = [mirror.sources[branch]] + [f"{branch}.{index}.{part}.{level}" for level in range(count - 1)] + [branch]
    return [mos.Finger(nets[k], mirror.gates[branch], nets[k + 1], width, length, f"{branch}{index}") for k in range(count)]


def rows(params):
    mirror = parse(params)
    rail, fingers = mirror.rail, mirror.fingers
    width, length = nm(params["w"]), nm(params["l"])
    if width % fingers or (width // fingers) % 5:
        raise ValueError(f"w = {params['w']} does not split into {fingers} fingers on the grid")
    finger_width = width // fingers
    if mirror.form == "cascode":
        cascode_length, depth = cascode(params)
        cascode_length = nm(cascode_length)
    body = []
    for index, branch in enumerate(mirror.units):
        for part in range(fingers):
            if mirror.form != "cascode":
                pieces = unit_finger(mirror, branch, index, part, length, finger_width)
            elif branch == BIAS:
                pieces = chain(branch, index, part, BIAS, rail, depth, length, cascode_length, finger_width)
            else:
                pieces = chain(branch, index, part, mirror.names[0], rail, 1, length, cascode_length, finger_width)
            if part % 2:
                pieces = [mos.Finger(piece.right, piece.gate, piece.left, piece.w, piece.l, piece.device) for piece in reversed(pieces)]
            body.extend(pieces)

    # a dummy is shorted onto the source beside it, so the diffusion runs on into it
    left = body[0].left
    right = body[-1].right if fingers % 2 == 0 else rail
    count = params.get("dummies", 1)
    row = [mos.Finger(left, left, left, finger_width, length) for _ in range(count)] + body
    row += [mos.Finger(right, right, right, finger_width, length) for _ in range(count)]
    return mirror.kind, mos.arrange(mirror.kind, row, rail, set(ports(params)))


def layout(name, params):
    kind, row = rows(params)
    return assemble(name, [(row, False)], ports(params))


def ports(params):
    mirror = parse(params)
    nets = mirror.names + [mirror.gates[branch] for branch in mirror.branches] + [mirror.sources[branch] for branch in mirror.branches]
    return [net for net in dict.fromkeys(nets) if net != mirror.rail] + [mirror.rail]


def netlist(name, params):
    mirror = parse(params)
    rail, model, fingers = mirror.rail, mos.MODEL[mirror.kind], mirror.fingers
    finger_width = params["w"] / fingers
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    if mirror.form != "cascode":
        for index, branch in enumerate(mirror.units):
            gate, source, count = mirror.gates[branch], mirror.sources[branch], mirror.series[branch]
            if count == 1:
                lines.append(f"x{index} {branch} {gate} {source} {rail} {model} w={params['w']:g} l={params['l']:g}")
                continue
            for part in range(fingers):
                tag = f"{index}" if fingers == 1 else f"{index}_{part}"
                nets = [source] + [f"n{tag}_{level}" for level in range(count - 1)] + [branch]
                for level in range(count):
                    lines.append(f"x{tag}_{level} {nets[level + 1]} {gate} {nets[level]} {rail} {model} w={finger_width:g} l={params['l']:g}")
    else:
        cascode_length, depth = cascode(params)
        for index, branch in enumerate(mirror.units):
            series = depth if branch == BIAS else 1
            gate = BIAS if branch == BIAS else mirror.names[0]
            for part in range(fingers):
                source = rail
                for level in range(series):
                    node = f"n{index}_{part}_{level}"
                    lines.append(f"x{index}_{part}_{level} {node} {gate} {source} {rail} {model} w={finger_width:g} l={params['l']:g}")
                    source = node
                lines.append(f"x{index}_{part}_c {branch} {BIAS} {source} {rail} {model} w={finger_width:g} l={cascode_length:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
