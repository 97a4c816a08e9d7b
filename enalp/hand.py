"""The oscillator's hand equations, with the sizes from cells/vco_sizes.toml and the coefficients from the kit."""

import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, vco

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "vco_sizes.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM = 8.8541878128e-12
ZERO_CELSIUS = 273.15
REFERENCE = 27.0
STAGES = 5

# slope factor of the pair, the value behind the plan's 76 mV for n UT ln 8 at 27 C
SLOPE = 1.4

# the plan's bound on the start-up leg once the core runs, with the injector's gate at vdd
STARTUP = 10e-9

PASSIVES = {"typical": "nom", "high": "high", "low": "low"}
DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
MISMATCH = {name: f"sw_mm_vth0_{device}" for name, device in DEVICES.items()}
RESISTOR_MISMATCH = "sw_mm_sky130_fd_pr__res_xhigh_po"
MIM_MISMATCH = "sw_mm_cmim"
SWITCHES = {"mc_mm_switch": 0, "mc_pr_switch": 0, "corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1}
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class HandError(ValueError):
    """A hand figure that cannot be formed: a bad argument, or a table, limits file or kit file that does not read."""


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HandError(f"{what} is {value!r}, not a positive number")
    return float(value)


def temperature(temp):
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) or temp <= -ZERO_CELSIUS:
        raise HandError(f"{temp!r} is not a temperature in C")
    return float(temp)


def thermal_voltage(temp):
    return BOLTZMANN * (temperature(temp) + ZERO_CELSIUS) / CHARGE


# frequency

def frequency(current, capacitance, vdd, stages=STAGES):
    """f = I / (N C VDD) of the starved ring, for the starving current I and the node capacitance C."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise HandError(f"a ring of {stages!r} stages")
    return positive(current, "the starving current") / (stages * positive(capacitance, "the node capacitance") * positive(vdd, "vdd"))


def starving_current(target, capacitance, vdd, stages=STAGES):
    """The starving current for which the ring runs at target."""
    return positive(target, "the frequency") / frequency(1.0, capacitance, vdd, stages)


# sizes and corners

def sizes(path=SIZES):
    try:
        design, table = vco.read(path)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"cannot read the sizes {path}: {error}") from None
    return design, table


def cell(table, name, *keys):
    if name not in table:
        raise HandError(f"the sizes have no [{name}]")
    found = table[name]
    for key in keys:
        if key not in found:
            raise HandError(f"[{name}] has no {key}")
    return found


def device_size(table, name, key=None):
    """(w, l) in um of a cell's device, or of its named device of a stage."""
    params = cell(table, name, key) if key else cell(table, name, "w", "l")
    size = params[key] if key else [params["w"], params["l"]]
    if not isinstance(size, (list, tuple)) or len(size) != 2:
        raise HandError(f"[{name}] {key or 'w, l'} is {size!r}, not a width and a length")
    return positive(size[0], f"[{name}] width"), positive(size[1], f"[{name}] length")


