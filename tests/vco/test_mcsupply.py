import math
from pathlib import Path

import pytest

from enalp.sim import kit, measure, spice
from enalp.vco import bench, hand, schematic
from test_bench import environment, figures, flat, runs_of, square

CASES = Path(__file__).parents[1] / "cases"
ROOT = Path(__file__).resolve().parents[2]
NETLIST = (CASES / "mc_netlist.spice").read_text()
NMOS, PMOS = "msky130_fd_pr__nfet_g5v0d10v5", "msky130_fd_pr__pfet_g5v0d10v5"


# probes

def test_each_probe_is_the_device_on_its_cell_port():
    assert bench.probe(NETLIST, "core_mirror", "pg") == f"@m.xdut.xcore_mirror0.x0.{PMOS}[id]"
    assert bench.probe(NETLIST, "ptat_copy", "sp") == f"@m.xdut.xptat_copy0.x1_1.{NMOS}[id]"
    assert bench.probe(NETLIST, "tune", "sp") == f"@m.xdut.xtune0.x0.{NMOS}[id]"
    assert bench.probe(NETLIST, "sum_mirror", "sp") == f"@m.xdut.xsum_mirror0.x0_1.{PMOS}[id]"
    assert bench.probe(NETLIST, "sum_mirror", "nb") == f"@m.xdut.xsum_mirror0.x1_1.{PMOS}[id]"


def test_every_probe_of_the_schematic_resolves():
    netlist = (ROOT / "cells" / "vco.spice").read_text()
    vectors = [bench.probe(netlist, *where) for where in bench.PROBES.values()]
    assert len(set(vectors)) == len(bench.PROBES)


@pytest.mark.parametrize("cell, port, message", [
    ("stage", "pbias", "2 instances"),
    ("bias_diode", "nb", "no subcircuit vco_bias_diode"),
    ("tune", "nb", "no port nb"),
    ("inverter_first", "out", "2 transistors"),
    ("core_mirror", "vdd", "0 transistors"),
])
def test_a_probe_that_is_not_one_device_is_a_failure(cell, port, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.probe(NETLIST, cell, port)


def test_a_netlist_without_the_block_is_a_failure():
    with pytest.raises(spice.SimulationError, match="no subcircuit vco"):
        bench.probe(NETLIST.replace(".subckt vco vdd", ".subckt other vdd"), "tune", "sp")


# operating point

VECTORS = {"core": "@m.xdut.a.x0.m1[id]", "bias": "@m.xdut.b.x1.m2[id]"}


def test_the_operating_point_gives_each_current_as_a_magnitude():
    output = "Doing analysis\n@m.xdut.a.x0.m1[id] = 2.5e-08\n@m.xdut.b.x1.m2[id] = -1.0e-07\nout = 3.3\n"
    assert bench.operating(output, VECTORS) == {"core": pytest.approx(2.5e-8), "bias": pytest.approx(1e-7)}


@pytest.mark.parametrize("output, message", [
    ("@m.xdut.a.x0.m1[id] = 2.5e-08\n", "no @m.xdut.b.x1.m2"),
    ("@m.xdut.a.x0.m1[id] = 2.5e-08\n@m.xdut.b.x1.m2[id] = nan\n", "not finite"),
    ("@m.xdut.a.x0.m1[id] = 2.5e-08\n@m.xdut.b.x1.m2[id] = x1\n", "not a number"),
    ("@m.xdut.a.x0.m1[id] = 2.5e-08\n@m.xdut.a.x0.m1[id] = 2.5e-08\n@m.xdut.b.x1.m2[id] = 1e-7\n", "twice"),
    ("", "no @m.xdut.a.x0.m1"),
])
def test_a_missing_or_garbled_current_is_a_failure(output, message):
    with pytest.raises(measure.MeasureError, match=message):
        bench.operating(output, VECTORS)


# mc bench on fakes

def fake_mc(folder, frequency, drop=None):
    def simulate(corner, deck, minutes=20, **options):
        assert deck == "mc.sp"
        saved = (folder / "probes.spice").read_text().split()
        vectors = [word for word in saved if word.startswith("@")]
        assert len(vectors) == len(bench.PROBES) and "v(out)" in saved
        stop = runs_of(folder)[0]["stop"]
        (folder / "run_1").write_text(square(frequency, stop) if frequency else flat(stop))
        return "".join(f"{vector} = {(index + 1) * 1e-8:.4e}\n" for index, vector in enumerate(vectors) if index != drop)
    return simulate


def mc_environment(tmp_path):
    return environment(tmp_path, SIGNOFF_TEMP="27")


@pytest.fixture(autouse=True)
def two_hundred_kilohertz(monkeypatch):
    monkeypatch.setattr(bench, "expected", lambda corner, control, code, **changes: (5e-6, 50e-6))
    monkeypatch.setattr(bench, "cores", lambda: 1)


def test_mc_prints_the_frequency_and_every_current(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_mc(tmp_path, 201e3))
    found = figures(bench.mc(bench.Corner(mc_environment(tmp_path))))
    assert found["f_khz"] == [pytest.approx(201, rel=1e-3)]
    assert [found[f"{name}_na"] for name in bench.PROBES] == [[pytest.approx(10.0 * (index + 1))] for index in range(len(bench.PROBES))]
    control, trim = bench.design()
    assert (tmp_path / "point.spice").read_text() == f".param vctrl = {control:.6f}\n.param trim = {trim}\n"


def test_mc_gives_no_frequency_for_a_ring_that_does_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_mc(tmp_path, None))
    lines = bench.mc(bench.Corner(mc_environment(tmp_path)))
    assert "f_khz" not in figures(lines) and "ptat_core_na" in figures(lines)
    assert any(line.startswith("* stopped: ") and line.endswith(", so no frequency") for line in lines)


