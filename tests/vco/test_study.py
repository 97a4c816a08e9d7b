from pathlib import Path

import pytest

from enalp.vco import study

CASES = Path(__file__).parents[1] / "cases" / "study"
ROOT = Path(__file__).resolve().parents[2]


def test_calibrations_read_every_code_of_a_tempco_log():
    found = study.calibrations((CASES / "tempco_tt.txt").read_text())
    assert sorted(found) == list(range(8))
    control, frequencies = found[3]
    assert control == pytest.approx(1.2575)
    assert sorted(frequencies) == [0.0, 27.0, 100.0]
    assert frequencies[100.0] == pytest.approx(199.8531)


def test_the_middle_temperatures_of_a_best_code_are_not_a_calibration_line():
    text = (CASES / "tempco_tt.txt").read_text() + "* code 3: 199.8978 kHz at 0 C, 200.0392 kHz at 25 C\n"
    assert study.calibrations(text)[3][1][0.0] == pytest.approx(199.8978)


@pytest.mark.parametrize("line", ["* code 3: 1.2575 V after 3 runs, 199.8 200.0 kHz at 0, 27, 100 C",
                                  "* code 3: 1.2575 V after 3 runs, 199.8 x 200.0 kHz at 0, 27, 100 C",
                                  "* code 3: volts V after 3 runs, 199.8 200.0 200.1 kHz at 0, 27, 100 C"])
def test_a_garbled_calibration_line_fails(line):
    with pytest.raises(study.StudyError):
        study.calibrations(line + "\n")


def test_a_log_without_calibration_lines_fails():
    with pytest.raises(study.StudyError):
        study.calibrations("runtime_s = 1.0\n")


def test_a_missing_end_gives_no_drift():
    assert study.end_drift({0.0: 204.0, 100.0: 196.0}, 200.0) == pytest.approx(-4.0)
    assert study.end_drift({0.0: 204.0, 100.0: None}, 200.0) is None
    assert study.end_drift({27.0: 200.0}, 200.0) is None


@pytest.mark.parametrize("drifts, expected", [
    ({0: -4.0, 1: -2.0, 2: 2.0, 3: 4.0}, 0.25),
    ({0: 4.0, 1: 2.0, 2: -2.0, 3: -4.0}, 0.25),
    ({0: -4.0, 1: 0.0, 2: 2.0, 3: 4.0}, 0.2),
    ({0: -4.0, 1: -3.0, 2: -2.0, 3: -1.0}, None),
    ({0: -4.0, 1: None, 2: 2.0, 3: 4.0}, 0.1 + 0.2 * 4 / 6),
])
def test_needed_share_is_where_the_end_drift_changes_sign(drifts, expected):
    shares = {0: 0.1, 1: 0.2, 2: 0.3, 3: 0.4}
    value = study.needed(drifts, drifts, shares)
    assert value == (None if expected is None else pytest.approx(expected))


def test_probes_are_found_in_the_schematic():
    netlist = (ROOT / "cells" / "vco.spice").read_text()
    assert study.device(netlist, "vco_tune", "sp") == "@m.xdut.xtune0.x0.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert study.device(netlist, "vco_core_mirror", "pg").startswith("@m.xdut.xcore_mirror0.x0.")
    with pytest.raises(study.StudyError):
        study.device(netlist, "vco_nosuch", "sp")
    with pytest.raises(study.StudyError):
        study.device(netlist, "vco_tune", "nosuch")


def test_drift_and_sag_of_a_current():
    assert study.drift([1.0, 1.1, 1.2, 1.3, 1.5]) == pytest.approx(50.0)
    assert study.sag([1.0, 1.1, 1.2, 1.3, 1.5]) == pytest.approx((1.25 - 1.2) / 1.2 * 100)
    assert study.sag([1.5, 1.3, 1.2, 1.1, 1.0]) == pytest.approx((1.25 - 1.2) / 1.2 * 100)
