"""The oscillator's hand equations, with the sizes from cells/vco_sizes.toml and the coefficients from the kit."""

import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..primitives import mirror
from ..sim import kit
from . import schematic

ROOT = Path(__file__).resolve().parents[2]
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
        design, table = schematic.read(path)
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


# trim network

FIXED_POINT = 30


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise HandError(f"trim code {code!r} is not 0 to 7")
    return code


@dataclass(frozen=True)
class String:
    """One xhigh_po string of RB from its top net, either to vss or through the trim switch on one bit."""

    name: str
    segments: int
    bit: int | None = None
    switch: str | None = None


def instance_nets(table, name):
    """{port: net} of the one instance of a cell, with the ports its generator writes."""
    found = {name: cell(table, name)}
    try:
        (_, generator, params, instances), = schematic.cells(found)
        ports = generator.netlist(name, params).splitlines()[0].split()[2:]
    except ValueError as error:
        raise HandError(f"[{name}] does not read: {error}") from None
    if len(instances) != 1:
        raise HandError(f"[{name}] has {len(instances)} instances, not one")
    nets = instances[0]
    if len(nets) != len(ports):
        raise HandError(f"[{name}] joins {len(nets)} nets to {len(ports)} ports ({' '.join(ports)})")
    return dict(zip(ports, nets))


def branch_nets(table, name):
    """{branch: (drain, gate, source)} nets of a mirror cell's instance."""
    params = cell(table, name, "branches")
    try:
        parsed = mirror.parse(params)
    except ValueError as error:
        raise HandError(f"[{name}] does not read: {error}") from None
    nets = instance_nets(table, name)
    return {branch: (nets[branch], nets[parsed.gates[branch]], nets[parsed.sources[branch]]) for branch in parsed.branches}


def triode_nets(table):
    """(drain, source) of the triode pair between the pair's source and the top of RB."""
    found = branch_nets(table, "core_tri")
    if len(found) != 1:
        raise HandError(f"[core_tri] has branches {', '.join(found)}, not one")
    (branch, (drain, gate, source)), = found.items()
    if gate != "vdd":
        raise HandError(f"[core_tri] has its gate on {gate}, not vdd")
    pair = branch_nets(table, "core_pair")
    if "pg" not in pair or pair["pg"][2] != drain:
        raise HandError(f"[core_tri] drains into {drain}, not the pair's source")
    if source in (drain, "vss"):
        raise HandError(f"[core_tri] runs from {drain} to {source}, not to the top of RB")
    return drain, source


def rb_network(table):
    """The strings of RB, each from the triode pair's source net either to vss or to one trim switch's drain."""
    top = triode_nets(table)[1]
    groups = cell(table, "core_rb", "groups")["groups"]
    if cell(table, "core_rb").get("taps"):
        raise HandError("[core_rb] has taps, but every string of RB runs whole from its top")
    nets = instance_nets(table, "core_rb")

    switches, bits = {}, {}
    for branch, (drain, gate, source) in branch_nets(table, "core_trim").items():
        match = re.fullmatch(r"trim(\d)", gate)
        if not match or int(match[1]) > 2:
            raise HandError(f"switch {branch} of [core_trim] is driven by {gate}, not by trim0 to trim2")
        bit = int(match[1])
        if bit in bits:
            raise HandError(f"{gate} drives switches {bits[bit]} and {branch}")
        if source != "vss":
            raise HandError(f"switch {branch} of [core_trim] runs from {drain} to {source}, not to vss")
        bits[bit] = branch
        switches[drain] = (branch, bit)

    strings, taken = [], {}
    for name, count in groups.items():
        ends = [nets.get(f"{name}0"), nets.get(f"{name}{count}")]
        if top not in ends:
            raise HandError(f"string {name} of RB runs from {ends[0]} to {ends[1]} and does not reach {top}")
        other = ends[1] if ends[0] == top else ends[0]
        if other == "vss":
            strings.append(String(name, count))
        elif other in switches:
            branch, bit = switches[other]
            if branch in taken:
                raise HandError(f"switch {branch} takes strings {taken[branch]} and {name}")
            taken[branch] = name
            strings.append(String(name, count, bit, branch))
        else:
            raise HandError(f"string {name} of RB runs from {top} to {other}, which is neither vss nor a trim switch")
    for drain, (branch, _) in switches.items():
        if branch not in taken:
            raise HandError(f"switch {branch} on {drain} switches no string of RB")
    if sorted(bits) != [0, 1, 2]:
        raise HandError(f"the switches take {', '.join(f'trim{bit}' for bit in sorted(bits))}, not trim0 to trim2")
    if all(string.bit is not None for string in strings):
        raise HandError("RB has no fixed string, so code 0 leaves it open")
    return strings


