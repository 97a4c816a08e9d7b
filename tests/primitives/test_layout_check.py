import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from enalp.primitives import build, layout_check
from enalp.primitives.assemble import write
from enalp.primitives.layout_check import LayoutCheckError, check
from enalp.primitives.tech import LAYER, nm

CASES = Path(__file__).parents[1] / "cases" / "layout_check"
SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
IMPLANT = {"p": "psdm", "n": "nsdm"}


def script(name):
    spec = importlib.util.spec_from_file_location(f"layout_case_{Path(name).stem}", CASES / name)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_box(layout, top, tap):
    taps = db.Region(top.begin_shapes_rec(layout.layer(*LAYER["tap"])))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*LAYER[IMPLANT[tap]])))
    box = (taps & implant).bbox()
    assert not box.empty(), f"no {tap} ring to place an edit by"
    return box


def edit_area(layout, top, edit):
    """The box that an edit clears: a box measured inwards from a corner of a ring's outer box."""
    if "ring" not in edit:
        return None
    outer = ring_box(layout, top, edit["ring"])
    if "box" not in edit:
        return outer
    x1, y1, x2, y2 = (nm(value) for value in edit["box"])
    vertical, horizontal = edit.get("corner", "lower left").split()
    xs = (outer.left + x1, outer.left + x2) if horizontal == "left" else (outer.right - x2, outer.right - x1)
    ys = (outer.bottom + y1, outer.bottom + y2) if vertical == "lower" else (outer.top - y2, outer.top - y1)
    return db.Box(xs[0], ys[0], xs[1], ys[1])


def apply(layout, edit):
    top = layout.top_cell()
    area = edit_area(layout, top, edit)
    for name in edit["layers"]:
        shapes = top.shapes(layout.layer(*LAYER[name]))
        kept = db.Region() if area is None else db.Region(shapes) - db.Region(area)
        shapes.clear()
        shapes.insert(kept)


def build_case(path, out):
    case = tomllib.loads(path.read_text())
    if "script" in case:
        layout = script(case["script"]).draw(case["variant"])
    else:
        (name, params), = case["cell"].items()
        layout = build.GENERATORS[params["generator"]].layout(name, params)
    for edit in case.get("edit", []):
        apply(layout, edit)
    gds = out / f"{path.stem}.gds"
    write(layout, gds)
    return case, gds


CASE_FILES = sorted(CASES.glob("*.toml"))


