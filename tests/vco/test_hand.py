"""Bench figures against hand calculations, on the schematic netlists at tt."""

import math
import os
import statistics
from pathlib import Path

import pytest

from enalp.primitives import caparray, mirror, resarray, stage
from enalp.primitives.build import instances
from enalp.sim import kit, measure, spice
from enalp.vco import hand, schematic

SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
VDD = 3.3
PMOS, NMOS = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"


def params(name):
    return next(params for found, _, params in instances(SIZES) if found == name)


def crossing(start, late, first, second):
    """Time after the input's midpoint at which an output that starts at 0 reaches vdd / 2.

    From start to late it moves at the slope first (never below zero), then at second.
    """
    reached = max(first, 0) * (late - start)
    if reached >= VDD / 2:
        return start + VDD / 2 / first
    return late + (VDD / 2 - reached) / second


def test_edge_ratio_follows_the_hand_delays_with_unequal_currents(tmp_path):
    # the pull-up gets twice the pull-down current, so the rising delay is the shorter
    sizes, i_n, i_p, cload = params("stage_ring"), 150e-9, 300e-9, 50e-15
    (wps, lps), (wpi, lpi), (wni, lni), (wns, lns) = (sizes[name] for name in ("ps", "pi", "ni", "ns"))
    deck = f"""* edge ratio against hand delays
{spice.models("tt")}
{stage.netlist("stage_ring", sizes)}
vdd vdd 0 {VDD}
vss vss 0 0
in vdd nbias {i_n}
xdn nbias nbias 0 0 {NMOS} w={wns} l={lns}
ip pbias 0 {i_p}
xdp pbias pbias vdd vdd {PMOS} w={wps} l={lps}
isn vdd gn {i_n}
xsn gn gn 0 0 {NMOS} w={wni} l={lni}
isp gp 0 {i_p}
xsp gp gp vdd vdd {PMOS} w={wpi} l={lpi}
vin drive 0 pulse(0 {VDD} 2u 1u 1u 14u 30u)
x1 drive r1 pbias nbias vdd vss stage_ring
x2 r1 r2 pbias nbias vdd vss stage_ring
x3 r2 r3 pbias nbias vdd vss stage_ring
c1 r1 0 {cload}
c2 r2 0 {cload}
c3 r3 0 {cload}
.tran 10n 62u
.meas tran ring_rise trig v(r1) val={VDD / 2} fall=2 targ v(r2) val={VDD / 2} rise=2
.meas tran ring_fall trig v(r1) val={VDD / 2} rise=2 targ v(r2) val={VDD / 2} fall=2
.meas tran vn find v(gn) at=1u
.meas tran vp find v(gp) at=1u
.end
"""
    values = measure.measures(spice.run(deck, tmp_path), ["ring_rise", "ring_fall", "vn", "vp"])
    simulated = measure.edge_ratio(values["ring_rise"], values["ring_fall"])

    # an edge starts when its own switch turns on and moves at the difference of the two currents
    # until the other switch turns off, then at its own current; the input slews at the current
    # of the edge before it, and every node carries cload
    vn, vp, half = values["vn"], VDD - values["vp"], VDD / 2
    falling_input, rising_input = i_n / cload, i_p / cload
    rise = crossing(-(half - vp) / falling_input, (half - vn) / falling_input, (i_p - i_n) / cload, i_p / cload)
    fall = crossing(-(half - vn) / rising_input, (half - vp) / rising_input, (i_n - i_p) / cload, i_n / cload)
    hand = rise / fall
    assert hand < 0.5
    assert simulated == pytest.approx(hand, rel=0.25)
    assert abs(simulated - hand) < abs(simulated - 1 / hand) / 3


def test_mirror_output_follows_the_drawn_ratio_and_sense(tmp_path):
    sizes = params("mirror_n12")
    branches = list(sizes["branches"].values())
    deck = f"""* mirror output against the drawn ratio
{spice.models("tt")}
{mirror.netlist("mirror_n12", sizes)}
vdd vdd 0 {VDD}
iin vdd in 200n
xm in out 0 mirror_n12
vout out 0 1.5
.control
op
let iout = i(vout)
echo "mirror mirror_n12 200e-9 1.5 $&iout"
.endc
.end
"""
    (_, current, volts, out), = measure.records(spice.run(deck, tmp_path), "mirror", 3)
    assert out < 0
    assert -out == pytest.approx(200e-9 * branches[1] / branches[0], rel=0.03)
    assert measure.ratio_error_pct([(current, volts, -out)], branches[1] / branches[0]) < 3


def bench_on_schematics(bench, cells, folder):
    """A bench deck run with plain ngspice on the schematic netlists at tt, as signoff would feed it."""
    title, body = (Path(__file__).parents[2] / "benches" / "primitives" / bench).read_text().split("\n", 1)
    netlists = "\n".join(generator.netlist(name, params) for name, generator, params in instances(SIZES) if name in cells)
    deck = f"{title}\n{spice.models('tt')}\n{netlists}\n.param vdd={VDD}\n{body}"
    return spice.run(deck, folder)


def test_mim_groups_follow_the_kit_area(tmp_path):
    # the kit's continuous model at tt: 2.00 fF/um2 over the plate grown by 0.15 um in w and in l
    text = bench_on_schematics("caparray.sp", {"cap_match", "cap_ring", "cap_vco"}, tmp_path)
    found = {(cell, group): value for cell, group, value in measure.records(text, "caparray", 1, names=2)}
    width, length = params("cap_match")["unit"]
    unit = 2.00e-15 * (width + 0.15) * (length + 0.15)
    assert len(found) == 12
    for (cell, group), value in found.items():
        count = caparray.units(params(cell))[group]
        assert value == pytest.approx(count * unit, rel=0.005), (cell, group)
    assert measure.group_ratio_error_pct({group: (value, 8) for (cell, group), value in found.items() if cell == "cap_match"}) < 0.01


def test_xhigh_po_groups_follow_the_sheet_and_head_resistance(tmp_path):
    # the kit's continuous model at tt: body rs (l - 0.0592) / w_body with w_body = w - 0.056, less
    # 0.0672 (0.69 - w) for current crowding below 0.69 um, and a head of 188.2 / (w_body + 1.41) at each end
    text = bench_on_schematics("resarray.sp", {"res_rb", "res_w069", "res_trim"}, tmp_path)
    found = measure.records(text, "resarray", 1, names=2)
    assert len(found) == 8
    for cell, group, value in found:
        sizes = params(cell)
        w, l = sizes["w"], sizes["l"]
        body = w - 0.056 - 0.0672 * max(0.69 - w, 0)
        segment = 2000 * (l - 0.0592) / body + 2 * 188.2 / (body + 1.41)
        assert value == pytest.approx(resarray.units(sizes)[group] * segment, rel=0.01), (cell, group)


