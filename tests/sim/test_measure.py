import math
from pathlib import Path

import pytest

from enalp.sim import measure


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


VDD = 3.3
EDGE = 10e-9


def square(edges, stop, vdd=VDD):
    """Samples of a wave that is low until each (rise, fall) pair, with 10 ns ramps centred on the edge times."""
    times, values = [0.0], [0.0]
    for rise, fall in edges:
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, vdd, vdd, 0.0]
    times.append(stop)
    values.append(0.0)
    return times, values


def regular(first, period, high_pct, count):
    return [(first + index * period, first + index * period + period * high_pct / 100) for index in range(count)]


def triangle(period, count, vdd=VDD):
    times = [index * period / 2 for index in range(2 * count + 1)]
    values = [0.0 if index % 2 == 0 else vdd for index in range(2 * count + 1)]
    return times, values


def test_crossings_interpolate_between_samples():
    times, values = triangle(4e-6, 3)
    assert measure.crossings(times, values, VDD / 2) == pytest.approx([1e-6, 5e-6, 9e-6])
    assert measure.crossings(times, values, VDD / 2, rising=False) == pytest.approx([3e-6, 7e-6, 11e-6])
    assert measure.crossings(times, values, VDD / 4) == pytest.approx([0.5e-6, 4.5e-6, 8.5e-6])


def test_a_sample_on_the_level_gives_one_crossing_each_way():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.65, 1.65, 0.0]
    assert measure.crossings(times, values, 1.65) == [1.0]
    assert measure.crossings(times, values, 1.65, rising=False) == [2.0]


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, None, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, "1", 2.0]),
    ([0.0], [0.0]),
    ([], []),
    (None, [0.0, 1.0]),
])
def test_crossings_refuse_a_bad_waveform(times, values):
    with pytest.raises(measure.MeasureError):
        measure.crossings(times, values, 1.0)


def test_frequency_and_duty_of_a_square_wave():
    times, values = square(regular(1e-6, 5e-6, 50, 12), 62e-6)
    assert measure.frequency(times, values, VDD) == pytest.approx(200e3)
    assert measure.duty(times, values, VDD) == pytest.approx(50)


def test_a_ring_that_stops_gives_no_frequency():
    times, values = square(regular(1e-6, 5e-6, 50, 12), 62e-6)
    assert measure.frequency(times, values, VDD) == pytest.approx(200e3)
    stopped, _ = square(regular(1e-6, 5e-6, 50, 12), 72e-6)
    assert measure.frequency(stopped, values, VDD) is None
    assert measure.duty(stopped, values, VDD) is None


def test_frequency_and_duty_of_a_triangle_wave():
    times, values = triangle(4e-6, 12)
    assert measure.frequency(times, values, VDD) == pytest.approx(250e3)
    assert measure.duty(times, values, VDD) == pytest.approx(50)


def test_duty_just_past_the_bounds_is_measured_as_such():
    for high_pct in (44.9, 55.1):
        times, values = square(regular(1e-6, 5e-6, high_pct, 12), 62e-6)
        assert measure.duty(times, values, VDD) == pytest.approx(high_pct, abs=1e-6)


def test_exactly_the_periods_after_the_start_give_a_figure_and_one_fewer_none():
    early = regular(1e-6, 5e-6, 50, 4)
    late = regular(21e-6, 5e-6, 50, 6)
    times, values = square(early + late, 53e-6)
    assert measure.frequency(times, values, VDD) == pytest.approx(200e3)
    assert measure.duty(times, values, VDD) == pytest.approx(50)
    times, values = square(early + late[:-1], 53e-6)
    assert measure.frequency(times, values, VDD) is None
    assert measure.duty(times, values, VDD) is None


def test_crossings_before_the_start_do_not_count():
    times, values = square(regular(1e-6, 2e-6, 50, 9) + regular(21e-6, 5e-6, 50, 6), 53e-6)
    assert measure.frequency(times, values, VDD) == pytest.approx(200e3)


@pytest.mark.parametrize("level", [0.0, VDD, 1.0])
def test_a_flat_waveform_gives_none_not_zero(level):
    times, values = [0.0, 50e-6, 100e-6], [level] * 3
    assert measure.frequency(times, values, VDD) is None
    assert measure.duty(times, values, VDD) is None


