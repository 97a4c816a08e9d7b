"""Current mirror: unit devices of one type interdigitated on one diffusion, dummies at both ends."""

import string

from . import mos
from .assemble import assemble
from .tech import nm

RAIL = {"n": "vss", "p": "vdd"}
FORMS = ("plain", "cascode")
BIAS = "bias"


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
    if BIAS in names or RAIL[kind] in names:
        raise ValueError(f"a branch may not be called {BIAS!r} or {RAIL[kind]!r}")
    fingers = params.get("fingers", 2)
    if fingers < 1:
        raise ValueError("a unit has one finger or more")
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
    return kind, form, names, [names[letters.index(letter)] for letter in pattern], fingers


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


def rows(params):
    kind, form, names, units, fingers = parse(params)
    rail, gate = RAIL[kind], names[0]
    width, length = nm(params["w"]), nm(params["l"])
    if width % fingers or (width // fingers) % 5:
        raise ValueError(f"w = {params['w']} does not split into {fingers} fingers on the grid")
    finger_width = width // fingers
    if form == "cascode":
        cascode_length, stack = cascode(params)
        cascode_length = nm(cascode_length)
    row = [mos.Finger(rail, rail, rail, finger_width, length) for _ in range(params.get("dummies", 1))]
    for index, branch in enumerate(units):
        for part in range(fingers):
            if form == "plain":
                pieces = [mos.Finger(rail, gate, branch, finger_width, length, f"{branch}{index}")]
            elif branch == BIAS:
                pieces = chain(branch, index, part, BIAS, rail, stack, length, cascode_length, finger_width)
            else:
                pieces = chain(branch, index, part, gate, rail, 1, length, cascode_length, finger_width)
            if part % 2:
                pieces = [mos.Finger(piece.right, piece.gate, piece.left, piece.w, piece.l, piece.device) for piece in reversed(pieces)]
            row.extend(pieces)
    row += [mos.Finger(rail, rail, rail, finger_width, length) for _ in range(params.get("dummies", 1))]
    return kind, mos.arrange(kind, row, rail, set(names))


def layout(name, params):
    kind, row = rows(params)
    return assemble(name, [(row, False)], ports(params))


def ports(params):
    kind, _, names, _, _ = parse(params)
    return names + [RAIL[kind]]


def netlist(name, params):
    kind, form, names, units, fingers = parse(params)
    rail, model = RAIL[kind], mos.MODEL[kind]
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    if form == "plain":
        for index, branch in enumerate(units):
            lines.append(f"x{index} {branch} {names[0]} {rail} {rail} {model} w={params['w']:g} l={params['l']:g}")
    else:
        cascode_length, stack = cascode(params)
        finger_width = params["w"] / fingers
        for index, branch in enumerate(units):
            series = stack if branch == BIAS else 1
            gate = BIAS if branch == BIAS else names[0]
            for part in range(fingers):
                source = rail
                for level in range(series):
                    node = f"n{index}_{part}_{level}"
                    lines.append(f"x{index}_{part}_{level} {node} {gate} {source} {rail} {model} w={finger_width:g} l={params['l']:g}")
                    source = node
                lines.append(f"x{index}_{part}_c {branch} {BIAS} {source} {rail} {model} w={finger_width:g} l={cascode_length:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