def test_cascode_divides_the_plain_output_conductance_by_its_gain(tmp_path):
    # 100 nA a unit at tt; the plain mirror is read at the drain voltage that its units have under the cascode
    sizes = params("mirror_pc12")
    parsed = mirror.parse(sizes)
    unit, current = parsed.units.index(parsed.names[1]), 100e-9
    device = f"@m.xm.x{unit}_0_c.m{PMOS}"
    cascoded = f"""* cascoded pmos mirror, two output voltages
{spice.models("tt")}
{mirror.netlist("cascoded", sizes)}
vdd vdd 0 {VDD}
iin in 0 {current}
ibias bias 0 {current}
xm in out bias vdd cascoded
vout out 0 1.0
.control
op
let low = i(vout)
let drain = v(xm.n{unit}_0_0)
let gm = {device}[gm]
let gds = {device}[gds]
echo "cascoded low $&low"
echo "cascoded drain $&drain"
echo "cascoded gm $&gm"
echo "cascoded gds $&gds"
alter vout 1.5
op
let high = i(vout)
echo "cascoded high $&high"
.endc
.end
"""
    found = dict(measure.records(spice.run(cascoded, tmp_path / "cascoded"), "cascoded", 1))
    low, high, drain, gm, gds = (found[name] for name in ("low", "high", "drain", "gm", "gds"))

    plain = f"""* plain pmos mirror around that drain voltage
{spice.models("tt")}
{mirror.netlist("plain", dict(sizes, form="plain"))}
vdd vdd 0 {VDD}
iin in 0 {current}
xm in out vdd plain
vout out 0 {drain - 0.01}
.control
op
let below = i(vout)
echo "plain below $&below"
alter vout {drain + 0.01}
op
let above = i(vout)
echo "plain above $&above"
.endc
.end
"""
    found = dict(measure.records(spice.run(plain, tmp_path / "plain"), "plain", 1))
    below, above = found["below"], found["above"]
    cascode_conductance = abs(high - low) / 0.5
    plain_conductance = abs(above - below) / 0.02
    assert plain_conductance / cascode_conductance > 30
    assert cascode_conductance == pytest.approx(plain_conductance / (gm / gds), rel=0.5)


# hand equations of the oscillator

OSCILLATOR = Path(__file__).parents[2] / "cells" / "vco.spice"
TRIM = 3
CONTROLS = (1.22, 1.30)
SAMPLES = 40
PLAN_PTAT = {0: 0.852, 100: 1.491}
PLAN_TOLERANCE = 0.001
PLAIN_TC1 = -1.47e-3
KIT_TC2 = 2.7e-6


def inside(ratio, low, high):
    """Whether a hand-over-simulated ratio lies from low to high, bounds included."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
        raise ValueError(f"the ratio {ratio!r} is not a finite number")
    return low <= ratio <= high


def test_agreement_bounds_hold_to_the_limit_and_fail_past_it():
    assert inside(1.0, 0.7, 1.3) and inside(0.7, 0.7, 1.3) and inside(1.3, 0.7, 1.3)
    for ratio in (0.6999, 1.3001, 2.0, 0.5):
        assert not inside(ratio, 0.7, 1.3)
    assert inside(1.0499, 0.95, 1.05) and not inside(1.0501, 0.95, 1.05) and not inside(0.9499, 0.95, 1.05)
    for garbled in (float("nan"), float("inf"), None, "1.0", True):
        with pytest.raises(ValueError):
            inside(garbled, 0.7, 1.3)


def simulation_header(temp=27, mismatch=0, seed=1, process="tt", passives="typical"):
    return spice.header(process, passives, temp, mismatch, seed)


def oscillator(temp):
    """The schematic with the layout's ring wiring and every xhigh_po scaled for temp, under its header and the rtc of that temperature."""
    head = simulation_header(temp)
    netlist, count = kit.rewrite(schematic.wired(OSCILLATOR.read_text(), hand.sizes()[0]["ring_wiring"]))
    assert count == sum(sum(params["groups"].values()) for params in sizes_table().values() if params["generator"] == "resarray")
    return f"{head}.param rtc = {kit.rtc(head, temp):.6f}\n{netlist}"


def bench(temp, control, trim=TRIM):
    bits = [VDD * (trim >> bit & 1) for bit in range(3)]
    return f"""{oscillator(temp)}vdd vdd 0 {VDD}
vss vss 0 0
vctl vctrl 0 {control}
vt0 trim0 0 {bits[0]}
vt1 trim1 0 {bits[1]}
vt2 trim2 0 {bits[2]}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss 50f
"""


OPERATING = f"""let summing = abs(@m.xdut.xsum_mirror0.x0_0.m{PMOS}[id])
let copy = abs(@m.xdut.xptat_copy0.x1_1.m{NMOS}[id])
let core = abs(@m.xdut.xcore_mirror0.x0.m{PMOS}[id])
"""


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    """{control: (frequency, summing, copy, core, supply)} at tt and trim 3, each from one release of the held ring."""
    folder = tmp_path_factory.mktemp("ring")
    points = "".join(f"""alter vctl dc = {control}
op
{OPERATING}echo "point {index} $&summing $&copy $&core"
tran 20n 60u 0 50n
wrdata ring_{index} v(out) i(vdd)
""" for index, control in enumerate(CONTROLS))
    # at the default reltol of 1e-3 the output inverters' fast edges make the mean supply current of a
    # run wander by about 5 % with the control voltage, and at 1e-4 it follows a straight line
    deck = f"""* ring released from .ic at two control voltages
{bench(27, CONTROLS[0])}.options reltol=1e-4
.ic v(xdut.n1)=0 v(xdut.n2)={VDD} v(xdut.n3)=0 v(xdut.n4)={VDD} v(xdut.n5)=0
.control
{points}.endc
.end
"""
    found = {index: values for index, *values in measure.records(spice.run(deck, folder), "point", 3)}
    results = {}
    for index, control in enumerate(CONTROLS):
        times, values = measure.parse_columns((folder / f"ring_{index}").read_text(), ["out", "idd"])
        frequency = measure.frequency(times, values["out"], VDD)
        assert frequency is not None, f"no oscillation at {control} V"
        edges = [edge for edge in measure.crossings(times, values["out"], VDD / 2) if edge > 20e-6]
        supply = -measure.mean_over_periods(times, values["idd"], edges)
        results[control] = (frequency, *found[str(index)], supply)
        print(f"hand ring {control} V: {frequency / 1e3:.2f} kHz, summing {found[str(index)][0] * 1e9:.2f} nA, "
              f"copy {found[str(index)][1] * 1e9:.2f} nA, core {found[str(index)][2] * 1e9:.2f} nA, supply {supply * 1e9:.1f} nA")
    return results


def at_target(ring, target=200e3):
    """Each figure of the ring interpolated to the control voltage where it runs at target."""
    (low, first), (high, second) = sorted(ring.items())
    share = (target - first[0]) / (second[0] - first[0])
    assert -0.5 < share < 1.5, f"{target} Hz lies far outside {first[0]:.0f} to {second[0]:.0f} Hz"
    return low + share * (high - low), [a + share * (b - a) for a, b in zip(first, second)]


def test_ring_frequency_follows_the_hand_equation(ring):
    frequency, summing, *_ = ring[CONTROLS[1]]
    parts = hand.capacitance_parts()
    capacitance = sum(parts.values())
    expected = hand.frequency(2 * summing, capacitance, VDD)
    ratio = expected / frequency
    print(f"hand node C {capacitance * 1e15:.2f} fF (" + ", ".join(f"{name} {value * 1e15:.2f}" for name, value in parts.items()) + ")")
    print(f"hand ring at {CONTROLS[1]} V: hand {expected / 1e3:.2f} kHz from I = {2 * summing * 1e9:.1f} nA, simulated {frequency / 1e3:.2f} kHz, ratio {ratio:.3f}")
    assert inside(ratio, 0.7, 1.3)


def test_share_at_200_khz_follows_the_hand_share(ring):
    control, (frequency, summing, copy, core, supply) = at_target(ring)
    expected = hand.share("tt")[TRIM]
    ratio = expected / (copy / summing)
    print(f"hand share at tt, trim {TRIM}, {control:.4f} V: hand {expected:.4f}, simulated {copy / summing:.4f} "
          f"(copy {copy * 1e9:.2f} nA over {summing * 1e9:.2f} nA), ratio {ratio:.3f}")
    assert inside(ratio, 0.7, 1.3)


