import math
import tomllib
from pathlib import Path

import pytest

from enalp.sim import measure
from enalp.vco import resim, sizing

CASES = Path(__file__).parents[1] / "cases" / "optimise"
HAND = {"cap_side": 2.0, "tune_segments": 6, "tune_chain": 18, "copy_series": 2, "rb_fixed": 11, "rb_step": 10}
ROWS = {
    "tuning_low": {"name": "tuning_low", "max": 140},
    "tuning_high": {"name": "tuning_high", "min": 260},
    "duty_cycle": {"name": "duty_cycle", "min": 45, "max": 55},
}


# worst corner

def test_worst_takes_the_least_margin_in_either_order():
    margins = {"tuning_high ss_hot 0": 0.19, "duty_cycle tt 0": 0.37}
    assert sizing.worst(margins, ["tuning_high ss_hot 0", "duty_cycle tt 0"]) == (0.19, "tuning_high ss_hot 0")
    assert sizing.worst(margins, ["duty_cycle tt 0", "tuning_high ss_hot 0"]) == (0.19, "tuning_high ss_hot 0")
    margins = {"tuning_high ss_hot 0": 0.37, "duty_cycle tt 0": 0.19}
    assert sizing.worst(margins, ["tuning_high ss_hot 0", "duty_cycle tt 0"]) == (0.19, "duty_cycle tt 0")


def test_worst_of_a_tie_is_the_first_key():
    margins = {"a tt 0": 0.25, "b tt 7": 0.25}
    assert sizing.worst(margins, ["a tt 0", "b tt 7"]) == (0.25, "a tt 0")
    assert sizing.worst(margins, ["b tt 7", "a tt 0"]) == (0.25, "b tt 7")


def test_worst_fails_on_a_row_missing_at_one_corner():
    with pytest.raises(sizing.SizingError, match="no margin for duty_cycle ff_hot 0"):
        sizing.worst({"duty_cycle tt 0": 0.4}, ["duty_cycle tt 0", "duty_cycle ff_hot 0"])


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.3", True])
def test_worst_fails_on_a_margin_that_is_not_a_number(value):
    with pytest.raises(sizing.SizingError):
        sizing.worst({"duty_cycle tt 0": 0.4, "tuning_low tt 0": value}, ["duty_cycle tt 0", "tuning_low tt 0"])


def test_worst_fails_on_an_empty_set():
    with pytest.raises(sizing.SizingError, match="no rows"):
        sizing.worst({"duty_cycle tt 0": 0.4}, [])


def test_expected_keys_hold_every_row_at_every_corner():
    rows, _, _ = sizing.limits()
    keys = sizing.expected(["tt", "ss_hot"], rows)
    assert len(keys) == 2 * 2 * 5 + 1
    assert "temp_drift tt" in keys and "temp_drift ss_hot" not in keys


# margins

@pytest.mark.parametrize("name, value, sign", [
    ("tuning_low", 139.99, 1), ("tuning_low", 140.01, -1),
    ("tuning_high", 260.01, 1), ("tuning_high", 259.99, -1),
    ("duty_cycle", 45.01, 1), ("duty_cycle", 44.99, -1),
    ("duty_cycle", 54.99, 1), ("duty_cycle", 55.01, -1),
])
def test_margin_changes_sign_just_past_each_limit(name, value, sign):
    assert sizing.margin(ROWS[name], value) * sign > 0


def test_margin_is_normalised():
    assert sizing.margin(ROWS["tuning_low"], 70) == pytest.approx(0.5)
    assert sizing.margin(ROWS["tuning_high"], 390) == pytest.approx(0.5)
    assert sizing.margin(ROWS["duty_cycle"], 50) == pytest.approx(1.0)
    assert sizing.margin(ROWS["duty_cycle"], 47.5) == pytest.approx(0.5)


def test_a_figure_the_ring_could_not_give_fails_its_row():
    assert sizing.margin(ROWS["tuning_low"], None) == -1.0


def test_margin_fails_on_nan_and_on_a_row_without_limits():
    with pytest.raises(measure.MeasureError):
        sizing.margin(ROWS["tuning_low"], math.nan)
    with pytest.raises(sizing.SizingError):
        sizing.margin({"name": "period_jitter"}, 1.0)


def test_margins_fail_on_an_unknown_row():
    with pytest.raises(sizing.SizingError, match="no row jitter"):
        sizing.margins({"jitter tt": 1.0}, ROWS)


# chosen trial