def trim_steps(table):
    """(segments of each fixed string, {bit: segments of the string it switches in}) of RB."""
    strings = rb_network(table)
    return (tuple(string.segments for string in strings if string.bit is None),
            {string.bit: string.segments for string in strings if string.bit is not None})


def rb_strings(code, table=None):
    """The strings of RB in circuit at a code: the fixed ones, and each one whose bit is high."""
    check_code(code)
    strings = rb_network(table if table is not None else sizes()[1])
    return [string for string in strings if string.bit is None or code >> string.bit & 1]


def rb_segments(code, table=None):
    """Segments of each string of RB in circuit, in the order of [core_rb]."""
    return tuple(string.segments for string in rb_strings(code, table))


def rb_parts(code, temp=REFERENCE, res="typical", table=None, vdd=None, process="tt"):
    """{part: ohm} of RB: the parallel strings, each switched one with its switch, and the triode pair in series.

    The triode pair carries I_P with its source on the strings, so it is taken at the I_P that it helps to set.
    """
    table = table if table is not None else sizes()[1]
    vdd = corner("tt").vdd if vdd is None else positive(vdd, "vdd")
    width, length = device_size(table, "core_rb")
    conductance = 0.0
    for string in rb_strings(code, table):
        resistance = string_resistance(string.segments, width, length, temp, res)
        if string.switch is not None:
            resistance += on_resistance(table, "core_trim", string.switch, vdd, temp, process)
        conductance += 1 / resistance
    strings = 1 / conductance

    branch, = cell(table, "core_tri", "branches")["branches"]
    voltage = SLOPE * thermal_voltage(temp) * math.log(pair_ratio(table))
    triode_pair = on_resistance(table, "core_tri", branch, vdd, temp, process)
    for _ in range(FIXED_POINT):
        current = voltage / (strings + triode_pair)
        following = on_resistance(table, "core_tri", branch, vdd, temp, process, current, current * strings)
        if abs(following / triode_pair - 1) < 1e-12:
            return {"strings": strings, "triode pair": following}
        triode_pair = following
    raise HandError(f"the triode pair's resistance does not settle in {FIXED_POINT} steps")


def rb(code, temp=REFERENCE, res="typical", table=None, vdd=None, process="tt"):
    """RB in ohm at the code, from the pair's source to vss."""
    return sum(rb_parts(code, temp, res, table, vdd, process).values())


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
    return ptat_current(rb(code, temp, corner.res, table, corner.vdd, corner.process), pair_ratio(table), temp=temp)


def copy_ratio(table):
    """I_P's copy into the summing node over I_P: the output's units over its series count, against the diode's."""
    found = cell(table, "ptat_copy", "branches")["branches"]
    if len(found) != 2:
        raise HandError(f"[ptat_copy] has branches {', '.join(found)}, not a diode and one output")
    diode, output = found
    return (positive(found[output], "the copy's units") / series(table, "ptat_copy", output)) / (
        positive(found[diode], "the diode's units") / series(table, "ptat_copy", diode))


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