def test_supply_current_at_200_khz_follows_the_hand_budget(ring):
    control, (frequency, summing, copy, core, supply) = at_target(ring)
    items = hand.current_budget(hand.corner("tt"), TRIM)
    total = sum(items.values())
    for name, value in items.items():
        print(f"hand budget {name}: {value * 1e9:.1f} nA")
    ratio = total / supply
    print(f"hand budget at tt, trim {TRIM}, {control:.4f} V: hand {total * 1e9:.1f} nA, simulated {supply * 1e9:.1f} nA, ratio {ratio:.3f}")
    assert inside(ratio, 0.7, 1.3)


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    """{temp: {name: value}} of the core and the tuning branch at tt, trim 3 and the design's vctrl, one deck a temperature."""
    folder = tmp_path_factory.mktemp("operating")
    control = hand.sizes()[0]["vctrl"]
    found = {}
    for temp in (0, 27, 100):
        deck = f"""* core and tuning branch at {temp} C
{bench(temp, control)}.control
op
{OPERATING}let tuning = @m.xdut.xtune0.x0.m{NMOS}[id]
echo "core {temp} $&core $&tuning"
echo "nodes {temp} $&v(xdut.rb) $&v(xdut.rt) $&v(xdut.ts) $&v(xdut.tr)"
.endc
.end
"""
        text = spice.run(deck, folder / str(temp))
        (_, core, tuning), = measure.records(text, "core", 2)
        (_, rb, rt, ts, tr), = measure.records(text, "nodes", 4)
        found[temp] = {"core": core, "tuning": tuning, "rb": rb, "rt": rt, "ts": ts, "tr": tr}
    return found


def test_ptat_core_follows_the_hand_current_and_its_temperature_ratio(operating):
    simulated = {temp: values["core"] for temp, values in operating.items()}
    tt = hand.corner("tt")
    expected = hand.core_current(TRIM, tt)
    ratio = hand.core_current(TRIM, tt, temp=100) / hand.core_current(TRIM, tt, temp=0)
    measured = simulated[100] / simulated[0]
    print(f"hand n = {hand.SLOPE} (the plan's 76 mV for n UT ln 8 at 27 C), K = 8, RB = {hand.rb(TRIM) / 1e6:.4f} Mohm at trim {TRIM}")
    print(f"hand core current at 27 C: hand {expected * 1e9:.2f} nA, simulated {simulated[27] * 1e9:.2f} nA, ratio {expected / simulated[27]:.3f}")
    print(f"hand I(100 C) / I(0 C): hand {ratio:.4f}, simulated {measured:.4f} ({simulated[0] * 1e9:.2f} and {simulated[100] * 1e9:.2f} nA), "
          f"miss {(measured / ratio - 1) * 100:+.2f} %")
    # the pair's slope factor falls from 1.56 at 0 C to 1.48 at 100 C, which a constant n does not follow (about 5 % here)
    assert inside(measured / ratio, 0.9, 1.1)
    assert inside(expected / simulated[27], 0.7, 1.3)


def test_triode_devices_follow_the_operating_point(operating):
    """The triode pair of RB and the tuning chain against their simulated voltage over current, and the branch drift."""
    tt, table = hand.corner("tt"), sizes_table()
    tuning = operating[27]["tuning"]
    for temp, values in operating.items():
        pair = (values["rb"] - values["rt"]) / values["core"]
        chain = values["tr"] / values["tuning"]
        expected_pair = hand.rb_parts(TRIM, temp, table=table)["triode pair"]
        expected_chain = hand.tuning_chain(table, temp, tt.vdd, tt.process, values["tuning"])
        print(f"hand triode pair at {temp} C: hand {expected_pair / 1e6:.4f} Mohm, simulated {pair / 1e6:.4f} Mohm; "
              f"tuning chain: hand {expected_chain / 1e6:.4f} Mohm, simulated {chain / 1e6:.4f} Mohm")
        assert inside(expected_pair / pair, 0.95, 1.05)
        assert inside(expected_chain / chain, 0.95, 1.05)

    # vctrl held where the branch carries the simulated 27 C current
    hand_drift = hand.branch_current(tuning, 100, tt, table) / hand.branch_current(tuning, 0, tt, table) - 1
    simulated_drift = operating[100]["tuning"] / operating[0]["tuning"] - 1
    print(f"hand tuning branch drift at {tuning * 1e9:.2f} nA: hand {hand_drift * 100:+.2f} %, simulated {simulated_drift * 100:+.2f} % "
          f"({operating[0]['tuning'] * 1e9:.2f} to {operating[100]['tuning'] * 1e9:.2f} nA); "
          f"hand vctrl {hand.control_voltage(tuning, 27, tt, table):.4f} V against {hand.sizes()[0]['vctrl']} V")
    assert abs(hand_drift - simulated_drift) <= 0.015


def test_summing_diode_sigma_follows_the_hand_mismatch_term(tmp_path):
    _, table = schematic.read(Path(__file__).parents[2] / "cells" / "vco_sizes.toml")
    params = {key: value for key, value in table["sum_mirror"].items() if key not in ("generator", "instances")}
    params = dict(params, branches={"sp": params["branches"]["sp"]}, series={"sp": params["series"]["sp"]})
    diode = mirror.netlist("diode", params)
    terms, total = hand.mismatch_budget()
    tt = hand.corner("tt")
    summing = hand.starving_current(tt.target, hand.node_capacitance(), tt.vdd) / 2

    def run(folder, mismatch, seed, source):
        deck = f"""* summing diode alone
{simulation_header(27, mismatch, seed)}{diode}vdd vdd 0 {VDD}
xd sp vdd diode
{source}
.control
op
let gate = v(sp)
let current = abs(i(vsp))
echo "diode $&gate $&current"
.endc
.end
"""
        (gate, current), = measure.records(spice.run(deck, folder), "diode", 2, names=0)
        return gate, current

    gate, _ = run(tmp_path / "nominal", 0, 1, f"vsp sp sense 0\nisp sense 0 {summing!r}")
    currents = [run(tmp_path / str(seed), 1, seed, f"vsp sp 0 {gate!r}")[1] for seed in range(1, SAMPLES + 1)]
    assert len(set(currents)) == SAMPLES
    sigma = statistics.stdev(currents) / statistics.mean(currents)
    expected = terms["summing diode"].sigma
    for name, term in terms.items():
        print(f"hand mismatch {name}: current sigma {term.sigma * 100:.3f} %, weight {term.weight:.3f} x {term.count}, in f {term.frequency * 100:.3f} %")
    print(f"hand frequency sigma {total * 100:.3f} %")
    print(f"hand summing diode at {summing * 1e9:.1f} nA: hand {expected * 100:.3f} %, simulated {sigma * 100:.3f} % over {SAMPLES} seeds, ratio {expected / sigma:.3f}")
    assert inside(expected / sigma, 0.7, 1.3)