def test_mc_fails_on_a_missing_current(tmp_path, monkeypatch):
    for key, value in mc_environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(bench, "simulate", fake_mc(tmp_path, 201e3, drop=2))
    assert bench.main(["mc"]) == 1


def test_mc_fails_on_a_netlist_without_a_probed_cell(tmp_path, monkeypatch):
    found = mc_environment(tmp_path)
    Path(found["SIGNOFF_NETLIST"]).write_text((ROOT / "cells" / "vco.spice").read_text().replace("vco_sum_mirror", "vco_other_mirror"))
    monkeypatch.setattr(bench, "simulate", fake_mc(tmp_path, 201e3))
    with pytest.raises(spice.SimulationError, match="vco_sum_mirror"):
        bench.mc(bench.Corner(found))


# supply bench on fakes

def fake_supply(folder, frequencies):
    def simulate(corner, deck, minutes=20, **options):
        assert deck == "supply.sp"
        for index, run in enumerate(runs_of(folder), 1):
            frequency = frequencies[bench.SUPPLIES.index(round(run["level"], 1))]
            stop = run["stop"]
            (folder / f"run_{index}").write_text(square(frequency, stop) if frequency else flat(stop))
        return ""
    return simulate


@pytest.mark.parametrize("frequencies, expected", [
    ((220e3, 200e3, 185e3), -(220 - 185) / (0.6 * 200) * 100),
    ((185e3, 200e3, 220e3), (220 - 185) / (0.6 * 200) * 100),
])
def test_supply_gives_the_sensitivity_with_its_sign(tmp_path, monkeypatch, frequencies, expected):
    monkeypatch.setattr(bench, "simulate", fake_supply(tmp_path, frequencies))
    found = figures(bench.supply(bench.Corner(environment(tmp_path))))
    assert [found[name][0] for name in ("f_3v0_khz", "f_3v3_khz", "f_3v6_khz")] == [pytest.approx(value / 1e3, rel=1e-3) for value in frequencies]
    low, middle, high = (found[name][0] for name in ("f_3v0_khz", "f_3v3_khz", "f_3v6_khz"))
    assert found["signed_sensitivity_pct_per_v"] == [pytest.approx((high - low) / (0.6 * middle) * 100, abs=1e-3)]
    assert found["signed_sensitivity_pct_per_v"] == [pytest.approx(expected, rel=0.01)]
    assert found["sensitivity_pct_per_v"] == [pytest.approx(abs(expected), rel=0.01)]


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_a_supply_without_a_frequency_gives_no_sensitivity(tmp_path, monkeypatch, missing):
    frequencies = [220e3, 200e3, 185e3]
    frequencies[missing] = None
    monkeypatch.setattr(bench, "simulate", fake_supply(tmp_path, frequencies))
    found = figures(bench.supply(bench.Corner(environment(tmp_path))))
    assert "sensitivity_pct_per_v" not in found and len(found) == 2


def test_supply_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    for key, value in environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(bench, "simulate", lambda corner, deck, minutes=20, **options: "")
    assert bench.main(["supply"]) == 1


def test_supply_sensitivity_and_its_refusals():
    assert measure.supply_sensitivity(190.0, 200.0, 210.0, 0.6) == pytest.approx(20 / 120 * 100)
    assert measure.supply_sensitivity(210.0, 200.0, 190.0, 0.6) == pytest.approx(-20 / 120 * 100)
    for arguments in ((None, 200.0, 210.0, 0.6), (190.0, 0.0, 210.0, 0.6), (190.0, 200.0, float("nan"), 0.6),
                      (190.0, 200.0, 210.0, -0.6), (-190.0, 200.0, 210.0, 0.6)):
        with pytest.raises(measure.MeasureError):
            measure.supply_sensitivity(*arguments)


# against ngspice and the hand equations

