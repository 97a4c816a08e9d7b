import math

import pytest

from enalp.sim import measure
from enalp.vco import forms

CASES = forms.Path(__file__).parents[1] / "cases" / "forms"


def test_ring_cascodes_every_starving_pmos():
    text = forms.ring((CASES / "ring_good.spice").read_text())
    assert ".subckt vco_stage in out pbias nbias cascode vdd vss" in text
    assert "xps c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20" in text
    assert text.count("xpc0 a cascode c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1") == 1
    assert text.count("xpc1 a cascode c vdd") == 1
    assert "xstage0 n2 n1 sp nb ring_bias vdd vss vco_stage" in text
    assert "xstage1 n1 n2 sp nb ring_bias vdd vss vco_stage" in text


@pytest.mark.parametrize("case, message", [
    ("ring_no_leg.spice", "no bias leg"),
    ("ring_two_starving.spice", "2 ps devices"),
    ("ring_no_instances.spice", "no instance"),
])
def test_ring_fails_on_a_netlist_it_cannot_cascode(case, message):
    with pytest.raises(ValueError, match=message):
        forms.ring((CASES / case).read_text())


def test_ring_fails_without_the_stage():
    with pytest.raises(ValueError, match="no vco_stage"):
        forms.ring("* nokit netlist\n.subckt vco vdd vss\n.ends vco\n")


def square(period, high, low, delay, stop, step=1e-7):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [high if (time - delay) % period < period / 2 else low for time in times]


def test_charging_pairs_each_input_fall_with_the_next_output_rise():
    times, inputs = square(10e-6, 3.3, 0.0, 0.0, 60e-6)
    _, outputs = square(10e-6, 0.0, 3.3, 1e-6, 60e-6)
    spans = forms.charging(times, {"in": inputs, "out": outputs}, 3.3)
    assert spans and all(forms.SETTLE < start < end for start, end in spans)
    assert all(math.isclose(end - start, 1e-6, abs_tol=2e-7) for start, end in spans)


def test_charging_gives_nothing_for_a_stopped_ring():
    times = [index * 1e-7 for index in range(600)]
    assert forms.charging(times, {"in": [3.3] * 600, "out": [0.0] * 600}, 3.3) == []


def test_farthest_duty_in_both_orders():
    assert forms.farthest([47.5, 51.0]) == 47.5
    assert forms.farthest([51.0, 47.5]) == 47.5
    assert forms.farthest([52.6, 47.5]) == 52.6
    assert forms.farthest([47.5, 52.6]) == 52.6


@pytest.mark.parametrize("duties", [[], [49.0, math.nan]])
def test_farthest_fails_on_no_or_garbled_duties(duties):
    with pytest.raises((ValueError, measure.MeasureError)):
        forms.farthest(duties)


def write_logs(root, drop=None):
    logs = {
        "vco-forms-plain/spec/tuning/tt_trim_0": "duty_pct = 49.5\nduty_pct = 47.25\nduty_pct = 50.1\n",
        "vco-forms-plain/spec/tuning/tt_trim_7": "duty_pct = 52.5\nduty_pct = 48.0\n",
        "vco-forms-plain/spec/power/tt_trim_0": "idd_ua = 0.75\n",
        "vco-forms-plain/spec/power/tt_trim_7": "idd_ua = 0.8\n",
        "vco-forms-plain-design/spec/supply/tt": "sensitivity_pct_per_v = 21.8\n",
        "vco-forms-plain-design/spec/startup/tt": "settle_us = 15.9\n",
    }
    for folder, text in logs.items():
        if folder != drop:
            (root / folder).mkdir(parents=True)
            (root / folder / "command.log").write_text(text)


def test_table_reads_every_figure(tmp_path, capsys):
    write_logs(tmp_path)
    assert forms.table(["plain"], ["tt"], root=tmp_path) == 0
    line = capsys.readouterr().out.splitlines()[1]
    assert line == "plain | tt | 47.25 to 50.10 | 48.00 to 52.50 | 47.25 | 21.80 | 0.750, 0.800 | 15.9"


def test_table_counts_a_missing_figure(tmp_path, capsys):
    write_logs(tmp_path, drop="vco-forms-plain/spec/power/tt_trim_7")
    assert forms.table(["plain"], ["tt"], root=tmp_path) == 1
    assert "0.750, -" in capsys.readouterr().out


def test_table_fails_through_main_on_a_missing_variant(tmp_path, monkeypatch):
    write_logs(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert forms.main(["table", "cascode_ring", "--corners", "tt"]) == 1


def test_table_fails_on_a_garbled_figure(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "vco-forms-plain-design/spec/supply/tt/command.log").write_text("sensitivity_pct_per_v = twenty\n")
    with pytest.raises(ValueError):
        forms.table(["plain"], ["tt"], root=tmp_path)
