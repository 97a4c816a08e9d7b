"""The oscillator's benches, run by signoff as commands: each gets the xhigh_po temperature step, then ngspice."""

import argparse
import os
import sys
import time
import tomllib
import typing
from pathlib import Path

from . import hand, kit, measure, noise, vco
from .spice import SimulationError, run

DECKS = Path(__file__).resolve().parent.parent / "benches" / "vco"
SIZES = Path(__file__).resolve().parent.parent / "cells" / "vco_sizes.toml"
POINTS = [0, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 20]  # in 5 % steps of the control range
LINEAR = POINTS[1:-1]
RAMP_END = 10e-6
SETTLE = 20e-6
LONG_PERIODS = 8  # a second run's length in periods of the first, three over the five that a figure needs
CONDUCTING = 0.5  # least source-gate voltage of the core's PMOS diode when it carries its current


class Corner:
    """What signoff gives a command bench, read from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.params = {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items() if key.startswith("SIGNOFF_")}
        except KeyError as missing:
            raise SimulationError(f"signoff did not set {missing}") from None
        except (OSError, ValueError) as error:
            raise SimulationError(f"cannot read what signoff gave: {error}") from None

    def number(self, name):
        try:
            return float(self.params[name])
        except (KeyError, ValueError):
            raise SimulationError(f"the corner has no parameter {name}") from None


def prepare(corner):
    """Copy the header and write the netlist with every xhigh_po body scaled for this temperature."""
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    factor = kit.body_factor(tc1, tc2, corner.temp)
    text, count = kit.rewrite(corner.netlist)
    if not count:
        raise SimulationError("the netlist holds no xhigh_po, so the temperature step found nothing to scale")
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / "header.spice").write_text(corner.header)
    (corner.folder / "netlist.spice").write_text(text)
    (corner.folder / "step.spice").write_text(f".param rtc = {factor:.6f}\n")
    return [f"* xhigh_po body factor {factor:.4f} at {corner.temp:g} C (tc1 {tc1:.4e}, tc2 {tc2:.2e}), {count} instances"]


def simulate(corner, deck, minutes=20, fixed_draws=False):
    return run((DECKS / deck).read_text(), corner.folder, minutes=minutes, fixed_draws=fixed_draws)


def waveform(corner, name, vectors):
    path = corner.folder / name
    try:
        text = path.read_text()
    except OSError:
        raise measure.MeasureError(f"ngspice wrote no {name}") from None
    return measure.parse_columns(text, vectors)


def khz(value):
    return f"{value / 1e3:.4f}"


def tuning(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    simulate(corner, "tuning.sp")
    frequencies = {}
    for index in POINTS + ["raw"]:
        vectors = ["out", "idd"] if index == "raw" else ["out", "idd", "n5", "sp", "nb"]
        times, values = waveform(corner, f"point_{index}", vectors)
        control = low if index == "raw" else low + index * 0.05 * (high - low)
        label = f"{control:.3f} V" + (" without the step" if index == "raw" else "")
        times, out, notes = running(corner, control, times, values["out"], raw=index == "raw")
        lines += [f"* {label}: {note}" for note in notes]
        frequency = measure.frequency(times, out, corner.vdd)
        frequencies[index] = frequency
        if frequency is None or index == "raw":
            continue
        lines.append(f"* {label}: {khz(frequency)} kHz")
        lines.append(f"duty_pct = {measure.duty(times, out, corner.vdd):.3f}")
    if frequencies[0] is not None:
        lines.append(f"f_low_khz = {khz(frequencies[0])}")
    if frequencies[20] is not None:
        lines.append(f"f_high_khz = {khz(frequencies[20])}")
    if frequencies["raw"] is not None:
        lines.append(f"f_low_no_step_khz = {khz(frequencies['raw'])}")
    controls = [low + index * 0.05 * (high - low) for index in LINEAR]
    try:
        lines.append(f"nonlinearity_pct = {measure.nonlinearity(controls, [frequencies[index] for index in LINEAR]):.4f}")
    except measure.MeasureError as error:
        lines.append(f"* no non-linearity: {error}")
    return lines


def running(corner, control, times, out, raw=False):
    """The record to measure at one point, with notes: a short first record is run again for LONG_PERIODS of its period."""
    found = measure.ring(times, out, corner.vdd)
    if found.state == "running":
        return times, out, []
    notes = [found.describe()]
    if found.state == "stopped" or found.period is None:
        return times, out, notes
    stop = SETTLE + LONG_PERIODS * found.period
    notes[0] += f", so again for {LONG_PERIODS} periods of {found.period * 1e6:.1f} us to {stop * 1e6:.1f} us"
    point(corner, control)
    (corner.folder / "long.spice").write_text(f".csparam stop = {stop:.6e}\n.csparam raw = {int(raw)}\n")
    simulate(corner, "tuning_long.sp")
    times, values = waveform(corner, "long", ["out", "idd"])
    found = measure.ring(times, values["out"], corner.vdd)
    if found.state != "running":
        notes.append(f"second run {found.describe()}")
    return times, values["out"], notes


def point(corner, control, trim=None):
    text = f".param vctrl = {control:.6f}\n"
    if trim is not None:
        text += f".param trim = {trim}\n"
    (corner.folder / "point.spice").write_text(text)


def power(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    target = corner.number("f_target")
    found = {}

    def frequency(control):
        point(corner, control)
        simulate(corner, "power.sp")
        found[control] = waveform(corner, "power", ["out", "idd"])
        times, values = found[control]
        return measure.frequency(times, values["out"], corner.vdd)

    start = [low + share * (high - low) for share in (0.4, 0.5)]
    control, value, steps = measure.secant(frequency, target, *start, low=low, high=high)
    times, values = found[control]
    edges = [edge for edge in measure.crossings(times, values["out"], corner.vdd / 2) if edge > SETTLE]
    current = -measure.mean_over_periods(times, values["idd"], edges)
    lines += [f"* secant: {steps} runs", f"vctrl_v = {control:.4f}", f"f_khz = {khz(value)}", f"idd_ua = {current * 1e6:.4f}"]
    return lines + branch(corner, control)


def branch(corner, control, trim=None):
    """The tuning branch's current at the given control at 0 and 100 C, and its drift over that span."""
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    cold, hot = (kit.body_factor(tc1, tc2, temp) for temp in (0, 100))
    point(corner, control, trim)
    (corner.folder / "temperatures.spice").write_text(f".param rtc_cold = {cold:.6f} rtc_hot = {hot:.6f}\n")
    found = measure.measures(simulate(corner, "branch.sp"), ["branch_cold", "branch_hot"])
    if min(found.values()) <= 0:
        raise measure.MeasureError(f"the tuning branch carries no current at {control:.4f} V: {found}")
    drift = (found["branch_hot"] / found["branch_cold"] - 1) * 100
    return [f"branch_cold_na = {found['branch_cold'] * 1e9:.3f}", f"branch_hot_na = {found['branch_hot'] * 1e9:.3f}", f"branch_drift_pct = {drift:.3f}"]


