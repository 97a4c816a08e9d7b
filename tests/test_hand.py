"""Bench figures against hand calculations, on the schematic netlists at tt."""

import math
import os
import statistics
from pathlib import Path

import pytest

from enalp import caparray, hand, kit, measure, mirror, resarray, spice, stage, vco
from enalp.build import instances

SIZES = Path(__file__).parents[1] / "cells" / "primitives.toml"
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
    title, body = (Path(__file__).parents[1] / "benches" / "primitives" / bench).read_text().split("\n", 1)
    netlists = "\n".join(generator.netlist(name, params) for name, generator, params in instances(SIZES) if name in cells)
    deck = f"{title}\n{spice.models('tt')}\n{netlists}\n.param vdd={VDD}\n{body}"
    return spice.run(deck, folder)


def test_mim_groups_follow_the_kit_area(tmp_path):
    # the kit's continuous model at tt: 2.00 fF/um2 over the plate grown by 0.15 um in w and in l
    text = bench_on_schematics("caparray.sp", {"cap_match", "cap_ring"}, tmp_path)
    found = {(cell, group): value for cell, group, value in measure.records(text, "caparray", 1, names=2)}
    width, length = params("cap_match")["unit"]
    unit = 2.00e-15 * (width + 0.15) * (length + 0.15)
    assert len(found) == 7
    for (cell, group), value in found.items():
        count = caparray.units(params(cell))[group]
        assert value == pytest.approx(count * unit, rel=0.005), (cell, group)
    assert measure.group_ratio_error_pct({group: (value, 8) for (cell, group), value in found.items() if cell == "cap_match"}) < 0.01


def test_xhigh_po_groups_follow_the_sheet_and_head_resistance(tmp_path):
    # the kit's continuous model at tt: body rs (l - 0.0592) / w_body with w_body = w - 0.056, less
    # 0.0672 (0.69 - w) for current crowding below 0.69 um, and a head of 188.2 / (w_body + 1.41) at each end
    text = bench_on_schematics("resarray.sp", {"res_rb", "res_w069"}, tmp_path)
    found = measure.records(text, "resarray", 1, names=2)
    assert len(found) == 4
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

OSCILLATOR = Path(__file__).parents[1] / "cells" / "vco.spice"
TRIM = 3
CONTROLS = (1.30, 1.35)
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
    """The schematic with every xhigh_po scaled for temp, under its header and the rtc of that temperature."""
    head = simulation_header(temp)
    netlist, count = kit.rewrite(OSCILLATOR.read_text())
    assert count == 31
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
let copy = abs(@m.xdut.xptat_copy0.x1_3.m{NMOS}[id])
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
    frequency, summing, *_ = ring[1.35]
    parts = hand.capacitance_parts()
    capacitance = sum(parts.values())
    expected = hand.frequency(2 * summing, capacitance, VDD)
    ratio = expected / frequency
    print(f"hand node C {capacitance * 1e15:.2f} fF (" + ", ".join(f"{name} {value * 1e15:.2f}" for name, value in parts.items()) + ")")
    print(f"hand ring at 1.35 V: hand {expected / 1e3:.2f} kHz from I = {2 * summing * 1e9:.1f} nA, simulated {frequency / 1e3:.2f} kHz, ratio {ratio:.3f}")
    assert inside(ratio, 0.7, 1.3)


def test_share_at_200_khz_follows_the_hand_share(ring):
    control, (frequency, summing, copy, core, supply) = at_target(ring)
    expected = hand.share("tt")[TRIM]
    ratio = expected / (copy / summing)
    print(f"hand share at tt, trim {TRIM}, {control:.4f} V: hand {expected:.4f}, simulated {copy / summing:.4f} "
          f"(I_P / 2 {copy * 1e9:.2f} nA over {summing * 1e9:.2f} nA), ratio {ratio:.3f}")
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


def core_currents(folder):
    found = {}
    for temp in (0, 27, 100):
        deck = f"""* core current at {temp} C
{bench(temp, 1.35)}.control
op
{OPERATING}echo "core {temp} $&core"
.endc
.end
"""
        (_, current), = measure.records(spice.run(deck, folder / str(temp)), "core", 1)
        found[temp] = current
    return found