@pytest.mark.parametrize("path", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(path, tmp_path):
    case, gds = build_case(path, tmp_path)
    result = layout_check.inspect(gds, case["kind"])
    if "summary" in case:
        assert result.problems == []
        assert result.summary() == case["summary"]
        return
    problems = result.problems
    assert problems, "a bad case passed"
    for pattern in case["expect"]:
        assert any(re.search(pattern, problem) for problem in problems), (pattern, problems)
    for problem in problems:
        assert any(re.search(pattern, problem) for pattern in case["expect"]), problem


def test_every_case_is_good_or_names_its_problems():
    for path in CASE_FILES:
        case = tomllib.loads(path.read_text())
        assert ("summary" in case) != ("expect" in case), path.name
        assert case["kind"] in layout_check.KINDS, path.name


# the built primitives

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return out, build.build(SIZES, out)


def test_every_built_primitive_passes(built):
    out, names = built
    table = tomllib.loads(SIZES.read_text())
    assert names
    for name in names:
        assert check(out / "gds" / f"{name}.gds", table[name]["generator"]) == [], name


def test_command_prints_one_line_for_each_built_primitive(built, capsys):
    out, names = built
    assert layout_check.main([str(SIZES), str(out / "gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"layout_check {name}" for name in names]
    assert "layout_check mirror_n12: ring p closed, 2 end dummies" in lines
    assert "layout_check stage_ring: ring n closed, ring p closed" in lines


def test_command_fails_on_a_missing_file(built, tmp_path, capsys):
    out, names = built
    folder = tmp_path / "gds"
    shutil.copytree(out / "gds", folder)
    (folder / "mirror_p16.gds").unlink()
    assert layout_check.main([str(SIZES), str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(names)
    assert f"layout_check mirror_p16: {folder / 'mirror_p16.gds'}: no such file" in lines


def test_command_fails_on_a_cell_of_another_name(built, tmp_path, capsys):
    out, _ = built
    table = tmp_path / "sizes.toml"
    table.write_text('[mirror_x]\ngenerator = "mirror"\n')
    shutil.copy(out / "gds" / "mirror_n12.gds", tmp_path / "mirror_x.gds")
    assert layout_check.main([str(table), str(tmp_path)]) == 1
    assert "holds top cell mirror_n12, not mirror_x" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    '[odd]\ngenerator = "nokit_resistor"\n',
    '[odd]\ntype = "n"\n',
    '[odd\ngenerator = "mirror"\n',
    '',
])
def test_command_fails_on_a_bad_table(built, tmp_path, capsys, text):
    out, _ = built
    table = tmp_path / "sizes.toml"
    table.write_text(text)
    assert layout_check.main([str(table), str(out / "gds")]) == 1
    captured = capsys.readouterr()
    assert captured.out + captured.err


# unreadable input

def test_a_file_that_is_not_gds_fails(tmp_path):
    path = tmp_path / "mirror_n12.gds"
    shutil.copy(CASES / "not_gds.txt", path)
    with pytest.raises(LayoutCheckError, match=r"mirror_n12\.gds: not a GDS file"):
        check(path, "mirror")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match=r"mirror_n12\.gds: no such file"):
        check(tmp_path / "mirror_n12.gds", "mirror")


def test_a_truncated_gds_fails(built, tmp_path):
    out, _ = built
    whole = (out / "gds" / "mirror_n12.gds").read_bytes()
    path = tmp_path / "mirror_n12.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(LayoutCheckError, match=r"mirror_n12\.gds: unreadable GDS"):
        check(path, "mirror")


def test_a_gds_with_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    write(layout, path)
    with pytest.raises(LayoutCheckError, match="no top cell"):
        check(path, "stage")


def test_a_gds_with_two_top_cells_fails(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    write(layout, path)
    with pytest.raises(LayoutCheckError, match="2 top cells"):
        check(path, "stage")


def test_an_unknown_kind_fails(built):
    out, _ = built
    with pytest.raises(LayoutCheckError, match="unknown generator kind 'nokit_resistor'"):
        check(out / "gds" / "mirror_n12.gds", "nokit_resistor")


def test_a_cell_with_no_devices_fails_for_every_kind(tmp_path):
    path = tmp_path / "blank.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("blank").shapes(layout.layer(*LAYER["met1"])).insert(db.Box(0, 0, 1000, 1000))
    write(layout, path)
    expected = {"stage": "no MOS gates", "mirror": "no MOS gates", "diffpair": "no MOS gates",
                "resarray": "no xhigh_po resistor bodies", "caparray": "no MIM units"}
    for kind, message in expected.items():
        assert check(path, kind) == [f"blank: {message}"], kind


# a cell checked as another kind

def test_a_stage_is_not_a_mirror(tmp_path):
    _, gds = build_case(CASES / "stage_ring_good.toml", tmp_path)
    problems = check(gds, "mirror")
    assert len(problems) == 4
    assert all(re.match(r"stage_ring: row at y = [\d.]+ um has no dummy at its (left|right) end ", problem)
               for problem in problems), problems


def test_a_mirror_is_not_a_mim_array(tmp_path):
    _, gds = build_case(CASES / "mirror_n12_good.toml", tmp_path)
    assert check(gds, "caparray") == ["mirror_n12: no MIM units"]


def test_a_diffpair_row_follows_the_mirror_rule(tmp_path):
    _, gds = build_case(CASES / "mirror_n12_no_left_dummy.toml", tmp_path)
    problems = check(gds, "diffpair")
    assert len(problems) == 1 and "has no dummy at its left end" in problems[0]
