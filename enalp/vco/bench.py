"""The oscillator's benches, run by signoff as commands: each gets the xhigh_po temperature step, then ngspice."""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
import time
import tomllib
import typing
from pathlib import Path

from ..sim import kit, measure, noise
from ..sim.spice import SimulationError, run
from . import hand, schematic

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "vco"
SIZES = ROOT / "cells" / "vco_sizes.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
SCHEMATIC = ROOT / "cells" / "vco.spice"
POINTS = [0, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 20]  # in 5 % steps of the control range
LINEAR = POINTS[1:-1]
RAMP_END = 10e-6
SETTLE = 20e-6  # start of the records that the buffer and mirror-form studies read
CONDUCTING = 0.5  # least source-gate voltage of the core's PMOS diode when it carries its current
RUNS = 3  # transients a record may take: the first, then again for a short, coarse or early-stopped record
NUDGE = 0.02  # V from the first guess to the second where a search has no slope yet
AIMS = 24  # bisections of the control range by hand, to about 0.1 mV
PASSIVE_FILES = {"nom": "typical", "high": "high", "low": "low"}
RELTOLS = (".options reltol=3e-4", ".options reltol=1e-4", ".options reltol=1e-3")
TUNING_VECTORS = ["out", "idd", "n5", "sp", "nb"]


class Setting(typing.NamedTuple):
    """How a ring transient is run: settling time, measured periods, least steps a period, a fixed largest step and reltol."""

    settle: float
    periods: int = measure.MEASURED
    steps: int = measure.STEPS
    tmax: float | None = None
    reltol: float | None = None

    def window(self, period, **changes):
        span = measure.window(period, **{"settle": self.settle, "periods": self.periods, "steps": self.steps} | changes)
        return span if self.tmax is None else span._replace(tmax=self.tmax)


CHOSEN = Setting(measure.SETTLE)
HALVED = Setting(measure.SETTLE, steps=2 * measure.STEPS)
DOUBLED = Setting(measure.SETTLE, periods=2 * measure.MEASURED)
TIGHT = Setting(20e-6, tmax=5e-9, reltol=1e-5)  # the reference of the convergence table
# at reltol 1e-5 the power-up from zero stops at 10 ps with too small a step, so the start-up reference runs at 1e-4
TIGHT_STARTUP = TIGHT._replace(reltol=1e-4)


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
            self.tally = {"transients": 0, "simulated": 0.0, "steps": 0}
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


def simulate(corner, deck, minutes=20, fixed_draws=False, reltol=None, folder=None, fills=None):
    """Run a deck of benches/vco in the corner's folder or the given one; reltol replaces the deck's own, fills {name} in it."""
    text = (DECKS / deck).read_text()
    for name, value in (fills or {}).items():
        if "{" + name + "}" not in text:
            raise SimulationError(f"{deck} has no {{{name}}} to fill")
        text = text.replace("{" + name + "}", value)
    if reltol is not None:
        found = [line for line in RELTOLS if line in text]
        if len(found) != 1:
            raise SimulationError(f"{deck} sets its reltol {len(found)} times in the known forms, so it cannot be replaced")
        text = text.replace(found[0], f".options reltol={reltol:g}")
    return run(text, folder or corner.folder, minutes=minutes, fixed_draws=fixed_draws, may_fail=("measured",))


def waveform(corner, name, vectors):
    path = corner.folder / name
    try:
        text = path.read_text()
    except OSError:
        raise measure.MeasureError(f"ngspice wrote no {name}") from None
    return measure.parse_columns(text, vectors)


def khz(value):
    return f"{value / 1e3:.4f}"


def hand_corner(corner, **changes):
    """The hand equations' corner at the bench's process, passives, supply and temperature."""
    passives = {}
    for kind in ("res", "cap"):
        names = set(re.findall(rf"parameters_{kind}_(\w+)\.spice", corner.header))
        if len(names) != 1 or not names <= set(PASSIVE_FILES):
            raise SimulationError(f"the header includes {kind} parameter files {sorted(names)}, not one of nom, high and low")
        passives[kind] = PASSIVE_FILES[names.pop()]
    process = corner.params.get("process")
    if not process:
        raise SimulationError("signoff did not set SIGNOFF_PROCESS")
    found = hand.Corner(corner.params.get("corner", process), process, corner.vdd, corner.temp, passives["res"],
                        passives["cap"], corner.number("f_target"), corner.number("cload"))
    return dataclasses.replace(found, **changes)


