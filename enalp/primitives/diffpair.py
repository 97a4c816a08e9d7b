"""Differential pair: two devices in a common-centroid row sharing one source, dummies at both ends."""

from . import mos
from .assemble import assemble
from .mirror import RAIL, interleave
from .tech import nm

SIDES = {"A": ("d1", "g1"), "B": ("d2", "g2")}


def parse(params):
    kind = params.get("type")
    if kind not in RAIL:
        raise ValueError(f"pair type is 'n' or 'p', not {kind!r}")
    units, fingers = params.get("units", 2), params.get("fingers", 2)
    if not isinstance(units, int) or units < 1:
        raise ValueError("each device has one unit or more")
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError("a unit has an even number of fingers, so that its source strips are outside")
    pattern = params.get("pattern") or interleave([units, units])
    if sorted(pattern) != sorted("A" * units + "B" * units):
        raise ValueError(f"pattern {pattern!r} does not hold {units} units of A and of B")
    width, length = nm(params["w"]), nm(params["l"])
    split = units * fingers
    if width % split or (width // split) % 5:
        raise ValueError(f"w = {params['w']} does not split into {split} fingers on the grid")
    return kind, pattern, fingers, width // split, length


def ports(params):
    return ["d1", "d2", "g1", "g2", "s", RAIL[parse(params)[0]]]


def rows(params):
    kind, pattern, fingers, finger_width, length = parse(params)
    rail = RAIL[kind]

    # dummies are shorted onto the source, so the diffusion runs unbroken to the row ends
    dummy = [mos.Finger("s", "s", "s", finger_width, length) for _ in range(params.get("dummies", 1))]
    row = list(dummy)
    for index, letter in enumerate(pattern):
        drain, gate = SIDES[letter]
        for part in range(fingers):
            ends = ("s", drain) if part % 2 == 0 else (drain, "s")
            row.append(mos.Finger(ends[0], gate, ends[1], finger_width, length, f"{letter}{index}"))
    row += dummy
    return kind, mos.arrange(kind, row, rail, {"d1", "d2", "s"})


def layout(name, params):
    _, row = rows(params)
    return assemble(name, [(row, False)], ports(params))


def netlist(name, params):
    kind = parse(params)[0]
    rail, model = RAIL[kind], mos.MODEL[kind]
    size = f"w={params['w']:g} l={params['l']:g}"
    lines = [
        f".subckt {name} {' '.join(ports(params))}",
        f"x1 d1 g1 s {rail} {model} {size}",
        f"x2 d2 g2 s {rail} {model} {size}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"
