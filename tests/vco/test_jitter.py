from pathlib import Path

import pytest

from enalp.sim import measure, noise, spice
from enalp.vco import bench, hand

ROOT = Path(__file__).resolve().parents[2]
NETLIST = (ROOT / "cells" / "vco.spice").read_text()
PFET, NFET = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"


def environment(folder):
    header = folder / "header.spice"
    params = {"vdd": 3.3, "vctrl_min": 0.5, "vctrl_max": 2.5, "cload": 5e-14, "f_target": 200e3}
    header.write_text(spice.header("tt", "typical", temp=27) + "".join(f".param {name}={value}\n" for name, value in params.items()))
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST)
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt", "SIGNOFF_VCTRL_MIN": "0.5",
            "SIGNOFF_VCTRL_MAX": "2.5", "SIGNOFF_F_TARGET": "200000.0", "SIGNOFF_CLOAD": "5e-14"}


# netlist structure

def test_transistors_are_named_as_ngspice_names_them():
    found = bench.transistors(NETLIST)
    assert len(found) == 78
    assert found["xdut.xstage0.xps"] == ("vco_stage", "xps", PFET, ["a", "pbias", "vdd", "vdd"])
    assert found["xdut.xtune_chain0.x0_17"][:3] == ("vco_tune_chain", "x0_17", NFET)
    assert bench.vector("xdut.xstage0.xps", PFET, "gm") == f"@m.xdut.xstage0.xps.m{PFET}[gm]"
    assert bench.instances(NETLIST)["vco_stage"] == 6


def test_stages_give_every_node_and_device_of_the_ring():
    found = bench.stages(NETLIST)
    assert [stage.name for stage in found] == [f"xstage{index}" for index in range(6)]
    first, sixth = found[0], found[5]
    assert first.nodes == {"in": "xdut.n5", "out": "xdut.n1", "pbias": "xdut.sp", "nbias": "xdut.nb", "vdd": "vdd", "vss": "vss",
                           "a": "xdut.xstage0.a", "b": "xdut.xstage0.b"}
    assert sixth.nodes["out"] == "xdut.o6" and sixth.nodes["b"] == "xdut.xstage5.b"
    assert first.devices == {"ps": ("xdut.xstage0.xps", PFET), "pi": ("xdut.xstage0.xpi", PFET),
                             "ni": ("xdut.xstage0.xni", NFET), "ns": ("xdut.xstage0.xns", NFET)}


@pytest.mark.parametrize("change, message", [
    (("xns b nbias vss vss", "* no xns"), "not ps, pi, ni and ns"),
    (("xns b nbias vss vss", "xns b in vss vss"), "two ni devices"),
    (("xps a pbias vdd vdd", "xps a nbias vdd vdd"), "p-type device xps with its gate on nbias"),
    (("xstage3 n3 n4 sp nb vdd vss", "xstage3 n3 n4 sq nb vdd vss"), "do not share one pbias node"),
])
def test_stages_refuse_a_stage_they_cannot_read(change, message):
    text = NETLIST.replace(*change)
    assert text != NETLIST
    with pytest.raises(spice.SimulationError, match=message):
        bench.stages(text)


def test_on_resistors_replaces_only_the_named_devices():
    text = bench.on_resistors(NETLIST, {"xdut.xtune_chain0.x0_3": 210688.7, "xdut.xcore_trim0.x1": 2047.0})
    assert "rx0_3 n0_3 n0_2 210689\n" in text and "x0_3 n0_3 vdd" not in text
    assert "rx1 s2 vss 2047\n" in text and "x1 s2 trim1 vss vss" not in text
    assert "x2 s1 trim0 vss vss" in text
    assert len(text.splitlines()) == len(NETLIST.splitlines())


