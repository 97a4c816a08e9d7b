from pathlib import Path

import klayout.lay as lay
import pytest

from enalp.primitives import figure, stage
from enalp.primitives.assemble import write
from enalp.primitives.build import instances

SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
NOT_GDS = Path(__file__).parents[1] / "cases" / "layout_check" / "not_gds.txt"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    params = next(params for name, generator, params in instances(SIZES) if name == "stage_ring")
    path = tmp_path_factory.mktemp("figure") / "stage_ring.gds"
    write(stage.layout("stage_ring", params), path)
    return path


def colours(png):
    image = lay.PixelBuffer.read_png(str(png))
    found = {image.pixel(x, y) for x in range(0, image.width(), 7) for y in range(0, image.height(), 7)}
    return image.width(), image.height(), found


@pytest.mark.parametrize("width", [400, 1600])
def test_the_figure_has_the_width_asked_and_draws_the_layers(gds, tmp_path, width, capsys):
    png = tmp_path / "stage_ring.png"
    assert figure.main([str(gds), "stage_ring", str(png), "--width", str(width)]) == 0
    found_width, height, found = colours(png)
    assert found_width == width and 0.3 < height / width < 0.9
    assert f"{width} by {height} pixels" in capsys.readouterr().out
    assert len(found) > 4, f"the figure holds only {len(found)} colours"
    drawn = {figure.STYLE[name][0] for name in ("nwell", "diff", "poly", "li", "met1", "met2", "met3")}
    assert drawn & {colour & 0xffffff for colour in found}


def test_labels_add_ink(gds, tmp_path):
    plain, labelled = tmp_path / "plain.png", tmp_path / "labelled.png"
    figure.render(gds, "stage_ring", plain, 800)
    figure.render(gds, "stage_ring", labelled, 800, labels=True)
    assert colours(plain)[:2] == colours(labelled)[:2]
    assert plain.read_bytes() != labelled.read_bytes()


def test_a_missing_gds_fails(tmp_path, capsys):
    png = tmp_path / "none.png"
    assert figure.main([str(tmp_path / "absent.gds"), "stage_ring", str(png)]) == 1
    assert "absent.gds is not a file" in capsys.readouterr().err
    assert not png.exists()


def test_an_unknown_cell_fails_and_names_the_top_cells(gds, tmp_path, capsys):
    png = tmp_path / "vco.png"
    assert figure.main([str(gds), "vco", str(png)]) == 1
    assert "has no cell vco; its top cells: stage_ring" in capsys.readouterr().err
    assert not png.exists()


def test_a_file_that_is_not_a_layout_fails(tmp_path):
    with pytest.raises(figure.FigureError, match="cannot read"):
        figure.render(NOT_GDS, "stage_ring", tmp_path / "x.png")


@pytest.mark.parametrize("width", [0, 10, 9000])
def test_a_width_out_of_range_fails(gds, tmp_path, width):
    with pytest.raises(figure.FigureError, match="pixels is outside"):
        figure.render(gds, "stage_ring", tmp_path / "x.png", width)


def test_a_stale_figure_is_replaced(gds, tmp_path):
    png = tmp_path / "stage_ring.png"
    png.write_bytes(b"stale")
    figure.render(gds, "stage_ring", png, 200)
    assert png.read_bytes().startswith(b"\x89PNG")