CALIBRATION = 27.0
ENDS = (0.0, 100.0)
MIDDLE = (25.0, 50.0, 75.0)
CODES = range(8)
SLOTS = 5


def frequencies(corner, control, trim, temps, corrected=True):
    """{temp: frequency or None} of one tempco run at a control voltage and code, with the resistor step at each temperature."""
    if not 0 < len(temps) <= SLOTS:
        raise SimulationError(f"a tempco run takes one to {SLOTS} temperatures, not {len(temps)}")
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    temps = list(temps)
    slots = temps + [temps[-1]] * (SLOTS - len(temps))
    factors = [kit.body_factor(tc1, tc2, temp) if corrected else 1.0 for temp in slots]
    text = f".param count = {len(temps)}\n"
    text += "".join(f".param t{index} = {temp:g} r{index} = {factor:.6f}\n" for index, (temp, factor) in enumerate(zip(slots, factors), 1))
    (corner.folder / "temperatures.spice").write_text(text)
    point(corner, control, trim)
    simulate(corner, "tempco.sp")
    found = {}
    for index, temp in enumerate(temps, 1):
        times, values = waveform(corner, f"run_{index}", ["out"])
        found[temp] = measure.frequency(times, values["out"], corner.vdd)
    return found


def peak_to_peak(found, target):
    """Peak-to-peak of a code's frequencies over the target, in %; None while any temperature gave no frequency."""
    values = list(found.values())
    if not values or any(value is None for value in values):
        return None
    return (max(values) - min(values)) / target * 100


