"""The oscillator's benches, run by signoff as commands: each gets the xhigh_po temperature step, then ngspice."""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

from . import kit, measure, vco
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


def simulate(corner, deck, minutes=20):
    return run((DECKS / deck).read_text(), corner.folder, minutes=minutes)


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


BENCHES = {"tuning": tuning, "power": power, "startup": startup, "tempco": tempco, "mc": mc, "supply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        lines = BENCHES[args.bench](Corner())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"runtime_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
