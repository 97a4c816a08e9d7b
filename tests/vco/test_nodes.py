from pathlib import Path

import pytest

from enalp.vco import nodes

CASES = Path(__file__).parents[1] / "cases" / "nodes"
STAGE_RING = Path(__file__).parents[1] / "fixtures" / "stage_ring.spice"
RING = [f"n{index}" for index in range(1, 6)]


def run(capsys, *argv):
    status = nodes.main([str(argv[0]), *argv[1:]])
    out, err = capsys.readouterr()
    return status, out, err


def test_the_input_of_the_extracted_stage_is_the_hand_sum_of_its_lines():
    # Cw1, Cw6 and Cw11 to Cw15 of the fixture
    by_hand = (1.3754e-16 + 6.76e-17 + 7.5258e-16 + 3.9472e-16 + 1.08573e-15 + 1.05741e-15 + 3.47514e-15) * 1e15
    found = nodes.wiring(STAGE_RING, ["in", "out"])
    assert found["in"].total == pytest.approx(by_hand, rel=1e-12)
    assert found["in"].parts["vss"] == pytest.approx(3.47514, rel=1e-12)
    assert found["in"].parts["out"] == found["out"].parts["in"] == pytest.approx(0.39472, rel=1e-12)


def test_every_capacitor_of_the_fixture_counts_once_at_each_end():
    names = ["in", "out", "pbias", "nbias", "vdd", "vss", "a", "b"]
    lines = [line.split() for line in STAGE_RING.read_text().splitlines() if line.startswith("Cw")]
    assert len(lines) == 26
    found = nodes.wiring(STAGE_RING, names)
    assert sum(node.total for node in found.values()) == pytest.approx(2e15 * sum(float(line[3]) for line in lines), rel=1e-12)


def test_the_command_prints_each_node_and_the_spread(capsys):
    status, out, err = run(capsys, CASES / "ring.spice", *RING)
    assert status == 0, err
    assert out.splitlines() == ["n1 = 4.00 fF", "n2 = 4.10 fF", "n3 = 4.00 fF", "n4 = 4.20 fF", "n5 = 4.05 fF", "spread = 5.00 %"]


def test_a_capacitor_between_two_nodes_counts_for_both_and_a_shorted_one_for_none():
    found = nodes.wiring(CASES / "ring.spice", RING)
    assert found["n1"].parts == pytest.approx({"n2": 0.5, "vss": 2.5, "vdd": 1.0})
    assert found["n2"].parts == pytest.approx({"n1": 0.5, "vss": 3.6})
    assert found["n3"].parts == pytest.approx({"vss": 4.0})


def test_the_parts_are_printed_largest_first(capsys):
    status, out, _ = run(capsys, CASES / "ring.spice", "n1", "--parts")
    assert status == 0
    assert out.splitlines()[:4] == ["n1 = 4.00 fF", "  to vss = 2.500 fF", "  to vdd = 1.000 fF", "  to n2 = 0.500 fF"]


def test_every_scale_is_read():
    found = nodes.wiring(CASES / "scales.spice", ["n1"])
    assert found["n1"].total == pytest.approx(11.0, rel=1e-9)
    assert all(part == pytest.approx(1.0, rel=1e-9) for part in found["n1"].parts.values())


@pytest.mark.parametrize("text, farads", [("1.85e-17", 1.85e-17), ("4.2f", 4.2e-15), ("4.2fF", 4.2e-15), ("3meg", 3e6), ("3M", 3e-3), ("1e-15F", 1e-30), (".5p", 0.5e-12), ("2", 2.0)])
def test_a_value(text, farads):
    assert nodes.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "1e", "1.2x", "1fFF", "cap"])
def test_a_value_that_is_no_number_fails(text):
    with pytest.raises(nodes.NetlistError, match="is not a number"):
        nodes.value(text)


