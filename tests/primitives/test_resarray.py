import re

import klayout.db as db
import pytest

from enalp.primitives import resarray
from enalp.primitives.assemble import write
from enalp.primitives.tech import LABEL, LAYER

RB = {"generator": "resarray", "w": 0.35, "l": 20, "groups": {"a": 8, "b": 8},
      "pattern": "ABBAABBAABBAABBA", "taps": {"a": [1, 3]}}
SMALL = {"w": 0.69, "l": 10, "groups": {"a": 4, "b": 4}}


def changed(**keys):
    params = dict(SMALL)
    params.update(keys)
    return params


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name])))


def test_ports_run_start_taps_end_for_each_group_then_vss():
    assert resarray.ports(RB) == ["a0", "a1", "a3", "a8", "b0", "b8", "vss"]
    assert resarray.ports(SMALL) == ["a0", "a4", "b0", "b4", "vss"]


def test_netlist_has_one_resistor_for_each_segment_in_series():
    text = resarray.netlist("res_rb", RB)
    assert text.splitlines()[0] == ".subckt res_rb a0 a1 a3 a8 b0 b8 vss"
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == 16
    assert devices[0] == "xa0 a0 a1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20"
    assert devices[1] == "xa1 a1 a_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20"
    assert devices[7] == "xa7 a_7 a8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20"
    assert devices[8] == "xb0 b0 b_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20"
    assert re.search(r"(?m)^xa3 a_3 a4 vss sky130_fd_pr__res_xhigh_po_0p69 l=10$", resarray.netlist("r", SMALL))


def test_pattern_holds_each_group_and_dummies_sit_at_both_ends():
    spec = resarray.parse(RB)
    cols = resarray.columns(spec)
    assert [column.dummy for column in cols] == [True] + [False] * 16 + [True]
    assert all(column.bottom == column.top == "vss" for column in (cols[0], cols[-1]))
    assert "".join("AB"[spec.names.index(name)] for name in spec.order) == RB["pattern"]
    for name in ("a", "b"):
        nets = [(column.bottom, column.top) for column in cols if not column.dummy and column.bottom.startswith(name)]
        assert len(nets) == 8


def test_each_group_is_one_serpentine_chain():
    spec = resarray.parse(RB)
    cols = [column for column in resarray.columns(spec) if not column.dummy]
    for name in spec.names:
        mine = [column for column, owner in zip(cols, spec.order) if owner == name]
        for index, (this, after) in enumerate(zip(mine, mine[1:])):
            shared = this.top if index % 2 == 0 else this.bottom
            assert shared == (after.top if index % 2 == 0 else after.bottom)


def test_default_pattern_is_symmetric():
    spec = resarray.parse(SMALL)
    pattern = "".join("AB"[spec.names.index(name)] for name in spec.order)
    assert pattern == pattern[::-1]
    assert sorted(pattern) == sorted("AAAABBBB")


def test_links_sharing_a_lane_do_not_overlap():
    spec = resarray.parse(RB)
    cols = resarray.columns(spec)
    for side in ("bottom", "top"):
        links, count = resarray.lanes(cols, side, set(resarray.ports(RB)))
        assert count == max(link.lane for link in links) + 1
        for first in links:
            for second in links:
                if first is not second and first.lane == second.lane:
                    assert first.high < second.low or second.high < first.low


def test_a_port_lane_runs_to_the_nearer_edge():
    cols = [resarray.Column("vss", "vss", True)] + [resarray.Column(f"n{index}", "x", False) for index in range(5)]
    links, _ = resarray.lanes(cols, "bottom", {"n0", "n3"})
    edge = {link.net: (link.low, link.high) for link in links}
    assert edge["n0"] == (-1, 1)
    assert edge["n3"] == (4, 6)
    assert edge["n1"] == (2, 2)


def test_built_cell_has_one_segment_for_each_resistor_and_the_dummies(tmp_path):
    for name, params, dummies in (("res_rb", RB, 2), ("res_small", changed(dummies=2), 4)):
        path = tmp_path / f"{name}.gds"
        write(resarray.layout(name, params), path)
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.top_cell()
        assert [top.name for top in layout.top_cells()] == [name]
        assert cell.child_cells() == 0

        resistors = sum(line.startswith("x") for line in resarray.netlist(name, params).splitlines())
        bodies = region(layout, cell, "polyres").merged()
        assert bodies.count() == resistors + dummies
        urpm = region(layout, cell, "urpm")
        assert not urpm.is_empty()
        assert (region(layout, cell, "poly") - urpm).is_empty()
        assert (region(layout, cell, "poly") - region(layout, cell, "npc")).is_empty()

        texts = {shape.text_string for metal in LABEL.values() for shape in cell.shapes(layout.layer(*metal)).each() if shape.is_text()}
        assert set(resarray.ports(params)) <= texts


@pytest.mark.parametrize("params", [
    changed(w=0.5),
    changed(w=0.36),
    changed(w=0.351),
    changed(w="0.69"),
    changed(w=None),
    changed(l=0.16),
    changed(l=10.001),
    changed(l="10"),
    changed(groups={}),
    changed(groups="a"),
    changed(groups={"a": 0, "b": 4}),
    changed(groups={"a": 2.5, "b": 4}),
    changed(pattern="ABABABAC"),
    changed(pattern="ABABABA"),
    changed(pattern="ABABABABA"),
    changed(taps={"a": [0]}),
    changed(taps={"a": [4]}),
    changed(taps={"a": [-1]}),
    changed(taps={"a": [1, 1]}),
    changed(taps={"a": 2}),
    changed(taps={"c": [1]}),
    changed(taps=[1]),
    changed(dummies=-1),
    changed(dummies=1.5),
    changed(groups={"a": 12, "a1": 2}),
])
def test_bad_parameters_are_refused(params):
    with pytest.raises(ValueError):
        resarray.parse(params)


def test_taps_just_inside_the_group_are_accepted():
    assert resarray.ports(changed(taps={"a": [3, 1]})) == ["a0", "a1", "a3", "a4", "b0", "b4", "vss"]
    assert resarray.ports(changed(dummies=0))[-1] == "vss"