def tempco(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    target = corner.number("f_target")
    calibrated, drifts = {}, {}
    start = [low + share * (high - low) for share in (0.4, 0.45)]
    for code in CODES:
        def frequency(control):
            return frequencies(corner, control, code, [CALIBRATION])[CALIBRATION]

        try:
            control, value, steps = measure.secant(frequency, target, *start, low=low, high=high)
        except measure.MeasureError as error:
            lines.append(f"* code {code}: no control for {khz(target)} kHz ({error})")
            continue
        found = {CALIBRATION: value}
        found.update(frequencies(corner, control, code, ENDS))
        calibrated[code], drifts[code] = (control, found), peak_to_peak(found, target)
        shown = " ".join("-" if found[temp] is None else khz(found[temp]) for temp in sorted(found))
        lines.append(f"* code {code}: {control:.4f} V after {steps} runs, {shown} kHz at {', '.join(f'{temp:g}' for temp in sorted(found))} C")
        start = [control, control - 0.02 if control - 0.02 >= low else control + 0.02]

    ranked = sorted((drift, code) for code, drift in drifts.items() if drift is not None)
    if len(ranked) < 2:
        lines.append("* fewer than two codes gave a frequency at every temperature, so no drift")
        return lines
    best = None
    for _, code in ranked[:2]:
        control, found = calibrated[code]
        found.update(frequencies(corner, control, code, MIDDLE))
        drift = peak_to_peak(found, target)
        lines.append(f"* code {code}: " + ", ".join(f"{'-' if found[temp] is None else khz(found[temp])} kHz at {temp:g} C" for temp in sorted(found)))
        if drift is not None and (best is None or drift < best[0]):
            best = (drift, code)
    if best is None:
        lines.append("* neither of the two best codes gave a frequency at every temperature, so no drift")
        return lines

    drift, code = best
    control, found = calibrated[code]
    if code in (CODES[0], CODES[-1]):
        lines.append(f"* the best code is {code}, at the end of the trim range")
    raw = frequencies(corner, control, code, [ENDS[0], 50.0, ENDS[1]], corrected=False)
    lines += [f"drift_pp_pct = {drift:.4f}", f"best_code = {code}", f"vctrl_v = {control:.4f}",
              f"sag_pct = {((found[ENDS[0]] + found[ENDS[1]]) / 2 - found[50.0]) / target * 100:.4f}"]
    uncorrected = peak_to_peak(raw, target)
    if uncorrected is None:
        lines.append("* no frequency at some temperature without the resistor step")
    else:
        lines.append(f"drift_no_step_pct = {uncorrected:.4f}")
    return lines + branch(corner, control, code)


def design():
    table = tomllib.loads(SIZES.read_text()).get("design", {})
    try:
        return float(table["vctrl"]), int(table["trim"])
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"{SIZES} gives no [design] vctrl and trim") from None