def trial(number, margin, idd):
    return {"trial": number, "worst": {"margin": margin}, "idd_ua": idd}


def test_choose_takes_the_greatest_worst_margin_in_either_order():
    low, high = trial(0, 0.19, 0.7), trial(1, 0.31, 0.9)
    assert sizing.choose([low, high])["trial"] == 1
    assert sizing.choose([high, low])["trial"] == 1


def test_choose_breaks_a_tie_by_the_supply_current():
    heavy, light = trial(0, 0.3100, 0.9), trial(1, 0.3095, 0.8)
    assert sizing.choose([heavy, light])["trial"] == 1
    assert sizing.choose([light, heavy])["trial"] == 1
    apart = trial(2, 0.3089, 0.5)
    assert sizing.choose([heavy, apart])["trial"] == 0


def test_choose_fails_without_trials():
    with pytest.raises(sizing.SizingError):
        sizing.choose([])


# free sizes

def test_values_of_the_sizes_table():
    assert sizing.values(tomllib.loads(sizing.SIZES.read_text())) == HAND


def test_apply_sets_every_free_size():
    table = sizing.apply(tomllib.loads(sizing.SIZES.read_text()), {**HAND, "cap_side": 3.6, "rb_step": 8})
    assert table["ring_caps"]["unit"] == [3.6, 3.6]
    assert table["core_rb"]["groups"] == {"f": 11, "a": 8, "b": 15, "c": 30}
    assert sizing.values(table) == {**HAND, "cap_side": 3.6, "rb_step": 8}


@pytest.mark.parametrize("name, value", [("cap_side", 5.1), ("cap_side", 1.4), ("tune_chain", 27), ("rb_step", 6), ("cap_side", 4.05), ("copy_series", math.nan)])
def test_check_fails_outside_the_bounds_or_off_the_step(name, value):
    with pytest.raises(sizing.SizingError):
        sizing.check({**HAND, name: value})


def test_check_fails_on_a_missing_size():
    with pytest.raises(sizing.SizingError):
        sizing.check({key: value for key, value in HAND.items() if key != "rb_fixed"})


def test_write_sizes_keeps_the_other_lines():
    text = sizing.SIZES.read_text()
    written = sizing.write_sizes(text, {**HAND, "cap_side": 3.6, "tune_segments": 5}, {"vctrl": 1.2345, "trim": 4})
    table = tomllib.loads(written)
    assert table["design"] in ({"vctrl": 1.234, "trim": 4, "ring_wiring": 22.9}, {"vctrl": 1.235, "trim": 4, "ring_wiring": 22.9})
    assert table["ring_caps"]["unit"] == [3.6, 3.6] and table["startup_cap"]["unit"] == [4, 4]
    assert table["tune_res"]["groups"] == {"t": 5}
    assert sizing.values(table) == {**HAND, "cap_side": 3.6, "tune_segments": 5}
    assert len(written.splitlines()) == len(text.splitlines())


def test_write_sizes_fails_without_the_line():
    text = sizing.SIZES.read_text().replace("series = {tr = 18}", "")
    with pytest.raises(sizing.SizingError, match="tune_chain"):
        sizing.write_sizes(text, HAND, {"vctrl": 1.257, "trim": 3})


# figures

def test_supply_current_at_the_target_in_either_order():
    points = [(150e3, 0.6e-6), (250e3, 0.8e-6)]
    assert sizing.at_target(points, 200e3) == pytest.approx(0.7e-6)
    assert sizing.at_target(points[::-1], 200e3) == pytest.approx(0.7e-6)
    assert sizing.at_target(points, 260e3) is None


def test_calibration_lands_each_code_on_the_target(monkeypatch):
    # 100 kHz per volt, code 7 adds 70 kHz
    controls = {"tt": (0.5, 2.5)}
    records = {}
    for code in sizing.CODES:
        for share in sizing.SHARES:
            vctrl = 0.5 + share * 2.0
            records[f"tt_cal_c{code}_{share:g}"] = 1e5 * vctrl + 1e4 * code + 60e3
    monkeypatch.setattr(sizing, "frequency", lambda record, vdd: record)
    found = sizing.calibrate("tt", records, controls, 3.3, 200e3)
    assert sorted(found) == list(sizing.TRIMS)
    for code, vctrl in found.items():
        assert 1e5 * vctrl + 1e4 * code + 60e3 == pytest.approx(200e3)


