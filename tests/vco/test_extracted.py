from pathlib import Path

import pytest

from enalp.sim import kit, spice
from enalp.vco import bench
from test_bench import environment

TESTS = Path(__file__).resolve().parents[1]
EXTRACTED = (TESTS / "fixtures" / "vco_extracted.spice").read_text()
SCHEMATIC = (TESTS / "fixtures" / "vco_schematic.spice").read_text()
CASES = TESTS / "cases" / "flat"
PFET, NFET = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"


# the map

@pytest.fixture(scope="module")
def matched():
    return bench.counterparts(EXTRACTED, SCHEMATIC)


def test_a_stage_maps_to_its_four_extracted_devices(matched):
    found = {role: matched[f"xstage0.x{role}"] for role in ("ps", "pi", "ni", "ns")}
    assert found == {"ps": ["x234"], "pi": ["x49"], "ni": ["x195"], "ns": ["x120"]}


def test_every_schematic_transistor_is_mapped_with_drain_and_source_in_either_order(matched):
    assert len(matched) == len(bench.transistors(SCHEMATIC)) == 78
    # drawn as vss vdd xtune_chain0_n0_0, the schematic's source first
    assert matched["xtune_chain0.x0_0"] == ["x69"]
    assert matched["xptat_copy0.x1_1"] == ["x118"]


def test_parallel_and_fingered_devices_share_their_lines(matched):
    pair = [matched[f"xcore_pair0.x{index}"] for index in (0, 1, 2, 3, 5, 6, 7, 8)]
    assert all(names == pair[0] for names in pair) and len(pair[0]) == 16
    assert sorted(matched["xcore_pair0.x4"]) == ["x176", "x56"]
    with pytest.raises(spice.SimulationError, match=r"xcore_pair0.x0 is 16 transistors of the extracted netlist .*, not one"):
        bench.counterpart(matched, "xcore_pair0.x0")


def test_a_small_ring_maps_whole():
    text = (CASES / "missing.spice").read_text().replace("w=0.42 l=4", "w=0.42 l=6")
    found = bench.counterparts(text, (CASES / "schematic.spice").read_text())
    assert found["xbias0.x1"] == ["x1"] and found["xstage1.xni"] == ["x8"] and len(found) == 14


def test_a_schematic_device_without_an_extracted_line_is_a_failure():
    with pytest.raises(spice.SimulationError, match=r"no transistor of the extracted netlist matches the schematic's xstage1.xni "
                                                    r"\(sky130_fd_pr__nfet_g5v0d10v5 l=6 between n2 and xstage1_b, gate n1, body vss\)"):
        bench.counterparts((CASES / "missing.spice").read_text(), (CASES / "schematic.spice").read_text())


def test_widths_that_do_not_add_up_are_a_failure():
    text = EXTRACTED.replace("X70 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2",
                             "X70 pg ng rb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=1")
    assert text != EXTRACTED
    with pytest.raises(spice.SimulationError, match=r"xcore_pair0.x8 are 32 um wide and the extracted .*x70.* 31 um"):
        bench.counterparts(text, SCHEMATIC)


@pytest.mark.parametrize("change, message", [
    (("X49 n1 n5 xstage0_a vdd", "X49 n1 n5 xstage0_a"), "transistor x49 has 3 nets"),
    (("xstage0_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 ",
      "xstage0_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4um "), "x49 gives no plain w and l"),
    (("X234 xstage0_a", "X49 xstage0_a"), "two transistors x49"),
    (("* vco, extracted by Magic", "+ vco, extracted by Magic"), "continues no statement"),
    ((".subckt vco vdd", ".subckt oscillator vdd"), "no subcircuit vco"),
])
def test_a_garbled_extracted_netlist_is_a_failure(change, message):
    text = EXTRACTED.replace(*change, 1)
    assert text != EXTRACTED
    with pytest.raises(spice.SimulationError, match=message):
        bench.counterparts(text, SCHEMATIC)


# probes and stages

def test_probes_on_the_extracted_netlist_are_its_own_devices():
    found = {name: bench.probe(EXTRACTED, *where, reference=SCHEMATIC) for name, where in bench.PROBES.items()}
    assert found == {"ptat_core": f"@m.xdut.x111.m{PFET}[id]", "ptat_copy": f"@m.xdut.x118.m{NFET}[id]",
                     "tuning": f"@m.xdut.x172.m{NFET}[id]", "summing": f"@m.xdut.x16.m{PFET}[id]",
                     "bias": f"@m.xdut.x210.m{PFET}[id]"}
    assert bench.probe(EXTRACTED, "bias_diode", "nb", reference=SCHEMATIC) == f"@m.xdut.x96.m{NFET}[id]"


def test_a_probe_on_a_fingered_device_is_a_failure():
    with pytest.raises(spice.SimulationError, match=r"xcore_pair0.x4 is 2 transistors of the extracted netlist \(x56, x176\)"):
        bench.probe(EXTRACTED, "core_pair", "ng", reference=SCHEMATIC)


def test_stages_of_the_extracted_netlist_name_its_nets_and_devices():
    found = bench.stages(EXTRACTED, reference=SCHEMATIC)
    assert [stage.name for stage in found] == [f"xstage{index}" for index in range(6)]
    first = found[0]
    assert first.nodes == {"in": "xdut.n5", "out": "xdut.n1", "pbias": "xdut.sp", "nbias": "xdut.nb", "vdd": "vdd", "vss": "vss",
                           "a": "xdut.xstage0_a", "b": "xdut.xstage0_b"}
    assert first.devices == {"ps": ("xdut.x234", PFET), "pi": ("xdut.x49", PFET), "ni": ("xdut.x195", NFET), "ns": ("xdut.x120", NFET)}
    assert found[5].nodes["out"] == "xdut.o6" and found[5].devices["ni"] == ("xdut.x106", NFET)


