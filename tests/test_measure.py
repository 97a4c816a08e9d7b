import math

import pytest

from enalp import measure


def test_edge_ratio_is_rise_over_fall():
    assert measure.edge_ratio(2e-6, 1e-6) == pytest.approx(2.0)
    assert measure.edge_ratio(1e-6, 2e-6) == pytest.approx(0.5)


def test_edge_ratio_just_past_the_limits_is_not_rounded_in():
    assert measure.edge_ratio(1.1001e-6, 1e-6) > 1.1
    assert measure.edge_ratio(0.8999e-6, 1e-6) < 0.9


@pytest.mark.parametrize("rise, fall", [(0.0, 1e-6), (1e-6, -1e-6), (math.nan, 1e-6), (None, 1e-6), (1e-6, math.inf)])
def test_edge_ratio_refuses_a_bad_delay(rise, fall):
    with pytest.raises(measure.MeasureError):
        measure.edge_ratio(rise, fall)


def test_ratio_error_picks_the_worst_point_in_either_order():
    points = [(100e-9, 0.5, 198e-9), (100e-9, 2.5, 206e-9)]
    assert measure.ratio_error_pct(points, 2) == pytest.approx(3.0)
    assert measure.ratio_error_pct(points[::-1], 2) == pytest.approx(3.0)


def test_ratio_error_just_past_the_limit():
    assert measure.ratio_error_pct([(20e-9, 1.0, 20.41e-9)], 1) == pytest.approx(2.05)
    assert measure.ratio_error_pct([(20e-9, 1.0, 19.59e-9)], 1) == pytest.approx(2.05)


def test_ratio_error_of_an_output_of_the_wrong_sense_is_large():
    assert measure.ratio_error_pct([(20e-9, 1.0, -20e-9)], 1) == pytest.approx(200)


@pytest.mark.parametrize("points, ratio", [([], 1), ([(0.0, 1.0, 1e-9)], 1), ([(1e-9, 1.0, 1e-9)], 0), ([(1e-9, 1.0, 1e-9)], math.nan)])
def test_ratio_error_refuses_bad_input(points, ratio):
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct(points, ratio)


def test_worst_in_both_orders_and_refusals():
    assert measure.worst([1.0, 3.0, 2.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == measure.worst([1.0, 3.0]) == 3.0
    for bad in ([], [1.0, math.nan], [1.0, "2"]):
        with pytest.raises(measure.MeasureError):
            measure.worst(bad)


def test_measures_reads_meas_lines():
    text = "a_rise = 1.5e-06 targ= 2e-06 trig= 5e-07\nA_FALL   =  2e-06\nother = 7\n"
    assert measure.measures(text, ["a_rise", "a_fall"]) == {"a_rise": 1.5e-06, "a_fall": 2e-06}


@pytest.mark.parametrize("text", ["a_rise = failed\n", "a_rise = 1e-6\na_rise = 2e-6\n", "a_rise = 1.0x\n", "a_rise = nan\n", ""])
def test_measures_refuses_failed_doubled_garbled_or_missing(text):
    with pytest.raises(measure.MeasureError):
        measure.measures(text, ["a_rise"])


def test_records_read_and_refuse():
    assert measure.records("tag cell 1 2\nnoise\ntag other 3 4\n", "tag", 2) == [("cell", 1.0, 2.0), ("other", 3.0, 4.0)]
    for text in ("tag cell 1\n", "tag cell 1 2 3\n", "tag cell 1 x\n", "nothing\n"):
        with pytest.raises(measure.MeasureError):
            measure.records(text, "tag", 2)


def test_group_ratio_takes_the_worst_pair_per_unit_in_either_order():
    groups = {"a": (10.0, 2), "b": (5.1, 1), "c": (4.9, 1)}
    assert measure.group_ratio_error_pct(groups) == pytest.approx((5.1 / 4.9 - 1) * 100)
    assert measure.group_ratio_error_pct(dict(reversed(list(groups.items())))) == pytest.approx((5.1 / 4.9 - 1) * 100)


def test_group_ratio_just_past_the_limit():
    assert measure.group_ratio_error_pct({"a": (1.00501, 1), "b": (1.0, 1)}) == pytest.approx(0.501)
    assert measure.group_ratio_error_pct({"a": (1.0, 1), "b": (1.00501, 1)}) == pytest.approx(0.501)


@pytest.mark.parametrize("groups", [
    {"a": (1.0, 1)},
    {"a": (1.0, 1), "b": (0.0, 1)},
    {"a": (1.0, 1), "b": (-1.0, 1)},
    {"a": (1.0, 1), "b": (float("nan"), 1)},
    {"a": (1.0, 0), "b": (1.0, 1)},
])
def test_group_ratio_refuses_bad_input(groups):
    with pytest.raises(measure.MeasureError):
        measure.group_ratio_error_pct(groups)


def test_records_with_two_names():
    assert measure.records("tag cell a 1e-14\n", "tag", 1, names=2) == [("cell", "a", 1e-14)]
    for text in ("tag cell 1e-14\n", "tag cell a b 1e-14\n", "tag cell a x\n"):
        with pytest.raises(measure.MeasureError):
            measure.records(text, "tag", 1, names=2)


def test_compliance_is_the_least_headroom_from_which_up_the_ratio_holds():
    points = [(20e-9, 1.0, 40.2e-9), (20e-9, 0.5, 40.7e-9), (20e-9, 0.4, 40.82e-9), (20e-9, 0.3, 40.1e-9)]
    # 0.4 V is just past 2 %, so 0.3 V, which holds again, does not count
    assert measure.compliance_v(points, 2, 2) == {20e-9: 0.5}
    assert measure.compliance_v(points[::-1], 2, 2) == {20e-9: 0.5}
    assert measure.compliance_v([(20e-9, 1.0, 40e-9), (20e-9, 0.5, 40.79e-9)], 2, 2) == {20e-9: 0.5}


def test_compliance_keeps_each_current_apart_in_either_order():
    low = [(20e-9, 1.0, 20e-9), (20e-9, 0.2, 20.1e-9)]
    high = [(500e-9, 1.0, 500e-9), (500e-9, 0.4, 505e-9), (500e-9, 0.2, 550e-9)]
    assert measure.compliance_v(low + high, 1, 2) == {20e-9: 0.2, 500e-9: 0.4}
    assert measure.compliance_v(high + low, 1, 2) == {20e-9: 0.2, 500e-9: 0.4}


@pytest.mark.parametrize("points", [
    [],
    [(20e-9, 1.0, 30e-9), (20e-9, 0.5, 20e-9)],
    [(20e-9, 1.0, 20e-9), (20e-9, 1.0, 20e-9)],
    [(0.0, 1.0, 20e-9)],
])
def test_compliance_refuses_a_sweep_that_never_holds_or_bad_input(points):
    with pytest.raises(measure.MeasureError):
        measure.compliance_v(points, 1, 2)
