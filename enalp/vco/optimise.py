"""Sizing study of the oscillator: Optuna trials, each a batch of ngspice runs through spicelib's simulator runner."""

import argparse
import json
import logging
import sys
import time
import tomllib
from pathlib import Path

import optuna
from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from ..sim import spice
from . import sizing

SEED = 15
TRIALS = 24
HEAD = ("# written by python3 -m enalp.vco.optimise; one JSON object a trial, then the chosen trial\n"
        "# trial 0 is the sizes of cells/vco_sizes.toml when the study ran; figures in kHz, %, uA\n")


def read(task, run):
    """(times, out, idd) of one run from its raw file, or None where ngspice failed or printed an error."""
    if task is None:
        raise sizing.SizingError(f"spicelib gave run {run} no task")
    log = Path(task.netlist_file).with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    if task.retcode != 0 or spice.FAILURE.search(text) or task.raw_file is None or not Path(task.raw_file).exists():
        return None
    raw = RawRead(task.raw_file, traces_to_read="*", dialect="ngspice", verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    current = names.get("i(vdd)") or names.get("vdd#branch")
    if "v(out)" not in names or current is None:
        raise sizing.SizingError(f"{task.raw_file} holds {', '.join(names)}, not v(out) and the supply current")
    times = [abs(float(value)) for value in raw.get_axis()]
    return times, [float(value) for value in raw.get_wave(names["v(out)"])], [float(value) for value in raw.get_wave(current)]


def simulate(runs, folder, netlist, corners, count):
    """{run name: record or None} of a batch, one folder a run, count runs at a time, one thread each."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.INIT)
    NGspiceSimulator.set_compatibility_mode(None)
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=count, cwd=folder, timeout=3600)
    tasks = {}
    for run in runs:
        deck = sizing.write_run(run, folder / run.name, netlist, corners)
        tasks[run.name] = runner.run(deck, run_filename="run.sp", exe_log=True)
    runner.wait_completion()
    return {name: read(task, name) for name, task in tasks.items()}


def trial(found, selection, folder, base, count):
    """The record entry of one point of the sizes."""
    began = time.monotonic()
    records, figures, margins, (least, where), design = sizing.measure_point(found, base, selection, simulate, folder, count)
    currents = [value for key, value in figures.items() if key.startswith("supply_current") and value is not None]
    return {
        "parameters": found,
        "figures": {key: None if value is None else round(value, 5) for key, value in figures.items()},
        "margins": {key: round(value, 5) for key, value in margins.items()},
        "worst": {"margin": round(least, 5), "where": where},
        "idd_ua": round(max(currents), 5) if currents else None,
        "design": design,
        "failed_runs": sorted(name for name, record in records.items() if record is None),
        "seconds": round(time.monotonic() - began, 1),
    }


def suggest(trial):
    found = {}
    for parameter in sizing.PARAMETERS:
        if parameter.step == 1:
            found[parameter.name] = trial.suggest_int(parameter.name, int(parameter.low), int(parameter.high))
        else:
            found[parameter.name] = round(trial.suggest_float(parameter.name, parameter.low, parameter.high, step=parameter.step), 3)
    return found


def study(count, seed, selection, folder, record, cores):
    base = tomllib.loads(sizing.SIZES.read_text())
    _, corners, _ = sizing.limits()
    unknown = [name for name in selection if name not in corners]
    if unknown:
        raise sizing.SizingError(f"no corner {', '.join(unknown)} in the limits")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(6, count))
    optimiser = optuna.create_study(direction="maximize", sampler=sampler)
    optimiser.enqueue_trial(sizing.values(base))
    entries = []

    def objective(attempt):
        found = suggest(attempt)
        entry = {"trial": attempt.number, **trial(found, selection, folder / f"trial_{attempt.number}", base, cores)}
        entries.append(entry)
        worst = entry["worst"]
        print(f"trial {attempt.number}: worst margin {worst['margin']:.4f} ({worst['where']}), "
              f"supply {entry['idd_ua']} uA, {entry['seconds']} s, {json.dumps(found)}", flush=True)
        return worst["margin"]

    began = time.monotonic()
    optimiser.optimize(objective, n_trials=count)
    chosen = sizing.choose(entries)
    lines = [json.dumps(entry, sort_keys=True) for entry in entries]
    summary = {"chosen": chosen["trial"], "seed": seed, "trials": count, "corners": selection, "cores": cores,
               "seconds": round(time.monotonic() - began, 1), "hand_margin": entries[0]["worst"]["margin"],
               "chosen_margin": chosen["worst"]["margin"]}
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(HEAD + "\n".join(lines + [json.dumps(summary, sort_keys=True)]) + "\n")
    print(f"chosen trial {chosen['trial']}: worst margin {chosen['worst']['margin']:.4f} ({chosen['worst']['where']}) "
          f"against {entries[0]['worst']['margin']:.4f} for the present sizes; record {record}")
    return entries, chosen


def adopt(record, resimulated):
    """Write the chosen point into cells/vco_sizes.toml when its re-simulated worst margin beats the present sizes'."""
    trials, chosen = sizing.read_record(Path(record).read_text())
    again = json.loads(Path(resimulated).read_text())
    if again.get("trial") != chosen["chosen"]:
        raise sizing.SizingError(f"{resimulated} re-simulated trial {again.get('trial')}, not the chosen {chosen['chosen']}")
    present = trials[0]["worst"]["margin"]
    if chosen["chosen"] == trials[0]["trial"]:
        print(f"kept the present sizes: the study chose trial {chosen['chosen']}, the present sizes themselves")
        return False
    if again["worst"]["margin"] <= present:
        print(f"kept the present sizes: the chosen trial re-simulates to {again['worst']['margin']:.4f} against {present:.4f}")
        return False
    entry = next(trial for trial in trials if trial["trial"] == chosen["chosen"])
    if entry["design"] is None:
        raise sizing.SizingError("the chosen trial gives no design point at tt")
    text = sizing.write_sizes(sizing.SIZES.read_text(), entry["parameters"], entry["design"])
    sizing.SIZES.write_text(text)
    print(f"wrote trial {entry['trial']} into {sizing.SIZES}: worst margin {again['worst']['margin']:.4f} against {present:.4f}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.optimise")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--folder", default="build/optimise")
    parser.add_argument("--record", default="cells/vco_optimise.txt")
    parser.add_argument("--adopt", metavar="RESIMULATED", help="write the chosen point of --record into the sizes table")
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        if args.adopt:
            adopt(args.record, args.adopt)
            return 0
        if args.trials < 1:
            raise sizing.SizingError(f"{args.trials} trials")
        study(args.trials, args.seed, args.corners.split(","), Path(args.folder), args.record, sizing.workers())
    except (sizing.SizingError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
