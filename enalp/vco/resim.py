"""Re-simulation of the sizing study's chosen point with plain ngspice decks, against the study's record."""

import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sim import measure, spice
from . import sizing

TOLERANCE = 0.01


def simulate(runs, folder, netlist, corners, count):
    """{run name: (times, out, idd)} of plain ngspice runs, one folder a run; any failed run is an error."""
    def one(run):
        place = folder / run.name
        deck = sizing.write_run(run, place, netlist, corners, control_block=True)
        spice.run(deck.read_text(), place, minutes=60)
        try:
            text = (place / "record").read_text()
        except OSError:
            raise spice.SimulationError(f"ngspice wrote no record in {place}") from None
        times, vectors = measure.parse_columns(text, ["out", "idd"])
        return run.name, (times, vectors["out"], vectors["idd"])

    with ThreadPoolExecutor(max_workers=count) as pool:
        return dict(pool.map(one, runs))


def resimulate(entry, selection, folder, count):
    """(figures, margins, worst) of the record's entry, simulated again at the selected corners."""
    base = tomllib.loads(sizing.SIZES.read_text())
    _, figures, margins, least, _ = sizing.measure_point(entry["parameters"], base, selection, simulate, folder, count)
    return figures, margins, least


def compare(recorded, found, selection, tolerance=TOLERANCE):
    """[(key, recorded, found, difference)] over the selected corners; a missing figure or a difference past tolerance is an error."""
    keys = [key for key in recorded if key.split()[1] in selection]
    if not keys:
        raise sizing.SizingError(f"the record gives no figure at {', '.join(selection)}")
    table, errors = [], []
    for key in keys:
        old, new = recorded.get(key), found.get(key)
        if old is None or new is None:
            errors.append(f"{key}: recorded {old}, re-simulated {new}")
            continue
        measure.finite(old, f"the recorded {key}")
        measure.finite(new, f"the re-simulated {key}")
        difference = abs(new - old) / abs(old) if old else (0.0 if new == old else float("inf"))
        table.append((key, old, new, difference))
        if difference > tolerance:
            errors.append(f"{key}: recorded {old:.5g}, re-simulated {new:.5g}, {difference * 100:.2f} % apart")
    missing = [key for key in found if key.split()[1] in selection and key not in recorded]
    errors += [f"{key}: re-simulated {found[key]}, not in the record" for key in missing]
    if errors:
        raise sizing.SizingError("the re-simulation differs from the record: " + "; ".join(errors))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.resim")
    parser.add_argument("record")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--folder", default="build/resim")
    parser.add_argument("--out", help="JSON of the re-simulated figures and worst margin")
    args = parser.parse_args(argv)
    selection = args.corners.split(",")
    try:
        trials, chosen = sizing.read_record(Path(args.record).read_text())
        entry = next(trial for trial in trials if trial["trial"] == chosen["chosen"])
        count = sizing.workers()
        figures, margins, (least, where) = resimulate(entry, selection, Path(args.folder), count)
        table = compare(entry["figures"], figures, selection)
    except (sizing.SizingError, spice.SimulationError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"resim: {error}", file=sys.stderr)
        return 1
    for key, old, new, difference in table:
        print(f"{key:32s} {old:12.5g} {new:12.5g} {difference * 100:8.4f} %")
    largest = max(table, key=lambda row: row[3])
    print(f"trial {entry['trial']}: largest difference {largest[3] * 100:.4f} % ({largest[0]}), "
          f"worst margin {least:.4f} ({where}) at {', '.join(selection)}")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps({"trial": entry["trial"], "corners": selection, "figures": figures,
                                              "worst": {"margin": least, "where": where},
                                              "largest_difference": largest[3]}, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