def test_duty_is_the_mean_over_periods_in_either_order():
    shares = [44, 52, 50, 49, 55]
    for order in (shares, shares[::-1]):
        edges = [(21e-6 + index * 5e-6, 21e-6 + index * 5e-6 + 5e-6 * share / 100) for index, share in enumerate(order)]
        times, values = square(edges + [(46e-6, 48e-6)], 50e-6)
        assert measure.duty(times, values, VDD) == pytest.approx(50)


@pytest.mark.parametrize("vdd, periods", [(0.0, 5), (-3.3, 5), (math.nan, 5), (VDD, 0), (VDD, 2.5)])
def test_frequency_and_duty_refuse_bad_arguments(vdd, periods):
    times, values = square(regular(21e-6, 5e-6, 50, 6), 53e-6)
    for figure in (measure.frequency, measure.duty):
        with pytest.raises(measure.MeasureError):
            figure(times, values, vdd, periods=periods)


def test_frequency_refuses_times_that_do_not_increase():
    times, values = square(regular(21e-6, 5e-6, 50, 6), 53e-6)
    times[5] = times[4]
    with pytest.raises(measure.MeasureError):
        measure.frequency(times, values, VDD)


def test_mean_over_periods_of_a_pulsed_current():
    times, current = square(regular(1e-6, 5e-6, 30, 10), 52e-6, vdd=1e-6)
    rising = measure.crossings(times, current, 0.5e-6)
    assert measure.mean_over_periods(times, current, rising) == pytest.approx(0.3e-6, rel=1e-6)


def test_mean_over_periods_interpolates_at_crossings_between_samples():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.mean_over_periods(times, values, [0.5, 1.5, 3.25]) == pytest.approx(1.875)
    assert measure.mean_over_periods(times, values, [0.0, 4.0]) == pytest.approx(2.0)


def test_mean_over_periods_of_unequal_periods_in_either_order():
    levels = [1e-6, 3e-6]
    for order in (levels, levels[::-1]):
        times = [0.0, 1.0, 1.0 + EDGE, 2.0, 2.0 + EDGE, 3.0]
        values = [order[0], order[0], order[1], order[1], order[0], order[0]]
        assert measure.mean_over_periods(times, values, [0.5, 1.5, 2.5]) == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("crossings", [[], [1.0], None, [2.0, 1.0], [1.0, 1.0], [-1.0, 2.0], [1.0, 5.0], [1.0, math.nan]])
def test_mean_over_periods_refuses_too_few_or_bad_crossings(crossings):
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.0], crossings)


def test_mean_over_periods_refuses_a_bad_waveform():
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods([0.0, 1.0, 2.0], [0.0, 1.0], [0.5, 1.5])


CONTROLS = [0.9 + 0.1 * index for index in range(13)]


def curve(bow=0.0, tilt=0.0):
    """A line of 100 kHz per volt plus a bow and a tilt that leave its least-squares fit unchanged.

    With u from -6 to 6, u**2 - 14 and u**3 - 25 u are orthogonal to 1 and u, so the largest distance
    from the line is 22 bow + 66 |tilt|, at one end.
    """
    return [100e3 + 100e3 * control + bow * ((index - 6) ** 2 - 14) + tilt * ((index - 6) ** 3 - 25 * (index - 6))
            for index, control in enumerate(CONTROLS)]


def test_nonlinearity_of_a_straight_line_is_zero():
    assert measure.nonlinearity(CONTROLS, curve()) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_just_past_the_limit():
    span = 100e3 * 1.2
    for sign in (1, -1):
        assert measure.nonlinearity(CONTROLS, curve(bow=sign * 0.051 * span / 22)) == pytest.approx(5.1, abs=0.01)


def test_nonlinearity_takes_the_worst_end_in_either_order():
    span = 100e3 * 1.2
    expected = (22 * 100 + 66 * 30) / span * 100
    assert measure.nonlinearity(CONTROLS, curve(bow=100, tilt=30)) == pytest.approx(expected)
    assert measure.nonlinearity(CONTROLS, curve(bow=100, tilt=-30)) == pytest.approx(expected)


