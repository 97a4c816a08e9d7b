import json
import shutil
import subprocess
import tomllib
import types
from pathlib import Path

import pytest

from enalp.vco import optimise, sizing

CASES = Path(__file__).parents[1] / "cases" / "optimise"


def ran(tmp_path, name, retcode=0, log=None):
    shutil.copy(CASES / name, tmp_path / "run.sp")
    subprocess.run(["ngspice", "-b", "-o", "run.log", "-r", "run.raw", "run.sp"], cwd=tmp_path, capture_output=True, check=True)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return types.SimpleNamespace(netlist_file=tmp_path / "run.sp", retcode=retcode, raw_file=tmp_path / "run.raw")


def test_read_gives_times_out_and_current(tmp_path):
    times, out, current = optimise.read(ran(tmp_path, "divider.sp"), "divider")
    assert times[0] == 0 and times[-1] == pytest.approx(1e-6)
    assert out[-1] == pytest.approx(1.65) and current[-1] == pytest.approx(-1.65e-3)


def test_a_run_that_failed_or_printed_an_error_gives_no_record(tmp_path):
    assert optimise.read(ran(tmp_path, "divider.sp", retcode=1), "divider") is None
    assert optimise.read(ran(tmp_path, "divider.sp", log="Error: unknown subckt\n"), "divider") is None


def test_a_raw_without_the_supply_current_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="supply current"):
        optimise.read(ran(tmp_path, "divider_no_current.sp"), "divider")


def test_a_run_without_a_task_fails():
    with pytest.raises(sizing.SizingError):
        optimise.read(None, "divider")


def test_the_study_takes_at_least_one_trial():
    assert optimise.main(["--trials", "0", "--record", "/nonexistent/record.txt"]) == 1


def adopt_case(tmp_path, monkeypatch, chosen, trial, margin, design=None):
    lines = (CASES / "record_good.txt").read_text().splitlines()
    if design is not None:
        entry = json.loads(lines[2])
        entry["design"] = design
        lines[2] = json.dumps(entry)
    lines[-1] = json.dumps({"chosen": chosen, "seed": 15, "trials": 2, "corners": ["ss_hot"]})
    record = tmp_path / "record.txt"
    record.write_text("\n".join(lines) + "\n")
    again = tmp_path / "again.json"
    again.write_text(json.dumps({"trial": trial, "worst": {"margin": margin, "where": "tuning_high ss_hot 0"}}))
    sizes = tmp_path / "vco_sizes.toml"
    sizes.write_text(sizing.SIZES.read_text())
    monkeypatch.setattr(sizing, "SIZES", sizes)
    return record, again, sizes


@pytest.mark.parametrize("margin", [0.31, 0.1880])
def test_adopt_writes_a_point_that_beats_the_present_sizes(tmp_path, monkeypatch, margin):
    record, again, sizes = adopt_case(tmp_path, monkeypatch, 1, 1, margin, design={"trim": 4, "vctrl": 1.2345})
    assert optimise.adopt(record, again) is True
    table = tomllib.loads(sizes.read_text())
    assert table["ring_caps"]["unit"] == [3.6, 3.6] and table["tune_res"]["groups"]["t"] == 5
    assert table["design"]["trim"] == 4 and table["design"]["vctrl"] == 1.234


@pytest.mark.parametrize("chosen, margin", [(1, 0.10), (1, 0.1879), (0, 0.50)])
def test_adopt_keeps_the_present_sizes(tmp_path, monkeypatch, chosen, margin):
    record, again, sizes = adopt_case(tmp_path, monkeypatch, chosen, chosen, margin, design={"trim": 4, "vctrl": 1.2345})
    before = sizes.read_text()
    assert optimise.adopt(record, again) is False
    assert sizes.read_text() == before


def test_adopt_fails_on_another_trial_or_no_design_point(tmp_path, monkeypatch):
    record, again, _ = adopt_case(tmp_path, monkeypatch, 1, 0, 0.31, design={"trim": 4, "vctrl": 1.2345})
    with pytest.raises(sizing.SizingError, match="not the chosen"):
        optimise.adopt(record, again)
    record, again, _ = adopt_case(tmp_path, monkeypatch, 1, 1, 0.31)
    with pytest.raises(sizing.SizingError, match="no design point"):
        optimise.adopt(record, again)