def series(table, name, branch):
    count = cell(table, name).get("series", {}).get(branch, 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise HandError(f"[{name}] series {branch} is {count!r}")
    return count


def design_trim(path=SIZES):
    design, _ = sizes(path)
    code = design.get("trim")
    check_code(code)
    return code


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    target: float
    cload: float


def corners(path=LIMITS):
    """{name: Corner} of the specification's corners, in their order."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"cannot read the limits {path}: {error}") from None
    found = {}
    for entry in limits.get("corner", []):
        try:
            params = entry["params"]
            corner = Corner(entry["name"], entry["process"], positive(entry["vdd"], "vdd"), temperature(entry["temp"]),
                            entry.get("res", "typical"), entry.get("cap", "typical"),
                            positive(params["f_target"], "f_target"), positive(params["cload"], "cload"))
        except (KeyError, TypeError) as error:
            raise HandError(f"{path}: a corner lacks {error}") from None
        for kind in (corner.res, corner.cap):
            if kind not in PASSIVES:
                raise HandError(f"{path}: corner {corner.name} has res or cap {kind!r}")
        if corner.name in found:
            raise HandError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise HandError(f"{path} gives no corners")
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise HandError(f"no corner {name!r} in {path}; known: {', '.join(found)}")
    return found[name]


def resolve(found):
    return found if isinstance(found, Corner) else corner(found)


# kit expressions

class Formula(kit.Expression):
    """The kit's expressions, with the functions that its device subcircuits use."""

    FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs}

    def draw(self, name):
        function = self.FUNCTIONS.get(name.lower())
        if function is None:
            return super().draw(name)
        self.take("(")
        arguments = [self.sum()]
        while self.peek()[2] == ",":
            self.at += 1
            arguments.append(self.sum())
        self.take(")")
        if kit.DRAW in arguments:
            self.fail("a random draw is not switched off")
        try:
            return float(function(*arguments))
        except (TypeError, ValueError) as error:
            self.fail(f"{name}: {error}")

    def lookup(self, name):
        value = self.scope.get(name)
        if isinstance(value, str) and name not in self.seen:
            return Formula(value, self.scope, self.seen + (name,)).value()
        return super().lookup(name)


def evaluate(text, scope):
    try:
        value = Formula(text, scope).value()
    except kit.KitError as error:
        raise HandError(str(error)) from None
    if not math.isfinite(value):
        raise HandError(f"{text.strip()!r} is not finite")
    return value


def header(process="tt", res="typical", cap="typical"):
    """The switches and parameter files of a corner, as the header of a deck would include them."""
    if res not in PASSIVES or cap not in PASSIVES:
        raise HandError(f"res {res!r} and cap {cap!r} are each one of {', '.join(PASSIVES)}")
    folder = kit.continuous()
    lines = [f".param {name.upper()}={value}" for name, value in SWITCHES.items()]
    for name in (f"parameters_fet_{process}", f"parameters_res_{PASSIVES[res]}", f"parameters_cap_{PASSIVES[cap]}"):
        lines.append(f".include {folder / name}.spice")
    return "\n".join(lines) + "\n"


def stamp(name):
    """(path, modification time, size) of a kit file, so that a parsed file is read again once it changes."""
    try:
        path = kit.continuous() / name
        found = path.stat()
    except kit.KitError as error:
        raise HandError(str(error)) from None
    except OSError:
        raise HandError(f"the kit has no {path}") from None
    return str(path), found.st_mtime_ns, found.st_size


@functools.lru_cache(maxsize=32)
def read_parameters(stamped):
    try:
        return kit.parameters(Path(stamped[0]).read_text(), Path(stamped[0]).name)
    except (OSError, kit.KitError) as error:
        raise HandError(str(error)) from None


def scope(process="tt", res="typical", cap="typical"):
    """Every parameter that the corner's header and the kit's global file set, by lower-case name."""
    found = {name: value for name, value in SWITCHES.items()}
    text = header(process, res, cap)
    for name in [line.split()[1].rsplit("/", 1)[-1] for line in text.splitlines() if line.startswith(".include")] + ["models_global.spice"]:
        found.update(read_parameters(stamp(name)))
    return found


