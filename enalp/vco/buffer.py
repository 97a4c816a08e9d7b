"""Supply current of the sixth stage and the output inverters alone, driven by a ring node of a tuning run."""

import argparse
import sys
from pathlib import Path

from ..sim import measure
from ..sim.spice import SimulationError, run
from .bench import POINTS, SETTLE

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / "vco.spice"


def nearest(folder, vdd, target):
    """The tuning point whose frequency lies nearest the target, as (point, frequency, waveforms)."""
    best = None
    for point in POINTS:
        times, values = measure.parse_columns((folder / f"point_{point}").read_text(), ["out", "idd", "n5", "sp", "nb"])
        found = measure.frequency(times, values["out"], vdd)
        if found is not None and (best is None or abs(found - target) < abs(best[1] - target)):
            best = (point, found, times, values)
    if best is None:
        raise measure.MeasureError(f"no tuning point in {folder} oscillates")
    return best


def deck(header, times, values, vdd, cload):
    start = next(index for index, time in enumerate(times) if time >= SETTLE)
    pwl = " ".join(f"{time - times[start]:.6e} {value:.5f}" for time, value in zip(times[start:], values["n5"][start:]))
    bias = {name: sum(values[name][start:]) / len(values[name][start:]) for name in ("sp", "nb")}
    stop = times[-1] - times[start]
    return f"""* sixth stage and output inverters driven by a recorded ring node
{header}
.include {SCHEMATIC}
vsix six 0 {vdd}
vfirst first 0 {vdd}
vrest rest 0 {vdd}
vsp sp 0 {bias['sp']:.5f}
vnb nb 0 {bias['nb']:.5f}
vin n5 0 pwl({pwl})
xsix n5 o6 sp nb six 0 vco_stage
xfirst o6 o7 first 0 vco_inverter_first
xsecond o7 o8 rest 0 vco_inverter_second
xout o8 out rest 0 vco_inverter_out
cl out 0 {cload}
.control
tran 10n {stop:.6e} 0 20n
wrdata buffer v(out) i(vsix) i(vfirst) i(vrest)
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.vco.buffer")
    parser.add_argument("folder", type=Path, help="a run folder of the tuning bench")
    parser.add_argument("--target", type=float, default=200e3)
    parser.add_argument("--cload", type=float, default=50e-15)
    args = parser.parse_args(argv)
    try:
        header = (args.folder / "header.spice").read_text()
        vdd = float(next(line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")))
        point, found, times, values = nearest(args.folder, vdd, args.target)
        out = args.folder / "buffer"
        run(deck(header, times, values, vdd, args.cload), out)
        times, currents = measure.parse_columns((out / "buffer").read_text(), ["out", "six", "first", "rest"])
    except (OSError, StopIteration, ValueError, SimulationError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1
    edges = [edge for edge in measure.crossings(times, currents["out"], vdd / 2) if edge > 2e-6]
    print(f"* tuning point {point}, {found / 1e3:.1f} kHz, {args.folder}")
    for name in ("six", "first", "rest"):
        supply = [-value for value in currents[name]]
        mean = measure.mean_over_periods(times, supply, edges)
        peak = max(value for time, value in zip(times, supply) if time > edges[0])
        print(f"{name}_mean_na = {mean * 1e9:.1f}")
        print(f"{name}_peak_na = {peak * 1e9:.1f}")
    print(f"cload_hand_na = {args.cload * vdd * found * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
