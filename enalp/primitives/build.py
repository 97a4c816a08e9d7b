"""Builds the GDS and SPICE views of every instance in a sizes table."""

import argparse
import sys
import tomllib
from pathlib import Path

from . import caparray, diffpair, mirror, resarray, stage
from .assemble import write

GENERATORS = {"stage": stage, "mirror": mirror, "diffpair": diffpair, "resarray": resarray, "caparray": caparray}


def instances(path):
    table = tomllib.loads(Path(path).read_text())
    for name, params in table.items():
        generator = params.get("generator")
        if generator not in GENERATORS:
            raise ValueError(f"{path}: {name} names generator {generator!r}; known: {', '.join(GENERATORS)}")
        yield name, GENERATORS[generator], params


def build(path, out):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    names = []
    for name, generator, params in instances(path):
        write(generator.layout(name, params), out / "gds" / f"{name}.gds")
        text = f"* {name}, written by {generator.__name__}\n" + generator.netlist(name, params)
        (out / "spice" / f"{name}.spice").write_text(text)
        names.append(name)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.primitives.build")
    parser.add_argument("sizes")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    for name in build(args.sizes, args.out):
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
