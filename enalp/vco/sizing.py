"""The sizing study's free sizes, runs, figures and margins, shared by the study and its plain-ngspice re-simulation."""

import copy
import json
import math
import os
import re
import tomllib
import typing
from pathlib import Path

from ..sim import kit, measure, spice
from . import hand

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "vco" / "point.sp"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
SIZES = ROOT / "cells" / "vco_sizes.toml"


class SizingError(RuntimeError):
    pass


class Parameter(typing.NamedTuple):
    name: str
    low: float
    high: float
    step: float  # 1 for a count
    about: str


# bounds: the hand design's value sits inside each range; counts stay whole, widths on the 0.1 um grid
PARAMETERS = (
    Parameter("cap_side", 1.5, 5.0, 0.1, "side of the ring's square MIM unit in um"),
    Parameter("tune_segments", 3, 10, 1, "xhigh_po segments of the tuning branch's degeneration"),
    Parameter("tune_chain", 10, 26, 1, "0.42/20 triode devices in series under the degeneration"),
    Parameter("copy_series", 1, 4, 1, "devices in series in the PTAT copy's output; its diode holds two"),
    Parameter("rb_fixed", 8, 14, 1, "segments of RB's fixed string"),
    Parameter("rb_step", 7, 14, 1, "segments of the trim2 string; trim1 holds 2n - 1 and trim0 twice that"),
)

CODES = (0, 7)
POINTS = {0: 140e-6, 4: 60e-6, 7: 50e-6, 10: 45e-6, 13: 45e-6, 16: 45e-6, 20: 45e-6}  # point in 5 % steps: stop time
LINEAR = (4, 7, 10, 13, 16)
AFTER = 20e-6
PERIODS = 1
CALIBRATION = 27.0
TEMPS = (0.0, CALIBRATION, 100.0)
SHARES = (0.35, 0.45)  # controls of the two calibration runs, as shares of the control range
DRIFT_STOP = 70e-6
STEPS = (100e-9, 50e-9)  # largest time step of a tuning point and of a drift run, as the tuning and tempco decks
TRIMS = range(8)


def values(table):
    """The free sizes of a sizes table."""
    try:
        rb = table["core_rb"]["groups"]
        side = table["ring_caps"]["unit"]
        if side[0] != side[1]:
            raise SizingError(f"the ring's MIM unit is {side}, not square")
        found = {
            "cap_side": float(side[0]),
            "tune_segments": int(table["tune_res"]["groups"]["t"]),
            "tune_chain": int(table["tune_chain"]["series"]["tr"]),
            "copy_series": int(table["ptat_copy"]["series"]["sp"]),
            "rb_fixed": int(rb["f"]),
            "rb_step": int(rb["a"]),
        }
    except (KeyError, TypeError, IndexError) as error:
        raise SizingError(f"the sizes table lacks a free size: {error}") from None
    if rb["b"] != 2 * rb["a"] - 1 or rb["c"] != 2 * rb["b"]:
        raise SizingError(f"RB's trim strings {rb} do not follow n, 2n - 1, 2(2n - 1)")
    return found


