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
