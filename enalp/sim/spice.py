"""Plain ngspice runs with the kit's models, outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# ngspice 45 fills the pool that trnoise draws from with a seed taken from its process id at start-up, and no
# seed setting reaches that pool, so a run that must repeat its draws starts ngspice as process 1 of a new namespace
FIXED_DRAWS = ["unshare", "--user", "--map-root-user", "--pid", "--fork", "--kill-child"]
FAILURE = re.compile(r"(?im)^[ \t]*(error|fatal)\b|simulation\(s\) aborted|timestep too small")
# ngspice names the instance of an expression error on indented lines below the error, so these go with it
CONTINUED = re.compile(r"[^\n]*(?:\n[ \t]+\S[^\n]*)*")
MEASURE = re.compile(r"(?i)[ \t]*error:\s+measure\s+(\S+)")


class SimulationError(RuntimeError):
    pass


def models(process):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A")
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}"


def header(process="tt", passives="typical", temp=None, mismatch=0, seed=1):
    """The model part of a deck at one corner, as signoff writes it: switches, parameter files, models, corner files."""
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError(f"PDK_ROOT ({root or 'unset'}) does not hold sky130A")
    files = {"typical": "nom", "high": "high", "low": "low"}
    if passives not in files:
        raise SimulationError(f"passives are typical, high or low, not {passives!r}")
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    names = [f"continuous/parameters_fet_{process}"] + [f"continuous/parameters_{kind}_{files[passives]}" for kind in ("res", "cap")]
    names += [f"continuous/models_{name}" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}", f"corners/{process}/specialized_cells", f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    switches = (("MC_MM_SWITCH", mismatch), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))
    text = "".join(f".param {name}={value}\n" for name, value in switches)
    text += "".join(f".include {root}/sky130A/libs.tech/combined/{name}.spice\n" for name in names)
    text += f".option seed={seed}\n"
    return text + (f".temp {temp}\n" if temp is not None else "")


def failing_line(text, may_fail=()):
    """The first error line with its indented lines, passing over failed measures named in may_fail."""
    for found in FAILURE.finditer(text):
        start = text.rfind("\n", 0, found.start()) + 1
        measure = MEASURE.match(text, start)
        if measure and measure[1].lower() in may_fail:
            continue
        return " ".join(part.strip() for part in CONTINUED.match(text, start)[0].splitlines())
    return None


def run(deck, folder, minutes=5, fixed_draws=False, may_fail=()):
    """Run a deck in its own folder with one thread. Returns ngspice's output, also kept as ngspice.out; any error raises.

    With fixed_draws the trnoise sources draw the same samples at every run. A measure named in may_fail
    (lower case) may fail without voiding the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.sp").write_text(deck)
    output = folder / "ngspice.out"
    output.unlink(missing_ok=True)
    command = (FIXED_DRAWS if fixed_draws else []) + ["ngspice", "-b", "deck.sp"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        # the output caught before a time-out comes as bytes even in text mode
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part for part in (expired.stdout, expired.stderr) if part]
        if parts:
            output.write_text("".join(parts))
        kept = f"; output in {output}" if parts else ""
        raise SimulationError(f"ngspice ran past {minutes} minutes{kept}") from None
    text = done.stdout + done.stderr
    output.write_text(text)

    refused = re.search(r"(?m)^unshare: .*", text)
    if fixed_draws and refused:
        raise SimulationError(f"ngspice could not start in a namespace of its own, so its draws are not fixed: {refused[0]}")
    line = failing_line(text, may_fail)
    if done.returncode or line:
        raise SimulationError(f"ngspice failed: {line or f'exit code {done.returncode}'}; output in {output}")
    return text