def test_frequency_equation_and_its_inverse():
    assert hand.frequency(150e-9, 45e-15, 3.3) == pytest.approx(150e-9 / (5 * 45e-15 * 3.3))
    assert hand.frequency(150e-9, 45e-15, 3.3, stages=7) == pytest.approx(150e-9 / (7 * 45e-15 * 3.3))
    assert hand.starving_current(200e3, 45e-15, 3.3) == pytest.approx(200e3 * 5 * 45e-15 * 3.3)
    for current, capacitance, vdd in ((0, 45e-15, 3.3), (-1e-7, 45e-15, 3.3), (1e-7, 0, 3.3), (1e-7, 45e-15, float("nan")),
                                      (1e-7, 45e-15, float("inf")), (True, 45e-15, 3.3), ("1e-7", 45e-15, 3.3), (None, 45e-15, 3.3)):
        with pytest.raises(ValueError, match="not a positive number"):
            hand.frequency(current, capacitance, vdd)
    for stages in (4, 1, 5.0, True):
        with pytest.raises(ValueError, match="stages"):
            hand.frequency(1e-7, 45e-15, 3.3, stages)


def test_node_capacitance_follows_the_kit_mim_and_oxide():
    # cap_mim_m3_1: 2.00 fF/um2 over the plate grown by 0.15 um, and 2.23 or 1.78 fF/um2 grown by 0.245 or 0.055 um
    assert hand.mim_capacitance(4, 4) == pytest.approx(2.00e-15 * 4.15 ** 2, rel=1e-9)
    assert hand.mim_capacitance(4, 4, "high") == pytest.approx(2.23e-15 * 4.245 ** 2, rel=1e-6)
    assert hand.mim_capacitance(4, 4, "low") == pytest.approx(1.78e-15 * 4.055 ** 2, rel=1e-6)
    assert hand.mim_capacitance(4, 8) > hand.mim_capacitance(8, 4) * 0.999

    # 5 V devices: epsrox 3.9, toxe 11.6 nm (nfet) and 11.75 nm (pfet) in every bin
    assert hand.oxide("n", 0.42, 6) == pytest.approx(3.9 * 8.8541878128e-12 / 11.6e-9)
    assert hand.oxide("p", 4, 0.5) == pytest.approx(3.9 * 8.8541878128e-12 / 11.75e-9)
    parts = hand.capacitance_parts()
    stage = (2 * 4 * 0.5 * 3.9 * 8.8541878128e-12 / 11.75e-9 + 0.42 * 6 * 3.9 * 8.8541878128e-12 / 11.6e-9) * 1e-12
    assert parts["gate"] > 6 / 5 * stage / 2 and parts["gate"] < 1.3 * stage
    assert parts["drain"] < 0.1 * parts["gate"]
    print("hand node C: " + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in parts.items()))
    assert hand.node_capacitance("high") > hand.node_capacitance() > hand.node_capacitance("low")


def test_bins_follow_ngspice_bounds_at_their_edges():
    assert hand.card("n", 0.42, 20)["lmin"] == "8E-6"
    assert hand.card("n", 0.42, 8)["lmin"] == "8E-6"
    assert hand.card("n", 0.42, 7.999)["lmax"] == "8E-6"
    assert hand.card("n", 3, 2)["wmin"] == "3E-6"
    assert hand.card("n", 2.999, 2)["wmax"] == "3E-6"
    for width, length in ((0.41, 20), (4, 0.49), (2000, 20)):
        with pytest.raises(ValueError, match="bins hold"):
            hand.card("n", width, length)
    with pytest.raises(ValueError, match="not n or p"):
        hand.card("x", 1, 1)


def test_ptat_current_is_n_ut_ln_k_over_rb():
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert hand.thermal_voltage(27) == pytest.approx(ut)
    assert hand.ptat_current(1e6, 8, 1.4, 27) == pytest.approx(1.4 * ut * math.log(8) / 1e6)
    assert hand.ptat_current(1e6, temp=100) / hand.ptat_current(1e6, temp=0) == pytest.approx(373.15 / 273.15)
    for rb, k, n in ((0, 8, 1.4), (-1e6, 8, 1.4), (1e6, 1, 1.4), (1e6, 0.5, 1.4), (1e6, 8, 0), (float("nan"), 8, 1.4)):
        with pytest.raises(ValueError):
            hand.ptat_current(rb, k, n)
    for temp in (-273.15, -300, float("nan"), None):
        with pytest.raises(ValueError, match="not a temperature"):
            hand.ptat_current(1e6, temp=temp)


def plan_misses():
    """(0 C, 100 C) distance of the hand I_P ratio at typical rs from the plan's 0.852 and 1.491."""
    rs = hand.sheet_resistance()
    return tuple(hand.ptat_ratio(temp, rs) - PLAN_PTAT[temp] for temp in (0, 100))


def test_ptat_ratio_follows_the_plan_with_the_kit_coefficient():
    rs = hand.sheet_resistance()
    cold, hot = (hand.ptat_ratio(temp, rs) for temp in (0, 100))
    print(f"hand I_P / I_P(27 C) at rs {rs:g}: 0 C {cold:.4f} (plan 0.852), 100 C {hot:.4f} (plan 1.491), 100 C over 0 C {hot / cold:.4f}")
    assert hand.ptat_ratio(27, rs) == pytest.approx(1)
    assert all(abs(miss) < PLAN_TOLERANCE for miss in plan_misses())


def test_ptat_ratio_misses_the_plan_with_the_plain_coefficient(monkeypatch):
    monkeypatch.setattr(kit, "body_coefficients", lambda rs: (PLAIN_TC1, KIT_TC2))
    cold, hot = plan_misses()
    print(f"hand I_P ratio with tc1 = {PLAIN_TC1:g}: 0 C misses by {cold:+.4f}, 100 C by {hot:+.4f}")
    assert abs(cold) > 10 * PLAN_TOLERANCE and abs(hot) > 100 * PLAN_TOLERANCE


def test_sag_is_the_distance_below_the_line_at_50_c():
    assert hand.sag(lambda temp: 1 + 0.01 * temp) == pytest.approx(0)
    assert hand.sag(lambda temp: 1 - 1e-5 * (temp - 50) ** 2) == pytest.approx(-0.025)
    assert hand.sag(lambda temp: 1 + 1e-5 * (temp - 50) ** 2) == pytest.approx(0.025)
    found = {}
    for res in ("low", "typical", "high"):
        rs = hand.sheet_resistance(res)
        found[res] = hand.sag(lambda temp: hand.ptat_ratio(temp, rs))
        print(f"hand I_P sag at 50 C, res {res} (rs {rs:g}): {found[res] * 100:.2f} %")
    # the plan's 3.1 % is the res high figure
    assert found["typical"] == pytest.approx(0.0274, abs=0.0005)
    assert found["high"] == pytest.approx(0.031, abs=0.0005)
    assert found["low"] < found["typical"] < found["high"]
    for garbled in (lambda temp: float("nan"), lambda temp: 0, lambda temp: None, lambda temp: "1"):
        with pytest.raises(ValueError, match="the function gives"):
            hand.sag(garbled)


def test_rb_is_the_parallel_strings_and_the_triode_pair():
    table = sizes_table()
    assert hand.trim_steps(table) == ((11,), {2: 10, 1: 19, 0: 38})
    assert [hand.rb_segments(code) for code in range(8)] == [
        (11,), (11, 38), (11, 19), (11, 19, 38), (11, 10), (11, 10, 38), (11, 10, 19), (11, 10, 19, 38)]
    values = [hand.rb(code) for code in range(8)]
    assert all(lower < higher for higher, lower in zip(values, values[1:]))
    assert hand.rb(0, temp=100) < hand.rb(0, temp=0)

    # 0.35 x 80 segments of the kit's body and heads, the switches in series with their strings
    body = 0.35 - 0.056 - 0.0672 * 0.34
    segment = 2000 * (80 - 0.0592) / body + 2 * 188.2 / (body + 1.41)
    switch = hand.on_resistance(table, "core_trim", "s1", 3.3, 25)
    assert hand.rb_parts(0, temp=25)["strings"] == pytest.approx(11 * segment, rel=1e-6)
    parallel = 1 / (1 / (11 * segment) + sum(1 / (count * segment + switch) for count in (10, 19, 38)))
    assert hand.rb_parts(7, temp=25)["strings"] == pytest.approx(parallel, rel=1e-6)
    assert 1e3 < switch < 1e4
    for code in (8, -1, True, 3.0, None):
        with pytest.raises(ValueError, match="trim code"):
            hand.rb_segments(code)


