"""Mirror forms of the oscillator's PMOS copies, outside CI: the cascoded ring, the drain excursions and the figures table."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from ..primitives import mos
from ..primitives.build import GENERATORS
from ..sim import measure
from ..sim.spice import SimulationError, run
from . import schematic
from .bench import SETTLE, Corner, prepare, waveform

STAGE = schematic.PREFIX + "stage"
STAGE_PORTS = "in out pbias nbias vdd vss"
CASCODE_NET = "ring_bias"
CASCODE = (1, 1)       # finger width and length in um, the mirror generator's cascode fingers
CASCODE_FINGERS = 2    # 1 um fingers side by side make up the 2 um width of ps
POINTS = [0, 4, 10, 16, 20]  # in 5 % steps of the control range, as in the tuning bench


def ring(text, net=CASCODE_NET):
    """The netlist with a PMOS cascode between ps and pi of every starved stage, its gate on net."""
    lines = text.splitlines()
    try:
        start = lines.index(f".subckt {STAGE} {STAGE_PORTS}")
        end = lines.index(f".ends {STAGE}", start)
    except ValueError:
        raise ValueError(f"the netlist has no {STAGE} with the ports {STAGE_PORTS}") from None
    body = lines[start + 1:end]
    starving = [index for index, line in enumerate(body) if line.startswith("xps a pbias vdd vdd ")]
    if len(starving) != 1:
        raise ValueError(f"{STAGE} holds {len(starving)} ps devices from a to vdd, not one")
    body[starving[0]] = body[starving[0]].replace("xps a ", "xps c ", 1)
    width, length = CASCODE
    body[starving[0] + 1:starving[0] + 1] = [
        f"xpc{finger} a cascode c vdd {mos.MODEL['p']} w={width:g} l={length:g}" for finger in range(CASCODE_FINGERS)
    ]
    ports = STAGE_PORTS.replace("nbias", "nbias cascode")
    lines[start:end] = [f".subckt {STAGE} {ports}", *body]

    instance = re.compile(rf"^(x\w+ \S+ \S+ \S+ \S+) (\S+ \S+ {STAGE})$")
    count = 0
    for index, line in enumerate(lines):
        if match := instance.match(line):
            lines[index] = f"{match[1]} {net} {match[2]}"
            count += 1
    if not count:
        raise ValueError(f"no instance of {STAGE} in the netlist")
    if not any(net in line.split()[1:-1] for line in lines if line.startswith("x") and not line.endswith(STAGE)):
        raise ValueError(f"the netlist has no bias leg on {net}; the sizes table must hold it")
    return "\n".join(lines) + "\n"


# drain excursions

DECK = """* drain voltages of the oscillator's PMOS copies over the tuning range, at one corner and trim code
.include header.spice
.include step.spice
.include netlist.spice
.csparam vmin = {{vctrl_min}}
.csparam vmax = {{vctrl_max}}
.param vctrl = {{vctrl_min}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vctl vctrl 0 {{vctrl}}
vt0 trim0 0 {{vdd * (trim - 2 * floor(trim / 2))}}
vt1 trim1 0 {{vdd * (floor(trim / 2) - 2 * floor(trim / 4))}}
vt2 trim2 0 {{vdd * floor(trim / 4)}}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss {{cload}}
.ic v(xdut.n1)=0 v(xdut.n2)={{vdd}} v(xdut.n3)=0 v(xdut.n4)={{vdd}} v(xdut.n5)=0
.save {vectors}
.control
foreach k {points}
  let v = vmin + $k * 0.05 * (vmax - vmin)
  alterparam vctrl = $&v
  reset
  let stop = 70e-6
  if $k = 0
    let stop = 150e-6
  end
  tran 20n $&stop 0 100n
  wrdata excursion_$k {vectors}
end
.endc
.end
"""


def probes(netlist):
    """{label: vector} for the ring's first stage and the summing mirror's drains."""
    found = {"in": "v(xdut.n5)", "out": "v(xdut.n1)", "sp": "v(xdut.sp)", "nb": "v(xdut.nb)", "a": "v(xdut.xstage0.a)"}
    if "xpc0 a cascode c " in netlist:
        found["c"] = "v(xdut.xstage0.c)"
    return found


def charging(times, values, vdd):
    """(start, end) of each charge of the first stage's output: from its input falling through VDD/2 to its output rising through it."""
    falls = [edge for edge in measure.crossings(times, values["in"], vdd / 2, rising=False) if edge > SETTLE]
    rises = measure.crossings(times, values["out"], vdd / 2)
    spans = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            spans.append((fall, later[0]))
    return spans


def excursion(corner):
    lines = prepare(corner)
    vectors = probes(corner.netlist)
    if "trim" not in corner.params:
        raise SimulationError("the excursion bench needs a trim code (--at trim=N)")
    deck = DECK.format(vectors=" ".join(vectors.values()), points=" ".join(map(str, POINTS)))
    run(deck, corner.folder, minutes=20)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    offsets, drains, spans = [], {"a": [], "c": []}, {"a": [], "c": []}
    for index in POINTS:
        control = low + index * 0.05 * (high - low)
        times, columns = waveform(corner, f"excursion_{index}", list(vectors.values()))
        values = {label: columns[vector] for label, vector in vectors.items()}
        charges = charging(times, values, corner.vdd)
        if not charges:
            lines.append(f"* {control:.3f} V: no whole charge of n1 after {SETTLE * 1e6:g} us")
            continue
        offset = [values["nb"][k] - values["sp"][k] for k, time in enumerate(times) if time > SETTLE]
        offsets += offset
        text = f"* {control:.3f} V: nb - sp {min(offset):+.3f} to {max(offset):+.3f} V"
        for label in ("a", "c"):
            if label not in values:
                continue
            drain = [values[label][k] - values["sp"][k] for start, end in charges for k, time in enumerate(times) if start <= time <= end]
            drains[label] += drain
            spans[label].append(max(drain) - min(drain))
            text += f", {label} - sp {min(drain):+.3f} to {max(drain):+.3f} V"
        lines.append(text + " while n1 charges to VDD/2")
    if offsets:
        lines += [f"nb_minus_sp_min_v = {min(offsets):.4f}", f"nb_minus_sp_max_v = {max(offsets):.4f}"]
    for label in ("a", "c"):
        if drains[label]:
            lines += [f"{label}_minus_sp_min_v = {min(drains[label]):.4f}", f"{label}_minus_sp_max_v = {max(drains[label]):.4f}",
                      f"{label}_span_v = {max(spans[label]):.4f}"]
    return lines


# area

def drawn_um2(generator, name, params):
    layout = generator.layout(name, params)
    box = layout.top_cell().bbox()
    return box.width() * box.height() * layout.dbu ** 2


def gate_um2(generator, params):
    """Gate area of a cell from its netlist, in um2."""
    total = 0.0
    for line in generator.netlist("cell", params).splitlines():
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)", line))
        if sizes:
            total += float(sizes["w"]) * float(sizes["l"])
    return total