def hand_period(corner, control, code, **changes):
    """The ring period by hand at the bench's corner, at control and code; None for control gives the slowest."""
    try:
        return hand.ring_period(control, code, hand_corner(corner, **changes))
    except hand.HandError as error:
        raise SimulationError(f"no expected period at {control} V, code {code}: {error}") from None


def expected(corner, control, code, **changes):
    """(expected, slowest) ring period by hand at the bench's corner, for a run at control and code."""
    return hand_period(corner, control, code, **changes), hand_period(corner, None, code, **changes)


class Slot(typing.NamedTuple):
    """One transient of a looping deck: the name its record is kept as, its deck values, its periods by hand, its supply."""

    name: str
    values: dict
    period: float
    slowest: float
    vdd: float


class Record(typing.NamedTuple):
    times: list
    values: dict
    ring: measure.Ring
    span: measure.Window
    notes: list


def write_runs(folder, slots, spans, periods):
    """runs.spice: the count, each run's deck values and window, and the crossings after which a run ends."""
    text = f".param rises = {periods + 1}\n.param after = {spans[0].after:.6e}\n.csparam count = {len(slots)}\n"
    for index, (slot, span) in enumerate(zip(slots, spans), 1):
        text += "".join(f".csparam {name}{index} = {value:.6e}\n" for name, value in slot.values.items())
        text += f".csparam stop{index} = {span.stop:.6e}\n.csparam tmax{index} = {span.tmax:.6e}\n.csparam after{index} = {span.after:.6e}\n"
    (folder / "runs.spice").write_text(text)


def cores():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return 1


def batch(corner, deck, slots, spans, setting):
    """Run the slots' transients, split over the cores this process may use, each part in a folder of its own.

    Returns the first part's output; each record ends up in the corner's folder under its slot's name.
    """
    count = min(cores(), len(slots))
    parts = [list(range(start, len(slots), count)) for start in range(count)]
    folders = [corner.folder] if count == 1 else [corner.folder / f"part_{number}" for number in range(1, count + 1)]
    for folder, part in zip(folders, parts):
        if folder != corner.folder:
            folder.mkdir(parents=True, exist_ok=True)
            for path in corner.folder.glob("*.spice"):
                (folder / path.name).write_text(path.read_text())
        write_runs(folder, [slots[index] for index in part], [spans[index] for index in part], setting.periods)

    def one(folder):
        return simulate(corner, deck, reltol=setting.reltol, folder=folder)

    if count == 1:
        outputs = [one(corner.folder)]
    else:
        with concurrent.futures.ThreadPoolExecutor(count) as pool:
            outputs = list(pool.map(one, folders))
    for folder, part in zip(folders, parts):
        for position, index in enumerate(part, 1):
            try:
                (folder / f"run_{position}").replace(corner.folder / slots[index].name)
            except OSError:
                raise measure.MeasureError(f"{deck} wrote no run_{position} for {slots[index].name}") from None
    return outputs[0]


def records(corner, deck, slots, vectors, most=1, setting=CHOSEN):
    """({slot name: Record}, the first run's output) of a deck that loops over count runs from runs.spice.

    Each run's window follows its expected period. A record that measure.again does not let stand is run
    again, with the other such records, for the period it gives, up to RUNS transients a record.
    """
    if not 0 < len(slots) <= most:
        raise SimulationError(f"{deck} takes one to {most} runs, not {len(slots)}")
    spans = {slot.name: setting.window(slot.period) for slot in slots}
    notes = {slot.name: [] for slot in slots}
    found, first, waiting = {}, None, list(slots)
    for attempt in range(1, RUNS + 1):
        output = batch(corner, deck, waiting, [spans[slot.name] for slot in waiting], setting)
        first = output if first is None else first
        later = []
        for slot in waiting:
            times, values = waveform(corner, slot.name, vectors)
            count(corner, times)
            span = spans[slot.name]
            ring = measure.ring(times, values["out"], slot.vdd, after=span.after, periods=measure.MEASURED)
            found[slot.name] = Record(times, values, ring, span, notes[slot.name])
            following = measure.again(ring, span, slot.slowest, steps=setting.steps) if attempt < RUNS else None
            if following is not None:
                following = setting.window(following.period)
                notes[slot.name].append(f"{ring.describe()} in a window for {span.period * 1e6:.2f} us, "
                                        f"so again for {following.period * 1e6:.2f} us to {following.stop * 1e6:.1f} us")
                spans[slot.name] = following
                later.append(slot)
        if not later:
            break
        waiting = later
    return found, first


