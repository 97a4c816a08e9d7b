import math
import statistics
import tomllib
from pathlib import Path

import pytest

from enalp.vco import bench, hand, mcstudy

CASES = Path(__file__).parents[1] / "cases"
ROOT = Path(__file__).resolve().parents[2]
SAMPLE = (CASES / "mc_sample.txt").read_text()


def header(switch, seed):
    return f"* tt sample {seed}\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed={seed} \n.temp 27\n"


def write_run(folder, count, log=SAMPLE, switch=1, seeds=None, cells=""):
    for number in range(1, count + 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "header.spice").write_text(header(switch, (seeds or {}).get(number, number)))
        (sample / "command.log").write_text(log.replace("204.7208", f"{200 + number:.4f}"))
        (sample / "cells.spice").write_text(cells)
    return folder


# logs

def test_a_log_gives_every_figure():
    found = mcstudy.figures(SAMPLE, "sample")
    assert found["f_khz"] == 204.7208 and found["bias_na"] == 99.8748 and found["runtime_s"] == 3.2


@pytest.mark.parametrize("case, message", [
    ("mc_garbled.txt", "not 'name = number'"),
    ("mc_missing.txt", "gives no bias_na"),
    ("mc_nan.txt", "not finite"),
])
def test_a_garbled_or_short_log_is_a_failure(case, message):
    with pytest.raises(mcstudy.StudyError, match=message):
        mcstudy.figures((CASES / case).read_text(), case)


def test_a_figure_printed_twice_is_a_failure():
    with pytest.raises(mcstudy.StudyError, match="twice"):
        mcstudy.figures(SAMPLE + "f_khz = 201\n", "sample")


# runs

def test_a_run_gives_its_samples_in_seed_order(tmp_path):
    samples = mcstudy.run(write_run(tmp_path, 12), 12)
    assert [sample["f_khz"] for sample in samples] == [200 + number for number in range(1, 13)]