def test_the_schematic_keeps_its_hierarchical_names():
    # the reference is read only for a flat netlist
    assert bench.probe(SCHEMATIC, "core_mirror", "pg", reference="garbage") == f"@m.xdut.xcore_mirror0.x0.m{PFET}[id]"
    stage = bench.stages(SCHEMATIC, reference="garbage")[0]
    assert stage.nodes["a"] == "xdut.xstage0.a" and stage.devices["ps"] == ("xdut.xstage0.xps", PFET)


def test_a_flat_netlist_without_its_schematic_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SCHEMATIC", tmp_path / "vco.spice")
    with pytest.raises(spice.SimulationError, match="cannot read the schematic of the extracted netlist"):
        bench.probe(EXTRACTED, "tune", "sp")


def test_the_other_netlist_readers_take_the_flat_netlist_as_it_stands():
    devices = bench.transistors(EXTRACTED)
    assert len(devices) == 107 and devices["xdut.x49"] == ("vco", "x49", PFET, ["n1", "n5", "xstage0_a", "vdd"])
    assert bench.instances(EXTRACTED) == {}
    assert bench.device_size(EXTRACTED, "xdut.x49") == (4.0, 0.5)
    text = bench.on_resistors(EXTRACTED, {"xdut.x69": 2e5})
    assert "rx69 vss xtune_chain0_n0_0 200000\n" in text and "X69 " not in text


def test_the_branch_deck_reads_the_tuning_device_that_probe_finds(tmp_path, monkeypatch):
    texts = []
    monkeypatch.setattr(bench, "run", lambda text, folder, **options: texts.append(text) or "branch_cold = 1e-7\nbranch_hot = 9e-8\n")
    monkeypatch.setattr(bench, "SCHEMATIC", TESTS / "fixtures" / "vco_schematic.spice")
    found = environment(tmp_path)
    Path(found["SIGNOFF_NETLIST"]).write_text(EXTRACTED)
    corner = bench.Corner(found)
    bench.branch(corner, 1.5)
    assert texts[0].count(f"= @m.xdut.x172.m{NFET}[id]\n") == 2 and "{branch}" not in texts[0]
    with pytest.raises(spice.SimulationError, match="tuning.sp has no {branch} to fill"):
        bench.simulate(corner, "tuning.sp", fills={"branch": "x"})


# drain and source swapped

def test_a_reversed_line_takes_vgs_from_the_end_that_acts_as_its_source():
    # x70 and x185 of the fixture at the jitter bench's operating point, one drawn each way round
    ahead = {"vgs": 0.6424, "vth": 0.8346, "vds": 2.123, "vdsat": 0.03825, "gds": 1.773e-11, "gm": 2.356e-8, "id": 1.351e-9}
    back = ahead | {"vgs": 0.6424 - 2.123, "vds": -2.123}
    assert bench.forward(back) == pytest.approx(bench.forward(ahead))
    assert bench.forward(ahead | {"vgs": -1.2, "id": -1e-9})["vgs"] == 1.2


def test_the_probed_vectors_exist_in_an_operating_point_of_the_extracted_netlist(tmp_path):
    vectors = {name: bench.probe(EXTRACTED, *where, reference=SCHEMATIC) for name, where in bench.PROBES.items()}
    stage = bench.stages(EXTRACTED, reference=SCHEMATIC)[0]
    vectors.update((role, bench.vector(path, model, "id")) for role, (path, model) in stage.devices.items())
    vectors.update((f"{role}_gm", bench.vector(path, model, "gm")) for role, (path, model) in stage.devices.items())
    vectors.update((node, stage.nodes[node]) for node in ("a", "b"))
    vectors.update((name, bench.vector(f"xdut.{name}", NFET, "id")) for name in ("x56", "x176"))
    control, trim = bench.design()
    text, _ = kit.rewrite(EXTRACTED)
    deck = "\n".join([
        "* operating point of the extracted oscillator", spice.header("tt", "typical", temp=27), ".param rtc = 1", text,
        f".param vdd = 3.3 trim = {trim} vctrl = {control}", "vdd vdd 0 {vdd}", "vss vss 0 0", "vctl vctrl 0 {vctrl}",
        "vt0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}", "vt1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}",
        "vt2 trim2 0 {vdd * floor(trim / 4)}", "xdut vdd vss vctrl trim0 trim1 trim2 out vco", "cl out vss 50f",
        *(f".save {vector}" for vector in vectors.values()), ".control", "op", "print all", ".endc", ".end", ""])
    values = bench.operating(spice.run(deck, tmp_path), vectors, signed=True)
    assert all(values[name] > 1e-9 for name in bench.PROBES)
    assert all(values[role] > 1e-9 and values[f"{role}_gm"] > 0 for role in stage.devices)
    assert 0 < values["b"] < values["a"] < 3.3
    # the ng diode's two fingers, drawn each way round, carry the same current and [id] keeps its sign
    assert values["x176"] == pytest.approx(values["x56"], rel=1e-6) and values["x56"] > 0