def capacitance_parts(cap="typical", table=None, design=None):
    """{part: F} of one ring node: the MIM unit, the next stages' inverter gates, the own inverter's drain and the wiring.

    The sixth stage hangs on one of the five nodes, so the gate part carries 6/5 of one stage.
    The schematic gives no junction area, so only the overlap counts at the drain.
    The wiring is the extracted layout's mean over the five nodes, which the schematic does not hold.
    """
    if table is None or design is None:
        found_design, found_table = sizes()
        table = table if table is not None else found_table
        design = design if design is not None else found_design
    wiring = design.get("ring_wiring", 0.0)
    if not isinstance(wiring, (int, float)) or wiring < 0:
        raise HandError(f"[design] ring_wiring is {wiring!r}, not a capacitance in fF")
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
        "wiring": wiring * 1e-15,
    }


def node_capacitance(cap="typical", table=None):
    return sum(capacitance_parts(cap, table).values())


# share and trim table

def share(corner, table=None, temp=None):
    """[I_P's copy over the summing current that runs the ring at the corner's target frequency] for codes 0 to 7.

    I_P is taken at the corner's temperature unless temp is given (27 C for the code that calibration picks).
    """
    corner = resolve(corner)
    table = table if table is not None else sizes()[1]
    summing = starving_current(corner.target, node_capacitance(corner.cap, table), corner.vdd) / 2
    ratio = copy_ratio(table)
    return [core_current(code, corner, table, temp) * ratio / summing for code in range(8)]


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


# devices at temperature, from the binned cards

# bsim4's band gap and intrinsic density at Tnom, which set the surface potential phi
GAP = (1.16, 7.02e-4, 1108.0)
INTRINSIC = (1.45e16, 300.15, 21.5565981)
BINNED = ("vth0", "k1", "k2", "k3", "k3b", "w0", "u0", "ute", "ua", "ub", "uc", "ua1", "ub1", "uc1", "kt1", "kt1l", "kt2")
# the offsets of dL and dW that the hand leaves out, and must be zero in the cards it reads
OFFSETS = ("ll", "lw", "lwl", "wl", "ww", "wwl", "xl", "xw")


@dataclass(frozen=True)
class Bin:
    """One device's card at a corner with every parameter the hand uses binned for the device's effective size."""

    kind: str
    weff: float
    leff: float
    cox: float
    toxe: float
    phi: float
    tnom: float
    delvto: float
    values: dict

    @property
    def sign(self):
        return 1 if self.kind == "n" else -1

    def ratio(self, temp):
        return (temperature(temp) + ZERO_CELSIUS) / self.tnom


def device_bin(device, width, length, process="tt"):
    """The Bin of a device of width and length in um at a process corner, read once for each kit file state."""
    names = ("models_fet.spice", f"parameters_fet_{process}.spice", "models_global.spice")
    return read_bin(tuple(stamp(name) for name in names), device, positive(width, "the width"), positive(length, "the length"), process)


@functools.lru_cache(maxsize=64)
def read_bin(stamped, device, width, length, process):
    corner_scope = scope(process)
    values = card(device, width, length, corner_scope)
    for name in OFFSETS:
        if name in values and parameter(values, name, corner_scope) != 0:
            raise HandError(f"the {DEVICES[device]} card sets {name}, which the hand's effective size leaves out")
    for name, expected in (("mobmod", 0), ("tempmod", 0)):
        if name in values and parameter(values, name, corner_scope) != expected:
            raise HandError(f"the {DEVICES[device]} card has {name} = {values[name]}, and the hand reads {name} {expected} only")
    leff = length * 1e-6 - 2 * parameter(values, "lint", corner_scope)
    weff = width * 1e-6 - 2 * parameter(values, "wint", corner_scope)
    positive(leff, "the effective length")
    positive(weff, "the effective width")
    unit = 1e-6 if "binunit" in values and parameter(values, "binunit", corner_scope) == 1 else 1.0

    binned = {}
    for name in BINNED:
        value = parameter(values, name, corner_scope) if name in values else 0.0
        for prefix, scale in (("l", unit / leff), ("w", unit / weff), ("p", unit * unit / (leff * weff))):
            if prefix + name in values:
                value += parameter(values, prefix + name, corner_scope) * scale
        binned[name] = value

    tnom = optional(values, "tnom", 27.0, corner_scope) + ZERO_CELSIUS
    thermal = BOLTZMANN * tnom / CHARGE
    gap = GAP[0] - GAP[1] * tnom ** 2 / (tnom + GAP[2])
    intrinsic = INTRINSIC[0] * (tnom / INTRINSIC[1]) ** 1.5 * math.exp(INTRINSIC[2] - gap / (2 * thermal))
    doping = positive(parameter(values, "ndep", corner_scope), "ndep") * 1e6
    phi = thermal * math.log(doping / intrinsic) + optional(values, "phin", 0.0, corner_scope) + 0.4
    toxe = positive(parameter(values, "toxe", corner_scope), "toxe")
    return Bin(device, weff, leff, oxide(device, width, length), toxe, phi, tnom, delvto(device, width, length, corner_scope), binned)


