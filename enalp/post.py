"""Post scripts of the primitive benches: read a bench's log and print its figures as 'name = value'."""

import argparse
import sys
from pathlib import Path

from . import measure, mirror
from .build import instances

STAGES = {"ring": "stage_ring", "l16": "stage_l16"}
SENSE = {"n": -1, "p": 1}  # the output source's current is negative where an NMOS sinks it


def stage(text, sizes):
    values = measure.measures(text, [f"{prefix}_{edge}" for prefix in STAGES for edge in ("rise", "fall")])
    lines = []
    for prefix, cell in STAGES.items():
        ratio = measure.edge_ratio(values[f"{prefix}_rise"], values[f"{prefix}_fall"])
        lines += [f"* {cell}", f"edge_ratio = {ratio:.6g}"]
    return lines


def mirror_ratio(text, sizes):
    table = {name: params for name, generator, params in instances(sizes) if generator is mirror}
    points = {}
    for cell, current, volts, out in measure.records(text, "mirror", 3):
        if cell not in table:
            raise measure.MeasureError(f"{cell} is not a mirror of {sizes}")
        points.setdefault(cell, []).append((current, volts, SENSE[table[cell]["type"]] * out))
    lines = []
    for cell, found in points.items():
        branches = list(table[cell]["branches"].values())
        error = measure.ratio_error_pct(found, branches[1] / branches[0])
        lines += [f"* {cell}, {len(found)} points", f"ratio_error_pct = {error:.6g}"]
    return lines


def cascode(text, sizes):
    """Compliance and bias-current range of each cascoded mirror, a characterisation outside the rows."""
    table = {name: params for name, generator, params in instances(sizes) if generator is mirror}
    headroom, bias = {}, {}
    for cell, current, volts, out in measure.records(text, "headroom", 3):
        if table.get(cell, {}).get("form") != "cascode":
            raise measure.MeasureError(f"{cell} is not a cascoded mirror of {sizes}")
        headroom.setdefault(cell, []).append((current, volts, SENSE[table[cell]["type"]] * out))
    for cell, times, current, volts, out in measure.records(text, "bias", 4):
        if table.get(cell, {}).get("form") != "cascode":
            raise measure.MeasureError(f"{cell} is not a cascoded mirror of {sizes}")
        bias.setdefault(cell, {}).setdefault(times, []).append((current, volts, SENSE[table[cell]["type"]] * out))
    if set(headroom) != set(bias):
        raise measure.MeasureError(f"the headroom and bias sweeps cover {sorted(headroom)} and {sorted(bias)}")
    lines = []
    for cell, points in headroom.items():
        branches = list(table[cell]["branches"].values())
        ratio = branches[1] / branches[0]
        for current in sorted({point[0] for point in points}):
            found = [point for point in points if point[0] == current]
            lines += [f"* {cell}, least headroom for 2 % at {current:g} A, {len(found)} points",
                      f"headroom_v = {measure.compliance_v(found, ratio, 2):.6g}"]
        for times, found in sorted(bias[cell].items()):
            lines += [f"* {cell}, bias {times:g} times the unit current, {len(found)} points",
                      f"ratio_error_pct = {measure.ratio_error_pct(found, ratio):.6g}"]
    return lines


def array_ratio(kind):
    """Worst ratio error between the groups of every array of this kind that the bench measured."""
    def figure(text, sizes):
        drawn = {name: generator.units(params) for name, generator, params in instances(sizes)
                 if generator.__name__ == f"enalp.{kind}"}
        found = {}
        for cell, group, value in measure.records(text, kind, 1, names=2):
            if cell not in drawn:
                raise measure.MeasureError(f"{cell} is not a {kind} of {sizes}")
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
    parser = argparse.ArgumentParser(prog="python3 -m enalp.post")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("log")
    parser.add_argument("--sizes", default="cells/primitives.toml")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
        lines = FIGURES[args.bench](text, args.sizes)
    except (OSError, measure.MeasureError) as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
