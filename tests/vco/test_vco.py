import re
import shutil
import subprocess
from pathlib import Path

import pytest

from enalp.vco import schematic

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "cells" / "vco_sizes.toml"


def table(text=None):
    if text is None:
        return schematic.read(SIZES)[1]
    path = Path(text)
    return schematic.read(path)[1]


def test_committed_schematic_is_the_one_the_table_gives():
    assert (ROOT / "cells" / "vco.spice").read_text() == schematic.netlist(table())


def test_schematic_holds_only_subcircuits_of_the_primitives():
    text = schematic.netlist(table())
    top = text[text.index(".subckt vco "):]
    body = [line for line in top.splitlines()[1:-1]]
    assert body and all(line.startswith("x") and line.split()[-1].startswith(schematic.PREFIX) for line in body)
    devices = [word for line in text.splitlines() if line.startswith("x") for word in line.split() if word.startswith("sky130")]
    assert set(devices) <= {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1"}
    assert not re.search(r"(?im)^[rclvieg]\w*\s", text)
    assert " m=" not in text


def test_ring_has_five_stages_and_a_sixth_on_the_same_bias():
    stages = [line.split() for line in schematic.netlist(table()).splitlines() if line.startswith("xstage")]
    assert len(stages) == 6
    assert all(nets[3:5] == ["sp", "nb"] for nets in stages)
    outputs = [nets[2] for nets in stages]
    assert outputs == ["n1", "n2", "n3", "n4", "n5", "o6"]


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["tune"].update(instances=["sp vctrl ts"]), "joins 3 nets"),
    (lambda cells: cells["tune"].update(generator="nokit"), "names generator"),
    (lambda cells: cells["tune"].pop("instances"), "needs instances"),
    (lambda cells: cells["inverter_out"].update(instances=["o8 o9 vdd vss"]), "port out"),
])
def test_a_bad_table_is_refused(change, message):
    cells = table()
    change(cells)
    with pytest.raises(ValueError, match=message):
        schematic.netlist(cells)


def patched(tmp_path, name):
    copy = tmp_path / "project"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(SIZES, copy / "cells" / "vco_sizes.toml")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return schematic.netlist(table(copy / "cells" / "vco_sizes.toml"))


def test_quarter_width_fault_changes_one_starving_nmos_only(tmp_path):
    text = patched(tmp_path, "starving_nmos_quarter")
    weak = text[text.index(".subckt vco_stage_weak"):]
    weak = weak[:weak.index(".ends")]
    assert re.search(r"xns b nbias vss vss \S+ w=0.5 l=20", weak)
    normal = re.findall(r"xns b nbias vss vss \S+ w=(\S+) l=20", text)
    assert sorted(normal) == ["0.5", "2"]
    assert len([line for line in text.splitlines() if line.startswith("xstage")]) == 6


def test_dead_core_fault_removes_the_injector_and_adds_the_leak(tmp_path):
    text = patched(tmp_path, "startup_dead_core")
    assert "vco_startup_inject" not in text
    assert re.search(r"^xleak0 ng vss vss vco_leak$", text, re.M)