def area(path, own="cells/vco_sizes.toml"):
    """(cell, drawn and gate um2 in the table at path, the same in the oscillator's own table) of each cell that differs."""
    _, variant = schematic.read(path)
    _, present = schematic.read(own)
    rows = []
    for name in dict.fromkeys(list(variant) + list(present)):
        if variant.get(name) == present.get(name):
            continue
        found = []
        for table in (variant, present):
            if name not in table:
                found.append((0.0, 0.0))
                continue
            generator, params, count = cell(table[name])
            found.append((count * drawn_um2(generator, name, params), count * gate_um2(generator, params)))
        rows.append((name, *found))
    return rows


def total(path):
    """Drawn area of every cell of a sizes table, each instance counted, in um2."""
    _, table = schematic.read(path)
    found = 0.0
    for name, entry in table.items():
        generator, params, count = cell(entry)
        found += count * drawn_um2(generator, name, params)
    return found


def cell(entry):
    params = {key: value for key, value in entry.items() if key not in ("generator", "instances")}
    return GENERATORS[entry["generator"]], params, len(entry["instances"])


# figures

def figures(folders, bench, run):
    """{name: [values]} that the first of the folders holding that bench's run printed; --at names the run trim_0.0."""
    for folder in folders:
        for log in sorted(Path(folder, "spec", bench).glob(f"{run}*/command.log")):
            if log.parent.name not in (run, f"{run}.0"):
                continue
            found = {}
            for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE):
                found.setdefault(name, []).append(float(value))
            return found
    return {}


