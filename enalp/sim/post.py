"""Post scripts of the primitive benches: read a bench's log and print its figures as 'name = value'."""

import argparse
import sys
import tomllib
from pathlib import Path

from ..primitives import mirror
from ..primitives.build import GENERATORS, instances
from . import measure

STAGES = {"ring": "stage_ring", "l16": "stage_l16", "vco": "stage_vco"}
SENSE = {"n": -1, "p": 1}  # the output source's current is negative where an NMOS sinks it


def stage(text, options):
    values = measure.measures(text, [f"{prefix}_{edge}" for prefix in STAGES for edge in ("rise", "fall")])
    lines = []
    for prefix, cell in STAGES.items():
        ratio = measure.edge_ratio(values[f"{prefix}_rise"], values[f"{prefix}_fall"])
        lines += [f"* {cell}", f"edge_ratio = {ratio:.6g}"]
    return lines


def spec_max(path, name):
    try:
        return next(row["max"] for row in tomllib.loads(Path(path).read_text())["spec"] if row["name"] == name)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, StopIteration):
        raise measure.MeasureError(f"{path} gives no max for the row {name}") from None


def drawn_ratio(params):
    branches = list(params["branches"].values())
    return branches[1] / branches[0]


def mirror_ratio(text, options):
    table = {name: params for name, generator, params in instances(options.sizes) if generator is mirror}
    points = {}
    for cell, current, volts, out in measure.records(text, "mirror", 3):
        if cell not in table:
            raise measure.MeasureError(f"{cell} is not a mirror of {options.sizes}")
        points.setdefault(cell, []).append((current, volts, SENSE[table[cell]["type"]] * out))
    lines = []
    for cell, found in points.items():
        error = measure.ratio_error_pct(found, drawn_ratio(table[cell]))
        lines += [f"* {cell}, {len(found)} points", f"ratio_error_pct = {error:.6g}"]
    return lines


def cascode(text, options):
    """Compliance and bias-current range of each cascoded mirror, a characterisation outside the rows."""
    table = {name: params for name, generator, params in instances(options.sizes) if generator is mirror and params.get("form") == "cascode"}
    limit = spec_max(options.limits, "mirror_ratio")

    def point(cell, current, volts, out):
        if cell not in table:
            raise measure.MeasureError(f"{cell} is not a cascoded mirror of {options.sizes}")
        return current, volts, SENSE[table[cell]["type"]] * out

    headroom, bias = {}, {}
    for cell, *values in measure.records(text, "headroom", 3):
        headroom.setdefault(cell, []).append(point(cell, *values))
    for cell, times, *values in measure.records(text, "bias", 4):
        bias.setdefault(cell, {}).setdefault(times, []).append(point(cell, *values))
    if set(headroom) != set(bias):
        raise measure.MeasureError(f"the headroom and bias sweeps cover {sorted(headroom)} and {sorted(bias)}")
    lines = []
    for cell, points in headroom.items():
        ratio = drawn_ratio(table[cell])
        for current, least in measure.compliance_v(points, ratio, limit).items():
            lines += [f"* {cell}, least headroom for {limit:g} % at {current:g} A", f"headroom_v = {least:.6g}"]
        for times, found in sorted(bias[cell].items()):
            lines += [f"* {cell}, bias {times:g} times the unit current, {len(found)} points",
                      f"ratio_error_pct = {measure.ratio_error_pct(found, ratio):.6g}"]
    return lines


def array_ratio(kind):
    """Worst ratio error between the groups of every array of this kind that the bench measured."""
    def figure(text, options):
        drawn = {name: generator.units(params) for name, generator, params in instances(options.sizes)
                 if generator is GENERATORS[kind]}
        found = {}
        for cell, group, value in measure.records(text, kind, 1, names=2):
            if cell not in drawn:
                raise measure.MeasureError(f"{cell} is not a {kind} of {options.sizes}")
            if group not in drawn[cell]:
                raise measure.MeasureError(f"{cell} has no group {group}")
            if group in found.setdefault(cell, {}):
                raise measure.MeasureError(f"{cell} group {group} is printed twice")
            found[cell][group] = (value, drawn[cell][group])
        lines = []
        for cell, groups in found.items():
            if missing := set(drawn[cell]) - set(groups):
                raise measure.MeasureError(f"{cell}: no value for group {', '.join(sorted(missing))}")
            error = measure.group_ratio_error_pct(groups)
            lines += [f"* {cell}, groups {' '.join(groups)}", f"ratio_error_pct = {error:.6g}"]
        return lines
    return figure


FIGURES = {"stage": stage, "mirror": mirror_ratio, "cascode": cascode, "caparray": array_ratio("caparray"), "resarray": array_ratio("resarray")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enalp.sim.post")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("log")
    parser.add_argument("--sizes", default="cells/primitives.toml")
    parser.add_argument("--limits", default="signoff/primitives.limits.toml")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
        lines = FIGURES[args.bench](text, args)
    except (OSError, measure.MeasureError) as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