def sizes_table():
    return schematic.read(Path(__file__).parents[2] / "cells" / "vco_sizes.toml")[1]


def replace(name, key, value):
    return lambda table: table[name].update({key: value})


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("core_trim"), "no \\[core_trim\\]"),
    (lambda table: table.pop("core_tri"), "no \\[core_tri\\]"),
    (replace("core_rb", "instances", ["rt vss rt s4 rt s2 rt s9 vss"]), "string c of RB runs from rt to s9, which is neither vss nor a trim switch"),
    (replace("core_rb", "instances", ["rt vss vss s4 rt s2 rt s1 vss"]), "string a of RB runs from vss to s4 and does not reach rt"),
    (replace("core_rb", "instances", ["rt vss rt s4 rt s2 rt vss vss"]), "switch s1 on s1 switches no string"),
    (replace("core_rb", "instances", ["rt vss rt s4 rt s1 rt s1 vss"]), "switch s1 takes strings b and c"),
    (replace("core_trim", "instances", ["s4 s2 s1 trim2 trim1 trim1 vss"]), "trim1 drives switches s2 and s1"),
    (replace("core_trim", "instances", ["s4 s2 s1 trim2 trim1 vdd vss"]), "driven by vdd, not by trim0 to trim2"),
    (replace("core_trim", "instances", ["s4 s2 s1 trim2 trim1 trim3 vss"]), "driven by trim3"),
    (replace("core_trim", "sources", {"s1": "s2"}), "switch s1 of \\[core_trim\\] runs from s1 to s2, not to vss"),
    (lambda table: table.update(core_trim=dict(table["core_trim"], branches={"s4": 1, "s2": 1}, gates={"s4": "trim2", "s2": "trim1"},
                                               instances=["s4 s2 trim2 trim1 vss"]),
                                core_rb=dict(table["core_rb"], instances=["rt vss rt s4 rt s2 rt vss vss"])),
     "the switches take trim1, trim2, not trim0 to trim2"),
    (lambda table: table.update(core_rb=dict(table["core_rb"], groups={"a": 10, "b": 19, "c": 38}, instances=["rt s4 rt s2 rt s1 vss"])),
     "RB has no fixed string"),
    (replace("core_rb", "taps", {"c": [19]}), "has taps"),
    (replace("core_rb", "instances", ["rt vss rt s4 rt s2 rt s1 vss"] * 2), "has 2 instances, not one"),
    (replace("core_rb", "instances", ["rt vss rt s4 rt s2 rt s1"]), "joins 8 nets to 9 ports"),
    (replace("core_rb", "groups", {"f": 11, "a": 10, "b": 19, "c": 0}), "does not read"),
    (replace("core_tri", "instances", ["rb trim0 rt vss"]), "gate on trim0, not vdd"),
    (replace("core_tri", "instances", ["rx vdd rt vss"]), "drains into rx, not the pair's source"),
])
def test_a_trim_network_that_does_not_read_fails(change, message):
    table = sizes_table()
    change(table)
    with pytest.raises(ValueError, match=message):
        hand.rb(3, table=table)


def test_corners_are_read_from_the_limits_and_a_garbled_file_fails(tmp_path):
    found = hand.corners()
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (found["ss_hot"].res, found["ss_hot"].cap, found["ss_hot"].vdd, found["ss_hot"].temp) == ("high", "high", 3.0, 100)
    assert (found["tt"].res, found["tt"].target, found["tt"].cload) == ("typical", 200e3, 50e-15)
    good = (Path(__file__).parents[2] / "signoff" / "vco.limits.toml").read_text()
    for text, message in ((good.replace('res = "high"', 'res = "hot"', 1), "res or cap 'hot'"),
                          (good.replace("f_target = 200e3", "f_target = 0", 1), "not a positive number"),
                          (good.replace("params = {vctrl_min = 0.5, vctrl_max = 2.5, cload = 50e-15, f_target = 200e3}", "", 1), "lacks 'params'"),
                          (good.replace('name = "ss_hot"', 'name = "ss_cold"'), "given twice"),
                          (good.replace("[[corner]]", "[[corners]]"), "gives no corners"),
                          ("[[corner]\n", "cannot read")):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(ValueError, match=message):
            hand.corners(path)
    with pytest.raises(ValueError, match="cannot read"):
        hand.corners(tmp_path / "missing.toml")
    with pytest.raises(ValueError, match="no corner 'nokit'"):
        hand.corner("nokit")


def test_trim_table_spans_the_corners():
    calibrated = hand.trim_table(temp=27)
    own = hand.trim_table()
    for name in calibrated:
        print(f"hand share {name:8s} at 27 C: " + " ".join(f"{value:.3f}" for value in calibrated[name])
              + "  at its own temperature: " + " ".join(f"{value:.3f}" for value in own[name]))
        assert all(low < high for low, high in zip(calibrated[name], calibrated[name][1:]))
    spread = [calibrated[name][TRIM] / calibrated["tt"][TRIM] for name in calibrated]
    print(f"hand share at 27 C against tt: {min(spread):.3f} to {max(spread):.3f} (plan 0.83 to 1.26)")
    assert calibrated["tt"] == own["tt"]
    # the layout's wiring, 45 % of a ring node, does not follow the cap corner, which narrows the spread from
    # the plan's 0.83 to 1.26 to about 0.91 to 1.12
    assert 0.85 < min(spread) < 0.95 and 1.05 < max(spread) < 1.2


def test_current_budget_items_follow_the_starving_current():
    tt = hand.corner("tt")
    items = hand.current_budget(tt, TRIM)
    starving = hand.starving_current(tt.target, hand.node_capacitance(), tt.vdd)
    assert items["ring"] == pytest.approx(2 * starving)
    assert items["summing diode and bias branch"] == pytest.approx(starving)
    assert items["ptat core"] == pytest.approx(2 * items["ptat copy"])
    assert items["output inverters and cload"] > 50e-15 * 3.3 * 200e3
    assert sum(hand.current_budget(hand.corner("ff_hot"), TRIM).values()) > sum(items.values())
    with pytest.raises(ValueError, match="trim code"):
        hand.current_budget(tt, 8)


def test_mismatch_budget_adds_its_terms_as_a_root_sum_square():
    terms, total = hand.mismatch_budget()
    assert total == pytest.approx(math.sqrt(sum(term.frequency ** 2 for term in terms.values())))
    assert terms["starving pmos"].frequency == pytest.approx(terms["starving pmos"].sigma * 0.1 * math.sqrt(5))
    assert terms["bias mirror"].sigma == pytest.approx(terms["summing diode"].sigma)
    assert hand.coefficient("n") == pytest.approx(8.2e-3) and hand.coefficient("p") == pytest.approx(12e-3)
    assert 0.005 < total < 0.025
    assert hand.Term(0.01, 0.5, 4).frequency == pytest.approx(0.01)