def startup(corner):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    simulate(corner, "startup.sp")
    times, values = waveform(corner, "ramp", ["out"])
    edges = measure.crossings(times, values["out"], corner.vdd / 2)
    settle = measure.settling(edges, RAMP_END)
    steady_times, steady = waveform(corner, "steady", ["out", "pg", "sx"])
    if corner.vdd - steady["pg"][0] < CONDUCTING:
        lines.append(f"* the operating point found the core off (pg {steady['pg'][0]:.3f} V), so no settling time")
        return lines
    steady_edges = measure.crossings(steady_times, steady["out"], corner.vdd / 2)
    lines.append(f"* {control:g} V, trim code {trim}")
    if len(edges) < 7 or len(steady_edges) < 7:
        lines.append("* fewer than six periods in a run, so no settling time")
        return lines
    final = (edges[-1] - edges[-6]) / 5
    steady_final = (steady_edges[-1] - steady_edges[-6]) / 5
    lines.append(f"* final frequency {1 / final / 1e3:.3f} kHz from zero, {1 / steady_final / 1e3:.3f} kHz from the operating point")
    if abs(final / steady_final - 1) > 0.01:
        lines.append("* the two final frequencies differ by more than 1 %, so the start from zero ended elsewhere")
        return lines
    if settle is None:
        lines.append("* the period never settled within 1 %")
        return lines
    lines.append(f"settle_us = {settle * 1e6:.3f}")
    return lines


# operating currents of the mismatch budget's groups: (cell, port of the cell whose device carries it)
PROBES = {
    "ptat_core": ("core_mirror", "pg"),
    "ptat_copy": ("ptat_copy", "sp"),
    "tuning": ("tune", "sp"),
    "summing": ("sum_mirror", "sp"),
    "bias": ("sum_mirror", "nb"),
}
TRANSISTORS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
SUPPLIES = (3.0, 3.3, 3.6)


def subcircuits(netlist):
    """{name: (ports, [statement words])} of every subcircuit of a netlist."""
    found, inside = {}, None
    try:
        lines = kit.statements(netlist)
    except kit.KitError as error:
        raise SimulationError(f"cannot read the netlist: {error}") from None
    for _, statement in lines:
        words = statement.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
            found[inside] = (words[2:], [])
        elif words[0] == ".ends":
            inside = None
        elif inside:
            found[inside][1].append(words)
    return found


def probe(netlist, cell, port, top="vco", instance="xdut"):
    """The ngspice vector of the drain current of the device on the given port of the block's one instance of cell."""
    found = subcircuits(netlist)
    name = vco.PREFIX + cell
    if top not in found or name not in found:
        raise SimulationError(f"the netlist has no subcircuit {top if top not in found else name}")
    users = [words[0] for words in found[top][1] if words[0].startswith("x") and words[-1] == name]
    if len(users) != 1:
        raise SimulationError(f"{top} holds {len(users)} instances of {name}, not one")
    ports, body = found[name]
    if port not in ports:
        raise SimulationError(f"{name} has no port {port}; its ports are {' '.join(ports)}")
    devices = [words for words in body if len(words) > 5 and words[5] in TRANSISTORS and words[1] == port]
    if len(devices) != 1:
        raise SimulationError(f"{len(devices)} transistors of {name} have their drain on {port}, not one")
    device = devices[0]
    return f"@m.{instance}.{users[0]}.{device[0]}.m{device[5]}[id]"


