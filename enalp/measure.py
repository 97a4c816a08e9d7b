"""Figures computed from what the benches print."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A bench's output that gives no figure: a missing, failed or garbled value."""


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text!r} is not finite")
    return value


def measures(text, names):
    """{name: value} of ngspice's '.meas' lines for each name; every name must be there once with a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            if match[2].lower() == "failed":
                raise MeasureError(f"the measure {name} failed")
            found[name] = number(match[2], name)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def records(text, tag, fields, names=1):
    """Rows of the lines '<tag> <name> ... <number> ...' with exactly the given counts of names and numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + names + fields:
            raise MeasureError(f"garbled line: {line.strip()!r}")
        label = " ".join(words[1:1 + names])
        rows.append((*words[1:1 + names], *(number(word, label) for word in words[1 + names:])))
    if not rows:
        raise MeasureError(f"no '{tag}' lines")
    return rows


def edge_ratio(rise, fall):
    """Rising over falling delay of one stage."""
    for name, value in (("rising delay", rise), ("falling delay", fall)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} is {value!r}, not a positive time")
    return rise / fall


def ratio_error_pct(points, ratio):
    """Largest distance of the output current from ratio times the input, in % of the ideal output.

    points: (input current, output voltage, output current), all currents as magnitudes in their
    own sense, so an output of the wrong sign counts as an error above 100 %.
    """
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasureError(f"the drawn ratio {ratio!r} is not positive")
    if not points:
        raise MeasureError("no operating points")
    errors = []
    for current, volts, out in points:
        if current <= 0:
            raise MeasureError(f"input current {current!r} at {volts} V is not positive")
        errors.append(abs(out / (ratio * current) - 1) * 100)
    return worst(errors)


def compliance_v(points, ratio, limit_pct):
    """{input current: least output headroom from which up the ratio error stays within the limit}.

    points: (input current, headroom, output current). A current whose largest headroom already misses
    gives no figure. Where every headroom holds, the least one swept is returned, so the figure is a bound.
    """
    if not points:
        raise MeasureError("no operating points")
    sweeps = {}
    for current, headroom, out in points:
        if headroom in sweeps.setdefault(current, {}):
            raise MeasureError(f"headroom {headroom} V at {current} A is printed twice")
        sweeps[current][headroom] = out
    least = {}
    for current, sweep in sorted(sweeps.items()):
        for headroom in sorted(sweep, reverse=True):
            if ratio_error_pct([(current, headroom, sweep[headroom])], ratio) > limit_pct:
                break
            least[current] = headroom
        if current not in least:
            raise MeasureError(f"at {current} A the ratio misses {limit_pct} % at every headroom up to {max(sweep)} V")
    return least


def worst(values):
    """The greatest of the values; nothing, or any value that is not a finite number, is an error."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a finite number")
    return max(values)


def group_ratio_error_pct(groups):
    """Largest mismatch between two groups of an array, per unit, in %.

    groups: {name: (measured value, drawn units)}. The figure is the greatest value per unit over the
    least, less one, so the worst pair of groups counts whatever their order.
    """
    if len(groups) < 2:
        raise MeasureError(f"a ratio needs two groups or more, not {len(groups)}")
    each = []
    for name, (value, units) in groups.items():
        if not isinstance(units, int) or units < 1:
            raise MeasureError(f"group {name} has {units!r} units")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"group {name} measures {value!r}, not a positive value")
        each.append(value / units)
    return (max(each) / min(each) - 1) * 100
