"""Current-noise densities from .noise, the trnoise sources sized from them, and period jitter."""

import argparse
import math
import statistics
import sys
import typing
from pathlib import Path

from .measure import MeasureError, finite, number

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
FIT_LIMIT = 0.2
EXPONENTS = [0.5 + 0.005 * step for step in range(301)]
FEWEST = 6
DRIVE = 0.5
TRIODE = 0.1


class Density(typing.NamedTuple):
    """A current-noise power density white + flicker / f^exponent in A2/Hz, with the largest error of its fit."""

    white: float
    flicker: float
    exponent: float
    error: float

    def at(self, frequency):
        return self.white + self.flicker * frequency ** -self.exponent

    @property
    def corner(self):
        """Frequency in Hz where the flicker part equals the white part."""
        if self.flicker == 0:
            return 0.0
        if self.white == 0:
            return math.inf
        return (self.flicker / self.white) ** (1 / self.exponent)


def spectrum(frequencies, amplitudes, low, high):
    """(frequency, power density) of the points in [low, high], from amplitudes in A/sqrt(Hz)."""
    if frequencies is None or amplitudes is None:
        raise MeasureError("no spectrum")
    frequencies, amplitudes = list(frequencies), list(amplitudes)
    if len(frequencies) != len(amplitudes):
        raise MeasureError(f"{len(frequencies)} frequencies against {len(amplitudes)} densities")
    if not 0 < finite(low, "the band's low end") < finite(high, "the band's high end"):
        raise MeasureError(f"the band {low!r} to {high!r} Hz is not a positive range")
    points = []
    for frequency, amplitude in zip(frequencies, amplitudes):
        finite(frequency, "a frequency")
        finite(amplitude, f"the density at {frequency:g} Hz")
        if amplitude <= 0:
            raise MeasureError(f"the density at {frequency:g} Hz is {amplitude!r}, not positive")
        if low <= frequency <= high:
            points.append((frequency, amplitude * amplitude))
    if len({frequency for frequency, _ in points}) != len(points):
        raise MeasureError("a frequency is given twice")
    if len(points) < FEWEST:
        raise MeasureError(f"{len(points)} points from {low:g} to {high:g} Hz, fewer than {FEWEST}")
    return sorted(points)


def least_squares(points, exponent):
    """(white, flicker) that least-squares fit the points' power densities in relative error, both at least zero."""
    terms = [(frequency ** -exponent, power) for frequency, power in points]
    one = sum(1 / power ** 2 for _, power in terms)
    cross = sum(term / power ** 2 for term, power in terms)
    square = sum((term / power) ** 2 for term, power in terms)
    plain = sum(1 / power for _, power in terms)
    mixed = sum(term / power for term, power in terms)
    determinant = one * square - cross * cross
    if determinant > 0:
        white = (plain * square - mixed * cross) / determinant
        flicker = (one * mixed - cross * plain) / determinant
        if white >= 0 and flicker >= 0:
            return white, flicker
    # one part alone
    white_only = (plain / one, 0.0)
    flicker_only = (0.0, mixed / square)
    return min(white_only, flicker_only, key=lambda pair: residual(points, pair[0], pair[1], exponent))


def residual(points, white, flicker, exponent):
    return sum(((white + flicker * frequency ** -exponent) / power - 1) ** 2 for frequency, power in points)


def fit(frequencies, amplitudes, low, high, limit=FIT_LIMIT):
    """The Density of a .noise spectrum over [low, high] Hz; fails where the fit misses a point by more than limit."""
    points = spectrum(frequencies, amplitudes, low, high)
    best = None
    for exponent in EXPONENTS:
        white, flicker = least_squares(points, exponent)
        error = residual(points, white, flicker, exponent)
        if best is None or error < best[0]:
            best = (error, white, flicker, exponent)
    _, white, flicker, exponent = best
    worst, where = max((abs((white + flicker * frequency ** -exponent) / power - 1), frequency) for frequency, power in points)
    if worst > limit:
        raise MeasureError(f"white and flicker noise miss the density at {where:g} Hz by {worst:.1%}, past {limit:.0%}")
    return Density(white, flicker, exponent, worst)


def columns(text, names):
    """{name: values} from ngspice's wrdata with wr_vecnames and wr_singlescale: a row of names, then numbers.

    Every column is read, so a nan of any device fails, not only one of the named vectors.
    """
    if text is None:
        raise MeasureError("no .noise output")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("the .noise output holds no rows")
    header = lines[0]
    found = {}
    for index, name in enumerate(header):
        if index and name == header[0]:
            continue
        if name in found:
            raise MeasureError(f"{name} is written twice")
        found[name] = index
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"the .noise output has no {', '.join(missing)}")
    values = {name: [] for name in names}
    for row_number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"row {row_number} has {len(words)} columns, not {len(header)}")
        row = [number(word, f"{header[index]} in row {row_number}") for index, word in enumerate(words)]
        for name in names:
            values[name].append(row[found[name]])
    return values