def test_kit_expressions_take_the_subcircuit_functions():
    scope = {"a": 4, "b": "{sqrt(a)*2}", "off": 0}
    assert hand.evaluate("sqrt(a) + max(1, 3) + min(2, 5) + abs(-1)", scope) == pytest.approx(8)
    assert hand.evaluate("b", scope) == pytest.approx(4)
    assert hand.evaluate("1 + off*AGAUSS(0, 1, 1)/sqrt(a)", scope) == pytest.approx(1)
    for text, message in (("sqrt(-1)", "math domain"), ("sqrt(AGAUSS(0, 1, 1))", "random draw"), ("max(1)", "max"),
                          ("exp(1)", "function exp is not read"), ("sqrt(4", "not the end"), ("1 + a*GAUSS(0, 1, 1)", "random draw")):
        with pytest.raises(ValueError, match=message):
            hand.evaluate(text, scope)


def fake_kit(tmp_path, monkeypatch, **files):
    """A kit of the real continuous files with some replaced."""
    real = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for path in real.glob("*.spice"):
        if path.stem in files:
            (folder / path.name).write_text(files[path.stem])
        else:
            (folder / path.name).symlink_to(path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


@pytest.mark.parametrize("name, change, message", [
    ("models_capacitors", lambda text: text.replace(".subckt  sky130_fd_pr__cap_mim_m3_1", ".subckt  sky130_fd_pr__cap_mim_m3_9"), "no subcircuit sky130_fd_pr__cap_mim_m3_1"),
    ("models_capacitors", lambda text: text.replace("carea = {sw_cap_mim_ca*wc*lc", "carea = {sw_cap_mim_cx*wc*lc", 1), "sw_cap_mim_cx is not defined"),
    ("models_capacitors", lambda text: text.replace("+ carea = ", "+ cfoo = ", 1), "sets no carea"),
    ("models_capacitors", lambda text: text.replace(".ends sky130_fd_pr__cap_mim_m3_1", "", 1), "has no .ends"),
    ("parameters_cap_nom", lambda text: text.replace("sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {2e-15)", 1), "expected '}', not '\\)'"),
    ("parameters_cap_nom", lambda text: text.replace("sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {-2e-15", 1), "not a positive number"),
])
def test_a_garbled_mim_model_fails(tmp_path, monkeypatch, name, change, message):
    real = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", f"{name}.spice").read_text()
    assert change(real) != real
    fake_kit(tmp_path, monkeypatch, **{name: change(real)})
    with pytest.raises(ValueError, match=message):
        hand.mim_capacitance(4, 4)


def in_card(text, name, old, new):
    """The text with the first old after the card's .model line replaced."""
    start = text.index(f".model {name} ")
    assert old in text[start:]
    return text[:start] + text[start:].replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: in_card(text, "nhv_model.50", "toxe = 1.16E-8", "toxe = 0"), "toxe is 0.0"),
    (lambda text: in_card(text, "nhv_model.50", "epsrox = 3.9", "epsrax = 3.9"), "gives no epsrox"),
    (lambda text: in_card(text, "nhv_model.50", "toxe = 1.16E-8", "toxe = 1.16E-8m"), "unexpected 'm'"),
    (lambda text: text.replace(".subckt  sky130_fd_pr__nfet_g5v0d10v5 ", ".subckt  sky130_fd_pr__nfet_g5v0d10v6 "), "no subcircuit"),
    (lambda text: in_card(text, "nhv_model.51", "lmin = 4E-6 lmax = 8E-6", "lmin = 4E-6 lmax = 2.02E-5"), "2 sky130_fd_pr__nfet_g5v0d10v5 bins"),
    (lambda text: in_card(text, "nhv_model.50", "lmin = 8E-6 lmax = 2.02E-5", "lmin = 8E-6"), "gives no bin bounds"),
])
def test_a_garbled_fet_card_fails(tmp_path, monkeypatch, change, message):
    real = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice").read_text()
    assert change(real) != real
    fake_kit(tmp_path, monkeypatch, models_fet=change(real))
    with pytest.raises(ValueError, match=message):
        hand.oxide("n", 0.42, 20)


@pytest.mark.parametrize("change, message", [
    (lambda text: in_card(text, "nhv_model.50", "mobmod = 0", "mobmod = 1"), "reads mobmod 0 only"),
    (lambda text: in_card(text, "nhv_model.50", "tempmod = 0", "tempmod = 1"), "reads tempmod 0 only"),
    (lambda text: in_card(text, "nhv_model.50", "ll = 0", "ll = 1E-9"), "sets ll"),
    (lambda text: in_card(text, "nhv_model.50", "ndep = 1.7E17", "ngep = 1.7E17"), "gives no ndep"),
    (lambda text: in_card(text, "nhv_model.50", "wkt1 = -2.426118E-8", "wkt1 = -2.426118E-8x"), "unexpected 'x'"),
])
def test_a_garbled_card_fails_the_device_at_temperature(tmp_path, monkeypatch, change, message):
    real = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice").read_text()
    assert change(real) != real
    fake_kit(tmp_path, monkeypatch, models_fet=change(real))
    with pytest.raises(ValueError, match=message):
        hand.threshold_at("n", 0.42, 20, 100)


def test_binned_cards_follow_the_bins_own_terms():
    # the 0.42/20 bin: kt1 -0.338429 with wkt1 -2.426118e-8 over Weff = 0.42 um less twice wint 2.1346e-8 at tt
    weff = 0.42e-6 - 2 * 2.1346e-8
    found = hand.device_bin("n", 0.42, 20)
    assert found.values["kt1"] == pytest.approx(-0.338429 - 2.426118e-8 / weff)
    assert found.weff == pytest.approx(weff) and found.leff == pytest.approx(20e-6 - 2 * 7.6507e-8)
    cold, hot = hand.threshold_at("n", 0.42, 20, 0), hand.threshold_at("n", 0.42, 20, 100)
    assert cold - hot == pytest.approx(-found.values["kt1"] * 100 / 303.15)
    assert hand.threshold_at("n", 0.42, 20, 27, "ss") - hand.threshold_at("n", 0.42, 20, 27, "ff") > 0.03
    assert hand.threshold_at("n", 2, 2, 27, source=0.3) > hand.threshold_at("n", 2, 2, 27) + 0.1
    assert hand.beta_at("n", 0.42, 20, 100) < hand.beta_at("n", 0.42, 20, 0)


def test_hand_figures_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for figure in (lambda: hand.mim_capacitance(4, 4), lambda: hand.oxide("n", 2, 20), lambda: hand.rb(3), lambda: hand.coefficient("p")):
        with pytest.raises(ValueError, match="does not hold sky130A"):
            figure()
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    with pytest.raises(ValueError, match="the kit has no"):
        hand.mim_capacitance(4, 4)


