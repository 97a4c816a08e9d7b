import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from enalp.primitives import build, caparray
from enalp.primitives.tech import LABEL, LAYER, RULE

SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
TABLE = tomllib.loads(SIZES.read_text())
MATCH = {"unit": [4, 4], "rows": 4, "columns": 4, "groups": ["a", "b"]}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build.build(SIZES, out)
    return out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("xc")]


def test_match_netlist_has_one_capacitor_per_unit_top_plate_first():
    text = caparray.netlist("cap_match", TABLE["cap_match"])
    assert text.splitlines()[0] == ".subckt cap_match a b vss"
    assert text.splitlines()[1] == "xc0 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4"
    lines = devices(text)
    assert len(lines) == 16
    assert [line[1] for line in lines].count("a") == [line[1] for line in lines].count("b") == 8
    assert all(line[2] == "vss" for line in lines)


def test_ring_netlist_gives_each_node_two_units():
    params = TABLE["cap_ring"]
    assert caparray.ports(params) == ["n1", "n2", "n3", "n4", "n5", "vss"]
    lines = devices(caparray.netlist("cap_ring", params))
    assert [line[1] for line in lines] == ["n1", "n2", "n3", "n4", "n5", "n5", "n4", "n3", "n2", "n1"]


def test_unit_width_and_length_keep_their_order():
    text = caparray.netlist("odd", {**MATCH, "unit": [3, 5.5]})
    assert devices(text)[0][-2:] == ["w=3", "l=5.5"]


def centroid(pattern, letter):
    places = [(row, column) for row, text in enumerate(pattern) for column, found in enumerate(text) if found == letter]
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)


@pytest.mark.parametrize("rows, columns", [(4, 4), (2, 6), (6, 2), (3, 5), (1, 4)])
def test_default_pattern_for_two_groups_has_one_centroid(rows, columns):
    pattern = caparray.default_pattern(rows, columns, 2)
    assert centroid(pattern, "A") == centroid(pattern, "B") == ((rows - 1) / 2, (columns - 1) / 2)


def test_default_pattern_is_the_matched_pattern_of_cap_match():
    assert caparray.default_pattern(4, 4, 2) == TABLE["cap_match"]["pattern"]


def test_both_groups_of_cap_match_get_alike_lanes():
    array = caparray.parse(TABLE["cap_match"])
    found = caparray.lanes(array, caparray.sides(array))
    assert sorted(found.values()) == ["a"] * 4 + ["b"] * 4
    assert {edge for (_, edge), group in found.items() if group == "a"} == {"high"}


def test_ring_gives_each_node_two_lanes():
    array = caparray.parse(TABLE["cap_ring"])
    found = caparray.lanes(array, caparray.sides(array))
    assert sorted(found.values()) == sorted(TABLE["cap_ring"]["groups"] * 2)


def test_a_group_on_both_sides_of_a_gap_gets_both_lanes():
    array = caparray.parse({**MATCH, "groups": ["p", "q", "r"], "rows": 3, "columns": 2, "pattern": ["AB", "AC", "BC"]})
    found = caparray.lanes(array, caparray.sides(array))
    assert found[1, "low"] == found[1, "high"] == "q"


def test_channel_parts_fill_the_gap_in_order():
    width = 4000
    pitch = width + caparray.GAP
    parts = list(caparray.channel(2, pitch, width).items())
    assert [name for name, _ in parts] == ["low_shield", "low", "middle", "high", "high_shield"]
    assert parts[0][1][0] == 2 * pitch + width + caparray.SPACE
    assert parts[-1][1][1] == 3 * pitch - caparray.SPACE
    assert {right[0] - left[1] for (_, left), (_, right) in zip(parts, parts[1:])} == {caparray.CLEAR}
    assert [x2 - x1 for _, (x1, x2) in parts] == [caparray.SHIELD, caparray.LANE] * 2 + [caparray.SHIELD]


@pytest.mark.parametrize("low, high, cuts, expected", [
    (0, 100, [], [(0, 100)]),
    (0, 100, [(60, 70), (20, 30)], [(0, 20), (30, 60), (70, 100)]),
    (0, 100, [(-10, 10), (90, 110)], [(10, 90)]),
    (0, 100, [(0, 100)], []),
])
def test_pieces_leave_out_the_cuts(low, high, cuts, expected):
    assert caparray.pieces(low, high, cuts) == expected