def subcircuit(text, name):
    """The statements between '.subckt name' and its '.ends' in a kit file."""
    found, inside = [], None
    for _, statement in kit.statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise HandError(f"{name} has no .ends before the next .subckt")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside is not None:
                raise HandError(f"the kit defines {name} twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            found.append(statement)
    if inside is None:
        raise HandError(f"the kit has no subcircuit {name}")
    if inside:
        raise HandError(f"{name} has no .ends")
    return found


@functools.lru_cache(maxsize=32)
def read_subcircuit(stamped, name):
    try:
        return subcircuit(Path(stamped[0]).read_text(), name)
    except (OSError, kit.KitError) as error:
        raise HandError(str(error)) from None


def subcircuit_parameters(file, name):
    try:
        found = {}
        for statement in read_subcircuit(stamp(file), name):
            words = statement.split(None, 1)
            if words[0].lower() == ".param":
                found.update(kit.assignments(words[1] if len(words) > 1 else "", name))
    except kit.KitError as error:
        raise HandError(str(error)) from None
    return found


def instance_scope(file, name, corner_scope, **values):
    found = dict(corner_scope)
    found.update(subcircuit_parameters(file, name))
    found.update({key: float(value) for key, value in values.items()})
    return found


# passives

def mim(width, length, cap, *names):
    values = instance_scope("models_capacitors.spice", MIM, scope(cap=cap),
                            w=positive(width, "the MIM width"), l=positive(length, "the MIM length"), mult=1)
    for name in names:
        if name not in values:
            raise HandError(f"{MIM} sets no {name}")
    return [positive(evaluate(values[name], values), f"{MIM}'s {name}") for name in names]


def mim_capacitance(width, length, cap="typical"):
    """One cap_mim_m3_1 unit (F): the kit's area coefficient over the plate grown by its width offset."""
    return mim(width, length, cap, "carea")[0]


def sheet_resistance(res="typical"):
    try:
        return kit.sheet_resistance(header(res=res))
    except kit.KitError as error:
        raise HandError(str(error)) from None


def segment(width, length, res="typical", process="tt"):
    """(body, both heads) in ohm of one xhigh_po segment at 25 C, from the kit's subcircuit without its voltage terms."""
    values = instance_scope("models_resistors.spice", RESISTOR, scope(process, res),
                            w=positive(width, "the segment width"), l=positive(length, "the segment length"), mult=1)
    for name in ("rbody", "rhead"):
        if name not in values:
            raise HandError(f"{RESISTOR} sets no {name}")
    return positive(evaluate(values["rbody"], values), "the body"), 2 * positive(evaluate(values["rhead"], values), "the head")


def body_factor(temp, rs):
    try:
        return kit.body_factor(*kit.body_coefficients(rs), temperature(temp))
    except kit.KitError as error:
        raise HandError(str(error)) from None


def string_resistance(count, width, length, temp, res="typical"):
    """count segments in series at temp. The body moves by the kit's coefficient and the heads are held."""
    body, heads = segment(width, length, res)
    return count * (body * body_factor(temp, sheet_resistance(res)) + heads)


# trim

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise HandError(f"trim code {code!r} is not 0 to 7")
    return code


def trim_steps(table):
    """(segments never shorted, {bit: segments its switch shorts}) of RB."""
    rb = cell(table, "core_rb", "groups", "taps")
    trim = cell(table, "core_trim", "gates")
    total, taps = rb["groups"].get("r"), rb["taps"].get("r")
    if not isinstance(total, int) or not isinstance(taps, list) or not taps:
        raise HandError("[core_rb] gives no segment count r and taps r")
    nodes = {f"r{tap}": tap for tap in taps}
    steps = {}
    for drain, gate in trim["gates"].items():
        source = trim.get("sources", {}).get(drain, "vss")
        if drain not in nodes or (source != "vss" and source not in nodes) or not str(gate).startswith("trim"):
            raise HandError(f"[core_trim] switch {drain} to {source} on {gate} does not short a tapped run of RB")
        bit = int(gate[len("trim"):])
        steps[bit] = (total if source == "vss" else nodes[source]) - nodes[drain]
    if sorted(steps) != [0, 1, 2] or min(steps.values()) < 1:
        raise HandError(f"the trim switches short {steps}, not a run for each of trim0 to trim2")
    fixed = total - sum(steps.values())
    if fixed != min(taps):
        raise HandError(f"RB keeps {fixed} segments, but its first tap is {min(taps)}")
    return fixed, steps


def rb_segments(code, table=None):
    """Segments of RB in circuit: a bit high turns its switch on and shorts its segments."""
    check_code(code)
    fixed, steps = trim_steps(table if table is not None else sizes()[1])
    return fixed + sum(count for bit, count in steps.items() if not code >> bit & 1)


def rb(code, temp=REFERENCE, res="typical", table=None):
    """RB in ohm. The trim switches' on-resistance, kilohms against megohms, is left out."""
    table = table if table is not None else sizes()[1]
    width, length = device_size(table, "core_rb")
    return string_resistance(rb_segments(code, table), width, length, temp, res)


# ptat

def ptat_current(rb, k=8, n=SLOPE, temp=REFERENCE):
    """I_P = n UT ln(K) / RB of the beta multiplier."""
    if positive(k, "K") <= 1:
        raise HandError(f"K = {k!r} gives no PTAT voltage")
    return positive(n, "n") * thermal_voltage(temp) * math.log(k) / positive(rb, "RB")


def ptat_ratio(temp, rs):
    """I_P(T) / I_P(27 C): UT's temperature over the xhigh_po body's factor at rs."""
    temp = temperature(temp)
    return (temp + ZERO_CELSIUS) / (REFERENCE + ZERO_CELSIUS) * body_factor(REFERENCE, rs) / body_factor(temp, rs)


def sag(function):
    """How far function(50) lies below the line from function(0) to function(100), as a share of function(50)."""
    values = []
    for temp in (0, 50, 100):
        value = function(temp)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise HandError(f"the function gives {value!r} at {temp} C")
        values.append(value)
    cold, middle, hot = values
    return ((cold + hot) / 2 - middle) / middle


def pair_ratio(table):
    pair = cell(table, "core_pair", "branches")["branches"]
    if sorted(pair) != ["ng", "pg"]:
        raise HandError(f"[core_pair] branches {pair}, not ng and pg")
    return positive(pair["pg"], "the pg units") / positive(pair["ng"], "the ng units")


def core_current(code, corner, table=None, temp=None):
    """I_P at the corner's rs and trim code, at the corner's temperature unless temp is given."""
    table = table if table is not None else sizes()[1]
    temp = corner.temp if temp is None else temperature(temp)
    return ptat_current(rb(code, temp, corner.res, table), pair_ratio(table), temp=temp)


# node capacitance

def cards(device):
    """[{name: value text}] of the kit's binned model cards of the 5 V device."""
    if device not in DEVICES:
        raise HandError(f"device {device!r} is not n or p")
    return read_cards(stamp("models_fet.spice"), device)


@functools.lru_cache(maxsize=8)
def read_cards(stamped, device):
    found = []
    try:
        for statement in read_subcircuit(stamped, DEVICES[device]):
            words = statement.split(None, 3)
            if words[0].lower() == ".model" and len(words) == 4:
                found.append(kit.assignments(words[3], words[1]))
    except kit.KitError as error:
        raise HandError(str(error)) from None
    if not found:
        raise HandError(f"the kit has no model cards in {DEVICES[device]}")
    return found


def card(device, width, length, corner_scope=None):
    """{name: value} of the bin that ngspice picks for a device of width and length in um."""
    corner_scope = corner_scope if corner_scope is not None else scope()
    # compared in whole nm, because 0.42e-6 in floating point lies just under the bin bound 4.2e-7
    width, length = round(positive(width, "the width") * 1e3), round(positive(length, "the length") * 1e3)
    chosen = []
    for values in cards(device):
        try:
            bounds = [round(evaluate(values[name], corner_scope) * 1e9) for name in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError:
            raise HandError(f"a {DEVICES[device]} card gives no bin bounds") from None
        if bounds[0] <= length < bounds[1] and bounds[2] <= width < bounds[3]:
            chosen.append(values)
    if len(chosen) != 1:
        raise HandError(f"{len(chosen)} {DEVICES[device]} bins hold w = {width / 1e3:g} l = {length / 1e3:g}, not one")
    return chosen[0]


def parameter(values, name, corner_scope=None):
    if name not in values:
        raise HandError(f"the model card gives no {name}")
    return evaluate(values[name], corner_scope if corner_scope is not None else scope())


def oxide(device, width, length):
    """Cox (F/m2) of the device's bin, from its epsrox and toxe."""
    values = card(device, width, length)
    return parameter(values, "epsrox") * VACUUM / positive(parameter(values, "toxe"), "toxe")


def gate(device, width, length):
    """Channel capacitance Cox W L (F) of one device."""
    return oxide(device, width, length) * width * length * 1e-12


def overlap(device, width, length):
    """Gate-drain overlap (F) of one device, Cox W dlc, doubled for a drain that moves against its gate."""
    values = card(device, width, length)
    return 2 * oxide(device, width, length) * width * 1e-6 * positive(parameter(values, "dlc"), "dlc")


def inverter_devices(table, name):
    return [("p", *device_size(table, name, "pi")), ("n", *device_size(table, name, "ni"))]


def capacitance_parts(cap="typical", table=None):
    """{part: F} of one ring node: the MIM unit, the next stages' inverter gates, the own inverter's drain.

    The sixth stage hangs on one of the five nodes, so the gate part carries 6/5 of one stage.
    The schematic gives no junction area, so only the overlap counts at the drain.
    """
    table = table if table is not None else sizes()[1]
    unit = cell(table, "ring_caps", "unit")["unit"]
    if not isinstance(unit, list) or len(unit) != 2:
        raise HandError(f"[ring_caps] unit is {unit!r}")
    stages = len(cell(table, "stage", "instances")["instances"])
    if stages < STAGES:
        raise HandError(f"[stage] has {stages} instances, fewer than the ring's {STAGES}")
    devices = inverter_devices(table, "stage")
    own = sum(overlap(*device) for device in devices)
    loads = stages / STAGES
    return {
        "mim": mim_capacitance(*unit, cap=cap),
        "gate": loads * sum(gate(*device) + overlap(*device) for device in devices),
        "drain": own,
    }


def node_capacitance(cap="typical", table=None):
    return sum(capacitance_parts(cap, table).values())


# share and trim table

def share(corner, table=None, temp=None):
    """[I_P / 2 over the summing current that runs the ring at the corner's target frequency] for codes 0 to 7.

    I_P is taken at the corner's temperature unless temp is given (27 C for the code that calibration picks).
    """
    corner = resolve(corner)
    table = table if table is not None else sizes()[1]
    summing = starving_current(corner.target, node_capacitance(corner.cap, table), corner.vdd) / 2
    return [core_current(code, corner, table, temp) / 2 / summing for code in range(8)]


def trim_table(path=LIMITS, table=None, temp=None):
    """{corner: [share of codes 0 to 7]} at every corner of the specification."""
    table = table if table is not None else sizes()[1]
    return {name: share(found, table, temp) for name, found in corners(path).items()}


# device operating points

def beta(device, width, length, count=1):
    """u0 Cox W / L (A/V2) of count unit devices in series, from the unit's bin."""
    values = card(device, width, length)
    return parameter(values, "u0") * oxide(device, width, length) * width / (length * count)


def threshold(device, width, length):
    return abs(parameter(card(device, width, length), "vth0"))


def gm_over_i(device, width, length, current, count=1, temp=REFERENCE):
    """gm / I (1/V) at the current, on the EKV curve from weak to strong inversion with the slope SLOPE."""
    ut = thermal_voltage(temp)
    specific = 2 * SLOPE * beta(device, width, length, count) * ut ** 2
    inversion = positive(current, "the current") / specific
    return 2 / (SLOPE * ut * (1 + math.sqrt(1 + 4 * inversion)))


def crowbar(table, current, capacitance, vdd, target):
    """Mean through-current (A) of the first output inverter while the sixth stage's slow edge crosses it.

    The edge moves at current / capacitance. Both devices conduct between the NMOS threshold and vdd less
    the PMOS threshold, and the current peaks where their square-law currents meet.
    """
    (_, wp, lp), (_, wn, ln) = inverter_devices(table, "inverter_first")
    vtn, vtp = threshold("n", wn, ln), threshold("p", wp, lp)
    span = vdd - vtn - vtp
    if span <= 0:
        return 0.0
    root_n, root_p = math.sqrt(beta("n", wn, ln)), math.sqrt(beta("p", wp, lp))
    meeting = (root_p * (vdd - vtp) + root_n * vtn) / (root_n + root_p)
    peak = (root_n * (meeting - vtn)) ** 2 / 2
    window = capacitance * span / current
    return peak * window * target


def node_load(table, name):
    """Gate capacitance (F) that the named inverter puts on its input."""
    return sum(gate(*device) + overlap(*device) for device in inverter_devices(table, name))


# current budget

def current_budget(corner, code=None, table=None):
    """{item: A} of the supply current at the corner's target frequency."""
    corner = resolve(corner)
    table = table if table is not None else sizes()[1]
    code = design_trim() if code is None else check_code(code)
    starving = starving_current(corner.target, node_capacitance(corner.cap, table), corner.vdd)
    ptat = core_current(code, corner, table)
    sixth = node_load(table, "inverter_first") + sum(overlap(*device) for device in inverter_devices(table, "stage"))
    charge = (node_load(table, "inverter_second") + node_load(table, "inverter_out") + corner.cload) * corner.vdd * corner.target
    return {
        "ring": 2 * starving,
        "summing diode and bias branch": starving,
        "ptat core": 2 * ptat,
        "ptat copy": ptat,
        "start-up leg": STARTUP,
        "sixth stage": 2 * starving / STAGES,
        "output inverters and cload": crowbar(table, starving, sixth, corner.vdd, corner.target) + charge,
    }


# mismatch budget

@dataclass(frozen=True)
class Term:
    """A device group's share of the frequency sigma: its current sigma, its weight in f, and how many such groups."""

    sigma: float
    weight: float
    count: int = 1

    @property
    def frequency(self):
        return self.weight * self.sigma * math.sqrt(self.count)


def coefficient(device):
    """The kit's threshold mismatch coefficient (V um) of one device."""
    values = scope()
    if MISMATCH[device] not in values:
        raise HandError(f"the kit sets no {MISMATCH[device]}")
    return evaluate(values[MISMATCH[device]], values)


def threshold_sigma(device, area):
    return coefficient(device) / math.sqrt(positive(area, "the area"))


def passive_sigma(name, width, length):
    """The kit's relative mismatch of one xhigh_po body or one MIM plate of the given size in um."""
    values = scope()
    if name not in values:
        raise HandError(f"the kit sets no {name}")
    return evaluate(values[name], values) / math.sqrt(positive(width, "the width") * positive(length, "the length"))


def chain_resistance(table, vdd):
    """The triode chain of the tuning branch, each device at its full gate drive."""
    width, length = device_size(table, "tune_chain")
    count = series(table, "tune_chain", "tr")
    drive = vdd - threshold("n", width, length)
    return count / (beta("n", width, length) * positive(drive, "the chain's gate drive"))


def mismatch_budget(corner="tt", code=None, table=None):
    """({group: Term}, frequency sigma as a share) at the corner's target frequency.

    Currents come from the frequency equation, and each group's gm / I from its own operating current.
    The P starving current follows the summing diode, the N starving current the diode and the bias branch,
    and f follows the mean of the two. Each starving device and each node sets its own edges of a period.
    """
    found = resolve(corner)
    table = table if table is not None else sizes()[1]
    code = design_trim() if code is None else check_code(code)
    temp, k = found.temp, pair_ratio(table)
    starving = starving_current(found.target, node_capacitance(found.cap, table), found.vdd)
    summing = starving / 2
    ptat = core_current(code, found, table)
    part = ptat / 2 / summing

    def stack(device, name, branch, current):
        width, length = device_size(table, name)
        count = series(table, name, branch)
        return threshold_sigma(device, count * width * length) * gm_over_i(device, width, length, current, count, temp)

    terms = {}
    terms["summing diode"] = Term(stack("p", "sum_mirror", "sp", summing), 1.0)
    terms["bias mirror"] = Term(stack("p", "sum_mirror", "nb", summing), 0.5)
    terms["bias diode"] = Term(stack("n", "bias_diode", "nb", summing), 0.5)

    wps, lps = device_size(table, "stage", "ps")
    wns, lns = device_size(table, "stage", "ns")
    terms["starving pmos"] = Term(threshold_sigma("p", wps * lps) * gm_over_i("p", wps, lps, starving, temp=temp), 0.5 / STAGES, STAGES)
    terms["starving nmos"] = Term(threshold_sigma("n", wns * lns) * gm_over_i("n", wns, lns, starving, temp=temp), 0.5 / STAGES, STAGES)

    # the source string divides the tuning device's gm by 1 + gm R
    width, length = device_size(table, "tune")
    tuning = summing - ptat / 2
    gm = gm_over_i("n", width, length, tuning, temp=temp) * tuning
    rw, rl = device_size(table, "tune_res")
    segments = cell(table, "tune_res", "groups")["groups"].get("t", 0)
    string = string_resistance(segments, rw, rl, temp)
    degeneration = string + chain_resistance(table, found.vdd)
    terms["tuning device"] = Term(threshold_sigma("n", width * length) * gm / tuning / (1 + gm * degeneration), 1 - part)
    body = passive_sigma(RESISTOR_MISMATCH, rw, rl)
    terms["tuning resistors"] = Term(body / math.sqrt(segments) * string * gm / (1 + gm * degeneration), 1 - part)

    # the pair's threshold difference over n UT ln K, the mirror's error over ln K
    width, length = device_size(table, "core_pair")
    units = cell(table, "core_pair", "branches")["branches"]
    difference = coefficient("n") * math.sqrt(1 / (units["ng"] * width * length) + 1 / (units["pg"] * width * length))
    terms["ptat pair"] = Term(difference / (SLOPE * thermal_voltage(temp) * math.log(k)), part)
    width, length = device_size(table, "core_mirror")
    error = coefficient("p") * math.sqrt(2 / (width * length)) * gm_over_i("p", width, length, ptat, temp=temp)
    terms["ptat mirror"] = Term(error / math.log(k), part)

    diode, copy = series(table, "ptat_copy", "pc"), series(table, "ptat_copy", "sp")
    cw, cl = device_size(table, "ptat_copy")
    nmos = coefficient("n") * math.sqrt(1 / (diode * cw * cl) + 1 / (copy * cw * cl)) * gm_over_i("n", cw, cl, ptat, diode, temp)
    terms["ptat copy"] = Term(math.hypot(error, nmos), part)

    rw, rl = device_size(table, "core_rb")
    terms["rb"] = Term(passive_sigma(RESISTOR_MISMATCH, rw, rl) / math.sqrt(rb_segments(code, table)), part)

    # each node's capacitance sets two of the ten edges of a period
    unit = cell(table, "ring_caps", "unit")["unit"]
    parts = capacitance_parts(found.cap, table)
    plate = passive_sigma(MIM_MISMATCH, *mim(*unit, found.cap, "wc", "lc"))
    terms["ring mim"] = Term(plate * parts["mim"] / sum(parts.values()), 1 / STAGES, STAGES)

    return terms, math.sqrt(sum(term.frequency ** 2 for term in terms.values()))