class Source(typing.NamedTuple):
    """trnoise parameters: white amplitude (A rms a sample), sample time (s), flicker exponent and amplitude (A)."""

    white: float
    step: float
    exponent: float
    flicker: float

    def text(self):
        return f"trnoise({self.white:.6e} {self.step:.6e} {self.exponent:.4f} {self.flicker:.6e})"


def source(density, step, scale=1.0):
    """The trnoise source whose one-sided density equals the given one well below 1 / step.

    trnoise draws one Gaussian sample a step, so its white part has a one-sided density 2 NA^2 step. Its 1/f part
    filters white samples by (1 - z^-1)^(-alpha/2), which gives 2 NAMP^2 step (2 pi f step)^-alpha.
    """
    if finite(step, "the sample time") <= 0:
        raise MeasureError(f"a sample time of {step!r}")
    if finite(scale, "the scale") < 0:
        raise MeasureError(f"a scale of {scale!r}")
    for name, value in (("white", density.white), ("flicker", density.flicker)):
        if finite(value, f"the {name} density") < 0:
            raise MeasureError(f"a {name} density of {value!r}")
    if not 0 < finite(density.exponent, "the exponent") < 2:
        raise MeasureError(f"trnoise takes a flicker exponent between 0 and 2, not {density.exponent!r}")
    white = math.sqrt(density.white / (2 * step))
    flicker = math.sqrt(density.flicker * (2 * math.pi) ** density.exponent * step ** (density.exponent - 1) / 2)
    return Source(white * scale, step, density.exponent, flicker * scale)


