import re
from pathlib import Path

import klayout.db as db
import pytest

from enalp import build, diffpair, mirror, mos, stage
from enalp.tech import LABEL, LAYER

SIZES = Path(__file__).parents[1] / "cells" / "primitives.toml"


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
    assert set(names) >= {"stage_ring", "stage_l16", "mirror_n12", "mirror_p12", "mirror_n16", "mirror_p16", "pair_n", "pair_p", "res_rb", "res_w069", "cap_match", "cap_ring"}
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
        stage.rows({"ps": [1, 4], "pi": [1, 0.5], "ni": [1, 0.5]})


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