def test_calibration_gives_nothing_without_a_run(monkeypatch):
    monkeypatch.setattr(sizing, "frequency", lambda record, vdd: record)
    records = {f"tt_cal_c{code}_{share:g}": 2e5 for code in sizing.CODES for share in sizing.SHARES}
    records["tt_cal_c7_0.45"] = None
    assert sizing.calibrate("tt", records, {"tt": (0.5, 2.5)}, 3.3, 200e3) == {}


def test_drift_takes_the_best_code_in_either_order(monkeypatch):
    monkeypatch.setattr(sizing, "frequency", lambda record, vdd: record)
    records = {}
    for code, end in ((2, 201e3), (5, 198e3)):
        for temp, value in zip(sizing.TEMPS, (end, 200e3, 200e3)):
            records[f"tt_drift_c{code}_t{temp:g}"] = value
    for codes in ({2: 1.2, 5: 1.1}, {5: 1.1, 2: 1.2}):
        figures, best = sizing.drift_figures("tt", codes, records, 3.3)
        assert figures["temp_drift tt"] == pytest.approx(0.5)
        assert best == {"trim": 2, "vctrl": 1.2}


def test_drift_without_a_whole_code_gives_no_figure(monkeypatch):
    monkeypatch.setattr(sizing, "frequency", lambda record, vdd: record)
    records = {f"tt_drift_c3_t{temp:g}": 2e5 for temp in sizing.TEMPS}
    records["tt_drift_c3_t100"] = None
    assert sizing.drift_figures("tt", {3: 1.2}, records, 3.3) == ({"temp_drift tt": None}, None)


def test_five_point_nonlinearity():
    controls = [0.9, 1.2, 1.5, 1.8, 2.1]
    assert measure.nonlinearity(controls, [100, 130, 160, 190, 220], count=5) == pytest.approx(0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity(controls, [100, 130, 160, 190, 220])


# record and re-simulation

def test_record_reads_trials_and_the_chosen_one():
    trials, chosen = sizing.read_record((CASES / "record_good.txt").read_text())
    assert [trial["trial"] for trial in trials] == [0, 1] and chosen["chosen"] == 1


@pytest.mark.parametrize("name, message", [("record_garbled.txt", "not JSON"), ("record_no_chosen.txt", "no chosen"),
                                           ("record_chosen_absent.txt", "does not hold")])
def test_a_bad_record_fails(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_record((CASES / name).read_text())


def test_an_empty_record_fails():
    with pytest.raises(sizing.SizingError, match="no trials"):
        sizing.read_record("# nothing\n")


def recorded():
    trials, chosen = sizing.read_record((CASES / "record_good.txt").read_text())
    return next(trial for trial in trials if trial["trial"] == chosen["chosen"])["figures"]


def test_compare_passes_within_the_tolerance():
    figures = {key: value * 1.005 for key, value in recorded().items()}
    table = resim.compare(recorded(), figures, ["ss_hot"])
    assert max(row[3] for row in table) == pytest.approx(0.005)


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_compare_fails_on_a_figure_altered_by_two_percent(factor):
    figures = dict(recorded())
    figures["tuning_high ss_hot 0"] *= factor
    with pytest.raises(sizing.SizingError, match="tuning_high ss_hot 0"):
        resim.compare(recorded(), figures, ["ss_hot"])


def test_compare_fails_on_a_missing_figure():
    figures = {key: value for key, value in recorded().items() if not key.startswith("duty")}
    with pytest.raises(sizing.SizingError, match="duty_cycle ss_hot 0"):
        resim.compare(recorded(), figures, ["ss_hot"])
    figures = dict(recorded(), **{"duty_cycle ss_hot 0": None})
    with pytest.raises(sizing.SizingError, match="duty_cycle ss_hot 0"):
        resim.compare(recorded(), figures, ["ss_hot"])


def test_compare_fails_on_a_figure_the_record_lacks_or_a_corner_it_lacks():
    figures = dict(recorded(), **{"nonlinearity ss_hot 0": 2.6})
    with pytest.raises(sizing.SizingError, match="not in the record"):
        resim.compare(recorded(), figures, ["ss_hot"])
    with pytest.raises(sizing.SizingError, match="no figure at tt"):
        resim.compare(recorded(), recorded(), ["tt"])


def test_compare_fails_on_nan():
    figures = dict(recorded(), **{"tuning_low ss_hot 0": math.nan})
    with pytest.raises(measure.MeasureError):
        resim.compare(recorded(), figures, ["ss_hot"])
