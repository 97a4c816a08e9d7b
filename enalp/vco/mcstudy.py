"""Compares a Monte Carlo run of the mc bench with enalp.vco.hand's mismatch budget, group by group."""

import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from ..sim import measure
from . import bench, hand, schematic

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "vco.toml"
FIGURES = ("f_khz", "ptat_core_na", "ptat_copy_na", "tuning_na", "summing_na", "bias_na")
LINE = re.compile(r"(\w+) = (\S+)$")
SAMPLE = re.compile(r"tt_sample_(\d+)$")
IDEAL_SOURCE = "iptat_ideal"
IDEAL_NAME = "vco-ideal-ptat"


class StudyError(ValueError):
    """A run that gives no comparison: a missing sample, log or figure, or a garbled line."""


# reading the runs

def figures(text, where):
    """{name: value} of a bench log, in which every line is blank, a comment or one 'name = number'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise StudyError(f"{where}, line {number}: {line!r} is not 'name = number'")
        if match[1] in found:
            raise StudyError(f"{where}: {match[1]} is printed twice")
        try:
            found[match[1]] = measure.number(match[2], f"{where}, {match[1]}")
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
    if missing := [name for name in FIGURES if name not in found]:
        raise StudyError(f"{where} gives no {', '.join(missing)}")
    return found


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError:
        raise StudyError(f"there is no {what} {path}") from None


def switch(header):
    match = re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    return match[1] if match else None


def seed(header):
    match = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", header)
    return int(match[1]) if match else None


def run(folder, count):
    """[figures of sample 1, ..., sample count] of a signoff sim of the mc bench at tt, each with its own seed."""
    folder = Path(folder)
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise StudyError(f"{count!r} samples give no sigma")
    if not folder.is_dir():
        raise StudyError(f"there is no run folder {folder}")
    numbers = sorted(int(match[1]) for path in folder.iterdir() if (match := SAMPLE.match(path.name)))
    if numbers != list(range(1, count + 1)):
        raise StudyError(f"{folder} holds samples {numbers[:3]}...{numbers[-3:]} ({len(numbers)}), not 1 to {count}")
    samples = []
    for number in numbers:
        sample = folder / f"tt_sample_{number}"
        header = read(sample / "header.spice", "header")
        if switch(header) != "1" or seed(header) != number:
            raise StudyError(f"{sample} ran with mismatch switch {switch(header)} and seed {seed(header)}, not 1 and {number}")
        samples.append(figures(read(sample / "command.log", "log"), sample.name))
    return samples


# derived quantities

def quantities(sample):
    """The figures that each group of the hand budget moves, from one sample."""
    for name in FIGURES:
        if sample[name] <= 0:
            raise StudyError(f"{name} is {sample[name]!r}, so the sample gives no ratio")
    starving = (sample["summing_na"] + sample["bias_na"]) / 2
    return {
        "frequency": sample["f_khz"],
        "core": sample["ptat_core_na"],
        "copy": sample["ptat_copy_na"] / sample["ptat_core_na"],
        "tuning": sample["tuning_na"],
        "bias": sample["bias_na"] / sample["summing_na"],
        "ring": sample["f_khz"] / starving,
    }


def spread(values):
    """(mean, sigma over mean) of the values, sigma with n - 1."""
    values = [measure.finite(value, "a sample") for value in values]
    if len(values) < 2:
        raise StudyError(f"{len(values)} values give no sigma")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise StudyError(f"the mean is {mean!r}")
    return mean, statistics.stdev(values) / mean


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


CORE_TERMS = ("ptat pair", "ptat mirror", "rb", "rb triode pair")
PTAT_TERMS = CORE_TERMS + ("ptat copy",)
TUNING_TERMS = ("tuning device", "tuning resistors")
RING_TERMS = ("bias diode", "starving pmos", "starving nmos", "ring mim")


def groups(terms):
    """[(group, measured quantity, its hand sigma, its weight in f, hand terms)] of the budget at the design point.

    The summing diode's threshold moves the nb branch's current with it, so it enters the bias branch's ratio,
    and the other half of its weight, through the P starving devices, is left in f over the currents.
    """
    named = set(PTAT_TERMS + TUNING_TERMS + RING_TERMS + ("bias mirror", "summing diode"))
    if missing := sorted(named - set(terms)):
        raise StudyError(f"the hand budget has no term {', '.join(repr(name) for name in missing)}")
    if unknown := sorted(set(terms) - named):
        raise StudyError(f"the hand budget's terms {', '.join(unknown)} belong to no group")
    part = terms["ptat pair"].weight
    diode = terms["summing diode"]
    return [
        ("ptat core", "core", root_sum_square([terms[name].sigma for name in CORE_TERMS]), part, ", ".join(CORE_TERMS)),
        ("ptat copy", "copy", terms["ptat copy"].sigma, part, "ptat copy"),
        ("tuning", "tuning", root_sum_square([terms[name].sigma for name in TUNING_TERMS]),
         terms["tuning device"].weight, ", ".join(TUNING_TERMS)),
        ("bias branch", "bias", root_sum_square([terms["bias mirror"].sigma, diode.sigma]),
         terms["bias mirror"].weight, "bias mirror, summing diode"),
        ("ring", "ring", root_sum_square([diode.sigma * diode.weight / 2] + [terms[name].frequency for name in RING_TERMS]),
         1.0, "half the summing diode, " + ", ".join(RING_TERMS)),
    ]


QUANTITIES = {
    "core": "I_P, core mirror pg",
    "copy": "copy over I_P",
    "tuning": "tuning current",
    "bias": "bias over summing",
    "ring": "f over starving current",
}


HEAD = ("group", "measured quantity", "sigma %", "hand %", "in f %", "hand in f %", "hand terms")


def comparison(samples, terms, total, ideal=None):
    """(notes, rows) of the comparison, each row (group, quantity, measured sigma, hand sigma, measured in f,
    hand in f, hand terms) as shares; ideal holds the samples of the run with the PTAT copy made ideal.
    """
    derived = [quantities(sample) for sample in samples]
    mean, sigma = spread([values["frequency"] for values in derived])
    notes = [f"{len(samples)} samples at tt, sigma known to about {100 / math.sqrt(2 * (len(samples) - 1)):.1f} % of itself",
             f"f mean {mean:.3f} kHz, sigma/mean {sigma * 100:.3f} %"]
    rows = []
    for group, key, expected, weight, names in groups(terms):
        _, measured = spread([values[key] for values in derived])
        rows.append((group, QUANTITIES[key], measured, expected, measured * weight, expected * weight, names))
    rows.append(("total", "f", sigma, total, sigma, total, "every term"))
    if ideal is None:
        return notes, rows
    ideal_mean, ideal_sigma = spread([sample["f_khz"] for sample in ideal])
    notes.append(f"ideal ptat: f mean {ideal_mean:.3f} kHz, sigma/mean {ideal_sigma * 100:.3f} %")
    rest = root_sum_square([term.frequency for name, term in terms.items() if name not in PTAT_TERMS])
    share = root_sum_square([terms[name].frequency for name in PTAT_TERMS])
    rows.append(("ideal ptat", "f", ideal_sigma, rest, ideal_sigma, rest, "every term but the ptat terms"))
    difference = sigma ** 2 - ideal_sigma ** 2
    measured = math.sqrt(difference) if difference > 0 else None
    rows.append(("ptat share", "root of the difference of squares", measured, share, measured, share, ", ".join(PTAT_TERMS)))
    if len(ideal) == len(samples):
        _, paired = spread([real["f_khz"] / other["f_khz"] for real, other in zip(samples, ideal)])
        rows.append(("ptat share", "f over ideal f, same seed", paired, share, paired, share, ", ".join(PTAT_TERMS)))
    return notes, rows


def percent(value):
    return "none" if value is None else f"{value * 100:.3f}"


def table(samples, terms, total, ideal=None):
    """Text lines of the comparison, its notes and then its rows in columns."""
    notes, rows = comparison(samples, terms, total, ideal)
    cells = [HEAD] + [(group, quantity, *(percent(value) for value in values), names) for group, quantity, *values, names in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(HEAD))]
    return notes + [""] + ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]


# the ideal copy

def ideal_netlist(text, current, cell="ptat_copy", port="sp", top="vco"):
    """The netlist with the copy's output moved to vdd and a DC source of current drawn from its net instead.

    The copy's devices stay in place, so ngspice draws every device's mismatch in the same order as in
    the product netlist, and a seed gives the same sample in both runs.
    """
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise StudyError(f"the copy's current is {current!r}")
    found = bench.subcircuits(text)
    name = schematic.PREFIX + cell
    if top not in found or name not in found:
        raise StudyError(f"the netlist has no subcircuit {top if top not in found else name}")
    ports = found[name][0]
    if port not in ports:
        raise StudyError(f"{name} has no port {port}")
    lines = text.splitlines()
    inside, users = False, []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == top
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and words[-1] == name:
            users.append(index)
    if len(users) != 1:
        raise StudyError(f"{top} holds {len(users)} instances of {name}, not one")
    index = users[0]
    words = lines[index].split()
    if len(words) != len(ports) + 2 or (index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")):
        raise StudyError(f"the instance line {lines[index]!r} does not join one net to each of {name}'s ports")
    position = 1 + ports.index(port)
    net, ground = words[position], schematic.PORTS[1]
    words[position] = schematic.PORTS[0]
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"{IDEAL_SOURCE} {net} {ground} dc {current:.6e}")
    return "\n".join(lines) + "\n"


def nominal(folder):
    """The copy's current (A) of an mc run at tt without mismatch."""
    folder = Path(folder)
    header = read(folder / "header.spice", "header")
    if switch(header) != "0":
        raise StudyError(f"{folder} ran with mismatch switch {switch(header)}, not 0")
    return figures(read(folder / "command.log", "log"), folder.name)["ptat_copy_na"] * 1e-9