def test_ptat_floor_at_ff_hot_follows_the_hand_share(tmp_path):
    """The top code's floor at vctrl_min, ff_hot: 200 kHz times the corner's share.

    The plan gives it as about 360 kHz times tt's share from the strings' coefficient alone, and the triode pair,
    which rises with temperature, brings it down to about 323 kHz.
    """
    ff_hot = hand.corner("ff_hot")
    shares, typical = hand.share(ff_hot), hand.share("tt", temp=27)
    floor = ff_hot.target * shares[7]
    assert ff_hot.res == ff_hot.cap
    head = simulation_header(ff_hot.temp, process=ff_hot.process, passives=ff_hot.res)
    netlist, _ = kit.rewrite(schematic.wired(OSCILLATOR.read_text(), hand.sizes()[0]["ring_wiring"]))
    deck = f"""* ptat floor at ff_hot, trim code 7
{head}.param rtc = {kit.rtc(head, ff_hot.temp):.6f}
{netlist}vdd vdd 0 {ff_hot.vdd}
vss vss 0 0
vctl vctrl 0 0.5
vt0 trim0 0 {ff_hot.vdd}
vt1 trim1 0 {ff_hot.vdd}
vt2 trim2 0 {ff_hot.vdd}
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss 50f
.ic v(xdut.n1)=0 v(xdut.n2)={ff_hot.vdd} v(xdut.n3)=0 v(xdut.n4)={ff_hot.vdd} v(xdut.n5)=0
.control
tran 20n 200u 0 100n
wrdata floor v(out)
.endc
.end
"""
    spice.run(deck, tmp_path)
    times, values = measure.parse_columns((tmp_path / "floor").read_text(), ["out"])
    simulated = measure.frequency(times, values["out"], ff_hot.vdd)
    hot, cool = hand.rb_parts(7, ff_hot.temp, ff_hot.res, vdd=ff_hot.vdd, process=ff_hot.process), hand.rb_parts(7, 27)
    pair = sum(hot.values()) / hot["strings"] / (sum(cool.values()) / cool["strings"])
    print(f"floor at ff_hot, code 7: hand {floor / 1e3:.1f} kHz, simulated {simulated / 1e3:.1f} kHz, "
          f"{floor / typical[7] / 1e3:.0f} kHz times the share at tt, {floor / typical[7] * pair / 1e3:.0f} kHz without the triode pair")
    assert inside(floor / simulated, 0.7, 1.3)
    assert inside(floor / typical[7] * pair / 360e3, 0.9, 1.1)


# temperature drift

DRIFT_BOUND = 0.025
SAG_BOUND = 0.003
DRIFT_TEMPS = (27, 0, 50, 100)
CALIBRATION_STEP = 0.1


def agree(hand_values, simulated, bound):
    """Whether every hand figure lies within bound of the simulated figure of the same key, bounds included."""
    if not hand_values or set(hand_values) != set(simulated):
        raise ValueError(f"hand keys {sorted(hand_values)} against simulated {sorted(simulated)}")
    for value in list(hand_values.values()) + list(simulated.values()) + [bound]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    return all(abs(hand_values[key] - simulated[key]) <= bound for key in hand_values)


def test_agreement_holds_to_the_bound_and_fails_past_it():
    assert agree({0: 0.01, 7: -0.02}, {0: 0.035, 7: -0.02}, 0.025)
    assert not agree({0: 0.01, 7: -0.02}, {0: 0.0351, 7: -0.02}, 0.025)
    assert not agree({0: 0.01, 7: -0.02}, {0: 0.01, 7: 0.0051}, 0.025)
    assert not agree({0: 0.0351, 7: -0.02}, {0: 0.01, 7: -0.02}, 0.025)
    for hand_values, simulated in (({}, {}), ({0: 0.01}, {7: 0.01}), ({0: float("nan")}, {0: 0.01}), ({0: 0.01}, {0: None}),
                                   ({0: "0.01"}, {0: 0.01}), ({0: True}, {0: 0.01})):
        with pytest.raises(ValueError):
            agree(hand_values, simulated, 0.025)


def test_drift_parts_combine_into_the_end_drift():
    # (0.25 * 0.8 + 0.75 * 1.05) * 1.02 at 0 C and (0.25 * 1.4 + 0.75 * 0.9) * 0.95 at 100 C
    parts = hand.Drift(0.25, {0: 0.8, 100: 1.4}, {0: 1.05, 100: 0.9}, {0: 1.02, 100: 0.95})
    assert parts.ratio(0) == pytest.approx(1.00725)
    assert parts.ratio(100) == pytest.approx(0.97375)
    assert parts.end == pytest.approx(-0.0335)
    good = {0: 1.0, 100: 1.0}
    for share, ptat, branch in ((0, good, good), (1, good, good), (float("nan"), good, good), (True, good, good), ("0.2", good, good),
                                (0.2, {0: 1.0}, good), (0.2, good, {0: 1.0, 100: -1.0}), (0.2, good, {0: 1.0, 100: float("inf")}),
                                (0.2, None, good)):
        with pytest.raises(ValueError):
            hand.Drift(share, ptat, branch, good)


def test_least_drift_is_the_one_nearest_zero_in_either_order():
    assert hand.least([0.02, -0.01, 0.03]) == 1
    assert hand.least([-0.01, 0.02]) == 0 and hand.least([0.02, -0.01]) == 1
    assert hand.least([0.01, -0.011]) == 0 and hand.least([-0.011, 0.01]) == 1
    assert hand.least([0.01, -0.01]) == 0 and hand.least([-0.01, 0.01]) == 0
    for garbled in ([], [float("nan")], [0.01, None], ["0.01"], [True]):
        with pytest.raises(ValueError):
            hand.least(garbled)


def test_drift_rises_with_the_code_and_the_best_code_is_the_least():
    best = hand.best_codes()
    for name, (code, value) in best.items():
        found = hand.corner(name)
        drifts = [hand.end_drift(trim, found) for trim in range(8)]
        print(f"hand end drift {name:8s} (% of f): " + " ".join(f"{value * 100:+.2f}" for value in drifts)
              + f", best code {code} at {value * 100:+.2f} %")
        assert all(lower < higher for lower, higher in zip(drifts, drifts[1:]))
        assert value == drifts[code] and all(abs(value) <= abs(other) for other in drifts)


def trim_alters(code):
    return "".join(f"alter vt{bit} dc = {VDD * (code >> bit & 1)}\n" for bit in range(3))


def drift_deck(title, body, rtc):
    head = spice.header("tt", "typical")
    netlist, _ = kit.rewrite(schematic.wired(OSCILLATOR.read_text(), hand.sizes()[0]["ring_wiring"]))
    return f"""* {title}
{head}.param rtc = {rtc:.6f}
{netlist}vdd vdd 0 {VDD}
vss vss 0 0
vctl vctrl 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss 50f
.ic v(xdut.n1)=0 v(xdut.n2)={VDD} v(xdut.n3)=0 v(xdut.n4)={VDD} v(xdut.n5)=0
.control
{body}.endc
.end
"""


def ring_frequency(path):
    times, values = measure.parse_columns(path.read_text(), ["out"])
    found = measure.frequency(times, values["out"], VDD)
    assert found is not None, f"no oscillation in {path.name}"
    return found


