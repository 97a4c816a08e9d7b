"""Current mirror: unit devices of one type interdigitated on one diffusion, dummies at both ends."""

import string

from . import mos
from .assemble import assemble
from .tech import nm

RAIL = {"n": "vss", "p": "vdd"}


def parse(params):
    kind = params.get("type")
    if kind not in RAIL:
        raise ValueError(f"mirror type is 'n' or 'p', not {kind!r}")
    branches = params.get("branches")
    if not branches or not all(isinstance(count, int) and count > 0 for count in branches.values()):
        raise ValueError("a mirror needs branches = {name = units, ...}, the first one diode connected")
    fingers = params.get("fingers", 2)
    if fingers < 1:
        raise ValueError("a unit has one finger or more")
    names = list(branches)
    pattern = params.get("pattern") or interleave(list(branches.values()))
    letters = string.ascii_uppercase[:len(names)]
    if sorted(pattern) != sorted("".join(letter * branches[name] for letter, name in zip(letters, names))):
        raise ValueError(f"pattern {pattern!r} does not hold each branch's units once")
    return kind, names, [names[letters.index(letter)] for letter in pattern], fingers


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


def rows(params):
    kind, names, units, fingers = parse(params)
    rail, gate = RAIL[kind], names[0]
    width, length = nm(params["w"]), nm(params["l"])
    if width % fingers or (width // fingers) % 5:
        raise ValueError(f"w = {params['w']} does not split into {fingers} fingers on the grid")
    finger_width = width // fingers
    row = [mos.Finger(rail, rail, rail, finger_width, length) for _ in range(params.get("dummies", 1))]
    for index, branch in enumerate(units):
        for part in range(fingers):
            ends = (rail, branch) if part % 2 == 0 else (branch, rail)
            row.append(mos.Finger(ends[0], gate, ends[1], finger_width, length, f"{branch}{index}"))
    row += [mos.Finger(rail, rail, rail, finger_width, length) for _ in range(params.get("dummies", 1))]
    return kind, mos.arrange(kind, row, rail, set(names))


def layout(name, params):
    kind, row = rows(params)
    return assemble(name, [(row, False)], ports(params))


def ports(params):
    kind, names, _, _ = parse(params)
    return names + [RAIL[kind]]


def netlist(name, params):
    kind, names, units, _ = parse(params)
    rail, model = RAIL[kind], mos.MODEL[kind]
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    for index, branch in enumerate(units):
        lines.append(f"x{index} {branch} {names[0]} {rail} {rail} {model} w={params['w']:g} l={params['l']:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