def operating(output, vectors):
    """{name: A} of the magnitude of each named vector, which ngspice's 'print all' gave once as a number."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        for name, vector in vectors.items():
            if words[0].lower() == vector.lower():
                if name in found:
                    raise measure.MeasureError(f"{vector} is printed twice")
                found[name] = abs(measure.number(words[2], vector))
    if missing := [vectors[name] for name in vectors if name not in found]:
        raise measure.MeasureError(f"the operating point gives no {', '.join(missing)}")
    return {name: found[name] for name in vectors}


def mc(corner):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    vectors = {name: probe(corner.netlist, *where) for name, where in PROBES.items()}
    (corner.folder / "probes.spice").write_text("".join(f".save {vector}\n" for vector in vectors.values()) + ".save v(out)\n")
    currents = operating(simulate(corner, "mc.sp"), vectors)
    times, values = waveform(corner, "mc", ["out"])
    frequency = measure.frequency(times, values["out"], corner.vdd)
    lines.append(f"* {control:g} V, trim code {trim}")
    if frequency is None:
        lines.append(f"* {measure.ring(times, values['out'], corner.vdd).describe()}, so no frequency")
    else:
        lines.append(f"f_khz = {khz(frequency)}")
    return lines + [f"{name}_na = {current * 1e9:.4f}" for name, current in currents.items()]


def supply(corner):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    simulate(corner, "supply.sp")
    lines.append(f"* {control:g} V, trim code {trim}")
    found = {}
    for level in SUPPLIES:
        times, values = waveform(corner, f"supply_{level:.1f}", ["out"])
        found[level] = measure.frequency(times, values["out"], level)
        if found[level] is None:
            lines.append(f"* {level:.1f} V: {measure.ring(times, values['out'], level).describe()}")
        else:
            label = f"{level:.1f}".replace(".", "v")
            lines.append(f"f_{label}_khz = {khz(found[level])}")
    if None in found.values():
        lines.append("* a supply without a frequency, so no sensitivity")
        return lines
    low, middle, high = (found[level] for level in SUPPLIES)
    # the row bounds the size of the change, so the signed value is printed apart
    sensitivity = measure.supply_sensitivity(low, middle, high, SUPPLIES[-1] - SUPPLIES[0])
    lines.append(f"signed_sensitivity_pct_per_v = {sensitivity:.4f}")
    lines.append(f"sensitivity_pct_per_v = {abs(sensitivity):.4f}")
    return lines


# period jitter
STAGE = "stage"
PERIODS = 100  # 100 periods estimate a white period jitter to about 7 %
SAMPLES = 50  # trnoise samples a period, so the white part reaches 25 times the ring's frequency
STEPS = 100  # largest steps a period
ROOM = 1.15  # window over the expected periods, for a ring up to 13 % slower than f_target
# without noise and at the default reltol the step error alone gave 0.5 ns rms at a ring node and 3.6 ns at out
RELTOL = 1e-4
LOWEST = 1.0
PARAMETERS = ("vgs", "vth", "vds", "vdsat", "gds", "gm", "gmbs", "id")


def model_name(words):
    """The subcircuit or model that an x line instantiates: its last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else None


def transistors(netlist, top="vco", instance="xdut"):
    """{path: (cell, name, model, nets)} of every transistor under the block's instance, path as ngspice names it."""
    found = subcircuits(netlist)
    if top not in found:
        raise SimulationError(f"the netlist has no subcircuit {top}")
    devices = {}

    def walk(cell, path, depth):
        if depth > 8:
            raise SimulationError(f"the hierarchy under {top} is deeper than 8 levels at {path}")
        for words in found[cell][1]:
            if not words[0].startswith("x"):
                continue
            name = model_name(words)
            if name in TRANSISTORS:
                devices[f"{path}.{words[0]}"] = (cell, words[0], name, words[1:5])
            elif name in found:
                walk(name, f"{path}.{words[0]}", depth + 1)

    walk(top, instance, 0)
    if not devices:
        raise SimulationError(f"{top} holds no transistor")
    return devices