@pytest.mark.parametrize("order", [["n1", "n2"], ["n2", "n1"]])
def test_the_spread_takes_the_largest_over_the_smallest_in_either_order(capsys, order):
    status, out, _ = run(capsys, CASES / "unequal.spice", *order)
    assert status == 0
    assert out.splitlines()[-1] == "spread = 50.00 %"
    assert nodes.spread_pct([2.0, 3.0]) == nodes.spread_pct([3.0, 2.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("order", [["n1", "n2"], ["n2", "n1"]])
def test_the_budget_names_the_larger_node_in_either_order(capsys, order):
    status, out, err = run(capsys, CASES / "unequal.spice", *order, "--most-ff", "2.9")
    assert status == 1
    assert "n1 = 2.00 fF" in out and "n2 = 3.00 fF" in out
    assert err.splitlines() == ["nodes: over budget: n2 = 3.00 fF, above 2.9 fF"]


@pytest.mark.parametrize("limits, status", [
    (["--most-ff", "4.21"], 0),
    (["--most-ff", "4.19"], 1),
    (["--spread-pct", "5.01"], 0),
    (["--spread-pct", "4.99"], 1),
    (["--most-ff", "4.21", "--spread-pct", "5.01"], 0),
    (["--most-ff", "4.19", "--spread-pct", "4.99"], 1),
])
def test_the_budget_fails_just_past_each_limit(capsys, limits, status):
    found, out, err = run(capsys, CASES / "ring.spice", *RING, *limits)
    assert found == status, err
    assert out.splitlines()[-1] == "spread = 5.00 %"
    assert ("n4 = 4.20 fF, above 4.19 fF" in err) == ("4.19" in limits)
    assert ("spread = 5.00 %, above 4.99 %" in err) == ("4.99" in limits)


@pytest.mark.parametrize("limit", ["-1", "nan", "inf"])
def test_a_budget_that_is_no_limit_is_refused(capsys, limit):
    with pytest.raises(SystemExit) as stopped:
        nodes.main([str(CASES / "ring.spice"), "n1", "--most-ff", limit])
    assert stopped.value.code == 2


@pytest.mark.parametrize("case, message", [
    ("no_subckt.spice", "no .subckt"),
    ("no_ends.spice", "has no .ends"),
    ("two_subckts.spice", "2 subcircuits"),
    ("value_garbled.spice", "line 3: Cw1: '1.2.3' is not a number"),
    ("value_word.spice", "line 3: Cw1: 'cap' is not a number"),
    ("terminal_missing.spice", "line 3: 'Cw1 n2 3f' is not 'Cname net net value'"),
    ("negative.spice", "line 3: Cw1 is negative"),
    ("nan.spice", "line 3: Cw1: 'nan' is not a finite number"),
    ("infinite.spice", "line 3: Cw1: '1e999' is not a finite number"),
    ("zero.spice", "every capacitor on n2 is zero"),
    ("include.spice", "line 2: .include brings in another file"),
    ("outside.spice", "line 5: capacitor Cw2 lies outside the subcircuit"),
])
def test_a_broken_netlist_fails_with_the_reason(capsys, case, message):
    status, out, err = run(capsys, CASES / case, "n1", "n2")
    assert status == 1
    assert out == ""
    assert message in err and str(CASES / case) in err


def test_a_missing_file_fails(capsys, tmp_path):
    status, out, err = run(capsys, tmp_path / "vco.spice", *RING)
    assert status == 1 and out == ""
    assert f"cannot read {tmp_path / 'vco.spice'}" in err


def test_a_node_without_capacitance_is_named_as_a_wrong_name(capsys):
    status, out, err = run(capsys, STAGE_RING, "in", "n1")
    assert status == 1 and out == ""
    assert "no capacitor has n1 as a terminal" in err and "wrong net name" in err


def test_a_node_named_twice_fails():
    with pytest.raises(nodes.NetlistError, match="named twice"):
        nodes.wiring(CASES / "ring.spice", ["n1", "N1"])


def test_net_names_match_in_either_case():
    assert nodes.wiring(CASES / "ring.spice", ["N1", "n4"])["n4"].total == pytest.approx(4.2)