def optional(values, name, default, corner_scope=None):
    return parameter(values, name, corner_scope) if name in values else default


def delvto(device, width, length, corner_scope):
    """The corner's threshold shift (V) that the kit's subcircuit puts on its device line."""
    values = instance_scope("models_fet.spice", DEVICES[device], corner_scope, w=width, l=length, mult=1)
    lines = [statement for statement in read_subcircuit(stamp("models_fet.spice"), DEVICES[device]) if statement[0] in "mM"]
    if len(lines) != 1:
        raise HandError(f"{DEVICES[device]} has {len(lines)} device lines, not one")
    words = lines[0].split(None, 6)
    try:
        found = kit.assignments(words[6], DEVICES[device]) if len(words) > 6 else {}
    except kit.KitError as error:
        raise HandError(str(error)) from None
    return evaluate(found["delvto"], values) if "delvto" in found else 0.0


def bin_threshold(found, temp, source=0.0):
    """|Vth| (V) of a Bin whose source sits the given volts above its bulk."""
    values, vbs = found.values, -source
    if found.phi + source <= 0:
        raise HandError(f"a source {source:g} V below the bulk")
    body = values["k1"] * (math.sqrt(found.phi + source) - math.sqrt(found.phi)) - values["k2"] * vbs
    width = (values["k3"] + values["k3b"] * vbs) * found.toxe * found.phi / (found.weff + values["w0"])
    heat = (values["kt1"] + values["kt1l"] / found.leff + values["kt2"] * vbs) * (found.ratio(temp) - 1)
    return found.sign * (values["vth0"] + found.delvto) + body + width + heat


def threshold_at(device, width, length, temp=REFERENCE, process="tt", source=0.0):
    """|Vth| (V) at temp: vth0 with the corner's delvto, the body and narrow-width terms, and kt1, kt1l and kt2."""
    return bin_threshold(device_bin(device, width, length, process), temp, source)


def bin_mobility(found, temp, drive=0.0, threshold_value=0.0, source=0.0):
    """u0 (T / Tnom)^ute, degraded by ua, ub and uc at temp in the vertical field (drive + 2 Vth) / toxe."""
    values, shift = found.values, found.ratio(temp) - 1
    field = (drive + 2 * threshold_value) / found.toxe
    linear = values["ua"] + values["ua1"] * shift + (values["uc"] + values["uc1"] * shift) * -source
    square = values["ub"] + values["ub1"] * shift
    return values["u0"] * found.ratio(temp) ** values["ute"] / (1 + linear * field + square * field ** 2)


def beta_at(device, width, length, temp=REFERENCE, process="tt"):
    """u0 (T / Tnom)^ute Cox Weff / Leff (A/V2) of one device near threshold."""
    found = device_bin(device, width, length, process)
    return bin_mobility(found, temp) * found.cox * found.weff / found.leff


