from pathlib import Path

import pytest

from enalp.sim import spice

CASES = Path(__file__).parents[1] / "cases"
DIVIDER = """divider
v1 in 0 2
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def test_an_error_line_is_named_whole_and_kept(tmp_path):
    deck = (CASES / "spice_power_out_of_range.sp").read_text()
    with pytest.raises(spice.SimulationError) as raised:
        spice.run(deck, tmp_path)
    output = tmp_path / "ngspice.out"
    assert str(raised.value) == f"ngspice failed: Error: 1e+200, 2 out of range for ^ in line b1; output in {output}"
    text = output.read_text()
    assert "Error: 1e+200, 2 out of range for ^\n    in line b1\n" in text
    assert text.index("Circuit: power out of range") < text.index("Error:")


def test_a_passing_run_returns_and_keeps_its_output(tmp_path):
    text = spice.run(DIVIDER, tmp_path)
    assert "v(out) = 1.500000e+00" in text
    assert (tmp_path / "ngspice.out").read_text() == text


def test_an_exit_code_without_an_error_line_is_reported(tmp_path):
    with pytest.raises(spice.SimulationError, match=r"ngspice failed: exit code 3; output in .*ngspice\.out$"):
        spice.run(DIVIDER.replace("print v(out)", "print v(out)\nquit 3"), tmp_path)
    assert "v(out) = 1.500000e+00" in (tmp_path / "ngspice.out").read_text()


def test_a_missing_ngspice_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run(DIVIDER, tmp_path)
    assert not (tmp_path / "ngspice.out").exists()


def test_indented_lines_below_an_error_go_with_it():
    text = "Circuit: x\n\nError on line 4 or its substitute:\n  v1 a 0   inf \n  unknown parameter (inf)\n\nError: incomplete\n"
    assert spice.failing_line(text) == "Error on line 4 or its substitute: v1 a 0   inf unknown parameter (inf)"
    assert spice.failing_line("Note: done\n\nrun simulation(s) aborted\nWarning: none\n") == "run simulation(s) aborted"
    assert spice.failing_line("No errors here\n") is None


MEASURED = """* a measure that fails: the source never crosses 2 V
v1 a 0 pwl(0 0 1u 1)
r1 a 0 1k
.meas tran measured when v(a)=2 rise=1
.options autostop
.tran 10n 1u
.end
"""


def test_a_failed_measure_named_in_may_fail_leaves_the_run_standing(tmp_path):
    output = spice.run(MEASURED, tmp_path / "allowed", may_fail=("measured",))
    assert "measured" in output.lower()
    with pytest.raises(spice.SimulationError, match="(?i)measure"):
        spice.run(MEASURED, tmp_path / "refused")
    with pytest.raises(spice.SimulationError, match="(?i)measure"):
        spice.run(MEASURED, tmp_path / "other", may_fail=("sixth",))