def ideal_config(netlist, config=CONFIG):
    """A configuration that runs the mc bench of config on netlist."""
    try:
        found = tomllib.loads(Path(config).read_text())
        entry, = [entry for entry in found["bench"] if entry["name"] == "mc"]
        include = found["include"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise StudyError(f"{config} gives no include and one mc bench: {error}") from None
    lines = [f"name = {json.dumps(IDEAL_NAME)}", f"include = {json.dumps(include)}", "", "[library]",
             'cells = ["vco"]', 'layout = ""', f"schematic = {json.dumps(str(netlist))}", "", "[[bench]]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def make_ideal(folder, out, netlist=ROOT / "cells" / "vco.spice", config=CONFIG):
    current = nominal(folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    copy = out / "vco_ideal_ptat.spice"
    copy.write_text(ideal_netlist(read(netlist, "netlist"), current))
    relative = copy.resolve().relative_to(ROOT) if copy.resolve().is_relative_to(ROOT) else copy.resolve()
    (out / "ideal.toml").write_text(ideal_config(relative, config))
    return current, copy


def check_ideal(folder, count):
    """The samples of the ideal run, each of which must have simulated the ideal copy."""
    samples = run(folder, count)
    for number in range(1, count + 1):
        cells = read(Path(folder) / f"tt_sample_{number}" / "cells.spice", "netlist")
        if not re.search(rf"(?im)^{IDEAL_SOURCE}\s", cells):
            raise StudyError(f"sample {number} of {folder} did not simulate the ideal copy")
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.mcstudy")
    commands = parser.add_subparsers(dest="command", required=True)
    ideal = commands.add_parser("ideal", help="write the netlist and configuration with an ideal PTAT copy")
    ideal.add_argument("nominal", help="run folder of the mc bench at tt without mismatch")
    ideal.add_argument("out")
    compare = commands.add_parser("table", help="compare a run with the hand budget")
    compare.add_argument("run", help="folder of the tt_sample_N runs")
    compare.add_argument("ideal", nargs="?", help="folder of the same samples on the ideal copy")
    compare.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "ideal":
            current, copy = make_ideal(args.nominal, args.out)
            print(f"wrote {copy} with the copy's output at {current * 1e9:.4f} nA")
            return 0
        samples = run(args.run, args.samples)
        others = check_ideal(args.ideal, args.samples) if args.ideal else None
        terms, total = hand.mismatch_budget("tt")
        design = hand.sizes()[0]
        print(f"design point {design.get('vctrl')} V, trim code {design.get('trim')}")
        print("\n".join(table(samples, terms, total, others)))
    except (StudyError, measure.MeasureError, hand.HandError, bench.SimulationError) as error:
        print(f"mcstudy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