@pytest.mark.parametrize("controls, frequencies", [
    (CONTROLS[:12], curve()[:12]),
    (CONTROLS + [2.2], curve() + [320e3]),
    (CONTROLS, curve()[:12]),
    (CONTROLS, curve()[:6] + [None] + curve()[7:]),
    (CONTROLS, curve()[:6] + [math.nan] + curve()[7:]),
    (CONTROLS[:6] + [CONTROLS[5]] + CONTROLS[7:], curve()),
    (CONTROLS[::-1], curve()),
    (CONTROLS, [200e3] * 13),
    (CONTROLS, curve()[::-1]),
    (None, curve()),
])
def test_nonlinearity_refuses_a_short_gapped_flat_or_falling_curve(controls, frequencies):
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity(controls, frequencies)


def tuning(control):
    return 100e3 + 120e3 * (control - 0.5) ** 1.3


def recorded(function):
    calls = []

    def wrapped(x):
        calls.append(x)
        return function(x)

    return wrapped, calls


def scripted(shares, target):
    values = iter(shares)
    return lambda x: target * next(values)


def test_secant_lands_within_the_tolerance():
    function, calls = recorded(tuning)
    x, value, steps = measure.secant(function, 200e3, 0.9, 2.1)
    assert abs(value / 200e3 - 1) <= 0.005
    assert value == tuning(x)
    assert steps == len(calls) <= 8


def test_secant_just_inside_and_just_past_the_tolerance():
    assert measure.secant(scripted([1.02, 1.01, 1.0049], 200e3), 200e3, 1.0, 1.1)[1:] == (200e3 * 1.0049, 3)
    assert measure.secant(scripted([1.02, 1.01, 1.0051, 0.9951], 200e3), 200e3, 1.0, 1.1)[1:] == (200e3 * 0.9951, 4)


def test_secant_that_stays_off_raises_when_the_count_runs_out():
    shares = [1.006, 0.9939, 1.0062, 0.9937, 1.0064, 0.9935, 1.0066, 0.9933, 1.0]
    function, calls = recorded(scripted(shares, 200e3))
    with pytest.raises(measure.MeasureError, match="8 calls"):
        measure.secant(function, 200e3, 1.0, 1.1, count=8)
    assert len(calls) == 8


def test_secant_clamps_each_step_into_the_bounds():
    function, calls = recorded(lambda x: 1e5 * math.exp(x))
    x, value, steps = measure.secant(function, 2e5, 0.0, 0.05, low=0.0, high=0.8)
    assert abs(value / 2e5 - 1) <= 0.005
    assert 0.8 in calls
    assert all(0.0 <= call <= 0.8 for call in calls)


def test_secant_stuck_at_a_bound_raises():
    with pytest.raises(measure.MeasureError):
        measure.secant(lambda x: 1e5 * math.exp(x), 2e5, 0.0, 0.1, low=0.0, high=0.5)


def test_secant_steps_back_from_no_oscillation():
    function, calls = recorded(lambda x: None if x > 0.75 else 1e5 * math.exp(x))
    x, value, steps = measure.secant(function, 2e5, 0.0, 0.05)
    assert abs(value / 2e5 - 1) <= 0.005
    stopped = [index for index, call in enumerate(calls) if call > 0.75]
    assert len(stopped) == 2
    for index in stopped:
        good = [call for call in calls[:index] if call <= 0.75][-1]
        assert calls[index + 1] == pytest.approx((calls[index] + good) / 2)


def test_secant_steps_back_from_no_oscillation_at_the_first_start():
    function, calls = recorded(lambda x: None if x < 0.1 else 1e5 * math.exp(x))
    x, value, steps = measure.secant(function, 2e5, 0.0, 0.5)
    assert abs(value / 2e5 - 1) <= 0.005
    assert calls[:3] == [0.0, 0.5, 0.25]


