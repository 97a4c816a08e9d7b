"""Bench figures against hand calculations, on the schematic netlists at tt."""

from pathlib import Path

import pytest

from enalp import caparray, measure, mirror, resarray, spice, stage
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
