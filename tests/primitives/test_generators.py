import re
from pathlib import Path

import klayout.db as db
import pytest

from enalp.primitives import build, diffpair, mirror, mos, stage
from enalp.primitives.tech import LABEL, LAYER
from enalp.vco import schematic

SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
OSCILLATOR = Path(__file__).parents[2] / "cells" / "vco_sizes.toml"
PMOS, NMOS = mos.MODEL["p"], mos.MODEL["n"]
PAIR = {"type": "n", "w": 4, "l": 8, "fingers": 2, "branches": {"ng": 1, "pg": 8}, "sources": {"pg": "rb"}}
SUMMING = {"type": "p", "w": 2, "l": 20, "fingers": 1, "branches": {"sp": 1, "nb": 1}, "series": {"sp": 2, "nb": 2}}
TRIM = {"type": "n", "form": "gated", "w": 1, "l": 0.5, "fingers": 1, "branches": {"r18": 1, "r22": 1, "r24": 1},
        "gates": {"r18": "trim2", "r22": "trim1", "r24": "trim0"}, "sources": {"r18": "r22", "r22": "r24"}}
TUNING = {"type": "n", "form": "gated", "w": 2, "l": 2, "fingers": 1, "branches": {"sp": 1}, "gates": {"sp": "vctrl"}, "sources": {"sp": "ts"}}
TRIODE = {"type": "n", "form": "gated", "w": 0.42, "l": 20, "fingers": 1, "branches": {"ts": 1}, "series": {"ts": 28}, "gates": {"ts": "vdd"}}
INJECTOR = {"type": "p", "form": "gated", "w": 1, "l": 1, "fingers": 1, "branches": {"ng": 1}, "gates": {"ng": "sx"}}


def devices(text):
    return [line for line in text.splitlines() if line.startswith((".subckt", "x"))]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return out, build.build(SIZES, out)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name])))


def test_every_instance_is_built_as_one_flat_top_cell(built):
    out, names = built
    assert set(names) >= {"stage_ring", "stage_l16", "mirror_n12", "mirror_p12", "mirror_n16", "mirror_p16", "pair_n", "pair_p", "res_rb", "res_w069", "cap_match", "cap_ring",
                          "mirror_pair_src", "mirror_ps2", "switch_trim", "res_trim", "chain_n2_src", "chain_n4", "inv_l20",
                          "stage_vco", "mirror_n20", "mirror_p20", "mirror_ns2", "mirror_ptat", "mirror_core", "cap_vco"}
    for name in names:
        layout, cell = read(out / "gds" / f"{name}.gds")
        assert [top.name for top in layout.top_cells()] == [name]
        assert cell.child_cells() == 0


def test_every_port_is_labelled_on_metal(built):
    out, names = built
    for name in names:
        layout, cell = read(out / "gds" / f"{name}.gds")
        texts = {shape.text_string for metal in LABEL.values() for shape in cell.shapes(layout.layer(*metal)).each() if shape.is_text()}
        ports = re.search(r"(?m)^\.subckt \S+ (.*)$", (out / "spice" / f"{name}.spice").read_text())[1].split()
        assert set(ports) <= texts, name


def test_thick_oxide_marker_covers_every_diffusion_and_well(built):
    out, names = built
    for name in names:
        layout, cell = read(out / "gds" / f"{name}.gds")
        hvi = region(layout, cell, "hvi")
        for layer in ("diff", "tap", "nwell"):
            assert (region(layout, cell, layer) - hvi).is_empty(), (name, layer)


def test_netlists_hold_one_device_for_each_unit(built):
    out, _ = built
    text = (out / "spice" / "mirror_n12.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == 3
    assert sum(" out in vss vss " in line for line in devices) == 2
    text = (out / "spice" / "stage_ring.spice").read_text()
    assert re.search(r"(?m)^xns b nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12$", text)
    assert re.search(r"(?m)^xpi out in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5$", text)


def test_dummies_sit_at_both_row_ends():
    _, row = mirror.rows({"type": "n", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}})
    assert row.fingers[0].dummy and row.fingers[-1].dummy
    assert not any(finger.dummy for finger in row.fingers[1:-1])


