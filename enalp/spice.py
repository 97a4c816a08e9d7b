"""Plain ngspice runs with the kit's models, outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


class SimulationError(RuntimeError):
    pass


def models(process):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A")
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}"


def run(deck, folder, minutes=5):
    """Run a deck in its own folder with one thread. Returns ngspice's output; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    line = FAILURE.search(text)
    if done.returncode or line:
        raise SimulationError(f"ngspice failed: {line[0] if line else f'exit code {done.returncode}'}; see {folder}")
    return text
