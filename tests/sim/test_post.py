from pathlib import Path

import pytest

from enalp.sim import post

CASES = Path(__file__).parents[1] / "cases"
SIZES = Path(__file__).parents[2] / "cells" / "primitives.toml"
LIMITS = Path(__file__).parents[2] / "signoff" / "primitives.limits.toml"


def run(capsys, bench, case, limits=LIMITS):
    status = post.main([bench, str(CASES / case), "--sizes", str(SIZES), "--limits", str(limits)])
    out = capsys.readouterr()
    return status, out.out, out.err


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_stage_prints_one_ratio_for_each_stage(capsys):
    status, out, _ = run(capsys, "stage", "stage_good.txt")
    assert status == 0
    assert figures(out, "edge_ratio") == pytest.approx([1.0466 / 1.0508, 3.2424 / 3.2777, 6.713859 / 5.558533], rel=1e-5)


def test_stage_keeps_a_figure_just_past_the_limit(capsys):
    status, out, _ = run(capsys, "stage", "stage_past_limit.txt")
    assert status == 0
    assert figures(out, "edge_ratio")[0] == pytest.approx(1.10001)
    assert figures(out, "edge_ratio")[0] > 1.1


def test_mirror_uses_the_drawn_ratio_and_sense(capsys):
    status, out, _ = run(capsys, "mirror", "mirror_good.txt")
    assert status == 0
    errors = figures(out, "ratio_error_pct")
    # mirror_n12 is 1:2, mirror_p16 is 1:2; worst points 4.06e-8 against 4e-8 and 3.9e-8 against 4e-8
    assert errors == pytest.approx([1.5, 2.5])


def test_mirror_counts_a_current_of_the_wrong_sign_as_an_error(capsys):
    status, out, _ = run(capsys, "mirror", "mirror_wrong_sign.txt")
    assert status == 0
    assert figures(out, "ratio_error_pct")[0] > 100


def test_caparray_takes_each_arrays_largest_over_smallest_group(capsys):
    status, out, _ = run(capsys, "caparray", "caparray_good.txt")
    assert status == 0
    # cap_match: a over b; cap_ring: n2 over n3, found whatever the order in the log
    assert figures(out, "ratio_error_pct") == pytest.approx([(3.26 / 3.2437 - 1) * 100, (88.4 / 87.6 - 1) * 100])


def test_resarray_finds_the_worst_pair_in_both_orders(capsys):
    status, out, _ = run(capsys, "resarray", "resarray_good.txt")
    assert status == 0
    # res_rb has its larger group first, res_w069 its smaller group first
    assert figures(out, "ratio_error_pct") == pytest.approx([(919391.0 / 914791.0 - 1) * 100, (118294.0 / 117704.8 - 1) * 100])
    assert all(value > 0.5 for value in figures(out, "ratio_error_pct"))


def test_cascode_gives_each_currents_headroom_and_each_bias_ratio(capsys):
    status, out, _ = run(capsys, "cascode", "cascode_good.txt")
    assert status == 0
    # nc12 holds down to 0.2 V; pc12 holds to 0.3 V at 20 nA (0.2 V reads -2.5 %) and only at 1 V at 500 nA (+3 %)
    assert figures(out, "headroom_v") == pytest.approx([0.2, 0.3, 1.0])
    assert figures(out, "ratio_error_pct") == pytest.approx([2.25, 0.25, 2.5, 1.0])


@pytest.mark.parametrize("limits", ["cascode_limits_no_row.toml", "cascode_limits_garbled.toml", "no_such_limits.toml"])
def test_cascode_without_the_mirror_ratio_limit_fails(capsys, limits):
    status, out, err = run(capsys, "cascode", "cascode_good.txt", CASES / limits)
    assert status == 1
    assert "headroom_v" not in out
    assert "Error:" in err


@pytest.mark.parametrize("bench, case, figure", [
    ("cascode", "cascode_plain_cell.txt", "headroom_v"),
    ("cascode", "cascode_no_bias.txt", "headroom_v"),
    ("cascode", "cascode_garbled.txt", "headroom_v"),
    ("cascode", "mirror_good.txt", "headroom_v"),
    ("caparray", "caparray_missing_group.txt", "ratio_error_pct"),
    ("caparray", "caparray_unknown_group.txt", "ratio_error_pct"),
    ("caparray", "caparray_twice.txt", "ratio_error_pct"),
    ("caparray", "caparray_zero.txt", "ratio_error_pct"),
    ("caparray", "mirror_empty.txt", "ratio_error_pct"),
    ("resarray", "resarray_garbled.txt", "ratio_error_pct"),
    ("resarray", "resarray_wrong_kind.txt", "ratio_error_pct"),
    ("stage", "stage_failed.txt", "edge_ratio"),
    ("stage", "stage_missing.txt", "edge_ratio"),
    ("stage", "no_such_file.txt", "edge_ratio"),
    ("mirror", "mirror_garbled.txt", "ratio_error_pct"),
    ("mirror", "mirror_unknown_cell.txt", "ratio_error_pct"),
    ("mirror", "mirror_empty.txt", "ratio_error_pct"),
])
def test_a_failed_missing_garbled_or_unknown_input_fails(capsys, bench, case, figure):
    status, out, err = run(capsys, bench, case)
    assert status == 1
    assert figure not in out
    assert "Error:" in err