def gate_voltage(device, width, length, current, temp=REFERENCE, process="tt", source=0.0):
    """|VGS| (V) that carries current at temp, on the curve behind gm_over_i, with Vth and u0 at temp."""
    ut = thermal_voltage(temp)
    specific = 2 * SLOPE * beta_at(device, width, length, temp, process) * ut ** 2
    level = math.sqrt(1 + 4 * positive(current, "the current") / specific)
    return threshold_at(device, width, length, temp, process, source) + SLOPE * ut * (level - 2 + math.log(level - 1))


def triode(device, width, length, count, gate_level, temp=REFERENCE, process="tt", current=0.0, source=0.0):
    """Resistance (ohm) of count devices in series, fully on with their gates at gate_level, carrying current.

    The walk goes up from the bottom source, so each device sees its own source voltage in its drive and body term.
    """
    found = device_bin(device, width, length, process)
    total, level = 0.0, source
    for _ in range(count):
        threshold_value = bin_threshold(found, temp, level)
        drive = positive(gate_level - level - threshold_value, f"the gate drive of a {DEVICES[device]} {width:g}/{length:g}")
        resistance = found.leff / (bin_mobility(found, temp, drive, threshold_value, level) * found.cox * found.weff * drive)
        total += resistance
        level += current * resistance
    return total


def on_resistance(table, name, branch, vdd, temp=REFERENCE, process="tt", current=0.0, source=0.0):
    """A branch of a gated cell fully on with its gates at vdd, its series devices summed and its units in parallel."""
    params = cell(table, name, "type", "branches")
    width, length = device_size(table, name)
    units = params["branches"].get(branch)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise HandError(f"[{name}] has no branch {branch}")
    count = series(table, name, branch)
    return triode(params["type"], width, length, count, positive(vdd, "vdd"), temp, process, current / units, source) / units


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


def chain_resistance(table, vdd, temp=REFERENCE, process="tt", current=0.0):
    """The triode chain of the tuning branch, each device at its full gate drive."""
    return on_resistance(table, "tune_chain", "tr", vdd, temp, process, current)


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
    copy = ptat * copy_ratio(table)
    part = copy / summing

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
    tuning = summing - copy
    gm = gm_over_i("n", width, length, tuning, temp=temp) * tuning
    rw, rl = device_size(table, "tune_res")
    segments = cell(table, "tune_res", "groups")["groups"].get("t", 0)
    string = string_resistance(segments, rw, rl, temp)
    degeneration = string + chain_resistance(table, found.vdd, temp, found.process, tuning)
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

    # each string's body spread over its segments, the strings in parallel, then their part of RB
    rw, rl = device_size(table, "core_rb")
    body = passive_sigma(RESISTOR_MISMATCH, rw, rl)
    network = rb_parts(code, temp, found.res, table, found.vdd, found.process)
    conductances = [(1 / string_resistance(string.segments, rw, rl, temp, found.res), string.segments) for string in rb_strings(code, table)]
    spread = math.sqrt(sum((conductance * body / math.sqrt(count)) ** 2 for conductance, count in conductances))
    total = sum(network.values())
    terms["rb"] = Term(spread / sum(conductance for conductance, _ in conductances) * network["strings"] / total, part)

    # the triode pair's threshold spread over its gate drive, a small part of RB
    width, length = device_size(table, "core_tri")
    branch, = cell(table, "core_tri", "branches")["branches"]
    count = series(table, "core_tri", branch)
    drive = found.vdd - threshold_at("n", width, length, temp, found.process)
    pair_spread = threshold_sigma("n", width * length) / drive / math.sqrt(count)
    terms["rb triode pair"] = Term(pair_spread * network["triode pair"] / total, part)

    # each node's capacitance sets two of the ten edges of a period
    unit = cell(table, "ring_caps", "unit")["unit"]
    parts = capacitance_parts(found.cap, table)
    plate = passive_sigma(MIM_MISMATCH, *mim(*unit, found.cap, "wc", "lc"))
    terms["ring mim"] = Term(plate * parts["mim"] / sum(parts.values()), 1 / STAGES, STAGES)

    return terms, math.sqrt(sum(term.frequency ** 2 for term in terms.values()))


# temperature drift