def check(found):
    """The free sizes, each inside its bounds and on its step."""
    names = [parameter.name for parameter in PARAMETERS]
    if sorted(found) != sorted(names):
        raise SizingError(f"free sizes {sorted(found)}, not {sorted(names)}")
    for parameter in PARAMETERS:
        value = found[parameter.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{parameter.name} = {value!r} is not a number")
        if not parameter.low <= value <= parameter.high:
            raise SizingError(f"{parameter.name} = {value} lies outside {parameter.low} to {parameter.high}")
        steps = (value - parameter.low) / parameter.step
        if abs(steps - round(steps)) > 1e-6:
            raise SizingError(f"{parameter.name} = {value} is off its {parameter.step} step")
    return found


def apply(table, found):
    """A copy of the sizes table with the free sizes set."""
    check(found)
    table = copy.deepcopy(table)
    step = int(found["rb_step"])
    table["ring_caps"]["unit"] = [round(found["cap_side"], 3)] * 2
    table["tune_res"]["groups"]["t"] = int(found["tune_segments"])
    table["tune_chain"]["series"]["tr"] = int(found["tune_chain"])
    table["ptat_copy"]["series"]["sp"] = int(found["copy_series"])
    table["core_rb"]["groups"] = {"f": int(found["rb_fixed"]), "a": step, "b": 2 * step - 1, "c": 2 * (2 * step - 1)}
    return table


def write_sizes(text, found, design):
    """The text of cells/vco_sizes.toml with the free sizes and the design point replaced, comments kept."""
    check(found)
    step = int(found["rb_step"])
    side = f"{found['cap_side']:g}"
    edits = [
        ("design", "vctrl", f"{design['vctrl']:.3f}"),
        ("design", "trim", f"{int(design['trim'])}"),
        ("ring_caps", "unit", f"[{side}, {side}]"),
        ("tune_res", "groups", f"{{t = {int(found['tune_segments'])}}}"),
        ("tune_chain", "series", f"{{tr = {int(found['tune_chain'])}}}"),
        ("ptat_copy", "series", f"{{pc = 2, sp = {int(found['copy_series'])}}}"),
        ("core_rb", "groups", f"{{f = {int(found['rb_fixed'])}, a = {step}, b = {2 * step - 1}, c = {2 * (2 * step - 1)}}}"),
    ]
    for section, key, value in edits:
        pattern = re.compile(rf"(^\[{section}\]\n(?:(?!\[).*\n)*?){key} = [^\n]*", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match[1]}{key} = {value}", text)
        if count != 1:
            raise SizingError(f"cells/vco_sizes.toml has {count} lines {key} in [{section}], not one")
    if int(tomllib.loads(text)["ptat_copy"]["series"]["pc"]) != 2:
        raise SizingError("the PTAT copy's diode is not two devices in series")
    return text


# runs

class Run(typing.NamedTuple):
    name: str
    corner: str
    code: int
    temp: float
    vctrl: float
    stop: float
    step: float


def limits(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits {path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    corners = hand.corners(path)
    controls = {}
    for entry in table.get("corner", []):
        params = entry.get("params", {})
        try:
            controls[entry["name"]] = (float(params["vctrl_min"]), float(params["vctrl_max"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {entry.get('name')} gives no vctrl_min and vctrl_max") from None
    return rows, corners, controls


def control(controls, corner, index):
    low, high = controls[corner]
    return low + index * 0.05 * (high - low)


def drift_corners(rows, selection):
    return [name for name in rows["temp_drift"].get("corners", []) if name in selection]


def first_runs(selection, rows, controls):
    """The tuning points at every selected corner with codes 0 and 7, and the calibration runs at 27 C."""
    runs = []
    for corner in selection:
        for code in CODES:
            for index, stop in POINTS.items():
                runs.append(Run(f"{corner}_c{code}_p{index}", corner, code, None, control(controls, corner, index), stop, STEPS[0]))
    for corner in drift_corners(rows, selection):
        low, high = controls[corner]
        for code in CODES:
            for share in SHARES:
                vctrl = low + share * (high - low)
                runs.append(Run(f"{corner}_cal_c{code}_{share:g}", corner, code, CALIBRATION, vctrl, DRIFT_STOP, STEPS[1]))
    return runs


def second_runs(calibrated):
    """Every code at its calibrated control at each temperature of the drift."""
    runs = []
    for corner, codes in calibrated.items():
        for code, vctrl in codes.items():
            for temp in TEMPS:
                runs.append(Run(f"{corner}_drift_c{code}_t{temp:g}", corner, code, temp, vctrl, DRIFT_STOP, STEPS[1]))
    return runs


def header(corner, temp):
    if corner.res != corner.cap:
        raise SizingError(f"corner {corner.name} sets res {corner.res} and cap {corner.cap}; the header takes one kind")
    text = spice.header(corner.process, corner.res, temp)
    return text + f".param vdd={corner.vdd:g} cload={corner.cload:g}\n"


def write_run(run, folder, netlist, corners, control_block=False):
    """The run's folder: the deck of benches/vco/point.sp and the files that it includes. Returns the deck's path."""
    corner = corners[run.corner]
    temp = corner.temp if run.temp is None else run.temp
    folder.mkdir(parents=True, exist_ok=True)
    text = header(corner, temp)
    tc1, tc2 = kit.body_coefficients(kit.sheet_resistance(text))
    (folder / "header.spice").write_text(text)
    (folder / "step.spice").write_text(f".param rtc = {kit.body_factor(tc1, tc2, temp):.6f}\n")
    (folder / "netlist.spice").write_text(netlist)
    (folder / "point.spice").write_text(f".param vctrl = {run.vctrl:.6f} trim = {run.code} stop = {run.stop:.6e} tmax = {run.step:.6e}\n")
    deck = DECK.read_text()
    if control_block:
        deck = deck.replace("\n.end\n", "\n.control\nrun\nwrdata record v(out) i(vdd)\n.endc\n.end\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    return path


def netlist(table):
    from . import schematic

    text, count = kit.rewrite(schematic.netlist({name: cell for name, cell in table.items() if name != "design"}))
    if not count:
        raise SizingError("the netlist holds no xhigh_po, so the temperature step found nothing to scale")
    return text


# figures

def frequency(record, vdd):
    """Frequency in Hz over the whole periods after AFTER, or None for a ring that stops or shows under PERIODS."""
    if record is None:
        return None
    times, out, _ = record
    return measure.frequency(times, out, vdd, after=AFTER, periods=PERIODS)


def duty(record, vdd):
    times, out, _ = record
    return measure.duty(times, out, vdd, after=AFTER, periods=PERIODS)


def current(record, vdd):
    """Mean supply current in A over the whole periods."""
    times, out, idd = record
    rising = measure.rising_after(times, out, vdd, AFTER, PERIODS)
    return -measure.mean_over_periods(times, idd, rising)


def at_target(points, target):
    """The supply current at the target frequency, linear in frequency between the two points around it."""
    points = sorted(points)
    for (low_f, low_i), (high_f, high_i) in zip(points, points[1:]):
        if low_f <= target <= high_f and high_f > low_f:
            return low_i + (target - low_f) * (high_i - low_i) / (high_f - low_f)
    return None


def tuning_figures(corner, code, records, controls, vdd, target):
    """{key: figure} of the tuning rows at one corner and code; None where the ring gave no figure."""
    where = f"{corner} {code}"
    found = {index: frequency(records.get(f"{corner}_c{code}_p{index}"), vdd) for index in POINTS}
    figures = {
        f"tuning_low {where}": None if found[0] is None else found[0] / 1e3,
        f"tuning_high {where}": None if found[20] is None else found[20] / 1e3,
    }
    try:
        figures[f"nonlinearity {where}"] = measure.nonlinearity([control(controls, corner, index) for index in LINEAR],
                                                                [found[index] for index in LINEAR], count=len(LINEAR))
    except measure.MeasureError:
        figures[f"nonlinearity {where}"] = None
    duties = [duty(records[f"{corner}_c{code}_p{index}"], vdd) for index in POINTS if found[index] is not None]
    figures[f"duty_cycle {where}"] = None if len(duties) < len(POINTS) else min(duties, key=lambda value: -abs(value - 50))
    points = [(found[index], current(records[f"{corner}_c{code}_p{index}"], vdd)) for index in POINTS if found[index] is not None]
    value = at_target(points, target)
    figures[f"supply_current {where}"] = None if value is None else value * 1e6
    return figures


def calibrate(corner, records, controls, vdd, target):
    """{code: control} for the target at 27 C, bilinear in control and code between the four calibration runs."""
    low, high = controls[corner]
    shares = {}
    for code in CODES:
        pair = [frequency(records.get(f"{corner}_cal_c{code}_{share:g}"), vdd) for share in SHARES]
        if None in pair:
            return {}
        shares[code] = pair
    (v0, v1) = (low + share * (high - low) for share in SHARES)
    found = {}
    for code in TRIMS:
        weight = (code - CODES[0]) / (CODES[1] - CODES[0])
        f0, f1 = ((1 - weight) * shares[CODES[0]][index] + weight * shares[CODES[1]][index] for index in (0, 1))
        if f1 <= f0:
            continue
        vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
        if low <= vctrl <= high:
            found[code] = vctrl
    return found


def drift_figures(corner, codes, records, vdd):
    """{key: figure} of temp_drift at one corner (best code), and the best code with its control."""
    drifts = {}
    for code, vctrl in codes.items():
        found = [frequency(records.get(f"{corner}_drift_c{code}_t{temp:g}"), vdd) for temp in TEMPS]
        if None not in found:
            drifts[code] = ((max(found) - min(found)) / found[TEMPS.index(CALIBRATION)] * 100, vctrl)
    if not drifts:
        return {f"temp_drift {corner}": None}, None
    code = min(drifts, key=lambda key: (drifts[key][0], key))
    return {f"temp_drift {corner}": drifts[code][0]}, {"trim": code, "vctrl": drifts[code][1]}


def measure_point(found, base, selection, simulate, folder, count):
    """(records, figures, margins, worst, design) of one point of the sizes: the tuning points and the drift
    calibration, then each code at its calibrated control. simulate(runs, folder, netlist, corners, count) gives
    {run name: record or None}."""
    rows, corners, controls = limits()
    netlist_text = netlist(apply(base, found))
    records = simulate(first_runs(selection, rows, controls), folder / "first", netlist_text, corners, count)
    calibrated = {}
    for corner in drift_corners(rows, selection):
        calibrated[corner] = calibrate(corner, records, controls, corners[corner].vdd, corners[corner].target)
    records.update(simulate(second_runs(calibrated), folder / "second", netlist_text, corners, count))
    return (records, *evaluate(selection, records, calibrated, rows, corners, controls))


def workers():
    """Runs at a time: the cores that this process may use."""
    return max(len(os.sched_getaffinity(0)), 1)


# margins

def margin(row, value):
    """Normalised margin of a figure against its row: the distance to the limit over the limit, or over half the window."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise SizingError(f"row {row.get('name')} has no limit")
    if value is None:
        return -1.0
    measure.finite(value, f"the figure of {row.get('name')}")
    if low is not None and high is not None:
        return min(value - low, high - value) / ((high - low) / 2)
    if high is not None:
        return (high - value) / abs(high)
    return (value - low) / abs(low)


def margins(figures, rows):
    """{key: margin} for every figure; a figure that the ring could not give counts as -1."""
    found = {}
    for key, value in figures.items():
        name = key.split()[0]
        if name not in rows:
            raise SizingError(f"no row {name} in the limits")
        found[key] = margin(rows[name], value)
    return found


def expected(selection, rows):
    keys = [f"{name} {corner} {code}" for corner in selection for code in CODES
            for name in ("tuning_low", "tuning_high", "nonlinearity", "duty_cycle", "supply_current")]
    return keys + [f"temp_drift {corner}" for corner in drift_corners(rows, selection)]


def worst(found, keys):
    """(margin, key) of the least margin; every key must hold a finite margin, and an empty set is an error."""
    keys = list(keys)
    if not keys:
        raise SizingError("no rows to take a worst margin over")
    least = None
    for key in keys:
        if key not in found:
            raise SizingError(f"no margin for {key}")
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"the margin of {key} is {value!r}")
        if least is None or value < least[0]:
            least = (value, key)
    return least


TIE = 1e-3


def choose(trials):
    """The trial with the greatest worst margin; margins within TIE of the best go to the least supply current."""
    trials = list(trials)
    if not trials:
        raise SizingError("no trials to choose from")
    best = max(trial["worst"]["margin"] for trial in trials)
    close = [trial for trial in trials if trial["worst"]["margin"] >= best - TIE]
    return min(close, key=lambda trial: (trial["idd_ua"], trial["trial"]))


# record

def evaluate(selection, records, calibrated, rows, corners, controls):
    """(figures, margins, worst, design) of one trial from its run records."""
    figures, design = {}, None
    for corner in selection:
        vdd, target = corners[corner].vdd, corners[corner].target
        for code in CODES:
            figures.update(tuning_figures(corner, code, records, controls, vdd, target))
    for corner in drift_corners(rows, selection):
        found, best = drift_figures(corner, calibrated.get(corner, {}), records, corners[corner].vdd)
        figures.update(found)
        if corner == "tt":
            design = best
    found = margins(figures, rows)
    least = worst(found, expected(selection, rows))
    return figures, found, least, design


def read_record(text):
    """(trials, chosen) of a study record: one JSON object a line after the comment lines."""
    trials, chosen = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise SizingError(f"record line {number} is not JSON: {error}") from None
        if not isinstance(entry, dict):
            raise SizingError(f"record line {number} is not an object")
        if "chosen" in entry:
            chosen = entry
            continue
        for field in ("trial", "parameters", "figures", "margins", "worst", "idd_ua"):
            if field not in entry:
                raise SizingError(f"record line {number} has no {field}")
        trials.append(entry)
    if not trials:
        raise SizingError("the record holds no trials")
    if chosen is None:
        raise SizingError("the record names no chosen trial")
    numbers = [trial["trial"] for trial in trials]
    if chosen["chosen"] not in numbers:
        raise SizingError(f"the record chooses trial {chosen['chosen']}, which it does not hold")
    return trials, chosen