def test_series_devices_of_one_width_share_an_uncontacted_strip():
    nrow, prow = stage.rows({"ps": [1, 4], "pi": [1, 0.5], "ni": [1, 0.5], "ns": [1, 4]})
    for row, inner in ((nrow, "b"), (prow, "a")):
        assert len(row.islands) == 1
        assert [strip.contacted for strip in row.strips if strip.net == inner] == [False]


def test_devices_of_two_widths_break_the_diffusion_and_contact_the_node():
    nrow, _ = stage.rows({"ps": [1, 4], "pi": [2, 0.5], "ni": [0.42, 4], "ns": [1, 4]})
    assert len(nrow.islands) == 2
    assert [strip.contacted for strip in nrow.strips if strip.net == "b"] == [True, True]


def test_cascoded_units_stack_their_cascode_on_an_uncontacted_strip():
    params = {"type": "p", "form": "cascode", "w": 2, "l": 4, "lc": 1, "stack": 2, "branches": {"in": 1, "out": 2}}
    _, row = mirror.rows(params)
    assert len(row.islands) == 1
    assert set(row.diffusion_nets) == {"in", "out", "bias"}
    assert set(row.gate_nets) == {"in", "bias"}
    assert sum(not strip.contacted for strip in row.strips) == 3 * 2 + 2 * 2
    cascodes = [finger for finger in row.fingers if finger.l == 1000]
    assert len(cascodes) == 4 * 2 and {finger.gate for finger in cascodes} == {"bias"}
    devices = [line.split() for line in mirror.netlist("m", params).splitlines() if line.startswith("x")]
    assert len(devices) == 3 * 2 * 2 + 2 * 3
    assert sum(device[1:4] == ["out", "bias", device[3]] and device[3] != "vdd" for device in devices) == 4
    assert mirror.ports(params) == ["in", "out", "bias", "vdd"]


def test_default_mirror_pattern_is_symmetric():
    assert mirror.interleave([2, 2]) == "ABBA"
    assert mirror.interleave([1, 2]) == "BAB"
    assert mirror.interleave([2, 1]) == "ABA"


@pytest.mark.parametrize("params", [
    {"type": "x", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}},
    {"type": "n", "w": 2, "l": 4, "branches": {}},
    {"type": "n", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}, "pattern": "AAB"},
    {"type": "n", "w": 2.001, "l": 4, "branches": {"in": 1, "out": 1}},
    {"type": "n", "w": 0.6, "l": 4, "branches": {"in": 1, "out": 1}},
    {"type": "n", "w": 2, "l": 0.3, "branches": {"in": 1, "out": 1}},
    {"type": "n", "form": "folded", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}},
    {"type": "n", "form": "cascode", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}},
    {"type": "n", "form": "cascode", "w": 2, "l": 4, "lc": 1, "stack": 0, "branches": {"in": 1, "out": 1}},
    {"type": "n", "form": "cascode", "w": 2, "l": 4, "lc": 0.3, "branches": {"in": 1, "out": 1}},
    {"type": "n", "form": "cascode", "w": 2, "l": 4, "lc": 1, "branches": {"in": 1, "bias": 1}},
    {"type": "n", "form": "cascode", "w": 2, "l": 4, "lc": 1, "branches": {"in": 1, "out": 1}, "pattern": "AB"},
])
def test_mirror_refuses_bad_parameters(params):
    with pytest.raises(ValueError):
        mirror.rows(params)


def test_stage_refuses_a_missing_device():
    with pytest.raises(ValueError):
        stage.rows({"ps": [1, 4], "pi": [1, 0.5], "ns": [1, 4]})
    with pytest.raises(ValueError):
        stage.netlist("s", {"pi": [1, 0.5], "ni": [1, 0.5], "ns": [1, 4], "ps": [1]})


@pytest.mark.parametrize("given, missing", [("ps", "ns"), ("ns", "ps")])
def test_stage_refuses_one_starving_device_alone(given, missing):
    params = {"pi": [1, 0.5], "ni": [1, 0.5], given: [1, 4]}
    for call in (stage.rows, lambda params: stage.netlist("s", params)):
        with pytest.raises(ValueError, match=f"{given} is given without {missing}"):
            call(params)


