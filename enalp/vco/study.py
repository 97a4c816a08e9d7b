"""Temperature study of the oscillator: the currents behind each tempco run, and the PTAT share each corner needs."""

import argparse
import re
import sys
from pathlib import Path

from ..sim import kit, measure
from ..sim.spice import SimulationError, header, run
from . import bench, schematic

TEMPS = (0.0, 25.0, 50.0, 75.0, 100.0)
CODE = re.compile(r"^\* code (\d): (\S+) V after \d+ runs, (.+) kHz at (.+) C$")
PROBES = {"tune": ("vco_tune", "sp"), "copy": ("vco_ptat_copy", "sp"), "sum": ("vco_sum_mirror", "sp"), "core": ("vco_core_mirror", "pg")}


class StudyError(ValueError):
    pass


def calibrations(text):
    """{code: (vctrl, {temp: kHz})} from the per-code lines of a tempco log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("* code ") or " after " not in line:
            continue
        match = CODE.match(line)
        if not match:
            raise StudyError(f"unreadable tempco line: {line!r}")
        code, control, values, temps = match.groups()
        values, temps = values.split(), [part.strip() for part in temps.split(",")]
        if len(values) != len(temps):
            raise StudyError(f"{len(values)} frequencies for {len(temps)} temperatures: {line!r}")
        try:
            found[int(code)] = (float(control), {float(temp): None if value == "-" else float(value) for temp, value in zip(temps, values)})
        except ValueError:
            raise StudyError(f"unreadable tempco line: {line!r}") from None
    if not found:
        raise StudyError("the log holds no per-code line of a tempco run")
    return found


def end_drift(frequencies, target_khz):
    """(f(100) - f(0)) over the target, in %; None when either end is missing."""
    cold, hot = frequencies.get(0.0), frequencies.get(100.0)
    if cold is None or hot is None:
        return None
    return (hot - cold) / target_khz * 100


def needed(codes, drifts, shares):
    """The share at which the end drift crosses zero, interpolated between neighbouring codes; None if it never does."""
    points = sorted((code, drifts[code], shares[code]) for code in codes if drifts.get(code) is not None and code in shares)
    for (_, low, low_share), (_, high, high_share) in zip(points, points[1:]):
        if low == 0:
            return low_share
        if (low < 0) != (high < 0) or high == 0:
            return low_share + (high_share - low_share) * (-low) / (high - low)
    return None


def device(netlist, cell, drain):
    """The vector of the device on a drain net of one of the block's subcircuits, as the mc bench finds it."""
    try:
        return bench.probe(netlist, cell.removeprefix(schematic.PREFIX), drain)
    except SimulationError as error:
        raise StudyError(str(error)) from None


def currents_deck(process, passives, vdd, code, control, netlist):
    head = header(process, passives)
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(head))
    text, count = kit.rewrite(netlist)
    if not count:
        raise StudyError("the netlist holds no xhigh_po")
    probes = {name: device(netlist, *where) for name, where in PROBES.items()}
    lines = ["* operating currents of the oscillator at one control voltage and code, from 0 to 100 C", head,
             ".param rtc = 1", text, f".param vdd = {vdd} trim = {code} vctrl = {control}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vctl vctrl 0 {vctrl}",
             "vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}",
             "vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}",
             "vt2 trim2 0 {vdd * floor(trim / 4)}",
             "xdut vdd vss vctrl trim0 trim1 trim2 out vco", "cl out vss 50f",
             ".nodeset v(xdut.pg)={vdd - 1.1} v(xdut.ng)=0.7", ".control"]
    for index, temp in enumerate(TEMPS):
        lines += [f"alterparam rtc = {kit.body_factor(tc1, tc2, temp):.6f}", "reset", f"option temp = {temp:g}", "op"]
        lines += [f"let {name}_{index} = abs({probe})" for name, probe in probes.items()]
        lines.append("print " + " ".join(f"{name}_{index}" for name in probes))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def currents(process, passives, vdd, code, control, netlist, folder):
    """{probe: [current at each of TEMPS]}"""
    text = run(currents_deck(process, passives, vdd, code, control, netlist), folder, minutes=5)
    names = [f"{name}_{index}" for index in range(len(TEMPS)) for name in PROBES]
    found = measure.measures(text, names)
    return {name: [found[f"{name}_{index}"] for index in range(len(TEMPS))] for name in PROBES}


def drift(values):
    return (values[-1] / values[0] - 1) * 100


def sag(values):
    middle = values[len(values) // 2]
    return ((values[0] + values[-1]) / 2 - middle) / middle * 100


def study(log, process, passives, vdd, target_khz, netlist, folder):
    """Lines of the study table for one tempco run."""
    runs = calibrations(log)
    drifts = {code: end_drift(frequencies, target_khz) for code, (_, frequencies) in runs.items()}
    shares, rows = {}, []
    for code, (control, frequencies) in sorted(runs.items()):
        found = currents(process, passives, vdd, code, control, netlist, Path(folder) / f"code_{code}")
        if min(min(values) for values in found.values()) <= 0:
            raise StudyError(f"code {code}: a branch carries no current {found}")
        shares[code] = found["copy"][TEMPS.index(25.0)] / found["sum"][TEMPS.index(25.0)]
        ring = None
        if frequencies.get(0.0) and frequencies.get(100.0):
            ring = ((frequencies[100.0] / found["sum"][-1]) / (frequencies[0.0] / found["sum"][0]) - 1) * 100
        rows.append((code, control, drifts[code], shares[code], drift(found["tune"]), sag(found["tune"]), drift(found["core"]), sag(found["core"]), ring))
    lines = ["code vctrl_v end_drift_pct share_25c branch_drift_pct branch_sag_pct ptat_drift_pct ptat_sag_pct ring_drift_pct"]
    for row in rows:
        lines.append(" ".join("-" if value is None else f"{value:.4f}" if isinstance(value, float) else str(value) for value in row))
    share = needed(runs, drifts, shares)
    lines.append(f"needed_share = {'-' if share is None else f'{share:.4f}'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.study")
    parser.add_argument("log", help="command.log of a tempco run")
    parser.add_argument("process")
    parser.add_argument("passives", choices=["typical", "high", "low"])
    parser.add_argument("vdd", type=float)
    parser.add_argument("--netlist", default="cells/vco.spice")
    parser.add_argument("--target", type=float, default=200.0, help="f_target in kHz")
    parser.add_argument("--folder", default="build/study")
    args = parser.parse_args(argv)
    try:
        lines = study(Path(args.log).read_text(), args.process, args.passives, args.vdd, args.target,
                      Path(args.netlist).read_text(), Path(args.folder))
    except (OSError, StudyError, SimulationError, measure.MeasureError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