@pytest.mark.parametrize("resistors, message", [
    ({"xdut.xstage2.xps": 1e6}, "vco_stage is used 6 times"),
    ({"xdut.xtune_chain0.x0_99": 1e6}, "no transistor xdut.xtune_chain0.x0_99"),
])
def test_on_resistors_refuses_what_it_cannot_replace(resistors, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.on_resistors(NETLIST, resistors)


def test_options_are_for_the_jitter_bench_alone():
    with pytest.raises(SystemExit):
        bench.main(["tuning", "--scale", "0.5"])


# .noise at tt

@pytest.fixture(scope="module")
def densities(tmp_path_factory):
    folder = tmp_path_factory.mktemp("jitter")
    return bench.Jitter(bench.Corner(environment(folder)))


def test_fully_on_devices_are_the_chains_and_the_closed_switches(densities):
    resistors = noise.fully_on(densities.table)
    names = sorted(path.split(".", 1)[1] for path in resistors)
    assert len(names) == 24
    assert [name for name in names if "xtune_chain0" in name] == sorted(f"xtune_chain0.x0_{index}" for index in range(18))
    assert {"xcore_tri0.x0_0", "xcore_tri0.x0_1", "xcore_trim0.x1", "xcore_trim0.x2"} <= set(names)
    assert "xcore_trim0.x0" not in names


def test_starving_pmos_white_density_follows_its_operating_point(densities):
    # the kit's holistic model: 4 k T 2 (rnoia^2 - rnoib^2) (gm + gmbs); a factor of 2 or a swapped device misses
    ratio = densities.fitted["ps"].white / densities.thermal("ps", "p")
    assert ratio == pytest.approx(1.0, abs=0.2)
    assert densities.thermal("ns", "n") / densities.fitted["ps"].white > 2.5


def test_fitted_flicker_exponents_are_the_kit_cards(densities):
    for role, kind in (("ps", "p"), ("ns", "n")):
        path, _ = densities.held.devices[role]
        card = hand.card(kind, *bench.device_size(NETLIST, path))
        assert densities.fitted[role].exponent == pytest.approx(hand.parameter(card, "ef"), abs=0.01)


def test_every_part_is_fitted_within_the_limit(densities):
    assert sorted(densities.fitted) == ["bias", "ns", "pair", "ps", "summing"]
    for density in densities.fitted.values():
        assert density.error <= noise.FIT_LIMIT and density.white > 0 and density.flicker > 0


def test_a_fully_on_device_left_in_the_noise_deck_gives_nan_and_fails(densities):
    folder = densities.corner.folder
    (folder / "netlist_noise.spice").write_text((folder / "netlist.spice").read_text())
    with pytest.raises(measure.MeasureError, match="not finite"):
        bench.densities(densities.corner, densities.holds, densities.held)


# characterisation runs

FIGURES = {"jitter": 2.85, "half": 1.43, "white": 2.80, "white_half": 1.40, "quiet": 0.40, "fine": 2.90, "tight": 2.88}


def test_compare_passes_runs_within_their_bounds():
    lines = noise.compare(FIGURES)
    assert len(lines) == 7 and not any("MISS" in line for line in lines)


@pytest.mark.parametrize("run, value", [
    ("white_half", 2.80 * 0.5 * 1.201),
    ("white_half", 2.80 * 0.5 * 0.799),
    ("half", 2.85 * 0.5 * 1.201),
    ("fine", 2.85 * 1.051),
    ("tight", 2.85 * 0.949),
    ("quiet", 2.85 * 0.201),
])
def test_compare_fails_a_run_just_past_its_bound(run, value):
    with pytest.raises(measure.MeasureError, match=f"missed: {run}"):
        noise.compare({**FIGURES, run: value})
    inside = {"white_half": 2.80 * 0.5, "half": 2.85 * 0.5, "fine": 2.85, "tight": 2.85, "quiet": 2.85 * 0.199}[run]
    noise.compare({**FIGURES, run: inside})


@pytest.mark.parametrize("figures, message", [
    ({name: value for name, value in FIGURES.items() if name != "tight"}, "no jitter figure from tight"),
    ({**FIGURES, "quiet": float("nan")}, "not a finite number"),
    ({**FIGURES, "jitter": 0.0}, "not positive"),
])
def test_compare_fails_a_missing_or_garbled_run(figures, message):
    with pytest.raises(measure.MeasureError, match=message):
        noise.compare(figures)


@pytest.mark.parametrize("text, message", [
    ("rms_ns = 2.8\nrms_ns = 2.9\n", "2 lines give rms_ns"),
    ("periods = 100\n", "0 lines give rms_ns"),
    ("rms_ns = 2.8x\n", "not a number"),
    (None, "0 lines give rms_ns"),
])
def test_figure_reads_one_value(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        noise.figure(text)
    assert noise.figure("* note\nrms_ns = 2.8729\nhand_rms_ns = 2.9\n") == pytest.approx(2.8729)


def test_main_reads_every_run_and_fails_on_a_missing_log(tmp_path, capsys):
    for run, value in FIGURES.items():
        folder = tmp_path / run / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"periods = 100\nrms_ns = {value}\n")
    assert noise.main([str(tmp_path)]) == 0
    assert "reltol 1e-5" in capsys.readouterr().out
    (tmp_path / "fine" / "tt" / "command.log").unlink()
    assert noise.main([str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err