@pytest.fixture(scope="module")
def drift_run(tmp_path_factory):
    """{code: {temp: {name: value}}} at tt for codes 0, 7 and the hand's best, vctrl set for f_target at 27 C.

    Two transients at 27 C place vctrl by interpolation from the hand's vctrl, then each temperature runs
    an operating point and a transient. Temperature moves by alterparam rtc, reset and option temp.
    """
    folder = tmp_path_factory.mktemp("drift")
    tt = hand.corner("tt")
    head = spice.header("tt", "typical")
    codes = sorted({0, hand.best_code(tt)[0], 7})
    starts = {code: hand.calibrated_control(code, tt) for code in codes}

    body = ""
    for code in codes:
        for index in range(2):
            body += f"{trim_alters(code)}alter vctl dc = {starts[code] + index * CALIBRATION_STEP:.6f}\ntran 20n 60u 0 50n\nwrdata calibrate_{code}_{index} v(out)\n"
    spice.run(drift_deck("calibration at 27 C", body, kit.rtc(head, 27)), folder)
    controls = {}
    for code in codes:
        low, high = (ring_frequency(folder / f"calibrate_{code}_{index}") for index in range(2))
        assert high > low
        controls[code] = starts[code] + (tt.target - low) / (high - low) * CALIBRATION_STEP

    body = ""
    for temp in DRIFT_TEMPS:
        body += f"alterparam rtc = {kit.rtc(head, temp):.6f}\nreset\noption temp = {temp}\n"
        for code in codes:
            body += f"""{trim_alters(code)}alter vctl dc = {controls[code]:.6f}
op
{OPERATING}let tuning = @m.xdut.xtune0.x0.m{NMOS}[id]
echo "drift {code} {temp} $&summing $&copy $&core $&tuning"
tran 20n 60u 0 50n
wrdata drift_{code}_{temp} v(out)
"""
    text = spice.run(drift_deck("drift at 0, 27, 50 and 100 C", body, kit.rtc(head, 27)), folder)
    found = {code: {"vctrl": controls[code]} for code in codes}
    for code, temp, summing, copy, core, tuning in measure.records(text, "drift", 4, names=2):
        found[int(code)][int(temp)] = {"summing": summing, "copy": copy, "core": core, "tuning": tuning,
                                       "frequency": ring_frequency(folder / f"drift_{code}_{temp}")}
    for code in codes:
        assert all(temp in found[code] for temp in DRIFT_TEMPS), f"code {code} lacks a temperature"
        assert abs(found[code][27]["frequency"] / tt.target - 1) < 0.01, f"code {code} misses f_target at 27 C"
    return found


def simulated_parts(run):
    """(share at 27 C, {temp: ratio} of I_P, of the tuning current and of f over the summing current, end drift)."""
    cold, middle, hot = (run[temp] for temp in (0, 27, 100))
    ratio = {temp: {name: run[temp][name] / middle[name] for name in ("copy", "tuning")} for temp in (0, 100)}
    ring = {temp: run[temp]["frequency"] / run[temp]["summing"] / (middle["frequency"] / middle["summing"]) for temp in (0, 100)}
    return (middle["copy"] / middle["summing"], {temp: ratio[temp]["copy"] for temp in ratio},
            {temp: ratio[temp]["tuning"] for temp in ratio}, ring, (hot["frequency"] - cold["frequency"]) / middle["frequency"])


def mirrored(ratios):
    """The same drift with its sign swapped: each ratio reflected about 1."""
    return {temp: 2 - ratio for temp, ratio in ratios.items()}


def test_end_drift_follows_a_plain_ngspice_run_at_tt(drift_run):
    tt = hand.corner("tt")
    predicted, simulated, parts, checks, sagging = {}, {}, {}, [], ({}, {})
    for code, run in drift_run.items():
        found = hand.drift(code, tt)
        parts[code] = found
        predicted[code] = found.end
        share, ptat, branch, ring, simulated[code] = simulated_parts(run)
        print(f"drift tt code {code}: vctrl hand {hand.calibrated_control(code, tt):.4f} V, simulated {run['vctrl']:.4f} V; "
              f"share hand {found.share:.4f}, simulated {share:.4f}")
        rises = {name: (getattr(found, name)[100] / getattr(found, name)[0] - 1, value[100] / value[0] - 1)
                 for name, value in (("ptat", ptat), ("branch", branch), ("ring", ring))}
        print("  100 C over 0 C, less 1: " + "; ".join(f"{name} hand {hand_value * 100:+.2f} %, simulated {simulated_value * 100:+.2f} %"
                                                     for name, (hand_value, simulated_value) in rises.items()))
        print(f"  end drift f(100 C) - f(0 C): hand {predicted[code] * 100:+.2f} %, simulated {simulated[code] * 100:+.2f} % of f(27 C) "
              f"({run[0]['frequency'] / 1e3:.2f}, {run[27]['frequency'] / 1e3:.2f}, {run[100]['frequency'] / 1e3:.2f} kHz)")
        curved = hand.drift(code, tt, temps=(0, 50, 100))
        sags = {"I_P": (hand.sag(lambda temp: curved.ptat[temp]), hand.sag(lambda temp: run[temp]["copy"])),
                "f": (hand.sag(curved.ratio), hand.sag(lambda temp: run[temp]["frequency"]))}
        sagging[0][code], sagging[1][code] = sags["f"]
        print("  sag at 50 C: " + "; ".join(f"{name} hand {hand_value * 100:+.3f} %, simulated {simulated_value * 100:+.3f} %"
                                           for name, (hand_value, simulated_value) in sags.items()))
        checks.append(inside(hand.calibrated_control(code, tt) / run["vctrl"], 0.9, 1.1))
        # the hand's ring coefficient reads about 1.3 times the simulated one, so this catches a factor of 2 or a sign
        checks.append(inside(rises["ring"][0] / rises["ring"][1], 0.6, 1.6))
    assert all(checks)
    assert agree(predicted, simulated, DRIFT_BOUND)
    # the frequency's sag only, because the hand I_P sags about 1 % more than the simulated copy. The pair's
    # voltage falls from 1.56 to 1.48 times UT ln K between 0 and 100 C in the kit, which a constant n does not follow.
    assert agree(*sagging, SAG_BOUND)

    # the same comparison fails once the hand's branch drift or its PTAT drift has its sign swapped
    for name in ("branch", "ptat"):
        swapped = {code: hand.Drift(found.share, *[mirrored(getattr(found, part)) if part == name else getattr(found, part)
                                                   for part in ("ptat", "branch", "ring")]).end
                   for code, found in parts.items()}
        print(f"drift tt with the {name} drift swapped: " + ", ".join(f"code {code} {value * 100:+.2f} %" for code, value in swapped.items()))
        assert not agree(swapped, simulated, DRIFT_BOUND)


# expected periods of the benches' windows

def test_the_hand_period_follows_the_tuning_curve_within_the_windows_room():
    # tuning at tt, code 0, on the extracted layout (signoff run --only spec at b82142b): 25.692 kHz at 0.5 V,
    # 250.11 kHz at 1.5 V, 502.09 kHz at 2.5 V
    corner = hand.corner("tt")
    for control, frequency in ((0.5, 25.692e3), (1.5, 250.11e3), (2.5, 502.09e3)):
        assert hand.ring_period(control, 0, corner) * frequency == pytest.approx(1, abs=0.1)


def test_the_period_falls_with_control_and_code_and_the_slowest_has_the_branch_off():
    corner = hand.corner("ss_cold")
    periods = [hand.ring_period(control, 0, corner) for control in (0.5, 1.0, 1.5, 2.5)]
    assert periods == sorted(periods, reverse=True) and len(set(periods)) == 4
    assert hand.ring_period(1.5, 7, corner) < hand.ring_period(1.5, 0, corner)
    assert hand.slowest_period(0, corner) > periods[0]
    assert hand.slowest_period(0, corner, temp=100.0) < hand.slowest_period(0, corner, temp=0.0)


def test_the_branch_carries_nothing_below_its_least_current():
    corner = hand.corner("tt")
    assert hand.branch_at(0.05, 27.0, corner) == 0.0
    assert 0 < hand.branch_at(1.5, 27.0, corner) < 1e-6


@pytest.mark.parametrize("control", [0, -0.5, float("nan"), "1.5"])
def test_a_bad_control_has_no_hand_period(control):
    with pytest.raises(hand.HandError):
        hand.ring_period(control, 0, hand.corner("tt"))
