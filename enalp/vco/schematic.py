"""Writes the oscillator's schematic from its sizes table, from primitive subcircuits only."""

import argparse
import sys
import tomllib
from pathlib import Path

from ..primitives.build import GENERATORS

PORTS = ["vdd", "vss", "vctrl", "trim0", "trim1", "trim2", "out"]
PREFIX = "vco_"
HEAD = "* written by python3 -m enalp.vco.schematic from cells/vco_sizes.toml; edit the table, not this file\n"


def read(path):
    table = tomllib.loads(Path(path).read_text())
    design = table.pop("design", {})
    return design, table


def cells(table):
    """(cell name, generator, parameters, instances) for every cell of the table."""
    for name, params in table.items():
        generator = params.get("generator")
        if generator not in GENERATORS:
            raise ValueError(f"{name} names generator {generator!r}; known: {', '.join(GENERATORS)}")
        instances = params.get("instances")
        if not instances or not all(isinstance(nets, str) for nets in instances):
            raise ValueError(f"{name} needs instances = [\"net net ...\", ...]")
        params = {key: value for key, value in params.items() if key not in ("generator", "instances")}
        yield name, GENERATORS[generator], params, [nets.split() for nets in instances]


def netlist(table):
    subcircuits, lines, used = [], [f".subckt vco {' '.join(PORTS)}"], set()
    for name, generator, params, instances in cells(table):
        cell = PREFIX + name
        text = generator.netlist(cell, params)
        ports = text.splitlines()[0].split()[2:]
        subcircuits.append(text)
        for index, nets in enumerate(instances):
            if len(nets) != len(ports):
                raise ValueError(f"{name} instance {index} joins {len(nets)} nets to {len(ports)} ports ({' '.join(ports)})")
            lines.append(f"x{name}{index} {' '.join(nets)} {cell}")
            used.update(nets)
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise ValueError(f"no instance reaches port {', '.join(missing)}")
    lines.append(".ends vco")
    return HEAD + "\n".join(subcircuits) + "\n".join(lines) + "\n"


RING = ("n1", "n2", "n3", "n4", "n5")


def wired(text, femto):
    """The netlist with the extracted layout's mean wiring on each ring node, for studies and tests on the schematic only.

    The capacitors are ideal, so this netlist is never the block's schematic; signoff simulates the extracted layout.
    """
    if not isinstance(femto, (int, float)) or femto < 0:
        raise ValueError(f"ring wiring {femto!r} is not a capacitance in fF")
    lines = text.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends vco"]
    if len(ends) != 1:
        raise ValueError(f"the netlist has {len(ends)} ends of subcircuit vco, not one")
    added = [f"cwire_{node} {node} vss {femto:g}f\n" for node in RING]
    return "".join(lines[:ends[0]] + added + lines[ends[0]:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.schematic")
    parser.add_argument("sizes", nargs="?", default="cells/vco_sizes.toml")
    parser.add_argument("out", nargs="?", default="cells/vco.spice")
    args = parser.parse_args(argv)
    _, table = read(args.sizes)
    Path(args.out).write_text(netlist(table))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
