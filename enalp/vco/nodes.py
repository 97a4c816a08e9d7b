"""Wiring capacitance on named nets of a netlist that Magic extracted, such as the ring nodes of the oscillator."""

import argparse
import math
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# as in SPICE, a bare F or M is a scale (femto, milli), and only an F for farad may follow one
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


class Node:
    def __init__(self, name):
        self.name = name
        self.parts = {}

    @property
    def total(self):
        return sum(self.parts.values())


def value(text):
    """A SPICE number such as 1.85e-17, 4.2f, 4.2fF or 3meg, in its base unit."""
    found = NUMBER.fullmatch(text)
    if not found:
        try:
            float(text)
        except ValueError:
            raise NetlistError(f"{text!r} is not a number") from None
        raise NetlistError(f"{text!r} is not a finite number")
    number = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"{text!r} is not a finite number")
    return number


def logical_lines(text):
    """(line number, text) with comments dropped and '+' continuations joined to the line they continue."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def capacitors(text):
    """Every C element of the one subcircuit, as (first net, second net, farads), net names in lower case."""
    found, subcircuits, inside, outside = [], 0, False, None
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside another subcircuit")
            subcircuits += 1
            inside = True
        elif keyword in (".include", ".inc", ".lib"):
            raise NetlistError(f"line {number}: {fields[0]} brings in another file, which this reader does not follow")
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt open")
            inside = False
        elif keyword.startswith("c"):
            if not inside:
                outside = outside or f"line {number}: capacitor {fields[0]} lies outside the subcircuit"
                continue
            if len(fields) != 4:
                raise NetlistError(f"line {number}: {line!r} is not 'Cname net net value'")
            try:
                farads = value(fields[3])
            except NetlistError as error:
                raise NetlistError(f"line {number}: {fields[0]}: {error}") from None
            if farads < 0:
                raise NetlistError(f"line {number}: {fields[0]} is negative ({fields[3]})")
            found.append((fields[1].lower(), fields[2].lower(), farads))
    if subcircuits == 0:
        raise NetlistError("no .subckt line, so no extracted cell")
    if subcircuits > 1:
        raise NetlistError(f"{subcircuits} subcircuits where a flat extraction has one")
    if inside:
        raise NetlistError("the subcircuit has no .ends, so the file may be cut short")
    if outside:
        raise NetlistError(outside)
    return found


def wiring(path, nets):
    """The wiring capacitance on each named net in fF, as {net: Node}, with its parts to each other net.

    Only C elements count: a MIM capacitor is a device on an X line, not wiring.
    """
    if not nets:
        raise NetlistError("no net named")
    if len({net.lower() for net in nets}) < len(nets):
        raise NetlistError(f"a net is named twice in {' '.join(nets)}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        elements = capacitors(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None

    nodes = {net: Node(net) for net in nets}
    wanted = {net.lower(): node for net, node in nodes.items()}
    for first, second, farads in elements:
        # a capacitor with both ends on one net loads nothing
        if first == second:
            continue
        for near, far in ((first, second), (second, first)):
            if near in wanted:
                parts = wanted[near].parts
                parts[far] = parts.get(far, 0.0) + farads * 1e15

    for net, node in nodes.items():
        if not node.parts:
            raise NetlistError(f"{path}: no capacitor has {net} as a terminal; a ring node without wiring capacitance means a wrong net name")
        if node.total <= 0:
            raise NetlistError(f"{path}: every capacitor on {net} is zero")
    return nodes


def spread_pct(totals):
    """How far the largest total lies above the smallest, in %."""
    return (max(totals) / min(totals) - 1) * 100


def over_budget(nodes, most_ff=None, spread_limit_pct=None):
    """A line for every limit that the nodes break; none when they keep both."""
    found = []
    if most_ff is not None:
        found += [f"{node.name} = {node.total:.2f} fF, above {most_ff:g} fF" for node in nodes.values() if node.total > most_ff]
    if spread_limit_pct is not None:
        spread = spread_pct([node.total for node in nodes.values()])
        if spread > spread_limit_pct:
            found.append(f"spread = {spread:.2f} %, above {spread_limit_pct:g} %")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enalp.vco.nodes")
    parser.add_argument("netlist", help="a netlist written by signoff extract")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--parts", action="store_true", help="also print each net's part to every other net")
    parser.add_argument("--most-ff", type=float, help="fail if a net carries more")
    parser.add_argument("--spread-pct", type=float, help="fail if the largest total lies more than this above the smallest")
    args = parser.parse_args(argv)
    for limit in (args.most_ff, args.spread_pct):
        if limit is not None and not (math.isfinite(limit) and limit >= 0):
            parser.error(f"a limit of {limit} is not a finite number at or above zero")
    try:
        nodes = wiring(args.netlist, args.nets)
    except NetlistError as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 1

    for node in nodes.values():
        print(f"{node.name} = {node.total:.2f} fF")
        if args.parts:
            for other, part in sorted(node.parts.items(), key=lambda item: -item[1]):
                print(f"  to {other} = {part:.3f} fF")
    print(f"spread = {spread_pct([node.total for node in nodes.values()]):.2f} %")
    broken = over_budget(nodes, args.most_ff, args.spread_pct)
    for line in broken:
        print(f"nodes: over budget: {line}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