def test_stage_without_starving_devices_is_a_plain_inverter():
    params = {"pi": [0.42, 20], "ni": [0.42, 20]}
    assert stage.ports(params) == ["in", "out", "vdd", "vss"]
    assert devices(stage.netlist("inv", params)) == [
        ".subckt inv in out vdd vss",
        f"xpi out in vdd vdd {PMOS} w=0.42 l=20",
        f"xni out in vss vss {NMOS} w=0.42 l=20",
    ]
    nrow, prow = stage.rows(params)
    for row, rail in ((nrow, "vss"), (prow, "vdd")):
        assert [(finger.left, finger.gate, finger.right) for finger in row.fingers] == [(rail, "in", "out")]
        assert row.diffusion_nets == ["out"] and row.gate_nets == ["in"]


def test_a_dummy_that_is_not_shorted_is_refused():
    with pytest.raises(ValueError):
        mos.arrange("n", [mos.Finger("vss", "in", "vss", 1000, 1000)], "vss")
    with pytest.raises(ValueError):
        mos.arrange("n", [mos.Finger("s", "vss", "s", 1000, 1000)], "vss")


def test_unknown_generator_is_refused(tmp_path):
    table = tmp_path / "sizes.toml"
    table.write_text('[odd]\ngenerator = "nokit_resistor"\n')
    with pytest.raises(ValueError):
        build.build(table, tmp_path / "out")


def test_pair_is_common_centroid_with_shorted_dummies_on_one_diffusion():
    kind, row = diffpair.rows({"type": "n", "w": 8, "l": 2})
    devices = [finger.device[0] for finger in row.fingers if not finger.dummy]
    assert "".join(devices) == "AABBBBAA"
    for end in (row.fingers[0], row.fingers[-1]):
        assert end.dummy and end.left == end.gate == end.right == "s"
    assert len(row.islands) == 1
    assert sum(finger.w for finger in row.fingers if finger.gate == "g1") == 8000


def test_pair_netlist_has_two_devices_of_the_whole_width():
    text = diffpair.netlist("pair", {"type": "p", "w": 8, "l": 4, "fingers": 4})
    assert text.splitlines()[0] == ".subckt pair d1 d2 g1 g2 s vdd"
    assert [line.split()[1:5] for line in text.splitlines() if line.startswith("x")] == [["d1", "g1", "s", "vdd"], ["d2", "g2", "s", "vdd"]]
    assert all("w=8 l=4" in line for line in text.splitlines() if line.startswith("x"))


@pytest.mark.parametrize("params", [
    {"type": "nokit", "w": 8, "l": 2},
    {"type": "n", "w": 8, "l": 2, "fingers": 3},
    {"type": "n", "w": 8, "l": 2, "pattern": "AABA"},
    {"type": "n", "w": 8.001, "l": 2},
])
def test_pair_refuses_bad_parameters(params):
    with pytest.raises(ValueError):
        diffpair.rows(params)


def test_existing_forms_write_the_same_netlists():
    assert devices(mirror.netlist("m", {"type": "n", "w": 2, "l": 12, "branches": {"in": 1, "out": 2}})) == [
        ".subckt m in out vss",
        f"x0 out in vss vss {NMOS} w=2 l=12",
        f"x1 in in vss vss {NMOS} w=2 l=12",
        f"x2 out in vss vss {NMOS} w=2 l=12",
    ]
    cascoded = {"type": "p", "form": "cascode", "w": 2, "l": 12, "lc": 1, "stack": 1, "fingers": 1, "branches": {"in": 1, "out": 1}}
    assert devices(mirror.netlist("c", cascoded)) == [
        ".subckt c in out bias vdd",
        f"x0_0_0 n0_0_0 in vdd vdd {PMOS} w=2 l=12",
        f"x0_0_c in bias n0_0_0 vdd {PMOS} w=2 l=1",
        f"x1_0_0 n1_0_0 in vdd vdd {PMOS} w=2 l=12",
        f"x1_0_c out bias n1_0_0 vdd {PMOS} w=2 l=1",
        f"x2_0_0 n2_0_0 bias vdd vdd {PMOS} w=2 l=12",
        f"x2_0_c bias bias n2_0_0 vdd {PMOS} w=2 l=1",
    ]
    assert stage.ports({"ps": [1, 4], "pi": [1, 0.5], "ni": [1, 0.5], "ns": [1, 4]}) == ["in", "out", "pbias", "nbias", "vdd", "vss"]
    _, row = mirror.rows({"type": "p", "w": 2, "l": 4, "branches": {"in": 1, "out": 1}})
    assert {finger.left for finger in row.fingers if finger.dummy} == {"vdd"}