def count(corner, times):
    corner.tally["transients"] += 1
    corner.tally["simulated"] += times[-1]
    corner.tally["steps"] += len(times)


def frequency_of(record, vdd):
    return measure.frequency(record.times, record.values["out"], vdd, after=record.span.after, periods=measure.MEASURED)


def tuning(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    code = int(corner.number("trim"))
    factor = kit_factor(corner)
    slots = []
    for index in POINTS:
        control = low + index * 0.05 * (high - low)
        period, slowest = expected(corner, control, code)
        slots.append(Slot(f"point_{index}", {"vctrl": control, "rtc": factor}, period, slowest, corner.vdd))
    found, _ = records(corner, "tuning.sp", slots, TUNING_VECTORS, most=len(POINTS))

    # without the resistor step the lowest point takes its period from the one with it
    bottom = found["point_0"].ring.period or slots[0].period
    raw, _ = records(corner, "tuning.sp", [Slot("point_raw", {"vctrl": low, "rtc": 1.0}, bottom, slots[0].slowest, corner.vdd)],
                     TUNING_VECTORS, most=len(POINTS))
    found.update(raw)

    frequencies = {}
    for index in POINTS + ["raw"]:
        record = found[f"point_{index}"]
        control = low if index == "raw" else low + index * 0.05 * (high - low)
        label = f"{control:.3f} V" + (" without the step" if index == "raw" else "")
        lines += [f"* {label}: {note}" for note in record.notes]
        frequency = frequency_of(record, corner.vdd)
        frequencies[index] = frequency
        if frequency is None:
            lines.append(f"* {label}: {record.ring.describe()}")
            continue
        if index == "raw":
            continue
        lines.append(f"* {label}: {khz(frequency)} kHz")
        lines.append(f"duty_pct = {measure.duty(record.times, record.values['out'], corner.vdd, after=record.span.after, periods=measure.MEASURED):.3f}")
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


def kit_factor(corner):
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    return kit.body_factor(tc1, tc2, corner.temp)


def point(corner, control, trim=None):
    text = f".param vctrl = {control:.6f}\n"
    if trim is not None:
        text += f".param trim = {trim}\n"
    (corner.folder / "point.spice").write_text(text)


def single(corner, deck, name, vectors, control, code, setting=CHOSEN, **changes):
    """The Record of a deck's one run at control and code, with its window from the hand period."""
    period, slowest = expected(corner, control, code, **changes)
    vdd = changes.get("vdd", corner.vdd)
    found, output = records(corner, deck, [Slot(name, {}, period, slowest, vdd)], vectors, setting=setting)
    return found[name], output


def power(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    target = corner.number("f_target")
    code = int(corner.number("trim"))
    found = {}

    def frequency(control):
        point(corner, control)
        found[control], _ = single(corner, "power.sp", "power", ["out", "idd"], control, code)
        return frequency_of(found[control], corner.vdd)

    guess = aim(corner, code, target, low, high)
    second = nudged(guess, high)
    control, value, steps = measure.secant(frequency, target, guess, second, low=low, high=high, slope=slope(corner, guess, code))
    record = found[control]
    edges = [edge for edge in measure.crossings(record.times, record.values["out"], corner.vdd / 2) if edge > record.span.after]
    current = -measure.mean_over_periods(record.times, record.values["idd"], edges)
    lines += [f"* secant: {steps} runs from {guess:.4f} V", f"vctrl_v = {control:.4f}", f"f_khz = {khz(value)}", f"idd_ua = {current * 1e6:.4f}"]
    return lines + branch(corner, control)


def branch(corner, control, trim=None):
    """The tuning branch's current at the given control at 0 and 100 C, and its drift over that span."""
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    cold, hot = (kit.body_factor(tc1, tc2, temp) for temp in (0, 100))
    point(corner, control, trim)
    (corner.folder / "temperatures.spice").write_text(f".param rtc_cold = {cold:.6f} rtc_hot = {hot:.6f}\n")
    found = measure.measures(simulate(corner, "branch.sp", fills={"branch": probe(corner.netlist, "tune", "sp")}),
                             ["branch_cold", "branch_hot"])
    if min(found.values()) <= 0:
        raise measure.MeasureError(f"the tuning branch carries no current at {control:.4f} V: {found}")
    drift = (found["branch_hot"] / found["branch_cold"] - 1) * 100
    return [f"branch_cold_na = {found['branch_cold'] * 1e9:.3f}", f"branch_hot_na = {found['branch_hot'] * 1e9:.3f}", f"branch_drift_pct = {drift:.3f}"]


CALIBRATION = 27.0
ENDS = (0.0, 100.0)
MIDDLE = (25.0, 50.0, 75.0)
CODES = range(8)
SLOTS = 5


def frequencies(corner, control, trim, temps, corrected=True, notes=None, setting=CHOSEN):
    """{temp: frequency or None} of one tempco run at a control voltage and code, with the resistor step at each temperature."""
    if not 0 < len(temps) <= SLOTS:
        raise SimulationError(f"a tempco run takes one to {SLOTS} temperatures, not {len(temps)}")
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(corner.header))
    slots = []
    for temp in temps:
        period, slowest = expected(corner, control, trim, temp=temp)
        factor = kit.body_factor(tc1, tc2, temp) if corrected else 1.0
        slots.append(Slot(f"temp_{temp:g}", {"t": temp, "r": factor}, period, slowest, corner.vdd))
    point(corner, control, trim)
    found, _ = records(corner, "tempco.sp", slots, ["out"], most=SLOTS, setting=setting)
    if notes is not None:
        notes += [f"{temp:g} C: {note}" for temp, slot in zip(temps, slots) for note in found[slot.name].notes]
    return {temp: frequency_of(found[slot.name], corner.vdd) for temp, slot in zip(temps, slots)}


def peak_to_peak(found, target):
    """Peak-to-peak of a code's frequencies over the target, in %; None while any temperature gave no frequency."""
    values = list(found.values())
    if not values or any(value is None for value in values):
        return None
    return (max(values) - min(values)) / target * 100


def first_guess(code, calibrated, by_hand, low, high):
    """The first control of a code's search: on the line through the two codes below, else the last code's plus the hand step."""
    if code - 1 in calibrated and code - 2 in calibrated:
        guess = 2 * calibrated[code - 1] - calibrated[code - 2]
    elif code - 1 in calibrated:
        guess = calibrated[code - 1] + by_hand[code] - by_hand[code - 1]
    else:
        guess = by_hand[code]
    return min(max(guess, low), high)


def nudged(guess, high):
    """A search's second start, NUDGE from the first and inside the range."""
    return guess + NUDGE if guess + NUDGE <= high else guess - NUDGE


def slope(corner, control, code, **changes):
    """df/dvctrl (Hz/V) by hand, over a 10 mV step each side."""
    step = 0.01
    before = hand_period(corner, control - step, code, **changes)
    after = hand_period(corner, control + step, code, **changes)
    return (1 / after - 1 / before) / (2 * step)


def aim(corner, code, target, low, high, **changes):
    """The control in [low, high] at which the hand frequency meets target, by bisection; an end where it cannot."""
    for _ in range(AIMS):
        middle = (low + high) / 2
        period = hand_period(corner, middle, code, **changes)
        low, high = (middle, high) if 1 / period < target else (low, middle)
    return (low + high) / 2


def tempco(corner):
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    target = corner.number("f_target")
    calibrated, drifts, controls = {}, {}, {}
    by_hand = {code: aim(corner, code, target, low, high, temp=CALIBRATION) for code in CODES}
    for code in CODES:
        def frequency(control):
            notes = []
            value = frequencies(corner, control, code, [CALIBRATION], notes=notes)[CALIBRATION]
            lines.extend(f"* code {code}, {control:.4f} V, {note}" for note in notes)
            return value

        guess = first_guess(code, controls, by_hand, low, high)
        second = nudged(guess, high)
        try:
            control, value, steps = measure.secant(frequency, target, guess, second, low=low, high=high,
                                                   slope=slope(corner, guess, code, temp=CALIBRATION))
        except measure.MeasureError as error:
            lines.append(f"* code {code}: no control for {khz(target)} kHz ({error})")
            continue
        controls[code] = control
        notes = []
        found = {CALIBRATION: value}
        found.update(frequencies(corner, control, code, ENDS, notes=notes))
        lines.extend(f"* code {code}, {note}" for note in notes)
        calibrated[code], drifts[code] = (control, found), peak_to_peak(found, target)
        shown = " ".join("-" if found[temp] is None else khz(found[temp]) for temp in sorted(found))
        lines.append(f"* code {code}: {control:.4f} V after {steps} runs from {guess:.4f} V, {shown} kHz at {', '.join(f'{temp:g}' for temp in sorted(found))} C")

    ranked = sorted((drift, code) for code, drift in drifts.items() if drift is not None)
    if len(ranked) < 2:
        lines.append("* fewer than two codes gave a frequency at every temperature, so no drift")
        return lines
    best = None
    for _, code in ranked[:2]:
        control, found = calibrated[code]
        notes = []
        found.update(frequencies(corner, control, code, MIDDLE, notes=notes))
        lines.extend(f"* code {code}, {note}" for note in notes)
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
    notes = []
    raw = frequencies(corner, control, code, [ENDS[0], 50.0, ENDS[1]], corrected=False, notes=notes)
    lines.extend(f"* code {code} without the step, {note}" for note in notes)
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


SETTLED = 5  # last periods that the settling time compares with
GROWTH = 4  # periods for the kicked ring to grow from its balance before the measured ones


def startup_limit(path=LIMITS):
    """The specification's bound on the settling time (s)."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "startup"]
        return float(rows[0]["max"]) * {"us": 1e-6, "ms": 1e-3, "ns": 1e-9}[rows[0]["unit"]]
    except (OSError, tomllib.TOMLDecodeError, IndexError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path} gives no startup row with a max in ns, us or ms: {error!r}") from None


def startup(corner, setting=CHOSEN):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    period, slowest = expected(corner, control, trim)
    start = RAMP_END + startup_limit()
    lines.append(f"* {control:g} V, trim code {trim}")
    for attempt in range(1, RUNS + 1):
        # the ramp's record runs past the bound on settling for the periods that settling compares with
        ramp = setting.window(period, periods=SETTLED + 1 + setting.periods - measure.MEASURED, settle=0)
        ramp = ramp._replace(after=start, stop=start + ramp.stop)
        steady = setting.window(period, settle=GROWTH * period)
        (corner.folder / "runs.spice").write_text(
            f".csparam stop1 = {ramp.stop:.6e}\n.csparam tmax1 = {ramp.tmax:.6e}\n"
            f".csparam stop2 = {steady.stop:.6e}\n.csparam tmax2 = {steady.tmax:.6e}\n")
        simulate(corner, "startup.sp", reltol=setting.reltol)
        times, values = waveform(corner, "ramp", ["out"])
        steady_times, steady_values = waveform(corner, "steady", ["out", "pg", "sx"])
        count(corner, times)
        count(corner, steady_times)
        found = measure.ring(times, values["out"], corner.vdd, after=ramp.after, periods=SETTLED + 1)
        following = measure.again(found, ramp, slowest, steps=setting.steps) if attempt < RUNS else None
        if following is None:
            break
        lines.append(f"* {found.describe()} after the bound in a window for {period * 1e6:.2f} us, so again for {following.period * 1e6:.2f} us")
        period = following.period

    if corner.vdd - steady_values["pg"][0] < CONDUCTING:
        lines.append(f"* the operating point found the core off (pg {steady_values['pg'][0]:.3f} V), so no settling time")
        return lines
    edges = measure.crossings(times, values["out"], corner.vdd / 2)
    steady_edges = measure.crossings(steady_times, steady_values["out"], corner.vdd / 2)
    if len(edges) < SETTLED + 2 or len(steady_edges) < SETTLED + 2:
        lines.append(f"* fewer than {SETTLED + 1} periods in a run, so no settling time")
        return lines
    settle = measure.settling(edges, RAMP_END, last=SETTLED)
    final = (edges[-1] - edges[-1 - SETTLED]) / SETTLED
    steady_final = (steady_edges[-1] - steady_edges[-1 - SETTLED]) / SETTLED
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


def size(words, device):
    """(w, l) in um of a transistor line."""
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise SimulationError(f"{device} gives no plain w and l") from None


def flattened(netlist, top="vco"):
    """{path below top: (model, [drain, gate, source, body], w, l)} of every transistor, with nets named as Magic names them.

    A port takes the net it is joined to above; an inner net n of instance x1 is x1_n. On a flat netlist
    this is each transistor line of top as it stands.
    """
    found = subcircuits(netlist)
    if top not in found:
        raise SimulationError(f"the netlist has no subcircuit {top}")
    devices = {}

    def walk(cell, path, joined, prefix, depth):
        if depth > 8:
            raise SimulationError(f"the hierarchy under {top} is deeper than 8 levels at {path}")
        for words in found[cell][1]:
            if not words[0].startswith("x"):
                continue
            name, model = path + words[0], model_name(words)
            nets = [joined.get(net, prefix + net) for net in words[1:] if "=" not in net][:-1]
            if model in TRANSISTORS:
                if len(nets) != 4:
                    raise SimulationError(f"transistor {name} has {len(nets)} nets, not drain, gate, source and body")
                if name in devices:
                    raise SimulationError(f"{top} holds two transistors {name}")
                devices[name] = (model, nets, *size(words, name))
            elif model in found:
                ports = found[model][0]
                if len(nets) != len(ports):
                    raise SimulationError(f"{name} joins {len(nets)} nets to the {len(ports)} ports of {model}")
                walk(model, name + ".", dict(zip(ports, nets)), f"{prefix}{words[0]}_", depth + 1)

    walk(top, "", {port: port for port in found[top][0]}, "", 0)
    return devices


def counterparts(netlist, reference, top="vco"):
    """{schematic device: [extracted devices]} for every transistor of the schematic text reference, both named below top.

    A device's lines share its model, length, gate and body, with its drain and source in either order. The layout
    draws a wide device as fingers and parallel devices share their nets, so a device takes every line of its group,
    and the widths of the group must add up to the schematic's.
    """
    def group(model, nets, length):
        drain, gate, source, body = nets
        return model, length, gate, body, frozenset((drain, source))

    wanted, found = {}, {}
    for path, (model, nets, width, length) in flattened(reference, top).items():
        wanted.setdefault(group(model, nets, length), []).append((path, width))
    for name, (model, nets, width, length) in flattened(netlist, top).items():
        found.setdefault(group(model, nets, length), []).append((name, width))
    matched = {}
    for key, devices in wanted.items():
        model, length, gate, body, ends = key
        paths = [path for path, _ in devices]
        if key not in found:
            raise SimulationError(f"no transistor of the extracted netlist matches the schematic's {', '.join(paths)} "
                                  f"({model} l={length:g} between {' and '.join(sorted(ends))}, gate {gate}, body {body})")
        names = [name for name, _ in found[key]]
        drawn, extracted = (sum(width for _, width in members) for members in (devices, found[key]))
        if abs(drawn - extracted) > 1e-6 * drawn:
            raise SimulationError(f"the schematic's {', '.join(paths)} are {drawn:g} um wide and the extracted "
                                  f"{', '.join(names)} {extracted:g} um")
        matched.update((path, names) for path in paths)
    return matched


def counterpart(matched, path):
    """The one extracted device of the schematic device at path."""
    if path not in matched:
        raise SimulationError(f"the schematic has no transistor {path}")
    if len(matched[path]) != 1:
        raise SimulationError(f"the schematic's {path} is {len(matched[path])} transistors of the extracted netlist "
                              f"({', '.join(matched[path])}), not one")
    return matched[path][0]


def hierarchy(netlist, reference=None, top="vco"):
    """(subcircuits of the schematic, {schematic device: [extracted devices]} or None when the netlist is the schematic).

    A netlist without the block's cells is the flat one that Magic extracted, and reference, the schematic text
    (default cells/vco.spice), gives its structure.
    """
    found = subcircuits(netlist)
    if any(name.startswith(schematic.PREFIX) for name in found):
        return found, None
    if reference is None:
        try:
            reference = SCHEMATIC.read_text()
        except OSError as error:
            raise SimulationError(f"cannot read the schematic of the extracted netlist: {error}") from None
    return subcircuits(reference), counterparts(netlist, reference, top)


def probe(netlist, cell, port, top="vco", instance="xdut", reference=None):
    """The ngspice vector of the drain current of the device on the given port of the block's one instance of cell."""
    found, matched = hierarchy(netlist, reference, top)
    name = schematic.PREFIX + cell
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
    path = f"{users[0]}.{device[0]}"
    if matched is not None:
        path = counterpart(matched, path)
    return vector(f"{instance}.{path}", device[5], "id")


def operating(output, vectors, signed=False):
    """{name: value} of each named vector, which ngspice's 'print all' gave once as a number; its magnitude unless signed."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        for name, vector in vectors.items():
            if words[0].lower() == vector.lower():
                if name in found:
                    raise measure.MeasureError(f"{vector} is printed twice")
                value = measure.number(words[2], vector)
                found[name] = value if signed else abs(value)
    if missing := [vectors[name] for name in vectors if name not in found]:
        raise measure.MeasureError(f"the operating point gives no {', '.join(missing)}")
    return {name: found[name] for name in vectors}


def mc(corner):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    vectors = {name: probe(corner.netlist, *where) for name, where in PROBES.items()}
    (corner.folder / "probes.spice").write_text("".join(f".save {vector}\n" for vector in vectors.values()) + ".save v(out)\n")
    record, output = single(corner, "mc.sp", "mc", ["out"], control, trim)
    currents = operating(output, vectors)
    frequency = frequency_of(record, corner.vdd)
    lines.append(f"* {control:g} V, trim code {trim}")
    lines += [f"* {note}" for note in record.notes]
    if frequency is None:
        lines.append(f"* {record.ring.describe()}, so no frequency")
    else:
        lines.append(f"f_khz = {khz(frequency)}")
    return lines + [f"{name}_na = {current * 1e9:.4f}" for name, current in currents.items()]


def supply(corner):
    lines = prepare(corner)
    control, trim = design()
    point(corner, control, trim)
    slots = [Slot(f"supply_{level:.1f}", {"level": level}, *expected(corner, control, trim, vdd=level), level) for level in SUPPLIES]
    records_found, _ = records(corner, "supply.sp", slots, ["out"], most=len(SUPPLIES))
    lines.append(f"* {control:g} V, trim code {trim}")
    found = {}
    for level, slot in zip(SUPPLIES, slots):
        record = records_found[slot.name]
        lines += [f"* {level:.1f} V: {note}" for note in record.notes]
        found[level] = frequency_of(record, level)
        if found[level] is None:
            lines.append(f"* {level:.1f} V: {record.ring.describe()}")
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


# convergence of the chosen step and count
TABLE_POINTS = (0, 4, 20)
SETTINGS = {"chosen": CHOSEN, "halved": HALVED, "doubled": DOUBLED, "tight": TIGHT}


def convergence(corner):
    """One point of each bench at the chosen setting, with the step halved, with the count doubled, and at the tight reference."""
    lines = prepare(corner)
    low, high = corner.number("vctrl_min"), corner.number("vctrl_max")
    target = corner.number("f_target")
    factor = kit_factor(corner)
    control, trim = design()
    code = int(corner.number("trim"))
    found = {}
    for name, setting in SETTINGS.items():
        slots = []
        for index in TABLE_POINTS:
            value = low + index * 0.05 * (high - low)
            slots.append(Slot(f"point_{index}", {"vctrl": value, "rtc": factor}, *expected(corner, value, code), corner.vdd))
        records_found, _ = records(corner, "tuning.sp", slots, TUNING_VECTORS, most=len(POINTS), setting=setting)
        for index in TABLE_POINTS:
            record = records_found[f"point_{index}"]
            found[f"point{index}_khz", name] = frequency_of(record, corner.vdd) / 1e3
            found[f"point{index}_duty_pct", name] = measure.duty(record.times, record.values["out"], corner.vdd,
                                                                 after=record.span.after, periods=measure.MEASURED)

        # the design point as power, mc and supply run it
        point(corner, control, trim)
        record, _ = single(corner, "power.sp", "power", ["out", "idd"], control, trim, setting=setting)
        found["design_khz", name] = frequency_of(record, corner.vdd) / 1e3
        found["design_duty_pct", name] = measure.duty(record.times, record.values["out"], corner.vdd,
                                                      after=record.span.after, periods=measure.MEASURED)
        edges = [edge for edge in measure.crossings(record.times, record.values["out"], corner.vdd / 2) if edge > record.span.after]
        found["design_idd_ua", name] = -measure.mean_over_periods(record.times, record.values["idd"], edges) * 1e6
        drift = peak_to_peak(frequencies(corner, control, trim, [ENDS[0], CALIBRATION, ENDS[1]], setting=setting), target)
        if drift is None:
            raise measure.MeasureError(f"no drift at the design point with the {name} setting")
        found["design_drift_pct", name] = drift
        try:
            found["settle_us", name] = measure.measures("\n".join(startup(corner, TIGHT_STARTUP if setting is TIGHT else setting)),
                                                        ["settle_us"])["settle_us"]
        except measure.MeasureError as error:
            raise measure.MeasureError(f"no settling time with the {name} setting: {error}") from None

    for figure in dict.fromkeys(key for key, _ in found):
        tight = found[figure, "tight"]
        lines.append(f"* {figure}: " + ", ".join(f"{name} {found[figure, name]:.4f}" for name in SETTINGS))
        for name in ("chosen", "halved", "doubled"):
            if figure.endswith("_khz"):
                lines.append(f"{figure.removesuffix('_khz')}_{name}_err_pct = {(found[figure, name] / tight - 1) * 100:.4f}")
            else:
                lines.append(f"{figure.removesuffix('_pct').removesuffix('_us')}_{name}_err = {found[figure, name] - tight:.4f}")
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


def stages(netlist, top="vco", instance="xdut", cell=STAGE, reference=None):
    """[Stage] of every instance of the starved stage cell, in the order of the schematic."""
    found, matched = hierarchy(netlist, reference, top)
    name = schematic.PREFIX + cell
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
            return f"{instance}.{inside}.{net}" if matched is None else f"{instance}.{inside}_{net}"

        nodes = {port: node(port) for port in ports}
        nodes["a"] = node(roles["ps"][2][0])
        nodes["b"] = node(roles["ns"][2][0])
        paths = {role: f"{words[0]}.{device}" for role, (device, _, _) in roles.items()}
        if matched is not None:
            paths = {role: counterpart(matched, path) for role, path in paths.items()}
        devices = {role: (f"{instance}.{paths[role]}", model) for role, (_, model, _) in roles.items()}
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


def forward(values):
    """A transistor's operating point as magnitudes, with vgs from the end that acts as its source.

    ngspice gives vgs and vds from the line's own source, so on an extracted line with drain and source
    the other way round vds is negative and vgs is in fact vgd; id, gm, gds, gmbs, vth and vdsat are the same either way.
    """
    if values["vds"] < 0:
        values = values | {"vgs": values["vgs"] - values["vds"]}
    return {name: abs(value) for name, value in values.items()}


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
        values = operating(simulate(corner, "jitter_op.sp"), vectors, signed=True)
        self.table = {path: forward({parameter: values[(path, parameter)] for parameter in PARAMETERS}) for path in devices}
        self.branches = {name: abs(values[(name, "id")]) for name in ("summing", "bias")}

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


BENCHES = {"tuning": tuning, "power": power, "startup": startup, "tempco": tempco, "mc": mc, "supply": supply, "jitter": jitter,
           "convergence": convergence}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.bench")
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
        corner = Corner()
        lines = BENCHES[args.bench](corner, **options)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if corner.tally["transients"]:
        print(f"* {corner.tally['transients']} ring transients, {corner.tally['simulated'] * 1e6:.1f} us simulated, "
              f"{corner.tally['steps']} time points written")
    print(f"runtime_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