def table(variants, corners, root="build/signoff"):
    """One line a variant and corner: duty range at codes 0 and 7, the worst duty, sensitivity, idd at 200 kHz, settling.
    Returns the count of missing figures, each printed as -."""
    missing = 0

    def show(value, form):
        nonlocal missing
        if value is None:
            missing += 1
            return "-"
        return form(value)

    print("variant | corner | duty code 0 (%) | duty code 7 (%) | worst duty (%) | sensitivity (%/V) | idd code 0, 7 (uA) | settle (us)")
    for variant in variants:
        folders = [Path(root, f"vco-forms-{variant}"), Path(root, f"vco-forms-{variant}-design")]
        for corner in corners:
            duties = [figures(folders, "tuning", f"{corner}_trim_{code}").get("duty_pct") for code in (0, 7)]
            found = [value for duty in duties if duty for value in duty]
            first = lambda values: values[0]
            line = [variant, corner,
                    *(show(duty or None, lambda values: f"{min(values):.2f} to {max(values):.2f}") for duty in duties),
                    show(farthest(found) if found else None, lambda value: f"{value:.2f}"),
                    show(figures(folders, "supply", corner).get("sensitivity_pct_per_v"), lambda values: f"{first(values):.2f}"),
                    ", ".join(show(figures(folders, "power", f"{corner}_trim_{code}").get("idd_ua"), lambda values: f"{first(values):.3f}")
                              for code in (0, 7)),
                    show(figures(folders, "startup", corner).get("settle_us"), lambda values: f"{first(values):.1f}")]
            print(" | ".join(line))
    return missing


def farthest(duties):
    """The duty cycle farthest from 50 %; of two at the same distance, the first."""
    if not duties:
        raise ValueError("no duty cycles")
    for value in duties:
        measure.finite(value, "a duty cycle")
    return max(duties, key=lambda value: abs(value - 50))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.forms")
    commands = parser.add_subparsers(dest="command", required=True)
    ring_command = commands.add_parser("ring", help="cascode the starving PMOS of every stage")
    ring_command.add_argument("netlist")
    ring_command.add_argument("out")
    commands.add_parser("excursion", help="signoff command bench: drain voltages of the PMOS copies")
    area_command = commands.add_parser("area", help="drawn and gate area of the cells that a variant changes")
    area_command.add_argument("tables", nargs="+")
    table_command = commands.add_parser("table", help="figures of the variants' signoff sim folders")
    table_command.add_argument("variants", nargs="+")
    table_command.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args(argv)

    if args.command == "ring":
        Path(args.out).write_text(ring(Path(args.netlist).read_text()))
        print(f"wrote {args.out}")
    elif args.command == "excursion":
        try:
            lines = excursion(Corner())
        except (SimulationError, measure.MeasureError, ValueError) as error:
            print(f"excursion: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
    elif args.command == "area":
        for path in args.tables:
            rows = area(path)
            for name, (drawn, gate), (own_drawn, own_gate) in rows:
                print(f"{Path(path).stem} {name}: drawn {drawn:.0f} um2 against {own_drawn:.0f}, gate {gate:.1f} um2 against {own_gate:.1f}")
            drawn, own = sum(row[1][0] for row in rows), sum(row[2][0] for row in rows)
            print(f"{Path(path).stem} changed cells: drawn {drawn:.0f} um2 against {own:.0f}")
            block, own_block = (total(table) for table in (path, "cells/vco_sizes.toml"))
            print(f"{Path(path).stem} every cell of the block: drawn {block:.0f} um2 against {own_block:.0f} ({100 * (block / own_block - 1):+.1f} %)")
            _, sizes = schematic.read(path)
            if "ring_leg" in sizes:
                stages = len(sizes["stage"]["instances"])
                print(f"{Path(path).stem} ring cascodes, not drawn by the stage generator: {stages} stages of {CASCODE_FINGERS} "
                      f"fingers {CASCODE[0]:g}/{CASCODE[1]:g}, {stages * CASCODE_FINGERS * CASCODE[0] * CASCODE[1]:g} um2 of gate")
    else:
        missing = table(args.variants, args.corners.split(","))
        if missing:
            print(f"table: {missing} figures missing", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