def tt_environment(folder):
    header = folder / "header.spice"
    header.write_text(spice.header(temp=27) + ".param vdd=3.3\n.param cload=5e-14\n")
    netlist = folder / "cells.spice"
    netlist.write_text(schematic.wired((ROOT / "cells" / "vco.spice").read_text(), hand.sizes()[0]["ring_wiring"]))
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_CLOAD": "5e-14"}


def test_mc_currents_follow_the_branches_and_the_hand_equations(tmp_path):
    """The nominal mc run at tt: the summing node's currents add up, and each current meets its hand figure."""
    found = {name: values[0] for name, values in figures(bench.mc(bench.Corner(tt_environment(tmp_path)))).items()}
    _, table = hand.sizes()
    tt = hand.corner("tt")
    _, trim = bench.design()
    core = hand.core_current(trim, tt, table) * 1e9
    ratio = hand.series(table, "ptat_copy", "pc") / hand.series(table, "ptat_copy", "sp")
    bias = hand.series(table, "sum_mirror", "sp") / hand.series(table, "sum_mirror", "nb")
    starving = found["summing_na"] * 1e-9 * hand.series(table, "sum_mirror", "sp")
    frequency = hand.frequency(starving, hand.node_capacitance(), tt.vdd) / 1e3
    print(f"mc at tt: core {found['ptat_core_na']:.2f} nA against hand {core:.2f}, copy ratio "
          f"{found['ptat_copy_na'] / found['ptat_core_na']:.4f} against {ratio:.4f}, summing {found['summing_na']:.2f} "
          f"against tuning and copy {found['tuning_na'] + found['ptat_copy_na']:.2f}, f {found['f_khz']:.2f} kHz against hand {frequency:.2f}")
    assert found["summing_na"] == pytest.approx(found["tuning_na"] + found["ptat_copy_na"], rel=0.005)
    assert found["ptat_copy_na"] / found["ptat_core_na"] == pytest.approx(ratio, rel=0.05)
    assert found["bias_na"] / found["summing_na"] == pytest.approx(bias, rel=0.03)
    assert 0.7 < found["ptat_core_na"] / core < 1.3
    assert 0.7 < found["f_khz"] / frequency < 1.3


def test_supply_sensitivity_agrees_with_ngspice_measures(tmp_path):
    """The bench's three frequencies against .meas of the same whole periods in three separate plain decks, one for each supply."""
    found = {name: values[0] for name, values in figures(bench.supply(bench.Corner(tt_environment(tmp_path)))).items()}
    control, trim = bench.design()
    head = spice.header(temp=27)
    netlist, _ = kit.rewrite(schematic.wired((ROOT / "cells" / "vco.spice").read_text(), hand.sizes()[0]["ring_wiring"]))
    measured = {}
    for level in bench.SUPPLIES:
        bits = " ".join(f"vt{bit} trim{bit} 0 {level * (trim >> bit & 1)}\n" for bit in range(3))
        deck = f"""* oscillator at {level} V
{head}.param rtc = {kit.rtc(head, 27):.6f}
{netlist}vdd vdd 0 {level}
vss vss 0 0
vc vctrl 0 {control}
{bits}xdut vdd vss vctrl trim0 trim1 trim2 out vco
cl out vss 50f
.ic v(xdut.n1)=0 v(xdut.n2)={level} v(xdut.n3)=0 v(xdut.n4)={level} v(xdut.n5)=0
.control
tran 20n 70u 0 50n
meas tran first when v(out)={level / 2} rise=1 td=20u
meas tran second when v(out)={level / 2} rise=2 td=20u
meas tran last when v(out)={level / 2} rise=last td=20u
.endc
.end
"""
        edges = measure.measures(spice.run(deck, tmp_path / f"plain_{level}"), ["first", "second", "last"])
        periods = round((edges["last"] - edges["first"]) / (edges["second"] - edges["first"]))
        measured[level] = periods / (edges["last"] - edges["first"]) / 1e3
    sensitivity = (measured[3.6] - measured[3.0]) / (0.6 * measured[3.3]) * 100
    print(f"supply at tt: bench {found['f_3v0_khz']:.3f}, {found['f_3v3_khz']:.3f}, {found['f_3v6_khz']:.3f} kHz, "
          f"{found['sensitivity_pct_per_v']:.3f} %/V; .meas {measured[3.0]:.3f}, {measured[3.3]:.3f}, {measured[3.6]:.3f} kHz, {sensitivity:.3f} %/V")
    for level, name in zip(bench.SUPPLIES, ("f_3v0_khz", "f_3v3_khz", "f_3v6_khz")):
        assert found[name] == pytest.approx(measured[level], rel=0.002)
    assert found["signed_sensitivity_pct_per_v"] == pytest.approx(sensitivity, abs=0.2)
    assert math.copysign(1, found["signed_sensitivity_pct_per_v"]) == math.copysign(1, sensitivity)
    assert found["sensitivity_pct_per_v"] == pytest.approx(abs(sensitivity), abs=0.2)