def period_jitter(edges, count):
    """(standard deviation, mean) of the first count periods between the given rising crossings."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise MeasureError(f"a jitter over {count!r} periods")
    if edges is None:
        raise MeasureError("no crossings")
    edges = list(edges)
    for index, time in enumerate(edges):
        finite(time, f"crossing {index}")
        if index and time <= edges[index - 1]:
            raise MeasureError(f"crossing {time!r} does not follow {edges[index - 1]!r}")
    if len(edges) < count + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole periods, fewer than {count}")
    periods = [end - start for start, end in zip(edges[:count], edges[1:count + 1])]
    return statistics.stdev(periods), statistics.fmean(periods)


def fully_on(table, drive=DRIVE, triode=TRIODE):
    """{device: on-resistance} of the devices far above threshold and deep in triode at the operating point.

    table: {device: {"vgs", "vth", "vds", "vdsat", "gds"}}. The resistance is 1 / gds.
    """
    found = {}
    for device, values in table.items():
        for name in ("vgs", "vth", "vds", "vdsat", "gds"):
            if name not in values:
                raise MeasureError(f"{device} has no {name} at the operating point")
            finite(values[name], f"{name} of {device}")
        if abs(values["vgs"]) - abs(values["vth"]) > drive and abs(values["vds"]) < triode * abs(values["vdsat"]):
            if values["gds"] <= 0:
                raise MeasureError(f"{device} is fully on with gds {values['gds']!r}")
            found[device] = 1 / values["gds"]
    return found


def thermal(gm, gmbs, rnoia, rnoib, temp):
    """Channel thermal noise in A2/Hz of a device in saturation and strong inversion, in the kit's holistic model.

    With tnoimod = 1 the density is 4 k T (rnoia^2 - rnoib^2) (gm + gmbs)^2 Vdseff / Id, and in strong inversion
    Vdseff / Id is 2 / (gm + gmbs), so 4 k T gamma gm with gamma = 2 (rnoia^2 - rnoib^2) (gm + gmbs) / gm.
    """
    for name, value in (("gm", gm), ("gmbs", gmbs), ("rnoia", rnoia), ("rnoib", rnoib)):
        if finite(value, name) < 0:
            raise MeasureError(f"{name} of {value!r}")
    if gm <= 0:
        raise MeasureError(f"gm of {gm!r}")
    if rnoia <= rnoib:
        raise MeasureError(f"rnoia {rnoia!r} is not above rnoib {rnoib!r}, so the model gives no positive noise")
    kelvin = finite(temp, "the temperature") + ZERO_CELSIUS
    return 4 * BOLTZMANN * kelvin * 2 * (rnoia ** 2 - rnoib ** 2) * (gm + gmbs)


class Ring(typing.NamedTuple):
    """What the hand estimate of period jitter takes from the operating point and the densities."""

    stages: int
    current: float
    capacitance: float
    swing: float
    rising: float
    falling: float
    summing: float
    bias: float
    summing_gain: float
    bias_gain: float


def jitter_hand(ring):
    """rms period jitter in s of a starved ring from the white parts of its densities.

    Each edge charges its node by swing in t = C swing / I, and its own starving device adds (S / 2) t / I^2 to the
    period's variance. The summing node's density reaches both starving currents for a whole period, and the
    NMOS bias node's reaches the falling half, each through its mirror gain.
    """
    for name in Ring._fields[1:]:
        if finite(getattr(ring, name), name) < 0:
            raise MeasureError(f"{name} of {getattr(ring, name)!r}")
    if isinstance(ring.stages, bool) or not isinstance(ring.stages, int) or ring.stages < 3 or ring.stages % 2 == 0:
        raise MeasureError(f"a ring of {ring.stages!r} stages")
    for name in ("current", "capacitance", "swing"):
        if getattr(ring, name) <= 0:
            raise MeasureError(f"{name} of {getattr(ring, name)!r}")
    edge = ring.capacitance * ring.swing / ring.current
    spread = (ring.rising + ring.falling + 2 * ring.summing_gain ** 2 * ring.summing + ring.bias_gain ** 2 * ring.bias)
    return math.sqrt(ring.stages * edge * spread / (2 * ring.current ** 2))


# characterisation of the jitter bench outside CI
RUNS = {
    "jitter": "as in sign-off",
    "half": "every amplitude halved",
    "white": "white parts alone",
    "white_half": "white parts alone, halved",
    "quiet": "no noise",
    "fine": "largest step halved",
    "tight": "reltol 1e-5",
}
HALVING = 0.2
CONVERGED = 0.05
FLOOR = 0.2


def compare(figures):
    """Table lines of the jitter runs of RUNS against each other; fails on a run missing or past its bound.

    figures: {run: rms jitter}. Halving the amplitudes must halve the jitter within HALVING, the halved step and
    the tight reltol must hold it within CONVERGED, and the step error without noise must stay under FLOOR of it.
    """
    if missing := [run for run in RUNS if run not in figures]:
        raise MeasureError(f"no jitter figure from {', '.join(missing)}")
    for run in RUNS:
        if finite(figures[run], f"the jitter of {run}") < 0:
            raise MeasureError(f"the jitter of {run} is {figures[run]!r}")
    for run in ("jitter", "white"):
        if figures[run] <= 0:
            raise MeasureError(f"the jitter of {run} is {figures[run]!r}, not positive")
    checks = [
        ("half", "jitter", 0.5, HALVING),
        ("white_half", "white", 0.5, HALVING),
        ("fine", "jitter", 1.0, CONVERGED),
        ("tight", "jitter", 1.0, CONVERGED),
    ]
    lines, misses = [], []
    for run, against, expected, bound in checks:
        ratio = figures[run] / figures[against]
        held = abs(ratio / expected - 1) <= bound
        lines.append(f"{run:<10} {RUNS[run]:<26} {figures[run]:8.4f}  {ratio:6.3f} of {against} "
                     f"(expected {expected:g} within {bound:.0%}){'' if held else '  MISS'}")
        if not held:
            misses.append(run)
    floor = figures["quiet"] / figures["jitter"]
    lines.append(f"{'quiet':<10} {RUNS['quiet']:<26} {figures['quiet']:8.4f}  {floor:6.3f} of jitter "
                 f"(at most {FLOOR:g}){'' if floor <= FLOOR else '  MISS'}")
    if floor > FLOOR:
        misses.append("quiet")
    lines.insert(0, f"{'jitter':<10} {RUNS['jitter']:<26} {figures['jitter']:8.4f}")
    lines.insert(1, f"{'white':<10} {RUNS['white']:<26} {figures['white']:8.4f}  {figures['white'] / figures['jitter']:6.3f} of jitter")
    if misses:
        raise MeasureError("\n".join(lines + [f"missed: {', '.join(misses)}"]))
    return lines


def figure(text, name="rms_ns"):
    """The one value printed as 'name = value' in a bench's log."""
    found = [line.split("=", 1)[1] for line in (text or "").splitlines() if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines give {name}, not one")
    return number(found[0].strip(), name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enalp.sim.noise")
    parser.add_argument("folder", help="signoff sim's spec folder of the jitter runs")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    figures = {}
    try:
        for run in RUNS:
            path = Path(args.folder) / run / args.corner / "command.log"
            try:
                figures[run] = figure(path.read_text())
            except OSError:
                raise MeasureError(f"no log {path}") from None
        lines = compare(figures)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(["run        noise                        rms (ns)  ratio"] + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