def test_secant_raises_on_two_failures_in_a_row():
    with pytest.raises(measure.MeasureError, match="again"):
        measure.secant(lambda x: None if x > 0.3 else 1e5 * math.exp(x), 2e5, 0.0, 0.05)
    with pytest.raises(measure.MeasureError, match="again"):
        measure.secant(lambda x: None, 2e5, 0.0, 0.05)


def test_secant_raises_on_a_zero_slope():
    with pytest.raises(measure.MeasureError, match="slope"):
        measure.secant(lambda x: 1e5, 2e5, 0.0, 0.05)


@pytest.mark.parametrize("arguments", [
    dict(target=0.0), dict(x1=1.0), dict(count=0), dict(tolerance=-0.1), dict(low=1.0, high=0.5), dict(low=2.0),
    dict(target=math.nan),
])
def test_secant_refuses_bad_arguments(arguments):
    settings = dict(target=2e5, x0=1.0, x1=1.1) | arguments
    with pytest.raises(measure.MeasureError):
        measure.secant(tuning, **settings)


def test_secant_refuses_a_value_that_is_not_a_number():
    with pytest.raises(measure.MeasureError):
        measure.secant(lambda x: math.nan, 2e5, 1.0, 1.1)


def rising(periods, first=12e-6):
    times = [first]
    for period in periods:
        times.append(times[-1] + period)
    return times


def test_settling_of_a_period_that_settles_at_30_us():
    edges = [(time, time + 2.5e-6) for time in rising([6.5e-6, 6e-6, 5.5e-6] + [5e-6] * 54)]
    times, values = square(edges, 320e-6)
    found = measure.crossings(times, values, VDD / 2)
    assert found[3] == pytest.approx(30e-6)
    assert measure.settling(found, 10e-6) == pytest.approx(20e-6)


def test_settling_of_a_drifting_period_is_none():
    periods = [5e-6 * 1.02 ** index for index in range(40)]
    assert measure.settling(rising(periods), 10e-6) is None


def test_a_late_outlier_moves_the_settle_point_past_it():
    periods = [6e-6, 5.5e-6] + [5e-6] * 30 + [5.2e-6] + [5e-6] * 20
    found = rising(periods)
    assert measure.settling(found, 10e-6) == pytest.approx(found[33] - 10e-6)


def test_settling_just_past_the_tolerance():
    assert measure.settling(rising([5e-6 * 1.0101] + [5e-6] * 10), 10e-6) == pytest.approx(5e-6 * 1.0101 + 2e-6)
    assert measure.settling(rising([5e-6 * 1.0099] + [5e-6] * 10), 10e-6) == pytest.approx(2e-6)


def test_settling_against_an_unequal_tail_in_either_order():
    tail = [4.97e-6, 5.0e-6, 5.03e-6, 4.99e-6, 5.01e-6]
    for order in (tail, tail[::-1]):
        found = rising([6e-6, 5.2e-6, 5e-6, 5e-6] + order)
        assert measure.settling(found, 10e-6) == pytest.approx(found[2] - 10e-6)


def test_settling_needs_the_last_periods_and_two_more():
    assert measure.settling(rising([5e-6] * 7), 10e-6) == pytest.approx(2e-6)
    assert measure.settling(rising([5e-6] * 6), 10e-6) is None
    assert measure.settling(rising([5e-6] * 7), 12.5e-6) is None
    assert measure.settling([], 10e-6) is None


@pytest.mark.parametrize("found", [None, [1.0, 2.0, 2.0, 3.0], [1.0, 3.0, 2.0], [1.0, math.nan, 3.0], [1.0, "2", 3.0]])
def test_settling_refuses_bad_crossings(found):
    with pytest.raises(measure.MeasureError):
        measure.settling(found, 0.0)


WRDATA = (
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-11  3.29996700e-07  1.00000000e-11 -3.29996700e-05 \n"
    " 1.84850182e-11  8.47580369e-07  1.84850182e-11 -6.09997124e-05 \n"
)


def test_parse_columns_reads_wrdata_pairs():
    times, vectors = measure.parse_columns(WRDATA, ["out", "idd"])
    assert times == [0.0, 1e-11, 1.84850182e-11]
    assert vectors == {"out": [0.0, 3.299967e-07, 8.47580369e-07], "idd": [0.0, -3.299967e-05, -6.09997124e-05]}