def test_sources_put_a_branch_on_its_own_net_and_keep_the_body_on_the_rail():
    assert mirror.ports(PAIR) == ["ng", "pg", "rb", "vss"]
    lines = devices(mirror.netlist("m", PAIR))
    assert lines[0] == ".subckt m ng pg rb vss"
    assert lines[5] == f"x4 ng ng vss vss {NMOS} w=4 l=8"
    assert sorted(lines[1:5] + lines[6:]) == sorted(f"x{index} pg ng rb vss {NMOS} w=4 l=8" for index in (0, 1, 2, 3, 5, 6, 7, 8))
    lines = devices(mirror.netlist("m", dict(PAIR, pattern="ABBBBBBBB")))
    assert lines[1:3] == [f"x0 ng ng vss vss {NMOS} w=4 l=8", f"x1 pg ng rb vss {NMOS} w=4 l=8"]


def test_sources_break_the_diffusion_and_the_dummies_take_the_source_beside_them():
    _, row = mirror.rows(PAIR)
    assert len(row.islands) == 3
    assert [finger.left for finger in row.fingers if finger.dummy] == ["rb", "rb"]
    assert all(strip.contacted for strip in row.strips)
    assert set(row.diffusion_nets) == {"pg", "rb", "ng"} and set(row.gate_nets) == {"ng", "rb"}


def test_series_stacks_each_unit_under_the_diode_gate():
    assert mirror.ports(SUMMING) == ["sp", "nb", "vdd"]
    assert devices(mirror.netlist("m", SUMMING)) == [
        ".subckt m sp nb vdd",
        f"x0_0 n0_0 sp vdd vdd {PMOS} w=2 l=20",
        f"x0_1 sp sp n0_0 vdd {PMOS} w=2 l=20",
        f"x1_0 n1_0 sp vdd vdd {PMOS} w=2 l=20",
        f"x1_1 nb sp n1_0 vdd {PMOS} w=2 l=20",
    ]
    _, row = mirror.rows(SUMMING)
    assert {finger.gate for finger in row.fingers if not finger.dummy} == {"sp"}
    assert [strip.contacted for strip in row.strips] == [True, True, False, True, True, False, True, True, True]
    # an odd unit ends on its drain, so the right dummy sits on the rail apart from it
    assert [finger.left for finger in row.fingers if finger.dummy] == ["vdd", "vdd"]


def test_series_of_two_finger_units_names_each_finger():
    params = dict(SUMMING, fingers=2, branches={"sp": 1}, series={"sp": 2})
    assert devices(mirror.netlist("m", params))[1:] == [
        f"x0_0_0 n0_0_0 sp vdd vdd {PMOS} w=1 l=20",
        f"x0_0_1 sp sp n0_0_0 vdd {PMOS} w=1 l=20",
        f"x0_1_0 n0_1_0 sp vdd vdd {PMOS} w=1 l=20",
        f"x0_1_1 sp sp n0_1_0 vdd {PMOS} w=1 l=20",
    ]
    _, row = mirror.rows(params)
    assert len(row.islands) == 1
    assert sum(not strip.contacted for strip in row.strips) == 2


def test_gated_trim_switches_chain_their_sources():
    assert mirror.ports(TRIM) == ["r18", "r22", "r24", "trim2", "trim1", "trim0", "vss"]
    assert devices(mirror.netlist("m", TRIM))[1:] == [
        f"x0 r18 trim2 r22 vss {NMOS} w=1 l=0.5",
        f"x1 r22 trim1 r24 vss {NMOS} w=1 l=0.5",
        f"x2 r24 trim0 vss vss {NMOS} w=1 l=0.5",
    ]
    _, row = mirror.rows(TRIM)
    assert [finger.gate for finger in row.fingers] == ["r22", "trim2", "trim1", "trim0", "vss"]


