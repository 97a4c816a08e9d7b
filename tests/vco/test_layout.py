from pathlib import Path

import klayout.db as db
import pytest

from enalp.primitives import layout_check
from enalp.primitives.assemble import write
from enalp.primitives.tech import LABEL, LAYER
from enalp.vco import layout
from enalp.vco.schematic import PORTS, cells, read

ROOT = Path(__file__).parents[2]
SIZES = ROOT / "cells" / "vco_sizes.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    drawn = layout.build(SIZES)
    path = folder / "vco.gds"
    write(drawn, path)
    return drawn, path


def texts(drawn, cell, metal):
    index = drawn.find_layer(*LABEL[metal])
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def test_every_instance_of_the_table_is_placed_once(built):
    drawn, _ = built
    top = drawn.cell("vco")
    _, table = read(SIZES)
    expected = {f"vco_{name}": len(instances) for name, _, _, instances in cells(table)}
    found = {}
    for instance in top.each_inst():
        name = drawn.cell(instance.cell_index).name
        found[name] = found.get(name, 0) + 1
    assert found == expected


def test_every_port_is_labelled_on_metal_at_the_cells_edge(built):
    drawn, _ = built
    top = drawn.cell("vco")
    box = top.bbox()
    labels = {}
    for metal in LABEL:
        region = db.Region(top.shapes(drawn.layer(*LAYER[metal])))
        for text in texts(drawn, top, metal):
            point = db.Point(text.x, text.y)
            assert region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), f"{text.string} is over no {metal}"
            labels[text.string] = point
    assert sorted(labels) == sorted(PORTS)
    for name, point in labels.items():
        reach = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
        assert reach < 5000, f"{name} is {reach / 1000:g} um inside the edge"


def test_placed_cells_keep_no_labels_and_nothing_is_on_met5(built):
    drawn, _ = built
    for cell in drawn.each_cell():
        if cell.name != "vco":
            assert not any(texts(drawn, cell, metal) for metal in LABEL), cell.name
    index = drawn.find_layer(72, 20)
    assert index is None or db.Region(drawn.cell("vco").begin_shapes_rec(index)).is_empty()


def test_the_built_block_passes_the_layout_check(built):
    _, path = built
    problems, summaries = layout_check.inspect_block(SIZES, path)
    assert problems == []
    assert len(summaries) == len([name for name, *_ in cells(read(SIZES)[1])])


def test_a_device_in_the_top_cell_fails_the_layout_check(built, tmp_path):
    drawn, _ = built
    copy = drawn.dup()
    copy.cell("vco").shapes(copy.layer(*LAYER["diff"])).insert(db.Box(-20000, -20000, -18000, -18000))
    path = tmp_path / "vco.gds"
    write(copy, path)
    problems, _ = layout_check.inspect_block(SIZES, path)
    assert any("top cell draws diff" in problem for problem in problems)
    assert any("no closed ring" in problem or "cannot classify" in problem for problem in problems)


def test_a_missing_placed_cell_fails_the_layout_check(built, tmp_path):
    drawn, _ = built
    copy = drawn.dup()
    copy.cell("vco_tune").name = "vco_tuning"
    path = tmp_path / "vco.gds"
    write(copy, path)
    problems, _ = layout_check.inspect_block(SIZES, path)
    assert "vco: no cell vco_tune for [tune]" in problems


def test_an_opened_ring_fails_the_layout_check(built, tmp_path):
    drawn, _ = built
    copy = drawn.dup()
    cell = copy.cell("vco_bias_diode")
    tap = copy.layer(*LAYER["tap"])
    box = cell.bbox()
    cut = db.Region(db.Box(box.left, box.center().y - 200, box.left + 2000, box.center().y + 200))
    kept = db.Region(cell.shapes(tap)) - cut
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(kept)
    path = tmp_path / "vco.gds"
    write(copy, path)
    problems, _ = layout_check.inspect_block(SIZES, path)
    assert any(problem.startswith("vco_bias_diode") for problem in problems)


def test_a_missing_or_garbled_block_fails_the_layout_check(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="no such file"):
        layout_check.inspect_block(SIZES, tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds")
    with pytest.raises(layout_check.LayoutCheckError, match="not a GDS"):
        layout_check.inspect_block(SIZES, garbled)
    assert layout_check.main(["--block", str(SIZES), str(garbled)]) == 1


@pytest.mark.parametrize("gap, fails", [(1995, True), (2000, False)])
def test_two_cells_closer_than_the_least_gap_fail_in_either_order(gap, fails):
    first, second = db.Box(0, 0, 10000, 5000), db.Box(10000 + gap, 0, 20000, 5000)
    for boxes in ({"a": first, "b": second}, {"a": second, "b": first}):
        if fails:
            with pytest.raises(ValueError, match="apart, under 2 um"):
                layout.check_floor(boxes)
        else:
            layout.check_floor(boxes)


def test_overlapping_cells_fail():
    with pytest.raises(ValueError, match="a and b"):
        layout.check_floor({"a": db.Box(0, 0, 10000, 5000), "b": db.Box(9000, 4000, 12000, 8000)})


def test_a_cell_outside_the_floorplan_is_placed_above_it(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text() + '\n[extra]\ngenerator = "mirror"\ntype = "n"\nw = 1\nl = 1\nfingers = 1\n'
                     'branches = {nb = 1}\ninstances = ["nb vss"]\n')
    drawn = layout.build(sizes)
    top = drawn.cell("vco")
    boxes = {drawn.cell(instance.cell_index).name: instance.bbox() for instance in top.each_inst()}
    highest = max(box.top for name, box in boxes.items() if name != "vco_extra")
    assert boxes["vco_extra"].bottom > highest


def test_a_net_with_no_track_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text() + '\n[extra]\ngenerator = "mirror"\ntype = "n"\nw = 1\nl = 1\nfingers = 1\n'
                     'branches = {stray = 1}\ninstances = ["stray vss"]\n')
    with pytest.raises(ValueError, match="net stray has no track"):
        layout.build(sizes)