@pytest.mark.parametrize("text", [
    WRDATA.replace("8.47580369e-07", "8.47580369e-O7"),
    WRDATA + " 2.0e-11  1.0e-06  2.0e-11\n",
    WRDATA + " 2.0e-11  1.0e-06  2.0e-11  1.0e-06  3.0\n",
    WRDATA.replace(" 1.84850182e-11 -", " 1.9e-11 -"),
    WRDATA.replace("3.29996700e-07", "nan"),
    " out  idd\n" + WRDATA,
    "",
    "\n\n",
    None,
])
def test_parse_columns_refuses_garbled_short_or_empty_output(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_columns(text, ["out", "idd"])


def test_parse_columns_refuses_bad_names():
    for columns in ([], ["out", "out"]):
        with pytest.raises(measure.MeasureError):
            measure.parse_columns(WRDATA, columns)


RINGS = Path(__file__).parents[1] / "cases" / "ring"


def ring_case(name):
    times, values = measure.parse_columns((RINGS / f"{name}.txt").read_text(), ["out"])
    return measure.ring(times, values["out"], 3.0)


def test_four_periods_in_the_window_are_too_few_and_give_no_frequency():
    found = ring_case("four_periods")
    assert found.state == "short" and found.period == pytest.approx(75e-6)
    assert "too few periods: 4 whole periods in the 380.0 us after 20 us, fewer than 5" in found.describe()
    times, values = measure.parse_columns((RINGS / "four_periods.txt").read_text(), ["out"])
    assert measure.frequency(times, values["out"], 3.0) is None


def test_exactly_five_periods_give_a_frequency():
    found = ring_case("at_count")
    assert found.state == "running" and len(found.rising) == 6
    times, values = measure.parse_columns((RINGS / "at_count.txt").read_text(), ["out"])
    assert measure.frequency(times, values["out"], 3.0) == pytest.approx(1 / 75e-6)


def test_a_record_without_a_crossing_after_the_start_is_a_stop():
    found = ring_case("none")
    assert found.state == "stopped" and found.rising == []
    assert found.describe() == "stopped: no rising crossing in the 380.0 us after 20 us"


def test_crossings_that_end_halfway_are_a_stop_not_a_short_record():
    found = ring_case("stops_halfway")
    assert found.state == "stopped" and found.period == pytest.approx(20e-6)
    assert "the rising crossings end at 185.1 us, 215.0 us before the record ends" in found.describe()


def test_a_lone_crossing_after_the_start_takes_its_period_from_the_one_before():
    times, values = square([(12e-6, 17e-6), (22e-6, 27e-6)], 30e-6)
    found = measure.ring(times, values, VDD)
    assert found.state == "short" and found.period == pytest.approx(10e-6)
    times, values = square([(12e-6, 17e-6), (22e-6, 27e-6)], 43e-6)
    assert measure.ring(times, values, VDD).state == "stopped"


def test_a_lone_crossing_in_the_whole_record_has_no_period():
    times, values = square([(22e-6, 27e-6)], 30e-6)
    found = measure.ring(times, values, VDD)
    assert found.state == "short" and found.period is None


@pytest.mark.parametrize("text", ["", "0.0 0.0\n1.0e-6 nan\n", "0.0 0.0\n1.0e-6\n", "0.0 0.0 1.0\n"])
def test_a_missing_or_garbled_ring_record_fails(text):
    with pytest.raises(measure.MeasureError):
        times, values = measure.parse_columns(text, ["out"])
        measure.ring(times, values["out"], 3.0)


# windows set by the expected period

def test_a_window_holds_the_settling_and_the_counted_periods_for_a_slower_ring():
    span = measure.window(5e-6)
    assert span.after == pytest.approx(6e-6)
    assert span.stop == pytest.approx(6e-6 + 6 * measure.ROOM * 5e-6)
    assert span.tmax == pytest.approx(5e-6 / (measure.STEPS * measure.FAST))


@pytest.mark.parametrize("period", [None, 0, -1e-6, float("nan"), float("inf"), "5u", True])
def test_a_missing_non_positive_or_garbled_expected_period_fails(period):
    with pytest.raises(measure.MeasureError):
        measure.window(period)


@pytest.mark.parametrize("arguments", [{"periods": 0}, {"steps": 0}, {"settle": -1}, {"room": 0.9}, {"fast": 0.99}, {"steps": 2.5}])
def test_a_window_refuses_bad_counts(arguments):
    with pytest.raises(measure.MeasureError):
        measure.window(5e-6, **arguments)


def square_ring(period, stop, rise=0.0, step_share=200):
    """A square wave at out whose rising edges fall at rise plus whole periods."""
    times, values, time, step = [], [], 0.0, period / step_share
    while time <= stop:
        times.append(time)
        values.append(3.3 if ((time - rise) / period) % 1 < 0.5 else 0.0)
        time += step
    return times, values


def judged(period, span, slowest=40e-6):
    # an edge just before the measured periods start is the worst phase for the count
    times, values = square_ring(period, span.stop, rise=span.after - period / 100)
    found = measure.ring(times, values, 3.3, after=span.after, periods=measure.MEASURED)
    return found, measure.again(found, span, slowest)


def test_a_ring_at_the_room_stands_and_one_just_past_it_runs_again_for_its_period():
    span = measure.window(5e-6)
    found, following = judged(5e-6 * (measure.ROOM - 0.01), span)
    assert found.state == "running" and following is None
    found, following = judged(5e-6 * (measure.ROOM + 0.01), span)
    assert found.state == "short" and following.period == pytest.approx(5e-6 * (measure.ROOM + 0.01), rel=1e-3)


def test_a_ring_faster_than_the_room_runs_again_for_enough_steps_a_period():
    span = measure.window(5e-6)
    found, following = judged(5e-6 / (measure.FAST - 0.01), span)
    assert found.state == "running" and following is None
    found, following = judged(5e-6 / (measure.FAST + 0.02), span)
    assert found.state == "running" and following.period == pytest.approx(5e-6 / (measure.FAST + 0.02), rel=1e-3)
    assert following.period / following.tmax >= measure.STEPS


def test_a_stopped_ring_stands_only_over_two_slowest_periods():
    span = measure.window(2e-6)
    times, values = [0.0, span.stop / 2, span.stop], [0.0, 0.0, 0.0]
    found = measure.ring(times, values, 3.3, after=span.after)
    assert found.state == "stopped"
    following = measure.again(found, span, 40e-6)
    assert following.period == 40e-6 and following.stop - following.after > 2 * 40e-6
    assert measure.again(found, span, (span.stop - span.after) / 2) is None
    assert measure.again(found, span, (span.stop - span.after) / 2 * 1.01) is not None


def test_a_lone_crossing_runs_again_for_the_slowest_period():
    span = measure.window(5e-6)
    times, values = [0.0, 20e-6, 20.001e-6, span.stop], [0.0, 0.0, 3.3, 3.3]
    found = measure.ring(times, values, 3.3, after=span.after)
    assert found.state == "short" and found.period is None
    assert measure.again(found, span, 40e-6).period == 40e-6


@pytest.mark.parametrize("slowest", [0, -1.0, float("nan"), None])
def test_again_refuses_a_bad_slowest_period(slowest):
    span = measure.window(5e-6)
    found, _ = judged(5e-6, span)
    with pytest.raises(measure.MeasureError):
        measure.again(found, span, slowest)


def test_secant_with_a_slope_takes_a_newton_step_after_the_first_value():
    calls = []

    def function(x):
        calls.append(x)
        return 120e3 * x

    x, value, count = measure.secant(function, 200e3, 1.5, 1.52, slope=110e3)
    assert count == 2 or count == 3
    assert calls[1] == pytest.approx(1.5 - (180e3 - 200e3) / 110e3)
    assert value == pytest.approx(200e3, rel=0.005)


@pytest.mark.parametrize("slope", [0, float("nan"), "fast"])
def test_secant_refuses_a_zero_or_garbled_slope(slope):
    with pytest.raises(measure.MeasureError):
        measure.secant(lambda x: x, 1.0, 0.5, 0.6, slope=slope)