def vector(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


def instances(netlist, top="vco"):
    """{cell: number of instances of it under top}."""
    found = subcircuits(netlist)
    counts = {}

    def walk(cell, depth):
        if depth > 8:
            raise SimulationError(f"the hierarchy under {top} is deeper than 8 levels at {cell}")
        for words in found[cell][1]:
            name = model_name(words) if words[0].startswith("x") else None
            if name in found:
                counts[name] = counts.get(name, 0) + 1
                walk(name, depth + 1)

    walk(top, 0)
    return counts


def on_resistors(netlist, resistors, top="vco", instance="xdut"):
    """The netlist with each transistor of {path: ohm} replaced by a plain resistor from its drain to its source."""
    devices = transistors(netlist, top, instance)
    counts = instances(netlist, top)
    wanted = {}
    for path, ohm in resistors.items():
        if path not in devices:
            raise SimulationError(f"the netlist has no transistor {path}")
        cell, name, _, nets = devices[path]
        if counts.get(cell, 1) != 1:
            raise SimulationError(f"{cell} is used {counts[cell]} times, so its device {name} cannot take the one resistance of {path}")
        wanted[(cell, name)] = f"r{name} {nets[0]} {nets[2]} {ohm:.6g}"
    lines = netlist.splitlines(keepends=True)
    inside, done = None, set()
    for indices, statement in kit.statements(netlist):
        words = statement.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif (inside, words[0]) in wanted:
            lines[indices[0]] = wanted[(inside, words[0])] + "\n"
            for index in indices[1:]:
                lines[index] = ""
            done.add((inside, words[0]))
    if missing := sorted(set(wanted) - done):
        raise SimulationError(f"no device line for {missing}")
    return "".join(lines)


class Stage(typing.NamedTuple):
    """One starved stage under the block's instance: the ngspice names of its nodes and devices."""

    name: str
    nodes: dict
    devices: dict


def stages(netlist, top="vco", instance="xdut", cell=STAGE):
    """[Stage] of every instance of the starved stage cell, in the order of the netlist."""
    found = subcircuits(netlist)
    name = vco.PREFIX + cell
    if top not in found or name not in found:
        raise SimulationError(f"the netlist has no subcircuit {top if top not in found else name}")
    ports, body = found[name]
    roles = {}
    for words in body:
        model = model_name(words) if words[0].startswith("x") else None
        if model not in TRANSISTORS:
            continue
        kind = "p" if "pfet" in model else "n"
        gate = words[2]
        role = {"pbias": "ps", "nbias": "ns", "in": kind + "i"}.get(gate)
        if role is None or role[0] != kind:
            raise SimulationError(f"{name} has a {kind}-type device {words[0]} with its gate on {gate}")
        if role in roles:
            raise SimulationError(f"{name} has two {role} devices")
        roles[role] = (words[0], model, words[1:5])
    if sorted(roles) != ["ni", "ns", "pi", "ps"]:
        raise SimulationError(f"{name} holds {', '.join(sorted(roles)) or 'nothing'}, not ps, pi, ni and ns")
    top_ports = found[top][0]
    result = []
    for words in found[top][1]:
        if not words[0].startswith("x") or model_name(words) != name:
            continue
        nets = dict(zip(ports, words[1:1 + len(ports)]))

        def node(net, inside=words[0]):
            if net in ports:
                net = nets[net]
                return net if net in top_ports else f"{instance}.{net}"
            return f"{instance}.{inside}.{net}"

        nodes = {port: node(port) for port in ports}
        nodes["a"] = node(roles["ps"][2][0])
        nodes["b"] = node(roles["ns"][2][0])
        devices = {role: (f"{instance}.{words[0]}.{device}", model) for role, (device, model, _) in roles.items()}
        result.append(Stage(words[0], nodes, devices))
    if len(result) < 3:
        raise SimulationError(f"{top} holds {len(result)} instances of {name}, fewer than a ring")
    for port in ("pbias", "nbias", "vdd", "vss"):
        if len({stage.nodes[port] for stage in result}) != 1:
            raise SimulationError(f"the stages do not share one {port} node")
    return result


def densities(corner, holds, stage):
    """{part: Density} fitted from .noise over 1 Hz to half the target frequency."""
    (corner.folder / "holds.spice").write_text("".join(f"x{name} {node} sense_{name} hold\n" for name, node in holds.items()))
    simulate(corner, "jitter_noise.sp")
    spectra = {}
    for part in ("summing", "bias"):
        table = noise.columns(read(corner, f"noise_{part}"), ["frequency", "onoise_spectrum"])
        spectra[part] = (table["frequency"], table["onoise_spectrum"])
    names = {role: f"onoise.m.{path}.m{model}" for role, (path, model) in stage.devices.items()}
    table = noise.columns(read(corner, "noise_stage"), ["frequency", *names.values()])
    for role in ("ps", "ns"):
        spectra[role] = (table["frequency"], table[names[role]])
    # the pair reaches the node degenerated by its starving devices
    pair = [(inner ** 2 + outer ** 2) ** 0.5 for inner, outer in zip(table[names["pi"]], table[names["ni"]])]
    spectra["pair"] = (table["frequency"], pair)
    fitted = {}
    for part, (frequencies, amplitudes) in spectra.items():
        try:
            fitted[part] = noise.fit(frequencies, amplitudes, LOWEST, corner.number("f_target") / 2)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{part}: {error}") from None
    return fitted


def read(corner, name):
    try:
        return (corner.folder / name).read_text()
    except OSError:
        raise measure.MeasureError(f"ngspice wrote no {name}") from None


def femto(density):
    return f"{density ** 0.5 * 1e15:.2f}"


def device_size(netlist, path):
    """(w, l) in um of the transistor at path, read from its instance line."""
    devices = transistors(netlist)
    if path not in devices:
        raise SimulationError(f"the netlist has no transistor {path}")
    cell, name, _, _ = devices[path]
    for words in subcircuits(netlist)[cell][1]:
        if words[0] == name:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                break
    raise SimulationError(f"{name} of {cell} gives no plain w and l")


class Jitter:
    """The .noise half of the jitter bench: operating point, densities and hand values at the design point."""

    def __init__(self, corner):
        self.corner = corner
        self.lines = prepare(corner)
        self.control, self.trim = design()
        point(corner, self.control, self.trim)
        self.ring = stages(corner.netlist)
        self.held = self.ring[0]
        devices = transistors(corner.netlist)
        vectors = {(path, parameter): vector(path, model, parameter)
                   for path, (_, _, model, _) in devices.items() for parameter in PARAMETERS}
        vectors[("summing", "id")] = probe(corner.netlist, "sum_mirror", "sp")
        vectors[("bias", "id")] = probe(corner.netlist, "bias_diode", "nb")
        (corner.folder / "probes.spice").write_text("".join(f".save {name}\n" for name in sorted(set(vectors.values()))))
        values = operating(simulate(corner, "jitter_op.sp"), vectors)
        self.table = {path: {parameter: values[(path, parameter)] for parameter in PARAMETERS} for path in devices}
        self.branches = {name: values[(name, "id")] for name in ("summing", "bias")}

        # .noise with each fully-on device as its on-resistance
        resistors = noise.fully_on(self.table)
        (corner.folder / "netlist_noise.spice").write_text(on_resistors((corner.folder / "netlist.spice").read_text(), resistors))
        self.lines.append(f"* {self.control:g} V, trim code {self.trim}; in the .noise deck {len(resistors)} fully-on devices are "
                          "their on-resistance: " + ", ".join(f"{path.split('.', 1)[1]} {ohm / 1e3:.1f} kohm"
                                                              for path, ohm in sorted(resistors.items())))
        self.holds = {"summing": self.held.nodes["pbias"], "bias": self.held.nodes["nbias"], "stage": self.held.nodes["out"]}
        self.holds.update({f"out{index}": stage.nodes["out"] for index, stage in enumerate(self.ring) if stage is not self.held})
        self.fitted = densities(corner, self.holds, self.held)
        for part, density in self.fitted.items():
            self.lines.append(f"* {part}: white {femto(density.white)} fA/rtHz, {femto(density.flicker)} fA/rtHz at 1 Hz with "
                              f"exponent {density.exponent:.3f}, corner {density.corner:.3g} Hz, fit within {density.error:.1%}")
            self.lines += [f"{part}_white_fa = {femto(density.white)}", f"{part}_corner_hz = {density.corner:.4g}"]
        for role, kind in (("ps", "p"), ("ns", "n")):
            self.lines.append(f"{role}_white_hand_fa = {femto(self.thermal(role, kind))}")
        self.lines.append(f"hand_rms_ns = {self.hand() * 1e9:.4f}")

    def thermal(self, role, kind):
        """The starving device's white density from its operating point and the kit's noise parameters."""
        path, _ = self.held.devices[role]
        size = hand.card(kind, *device_size(self.corner.netlist, path))
        values = self.table[path]
        return noise.thermal(values["gm"], values["gmbs"], hand.parameter(size, "rnoia"), hand.parameter(size, "rnoib"),
                             self.corner.temp)

    def hand(self):
        starving = self.table[self.held.devices["ps"][0]]["id"]
        falling = self.table[self.held.devices["ns"][0]]["id"]
        capacitance = hand.node_capacitance(hand.corner(self.corner.params.get("corner", "")).cap)
        return noise.jitter_hand(noise.Ring(
            hand.STAGES, starving, capacitance, self.corner.vdd / 2, self.fitted["ps"].white, self.fitted["ns"].white,
            self.fitted["summing"].white, self.fitted["bias"].white,
            starving / self.branches["summing"], falling / self.branches["bias"]))

    def sources(self, step, scale=1.0, flicker=1.0):
        """trnoise current sources: the bias nodes' Norton currents, each starving device, each inverter pair."""
        vdd, vss = self.held.nodes["vdd"], self.held.nodes["vss"]
        places = [("summing", vdd, self.holds["summing"]), ("bias", self.holds["bias"], vss)]
        for index, stage in enumerate(self.ring):
            places += [(f"ps{index}", vdd, stage.nodes["a"]), (f"ns{index}", stage.nodes["b"], vss),
                       (f"pair{index}", stage.nodes["out"], vss)]
        text = ""
        for name, plus, minus in places:
            density = self.fitted[name.rstrip("0123456789")]
            density = density._replace(flicker=density.flicker * flicker ** 2)
            text += f"inoise_{name} {plus} {minus} dc 0 {noise.source(density, step, scale).text()}\n"
        return text, len(places)


def jitter(corner, scale=1.0, flicker=1.0, steps=STEPS, reltol=RELTOL):
    """Period jitter at out over PERIODS periods; scale multiplies every amplitude, flicker the 1/f ones again."""
    found = Jitter(corner)
    period = 1 / corner.number("f_target")
    step = period / SAMPLES
    text, count = found.sources(step, scale, flicker)
    (corner.folder / "sources.spice").write_text(text)
    stop = SETTLE + (PERIODS + 2) * period * ROOM
    (corner.folder / "window.spice").write_text(f".csparam stop = {stop:.6e}\n.csparam tmax = {period / steps:.6e}\n"
                                                f".option reltol = {reltol:g}\n")
    simulate(corner, "jitter.sp", minutes=30, fixed_draws=True)
    times, values = waveform(corner, "jitter", ["out"])
    edges = [edge for edge in measure.crossings(times, values["out"], corner.vdd / 2) if edge > SETTLE]
    rms, mean = noise.period_jitter(edges, PERIODS)
    lines = found.lines + [f"* {count} trnoise sources at {scale:g} of their amplitude ({scale * flicker:g} for 1/f), "
                           f"a sample every {step * 1e9:g} ns, largest step {period / steps * 1e9:g} ns, reltol {reltol:g}, "
                           f"{stop * 1e6:.1f} us"]
    return lines + [f"periods = {PERIODS}", f"period_us = {mean * 1e6:.4f}", f"rms_ns = {rms * 1e9:.4f}"]


BENCHES = {"tuning": tuning, "power": power, "startup": startup, "tempco": tempco, "mc": mc, "supply": supply, "jitter": jitter}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--scale", type=float, help="jitter: every noise amplitude times this")
    parser.add_argument("--flicker", type=float, help="jitter: the 1/f amplitudes times this again")
    parser.add_argument("--steps", type=int, help="jitter: largest steps a period")
    parser.add_argument("--reltol", type=float, help="jitter: the transient's reltol")
    args = parser.parse_args(argv)
    options = {name: value for name in ("scale", "flicker", "steps", "reltol") if (value := getattr(args, name)) is not None}
    if options and args.bench != "jitter":
        parser.error(f"{', '.join('--' + name for name in options)} only for the jitter bench")
    began = time.monotonic()
    try:
        lines = BENCHES[args.bench](Corner(), **options)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"runtime_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
