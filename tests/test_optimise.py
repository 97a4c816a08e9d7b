import shutil
import subprocess
import types
from pathlib import Path

import pytest

from enalp import optimise, sizing

CASES = Path(__file__).parent / "cases" / "optimise"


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