@pytest.mark.parametrize("instance, cell", [("switch_trim", "core_trim"), ("res_trim", "core_rb"), ("chain_n2_src", "core_tri")])
def test_rb_network_instances_draw_the_oscillator_cells(built, instance, cell):
    out, _ = built
    _, table = schematic.read(OSCILLATOR)
    generator, params = next((generator, params) for name, generator, params, _ in schematic.cells(table) if name == cell)
    assert devices((out / "spice" / f"{instance}.spice").read_text()) == devices(generator.netlist(instance, params))


def test_gated_tuning_device_and_injector():
    assert mirror.ports(TUNING) == ["sp", "vctrl", "ts", "vss"]
    assert devices(mirror.netlist("m", TUNING))[1:] == [f"x0 sp vctrl ts vss {NMOS} w=2 l=2"]
    assert mirror.ports(INJECTOR) == ["ng", "sx", "vdd"]
    assert devices(mirror.netlist("m", INJECTOR))[1:] == [f"x0 ng sx vdd vdd {PMOS} w=1 l=1"]


def test_gated_triode_chain_has_its_gates_on_vdd_in_an_nmos_cell():
    assert mirror.ports(TRIODE) == ["ts", "vdd", "vss"]
    lines = devices(mirror.netlist("m", TRIODE))[1:]
    assert len(lines) == 28
    assert lines[0] == f"x0_0 n0_0 vdd vss vss {NMOS} w=0.42 l=20"
    assert lines[1] == f"x0_1 n0_1 vdd n0_0 vss {NMOS} w=0.42 l=20"
    assert lines[-1] == f"x0_27 ts vdd n0_26 vss {NMOS} w=0.42 l=20"
    _, row = mirror.rows(TRIODE)
    assert row.rail == "vss" and row.gate_nets == ["vdd"]
    assert sum(not strip.contacted for strip in row.strips) == 27


def test_gated_branch_is_a_diode_only_on_its_own_name():
    params = dict(TRIM, gates={"r18": "r18", "r22": "trim1", "r24": "trim0"})
    assert devices(mirror.netlist("m", params))[1] == f"x0 r18 r18 r22 vss {NMOS} w=1 l=0.5"
    assert mirror.ports(params) == ["r18", "r22", "r24", "trim1", "trim0", "vss"]


@pytest.mark.parametrize("change, message", [
    ({"gates": {"r18": "trim2", "r22": "trim1"}}, "none given for r24"),
    ({"gates": {"r18": "trim2", "r22": "trim1", "r24": "trim0", "r30": "trim3"}}, "'r30', which is not a branch"),
    ({"gates": "trim0"}, "gates is a table"),
    ({"gates": {"r18": "trim 2", "r22": "trim1", "r24": "trim0"}}, "'trim 2' is not a net name"),
    ({"gates": {"r18": 2, "r22": "trim1", "r24": "trim0"}}, "2 is not a net name"),
    ({"series": {"r18": 0}}, "series of 'r18' is 0"),
    ({"series": {"r18": 1.5}}, "series of 'r18' is 1.5"),
    ({"series": {"r18": 2.0}}, "series of 'r18' is 2.0"),
    ({"series": {"r18": True}}, "series of 'r18' is True"),
    ({"series": {"r18": "2"}}, "series of 'r18' is '2'"),
    ({"series": {"r30": 2}}, "'r30', which is not a branch"),
    ({"sources": {"r30": "r22"}}, "'r30', which is not a branch"),
    ({"sources": {"r18": "r18"}}, "its source on its own drain"),
    ({"sources": {"r18": "n0_1"}}, "inner node"),
    ({"form": "plain"}, "gates is for the gated form"),
    ({"form": "cascode", "lc": 1}, "for the plain and gated forms"),
])
def test_mirror_refuses_bad_connections(change, message):
    params = {**TRIM, **change}
    for call in (mirror.rows, mirror.ports, lambda params: mirror.netlist("m", params)):
        with pytest.raises(ValueError, match=message):
            call(params)


def test_gated_form_needs_gates():
    params = {key: value for key, value in TRIM.items() if key != "gates"}
    with pytest.raises(ValueError, match="none given for r18, r22, r24"):
        mirror.rows(params)


def test_series_of_one_is_the_plain_unit():
    assert mirror.netlist("m", dict(SUMMING, series={"sp": 1, "nb": 1})) == mirror.netlist("m", {key: value for key, value in SUMMING.items() if key != "series"})