DRIFT_SPAN = (0.0, 100.0)
BISECTIONS = 60
DOUBLINGS = 10
LEAST_CURRENT = 1e-15
CLIMB = 40  # doublings of LEAST_CURRENT, to about 1 mA


def tuning_string(table, temp, res):
    """The xhigh_po string in the tuning device's source (ohm) at temp."""
    width, length = device_size(table, "tune_res")
    segments = cell(table, "tune_res", "groups")["groups"].get("t")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise HandError(f"[tune_res] groups t is {segments!r}")
    return string_resistance(segments, width, length, temp, res)


def tuning_chain(table, temp, vdd, process, current=0.0):
    branch, = cell(table, "tune_chain", "branches")["branches"]
    return on_resistance(table, "tune_chain", branch, vdd, temp, process, current)


def control_voltage(current, temp, found, table=None):
    """vctrl (V) at which the tuning branch carries current at temp: VGS with the body term of its source, plus I R."""
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    width, length = device_size(table, "tune")
    source = current * (tuning_string(table, temp, found.res) + tuning_chain(table, temp, found.vdd, found.process, current))
    return source + gate_voltage("n", width, length, current, temp, found.process, source)


def branch_current(current, temp, found, table=None):
    """The tuning current (A) at temp with vctrl held where the branch carries current at 27 C.

    I = (vctrl - VGS(I, T)) / R(I, T), solved by bisection.
    """
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    width, length = device_size(table, "tune")
    current, temp = positive(current, "the tuning current"), temperature(temp)
    string = tuning_string(table, temp, found.res)

    def control(value):
        source = value * (string + tuning_chain(table, temp, found.vdd, found.process, value))
        return source + gate_voltage("n", width, length, value, temp, found.process, source)

    held = control_voltage(current, REFERENCE, found, table)
    low, high = current * 1e-6, current
    for _ in range(DOUBLINGS):
        if control(high) >= held:
            break
        high *= 2
    if control(low) >= held or control(high) < held:
        raise HandError(f"no tuning current at {temp:g} C holds vctrl = {held:.4f} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if control(middle) < held else (low, middle)
    return (low + high) / 2


def tuning_current(code, found, table=None):
    """The tuning current (A) that completes the summing current for f_target at 27 C with the code's PTAT copy."""
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    part = share(found, table, REFERENCE)[check_code(code)]
    if part >= 1:
        raise HandError(f"the PTAT copy of code {code} alone exceeds the current for f_target at {found.name}")
    return starving_current(found.target, node_capacitance(found.cap, table), found.vdd) / 2 * (1 - part)


def calibrated_control(code, found, table=None):
    """vctrl (V) for f_target at 27 C by hand."""
    return control_voltage(tuning_current(code, found, table), REFERENCE, found, table)


def ring_swing(temp, found, table=None):
    """Travel (V) of one ring node in a period at temp.

    A node moves from one rail until the next stage's other inner device lets go, at vdd - |Vtp| going up
    and at Vtn going down, so the two edges together cover 2 vdd - Vtn - |Vtp| with the inner devices' Vth(T).
    """
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    (_, wp, lp), (_, wn, ln) = inverter_devices(table, "stage")
    swing = 2 * found.vdd - threshold_at("n", wn, ln, temp, found.process) - threshold_at("p", wp, lp, temp, found.process)
    return positive(swing, "the ring's swing")


@dataclass(frozen=True)
class Drift:
    """f(T) / f(27 C) of one trim code from the share at 27 C and each part's ratio to its own 27 C value.

    f follows (share P + (1 - share) B) G, where P is I_P, B the tuning current at fixed vctrl and G the
    ring's frequency over its current.
    """

    share: float
    ptat: dict
    branch: dict
    ring: dict

    def __post_init__(self):
        if isinstance(self.share, bool) or not isinstance(self.share, (int, float)) or not 0 < self.share < 1:
            raise HandError(f"a share of {self.share!r}, not between 0 and 1")
        for name in ("ptat", "branch", "ring"):
            ratios = getattr(self, name)
            if not isinstance(ratios, dict) or any(temp not in ratios for temp in DRIFT_SPAN):
                raise HandError(f"the {name} part gives no ratio at {DRIFT_SPAN[0]:g} and {DRIFT_SPAN[1]:g} C: {ratios!r}")
            for temp, ratio in ratios.items():
                positive(ratio, f"the {name} ratio at {temp} C")

    def ratio(self, temp):
        return (self.share * self.ptat[temp] + (1 - self.share) * self.branch[temp]) * self.ring[temp]

    @property
    def end(self):
        """f(100 C) - f(0 C) over f(27 C)."""
        return self.ratio(DRIFT_SPAN[1]) - self.ratio(DRIFT_SPAN[0])


def drift(code, found, table=None, temps=DRIFT_SPAN):
    """The parts of the frequency drift of a code at a corner's process, passives and vdd, calibrated at 27 C."""
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    part = share(found, table, REFERENCE)[check_code(code)]
    tuning = tuning_current(code, found, table)
    temps = sorted(set(DRIFT_SPAN) | {temperature(temp) for temp in temps})
    reference = core_current(code, found, table, REFERENCE)
    swing = ring_swing(REFERENCE, found, table)
    return Drift(part,
                 {temp: core_current(code, found, table, temp) / reference for temp in temps},
                 {temp: branch_current(tuning, temp, found, table) / tuning for temp in temps},
                 {temp: swing / ring_swing(temp, found, table) for temp in temps})


def end_drift(code, found, table=None):
    return drift(code, found, table).end


def least(values):
    """Index of the value nearest zero, the first one where two are equally near."""
    values = list(values)
    if not values:
        raise HandError("no values to choose from")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandError(f"{value!r} is not a finite drift")
    return min(range(len(values)), key=lambda index: abs(values[index]))


def best_code(found, table=None):
    """(code, end drift) of the code with the least predicted end drift at a corner."""
    table = table if table is not None else sizes()[1]
    drifts = [end_drift(code, found, table) for code in range(8)]
    code = least(drifts)
    return code, drifts[code]


def best_codes(path=LIMITS, table=None):
    """{corner: (code, end drift)} at every corner of the specification."""
    table = table if table is not None else sizes()[1]
    return {name: best_code(found, table) for name, found in corners(path).items()}


# expected period of a bench run

def branch_at(control, temp, found, table=None):
    """The tuning current (A) at temp with vctrl at control, by bisection; zero below the branch's least current."""
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    control = positive(control, "vctrl")
    width, length = device_size(table, "tune")
    temp = temperature(temp)
    string = tuning_string(table, temp, found.res)

    def level(value):
        try:
            source = value * (string + tuning_chain(table, temp, found.vdd, found.process, value))
            return source + gate_voltage("n", width, length, value, temp, found.process, source)
        except HandError:
            # the chain's gate drive is gone, so the branch cannot carry this much
            return math.inf

    low, high = LEAST_CURRENT, LEAST_CURRENT * 2
    if level(low) >= control:
        return 0.0
    for _ in range(CLIMB):
        if level(high) >= control:
            break
        low, high = high, high * 2
    else:
        raise HandError(f"no tuning current reaches vctrl = {control:.4f} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < control else (low, middle)
    return (low + high) / 2


def ring_period(control, code, found, table=None, temp=None):
    """1 / f (s) of the ring at control and code: the PTAT copy and the tuning current summed, doubled into the starving pair.

    None for control gives the tuning branch off, the slowest ring of the code. The corner's temperature
    applies unless temp is given.
    """
    found = resolve(found)
    table = table if table is not None else sizes()[1]
    temp = found.temp if temp is None else temperature(temp)
    summing = core_current(code, found, table, temp) * copy_ratio(table)
    if control is not None:
        summing += branch_at(control, temp, found, table)
    return 1 / frequency(2 * summing, node_capacitance(found.cap, table), found.vdd)


def slowest_period(code, found, table=None, temp=None):
    return ring_period(None, code, found, table, temp)