def test_ptat_core_follows_the_hand_current_and_its_temperature_ratio(tmp_path):
    simulated = core_currents(tmp_path)
    tt = hand.corner("tt")
    rs = hand.sheet_resistance(tt.res)
    expected = hand.core_current(TRIM, tt)
    ratio = hand.ptat_ratio(100, rs) / hand.ptat_ratio(0, rs)
    measured = simulated[100] / simulated[0]
    print(f"hand n = {hand.SLOPE} (the plan's 76 mV for n UT ln 8 at 27 C), K = 8, RB = {hand.rb(TRIM) / 1e6:.4f} Mohm at trim {TRIM}")
    print(f"hand core current at 27 C: hand {expected * 1e9:.2f} nA, simulated {simulated[27] * 1e9:.2f} nA, ratio {expected / simulated[27]:.3f}")
    print(f"hand I(100 C) / I(0 C): hand {ratio:.4f}, simulated {measured:.4f} ({simulated[0] * 1e9:.2f} and {simulated[100] * 1e9:.2f} nA), "
          f"miss {(measured / ratio - 1) * 100:+.2f} %")
    # the pair's slope factor falls from 1.56 at 0 C to 1.48 at 100 C, which a constant n does not follow (4.95 % here)
    assert inside(measured / ratio, 0.9, 1.1)
    assert inside(expected / simulated[27], 0.7, 1.3)


def test_summing_diode_sigma_follows_the_hand_mismatch_term(tmp_path):
    _, table = vco.read(Path(__file__).parents[1] / "cells" / "vco_sizes.toml")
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


def test_rb_follows_the_trim_code():
    assert [hand.rb_segments(code) for code in range(8)] == [25, 24, 23, 22, 21, 20, 19, 18]
    assert hand.rb(7) < hand.rb(3) < hand.rb(0)
    segment = 2000 * (20 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34) + 2 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41)
    assert hand.rb(0, temp=25) == pytest.approx(25 * segment, rel=1e-6)
    assert hand.rb(0, temp=100) < hand.rb(0, temp=0)
    for code in (8, -1, True, 3.0, None):
        with pytest.raises(ValueError, match="trim code"):
            hand.rb_segments(code)


def sizes_table():
    return vco.read(Path(__file__).parents[1] / "cells" / "vco_sizes.toml")[1]


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("core_trim"), "no \\[core_trim\\]"),
    (lambda table: table["core_trim"]["gates"].update(r18="trim3"), "not a run for each"),
    (lambda table: table["core_trim"]["gates"].update(r18="vdd"), "does not short"),
    (lambda table: table["core_trim"]["gates"].update(r19="trim2"), "does not short"),
    (lambda table: table["core_rb"]["taps"].update(r=[17, 22, 24]), "does not short"),
    (lambda table: table["core_rb"]["taps"].update(r=[10, 18, 22, 24]), "keeps 18 segments, but its first tap is 10"),
    (lambda table: table["core_rb"].pop("taps"), "has no taps"),
])
def test_a_trim_table_that_does_not_short_tapped_runs_fails(change, message):
    table = sizes_table()
    change(table)
    with pytest.raises(ValueError, match=message):
        hand.rb_segments(3, table)


def test_corners_are_read_from_the_limits_and_a_garbled_file_fails(tmp_path):
    found = hand.corners()
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (found["ss_hot"].res, found["ss_hot"].cap, found["ss_hot"].vdd, found["ss_hot"].temp) == ("high", "high", 3.0, 100)
    assert (found["tt"].res, found["tt"].target, found["tt"].cload) == ("typical", 200e3, 50e-15)
    good = (Path(__file__).parents[1] / "signoff" / "vco.limits.toml").read_text()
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
    assert 0.8 < min(spread) < 0.9 and 1.15 < max(spread) < 1.3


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


def test_hand_figures_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for figure in (lambda: hand.mim_capacitance(4, 4), lambda: hand.oxide("n", 2, 20), lambda: hand.rb(3), lambda: hand.coefficient("p")):
        with pytest.raises(ValueError, match="does not hold sky130A"):
            figure()
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    with pytest.raises(ValueError, match="the kit has no"):
        hand.mim_capacitance(4, 4)


def test_ptat_floor_at_ff_hot_follows_the_hand_share(tmp_path):
    """The top code's floor at vctrl_min, ff_hot: 200 kHz times the corner's share, about 360 kHz times tt's share."""
    ff_hot = hand.corner("ff_hot")
    shares, typical = hand.share(ff_hot), hand.share("tt", temp=27)
    floor = ff_hot.target * shares[7]
    assert ff_hot.res == ff_hot.cap
    head = simulation_header(ff_hot.temp, process=ff_hot.process, passives=ff_hot.res)
    netlist, _ = kit.rewrite(OSCILLATOR.read_text())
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
    print(f"floor at ff_hot, code 7: hand {floor / 1e3:.1f} kHz, simulated {simulated / 1e3:.1f} kHz, "
          f"{floor / typical[7] / 1e3:.0f} kHz times the share at tt")
    assert inside(floor / simulated, 0.7, 1.3)
    assert inside(floor / typical[7] / 360e3, 0.9, 1.1)