def test_a_missing_sample_is_a_failure(tmp_path):
    write_run(tmp_path, 4)
    with pytest.raises(mcstudy.StudyError, match="not 1 to 5"):
        mcstudy.run(tmp_path, 5)
    (tmp_path / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(mcstudy.StudyError, match="no log"):
        mcstudy.run(tmp_path, 4)


def test_a_run_with_more_samples_than_asked_is_a_failure(tmp_path):
    with pytest.raises(mcstudy.StudyError, match="not 1 to 3"):
        mcstudy.run(write_run(tmp_path, 4), 3)


def test_a_run_without_mismatch_or_with_another_seed_is_a_failure(tmp_path):
    with pytest.raises(mcstudy.StudyError, match="switch 0"):
        mcstudy.run(write_run(tmp_path / "off", 3, switch=0), 3)
    with pytest.raises(mcstudy.StudyError, match="seed 7, not 1 and 2"):
        mcstudy.run(write_run(tmp_path / "seed", 3, seeds={2: 7}), 3)


def test_a_missing_run_folder_or_too_few_samples_is_a_failure(tmp_path):
    with pytest.raises(mcstudy.StudyError, match="no run folder"):
        mcstudy.run(tmp_path / "nothing", 3)
    with pytest.raises(mcstudy.StudyError, match="no sigma"):
        mcstudy.run(write_run(tmp_path, 1), 1)


# statistics

def sample(f=200.0, core=25.0, copy=12.5, tuning=87.5, summing=100.0, bias=100.0):
    return {"f_khz": f, "ptat_core_na": core, "ptat_copy_na": copy, "tuning_na": tuning, "summing_na": summing, "bias_na": bias}


def test_quantities_divide_out_the_currents_that_set_them():
    found = mcstudy.quantities(sample(f=210.0, core=26.0, copy=13.5, summing=98.0, bias=102.0))
    assert found["copy"] == pytest.approx(13.5 / 26.0)
    assert found["bias"] == pytest.approx(102.0 / 98.0)
    assert found["ring"] == pytest.approx(210.0 / 100.0)
    with pytest.raises(mcstudy.StudyError, match="ptat_core_na is 0"):
        mcstudy.quantities(sample(core=0.0))


def test_spread_is_the_sample_sigma_over_the_mean():
    mean, sigma = mcstudy.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5 and sigma == pytest.approx(statistics.stdev([1, 2, 3, 4]) / 2.5)
    for values in ([1.0], [1.0, float("nan")], [-1.0, -2.0]):
        with pytest.raises(ValueError):
            mcstudy.spread(values)


def terms(**sigmas):
    """A budget whose every term has current sigma 1 % unless given, at a PTAT share of 0.2."""
    names = ["summing diode", "bias mirror", "bias diode", "starving pmos", "starving nmos", "tuning device",
             "tuning resistors", "ptat pair", "ptat mirror", "ptat copy", "rb", "rb triode pair", "ring mim"]
    weights = {"summing diode": 1.0, "bias mirror": 0.5, "bias diode": 0.5, "starving pmos": 0.1, "starving nmos": 0.1,
               "tuning device": 0.8, "tuning resistors": 0.8, "ring mim": 0.2}
    counts = {"starving pmos": 5, "starving nmos": 5, "ring mim": 5}
    found = {name: hand.Term(sigmas.get(name.replace(" ", "_"), 0.01), weights.get(name, 0.2), counts.get(name, 1)) for name in names}
    return found, math.sqrt(sum(term.frequency ** 2 for term in found.values()))


def rows(samples, found, total, ideal=None):
    notes, table = mcstudy.comparison(samples, found, total, ideal)
    return notes, {(group, quantity): values for group, quantity, *values, _ in table}


def test_each_group_is_compared_with_its_own_hand_terms():
    found, total = terms(ptat_pair=0.03, ptat_mirror=0.04, tuning_device=0.02, bias_mirror=0.005)
    groups = {group: (expected, weight) for group, _, expected, weight, _ in mcstudy.groups(found)}
    assert groups["ptat core"] == (pytest.approx(math.sqrt(0.03 ** 2 + 0.04 ** 2 + 2 * 0.01 ** 2)), 0.2)
    assert groups["ptat copy"] == (pytest.approx(0.01), 0.2)
    assert groups["tuning"] == (pytest.approx(math.sqrt(0.02 ** 2 + 0.01 ** 2)), 0.8)
    assert groups["bias branch"] == (pytest.approx(math.sqrt(0.005 ** 2 + 0.01 ** 2)), 0.5)
    ring = math.sqrt(0.005 ** 2 + 0.005 ** 2 + 2 * 5 * 0.001 ** 2 + 5 * 0.002 ** 2)
    assert groups["ring"] == (pytest.approx(ring), 1.0)
    with pytest.raises(mcstudy.StudyError, match="no term 'rb'"):
        mcstudy.groups({name: term for name, term in found.items() if name != "rb"})
    with pytest.raises(mcstudy.StudyError, match="core trim belong to no group"):
        mcstudy.groups(dict(found, **{"core trim": hand.Term(0.01, 0.2)}))


def test_the_groups_hold_every_term_of_the_design_budget_once():
    found, _ = hand.mismatch_budget()
    names = [name for *_, names in mcstudy.groups(found) for name in names.replace("half the ", "").split(", ")]
    assert sorted(names) == sorted(list(found) + ["summing diode"])


def test_the_table_gives_each_measured_sigma_beside_its_hand_figure():
    samples = [sample(f=200.0 + 4 * step, core=25.0 * (1 + 0.02 * step), tuning=87.5 * (1 - 0.01 * step)) for step in (-1, 1, -1, 1)]
    found, total = terms()
    notes, table = rows(samples, found, total)
    assert notes[1] == f"f mean 200.000 kHz, sigma/mean {statistics.stdev([196, 204, 196, 204]) / 200 * 100:.3f} %"
    assert table[("total", "f")] == [pytest.approx(statistics.stdev([196, 204, 196, 204]) / 200), total] * 2
    core = statistics.stdev([0.98, 1.02, 0.98, 1.02])
    assert table[("ptat core", "I_P, core mirror pg")][:3:2] == [pytest.approx(core), pytest.approx(core * 0.2)]
    tuning = statistics.stdev([1.01, 0.99, 1.01, 0.99])
    assert table[("tuning", "tuning current")][:3:2] == [pytest.approx(tuning), pytest.approx(tuning * 0.8)]
    assert table[("bias branch", "bias over summing")][0] == 0
    lines = mcstudy.table(samples, found, total)
    assert lines[3].split() == ["group", "measured", "quantity", "sigma", "%", "hand", "%", "in", "f", "%", "hand", "in", "f", "%", "hand", "terms"]
    assert lines[-1].startswith("total") and f"{total * 100:.3f}" in lines[-1]


def test_the_ideal_run_gives_the_ptat_share_both_ways():
    real = [sample(f=200.0 + 6 * step) for step in (-1, 1, -1, 1)]
    ideal = [sample(f=200.0 + 3 * step) for step in (-1, 1, -1, 1)]
    found, total = terms()
    notes, table = rows(real, found, total, ideal)
    difference = math.sqrt((statistics.stdev([194, 206, 194, 206]) ** 2 - statistics.stdev([197, 203, 197, 203]) ** 2) / 200 ** 2)
    ratios = [194 / 197, 206 / 203, 194 / 197, 206 / 203]
    paired = statistics.stdev(ratios) / statistics.fmean(ratios)
    assert table[("ptat share", "root of the difference of squares")][0] == pytest.approx(difference)
    assert table[("ptat share", "f over ideal f, same seed")][0] == pytest.approx(paired)
    assert table[("ideal ptat", "f")][0] == pytest.approx(statistics.stdev([197, 203, 197, 203]) / 200)
    assert notes[-1].startswith("ideal ptat: f mean 200.000 kHz")


def test_an_ideal_run_wider_than_the_real_one_gives_no_share():
    real = [sample(f=200.0 + 3 * step) for step in (-1, 1)]
    ideal = [sample(f=200.0 + 6 * step) for step in (-1, 1)]
    found, total = terms()
    _, table = rows(real, found, total, ideal)
    assert table[("ptat share", "root of the difference of squares")][0] is None
    assert any(" none " in line for line in mcstudy.table(real, found, total, ideal))


def test_an_ideal_run_of_another_length_gives_no_paired_share():
    real = [sample(f=200.0 + 6 * step) for step in (-1, 1, -1)]
    ideal = [sample(f=200.0 + 3 * step) for step in (-1, 1)]
    found, total = terms()
    _, table = rows(real, found, total, ideal)
    assert ("ptat share", "f over ideal f, same seed") not in table


# the ideal copy

NETLIST = (CASES / "mc_netlist.spice").read_text()


def test_the_ideal_copy_moves_the_output_and_draws_the_current_from_its_net():
    text = mcstudy.ideal_netlist(NETLIST, 12.6e-9)
    lines = text.splitlines()
    index = lines.index("xptat_copy0 pc vdd vss vco_ptat_copy")
    assert lines[index + 1] == "iptat_ideal sp vss dc 1.260000e-08"
    assert len(lines) == len(NETLIST.splitlines()) + 1
    assert bench.probe(text, "ptat_copy", "sp") == bench.probe(NETLIST, "ptat_copy", "sp")


@pytest.mark.parametrize("text, current, message", [
    (NETLIST, 0.0, "current is 0.0"),
    (NETLIST, float("nan"), "current is nan"),
    (NETLIST.replace("xsum_mirror0 sp nb vdd vco_sum_mirror", "xptat_copy1 pc sp vss vco_ptat_copy"), 1e-8, "2 instances"),
    (NETLIST.replace("xptat_copy0 pc sp vss vco_ptat_copy", "xptat_copy0 pc sp vco_ptat_copy"), 1e-8, "does not join"),
    (NETLIST.replace(".subckt vco_ptat_copy pc sp vss", ".subckt vco_ptat_copy pc out vss"), 1e-8, "no port sp"),
])
def test_an_ideal_copy_that_cannot_be_made_is_a_failure(text, current, message):
    with pytest.raises(mcstudy.StudyError, match=message):
        mcstudy.ideal_netlist(text, current)


def test_the_nominal_current_comes_from_a_run_without_mismatch(tmp_path):
    (tmp_path / "header.spice").write_text(header(0, 1))
    (tmp_path / "command.log").write_text(SAMPLE)
    assert mcstudy.nominal(tmp_path) == pytest.approx(12.6019e-9)
    (tmp_path / "header.spice").write_text(header(1, 1))
    with pytest.raises(mcstudy.StudyError, match="switch 1, not 0"):
        mcstudy.nominal(tmp_path)


def test_the_ideal_configuration_runs_the_product_mc_bench(tmp_path):
    found = tomllib.loads(mcstudy.ideal_config("build/mcstudy/vco_ideal_ptat.spice"))
    product = [entry for entry in tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["bench"] if entry["name"] == "mc"]
    assert found["bench"] == product and found["library"]["schematic"] == "build/mcstudy/vco_ideal_ptat.spice"
    assert found["include"] == "signoff/vco.limits.toml" and found["name"] == mcstudy.IDEAL_NAME
    config = tmp_path / "other.toml"
    config.write_text('include = "signoff/vco.limits.toml"\n')
    with pytest.raises(mcstudy.StudyError, match="one mc bench"):
        mcstudy.ideal_config("copy.spice", config)


def test_make_ideal_writes_both_files(tmp_path):
    nominal = tmp_path / "tt"
    nominal.mkdir()
    (nominal / "header.spice").write_text(header(0, 1))
    (nominal / "command.log").write_text(SAMPLE)
    current, copy = mcstudy.make_ideal(nominal, tmp_path / "out")
    assert current == pytest.approx(12.6019e-9)
    assert "iptat_ideal sp vss dc 1.260190e-08" in copy.read_text()
    assert tomllib.loads((tmp_path / "out" / "ideal.toml").read_text())["library"]["schematic"] == str(copy.resolve())


def test_an_ideal_run_on_the_product_netlist_is_a_failure(tmp_path):
    write_run(tmp_path / "good", 3, cells="iptat_ideal sp vss dc 1e-8\n")
    assert len(mcstudy.check_ideal(tmp_path / "good", 3)) == 3
    write_run(tmp_path / "product", 3, cells=NETLIST)
    with pytest.raises(mcstudy.StudyError, match="did not simulate the ideal copy"):
        mcstudy.check_ideal(tmp_path / "product", 3)


def test_main_fails_on_a_short_run(tmp_path, capsys):
    write_run(tmp_path, 3)
    assert mcstudy.main(["table", str(tmp_path), "--samples", "4"]) == 1
    assert "not 1 to 4" in capsys.readouterr().err
    assert mcstudy.main(["table", str(tmp_path), "--samples", "3"]) == 0
    assert "total" in capsys.readouterr().out