@pytest.mark.parametrize("change", [
    {"unit": [0.995, 4]},
    {"unit": [4, 0.995]},
    {"unit": [4.002, 4]},
    {"unit": [4]},
    {"unit": "44"},
    {"unit": None},
    {"rows": 0},
    {"columns": 2.5},
    {"groups": []},
    {"groups": ["a", "a"]},
    {"groups": ["a", "vss"]},
    {"groups": ["a", "b c"]},
    {"pattern": ["ABBA", "BAAB", "BAAB"]},
    {"pattern": ["ABBA", "BAAB", "BAAB", "ABB"]},
    {"pattern": ["ABBA", "BAAB", "BACB", "ABBA"]},
    {"pattern": ["AAAA", "AAAA", "AAAA", "AAAA"]},
    {"pattern": "ABBA"},
    {"pattern": 4},
    {"groups": ["a", "b", "c"], "pattern": None},
    {"groups": ["a", "b", "c"], "pattern": ["ABCA", "BAAB", "BAAB", "ABBA"]},
])
def test_bad_parameters_are_refused(change):
    with pytest.raises(ValueError):
        caparray.parse({**MATCH, **change})


def test_smallest_unit_is_taken():
    assert caparray.parse({**MATCH, "unit": [1, 1]}).width == RULE["capm_width"]


def test_missing_unit_is_refused():
    with pytest.raises(ValueError):
        caparray.netlist("bad", {key: value for key, value in MATCH.items() if key != "unit"})


@pytest.mark.parametrize("name", ["cap_match", "cap_ring"])
def test_gds_holds_the_active_units_and_a_ring_of_dummies(built, name):
    params = TABLE[name]
    layout, cell = read(built / "gds" / f"{name}.gds")
    units = list(region(layout, cell, "capm").each())
    assert len(units) == (params["rows"] + 2) * (params["columns"] + 2)
    width, length = (round(value * 1000) for value in params["unit"])
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(width, length)}
    sheet = region(layout, cell, "met3")
    assert (region(layout, cell, "capm") - sheet).is_empty()


@pytest.mark.parametrize("name", ["cap_match", "cap_ring"])
def test_ports_are_labelled_on_met3_clear_of_every_capm(built, name):
    layout, cell = read(built / "gds" / f"{name}.gds")
    met3, capm = region(layout, cell, "met3"), region(layout, cell, "capm")
    texts = {shape.text_string: shape.text.position() for shape in cell.shapes(layout.layer(*LABEL["met3"])).each() if shape.is_text()}
    ports = re.search(r"(?m)^\.subckt \S+ (.*)$", (built / "spice" / f"{name}.spice").read_text())[1].split()
    assert sorted(texts) == sorted(ports)
    for point in texts.values():
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & met3).is_empty()
        assert (spot & capm).is_empty()


def nets(path):
    """met3 and met4 of each net, joined through via3 and the capm plates, named by the met3 labels."""
    layout, cell = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*LAYER[name]), name) for name in ("met3", "via3", "capm", "met4")}
    top_via, bottom_via = layer["via3"] & layer["capm"], layer["via3"] - layer["capm"]
    l2n.register(top_via, "top_via")
    l2n.register(bottom_via, "bottom_via")
    for conductor in (layer["met3"], layer["met4"], layer["capm"], top_via, bottom_via):
        l2n.connect(conductor)
    for lower, upper in ((layer["met3"], bottom_via), (bottom_via, layer["met4"]), (layer["capm"], top_via), (top_via, layer["met4"])):
        l2n.connect(lower, upper)
    l2n.connect(layer["met3"], l2n.make_text_layer(layout.layer(*LABEL["met3"]), "met3_label"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {net.name: {name: l2n.shapes_of_net(net, layer[name], True).merged() for name in ("met3", "met4")}
             for net in circuit.each_net()}
    whole = {name: region(layout, cell, name) for name in ("met3", "met4")}
    return found, whole


def facing(mine, others, reach):
    """Length of this net's edges that face other metal, by distance, up to reach."""
    found = {}
    for pair in mine.separation_check(others, reach, False, db.Metrics.Projection).each():
        found[pair.distance()] = found.get(pair.distance(), 0) + pair.first.length()
    return found


def wiring(net, whole):
    return {
        "met4 facing": facing(net["met4"], whole["met4"] - net["met4"], caparray.SPACE + 1),
        "met3 facing": facing(net["met3"], whole["met3"] - net["met3"], caparray.SPINE_SPACE + 1),
        "met4 area": net["met4"].area(),
        "met3 area": net["met3"].area(),
        "met4 over other met3": (net["met4"] & (whole["met3"] - net["met3"])).area(),
        "met3 under other met4": (net["met3"] & (whole["met4"] - net["met4"])).area(),
    }


@pytest.mark.parametrize("name", ["cap_match", "cap_ring"])
def test_every_group_sees_the_same_wiring(built, name):
    params = TABLE[name]
    found, whole = nets(built / "gds" / f"{name}.gds")
    assert sorted(found) == sorted(params["groups"] + [caparray.RAIL])
    views = {group: wiring(found[group], whole) for group in params["groups"]}
    first = views[params["groups"][0]]
    assert all(view == first for view in views.values())

    # each plate faces vss all round but for its strap's break, and each spine faces metal all round
    count = caparray.units(params)[params["groups"][0]]
    width, length = (round(value * 1000) for value in params["unit"])
    assert first["met4 facing"][caparray.SPACE] == count * (2 * (width + length) - caparray.STRAP - 2 * caparray.CLEAR)
    spine = next(found[params["groups"][0]]["met3"].each()).bbox()
    assert first["met3 facing"] == {caparray.SPINE_SPACE: 2 * (spine.width() + spine.height())}


def test_a_shape_beside_one_lane_makes_the_groups_differ(built, tmp_path):
    layout, cell = read(built / "gds" / "cap_ring.gds")
    found, _ = nets(built / "gds" / "cap_ring.gds")
    metal = found["n1"]["met4"]
    bottom = metal.bbox().bottom
    lane = next((metal & db.Region(db.Box(metal.bbox().left, bottom, metal.bbox().right, bottom + 10))).each()).bbox()
    x = lane.right + caparray.CLEAR
    cell.shapes(layout.layer(*LAYER["met4"])).insert(db.Box(x, lane.bottom, x + caparray.SHIELD, lane.bottom + 500))
    spoiled = tmp_path / "cap_ring.gds"
    layout.write(str(spoiled))
    found, whole = nets(spoiled)
    views = {group: wiring(found[group], whole) for group in TABLE["cap_ring"]["groups"]}
    assert views["n1"] != views["n2"]
    assert views["n2"] == views["n3"] == views["n4"] == views["n5"]


def test_dimensions_keep_the_rules():
    assert caparray.LANE >= max(RULE["met4_width"], RULE["via3"] + 2 * RULE["met4_enc_via3"])
    assert caparray.SHIELD >= max(RULE["met4_width"], RULE["via3"] + 2 * RULE["met4_enc_via3"])
    assert caparray.SPACE >= max(RULE["met4_space"], RULE["met4_wide_space"])
    assert caparray.CLEAR >= RULE["met4_space"]
    assert caparray.ROW_GAP >= max(RULE["capm_space"], 2 * caparray.SPACE + caparray.SHIELD)
    assert caparray.DROP >= RULE["capm_to_via3"]
    assert caparray.MARGIN >= caparray.DROP + RULE["via3"] + RULE["met3_enc_via3_one"]
    assert caparray.MARGIN >= RULE["met3_enc_capm"]
    assert caparray.SPINE >= RULE["via3"] + 2 * RULE["met3_enc_via3_one"]
    assert caparray.SPINE_SPACE >= RULE["met3_wide_space"]
    assert RULE["capm_to_met3"] - caparray.SPINE_SPACE >= max(RULE["met3_enc_capm"], RULE["met3_width"])
    assert caparray.STRAP <= RULE["capm_width"]
