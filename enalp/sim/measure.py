"""Figures computed from what the benches print."""

import bisect
import math
import re
import typing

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


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a finite number")
    return value


def waveform(times, values):
    """The samples as two lists, checked: one length, two samples or more, finite, times strictly increasing."""
    if times is None or values is None:
        raise MeasureError("no waveform")
    times, values = list(times), list(values)
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError(f"a waveform of {len(times)} samples")
    for index, (time, value) in enumerate(zip(times, values)):
        finite(time, f"time {index}")
        finite(value, f"value {index}")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise MeasureError(f"time {times[index]!r} does not follow {times[index - 1]!r}")
    return times, values


def crossings(times, values, level, rising=True):
    """Times, linearly interpolated, at which the waveform crosses level upwards (or downwards)."""
    times, values = waveform(times, values)
    finite(level, "the level")
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        # a sample on the level counts as high, so a touch gives one rising and one falling crossing
        if (before < level <= after) if rising else (before >= level > after):
            found.append(times[index] + (level - before) * (times[index + 1] - times[index]) / (after - before))
    return found


class Ring(typing.NamedTuple):
    """What a record shows after its start: running with enough whole periods, short of them, or stopped."""

    state: str
    rising: list
    period: float | None
    after: float
    end: float
    periods: int

    def describe(self):
        """One line for the bench's log: how many whole periods in what time, or where the crossings end."""
        span = (self.end - self.after) * 1e6
        if self.state == "stopped" and not self.rising:
            return f"stopped: no rising crossing in the {span:.1f} us after {self.after * 1e6:g} us"
        if self.state == "stopped":
            return (f"stopped: the rising crossings end at {self.rising[-1] * 1e6:.1f} us, "
                    f"{(self.end - self.rising[-1]) * 1e6:.1f} us before the record ends, over two periods of {self.period * 1e6:.1f} us")
        whole = max(len(self.rising) - 1, 0)
        text = f"{whole} whole periods in the {span:.1f} us after {self.after * 1e6:g} us"
        return text if self.state == "running" else f"too few periods: {text}, fewer than {self.periods}"


def ring(times, values, vdd, after=20e-6, periods=5):
    """Sort a record of out into a running ring, a short record of a ring that runs, or a ring that stops.

    A ring has stopped when no rising crossing of vdd/2 follows after, or when the record runs on more than two
    periods past its last crossing. The period is the mean spacing of the crossings after the start, or with one
    such crossing the spacing before it; a lone crossing in the whole record leaves a short record.
    """
    if finite(vdd, "vdd") <= 0:
        raise MeasureError(f"vdd is {vdd!r}, not positive")
    finite(after, "the start of the measurement")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"{periods!r} periods")
    times, values = waveform(times, values)
    every = crossings(times, values, vdd / 2)
    found = [time for time in every if time > after]
    period = None
    if len(found) >= 2:
        period = (found[-1] - found[0]) / (len(found) - 1)
    elif len(every) >= 2 and found:
        period = every[-1] - every[-2]
    if not found or (period is not None and times[-1] - found[-1] > 2 * period):
        state = "stopped"
    elif len(found) < periods + 1:
        state = "short"
    else:
        state = "running"
    return Ring(state, found, period, after, times[-1], periods)


# a ring transient's span follows its expected period
MEASURED = 5  # whole periods that a frequency or duty averages
SETTLE = 6e-6  # s skipped after .ic; the bias settles with about 1.2 us, and the first whole period after 6 us is within 0.002 % at tt
ROOM = 1.5  # a run ends at the last crossing it needs, so its window only bounds a ring slower than expected
FAST = 1.1  # hand periods lie within 8 % of the simulated ones at every corner and both trim ends
STEPS = 200  # least steps a period; with reltol 3e-4 a tuning point lies within 0.07 % of a 5 ns, reltol 1e-5 run


class Window(typing.NamedTuple):
    """One transient's span: the measured periods start after after, the run ends at stop, no step is longer than tmax."""

    period: float
    after: float
    stop: float
    tmax: float


def window(period, periods=MEASURED, steps=STEPS, room=ROOM, settle=SETTLE, fast=FAST):
    """The span for a ring of the expected period: the settling time, then periods + 1 crossings for a ring up to room slower.

    The step bound holds steps a period for a ring up to fast times faster.
    """
    if isinstance(period, bool) or not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise MeasureError(f"an expected period of {period!r}, not a positive time")
    for value, what in ((periods, "periods"), (steps, "steps")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MeasureError(f"{what} {value!r}")
    if isinstance(settle, bool) or finite(settle, "the settling time") < 0:
        raise MeasureError(f"a settling time of {settle!r}")
    for value, what in ((room, "room"), (fast, "fast")):
        if finite(value, f"the {what}") < 1:
            raise MeasureError(f"a {what} of {value!r}, below 1")
    return Window(period, settle, settle + (periods + 1) * room * period, period / (steps * fast))


def again(found, span, slowest, steps=STEPS):
    """The window to run a record again in, or None where the record stands.

    A short record runs again for its measured period, and a running one whose period holds fewer than steps
    largest steps runs again with it. A stopped ring stands only over two of the slowest periods that the hand
    equations give; a shorter record runs again for the slowest period.
    """
    slowest = finite(slowest, "the slowest period")
    if slowest <= 0:
        raise MeasureError(f"a slowest period of {slowest!r}")
    if found.state == "running":
        return None if found.period >= steps * span.tmax else window(found.period, steps=steps)
    if found.state == "short":
        return window(found.period if found.period is not None else slowest, steps=steps)
    if found.state != "stopped":
        raise MeasureError(f"a ring state {found.state!r}")
    return None if found.end - found.after >= 2 * slowest else window(slowest, steps=steps)


def rising_after(times, values, vdd, after, periods):
    """Rising crossings of vdd/2 later than after, or None unless the ring runs for periods whole periods."""
    found = ring(times, values, vdd, after, periods)
    return found.rising if found.state == "running" else None


def frequency(times, values, vdd, after=20e-6, periods=5):
    """Frequency in Hz between the first and last rising crossing of vdd/2 after the given time."""
    found = rising_after(times, values, vdd, after, periods)
    if found is None:
        return None
    return (len(found) - 1) / (found[-1] - found[0])


def duty(times, values, vdd, after=20e-6, periods=5):
    """Mean over the whole periods that frequency uses of each period's high time over its length, in %."""
    found = rising_after(times, values, vdd, after, periods)
    if found is None:
        return None
    falling = crossings(times, values, vdd / 2, rising=False)
    shares = []
    for start, end in zip(found, found[1:]):
        fall = falling[bisect.bisect_left(falling, start)]
        shares.append((fall - start) / (end - start) * 100)
    return sum(shares) / len(shares)


def supply_sensitivity(low, middle, high, span):
    """(f(high supply) - f(low supply)) / (span f(middle supply)) in % per V."""
    for name, value in (("the low supply's frequency", low), ("the middle supply's frequency", middle),
                        ("the high supply's frequency", high), ("the supply span", span)):
        if finite(value, name) <= 0:
            raise MeasureError(f"{name} is {value!r}, not positive")
    return (high - low) / (span * middle) * 100


def interpolate(times, values, time):
    index = min(max(bisect.bisect_right(times, time) - 1, 0), len(times) - 2)
    share = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def mean_over_periods(times, values, crossings_list):
    """Time-average of the waveform between the first and last of the crossing times, by the trapezoid rule."""
    times, values = waveform(times, values)
    if crossings_list is None or len(crossings_list) < 2:
        raise MeasureError("a mean over periods needs two crossings or more")
    for index, time in enumerate(crossings_list):
        finite(time, f"crossing {index}")
        if index and time <= crossings_list[index - 1]:
            raise MeasureError(f"crossing {time!r} does not follow {crossings_list[index - 1]!r}")
    first, last = crossings_list[0], crossings_list[-1]
    if first < times[0] or last > times[-1]:
        raise MeasureError(f"crossings from {first!r} to {last!r} lie outside the waveform")
    inside = [(time, value) for time, value in zip(times, values) if first < time < last]
    points = [(first, interpolate(times, values, first)), *inside, (last, interpolate(times, values, last))]
    area = sum((right - left) * (low + high) / 2 for (left, low), (right, high) in zip(points, points[1:]))
    return area / (last - first)


def nonlinearity(controls, frequencies, count=13):
    """Largest distance of the curve from its least-squares line, in % of the fitted span.

    The span is the line at the last control less the line at the first. The tuning bench's curve is 13 points
    from 20 % to 80 % of the control range; the sizing study takes 5 points over the same span.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 3:
        raise MeasureError(f"a curve of {count!r} points")
    if controls is None or frequencies is None:
        raise MeasureError("no tuning curve")
    controls, frequencies = list(controls), list(frequencies)
    if len(controls) != count or len(frequencies) != count:
        raise MeasureError(f"{len(controls)} controls and {len(frequencies)} frequencies, not {count} of each")
    for control, value in zip(controls, frequencies):
        finite(control, "a control")
        if value is None:
            raise MeasureError(f"no frequency at {control!r}")
        finite(value, f"the frequency at {control!r}")
    for index in range(1, count):
        if controls[index] <= controls[index - 1]:
            raise MeasureError(f"control {controls[index]!r} does not follow {controls[index - 1]!r}")

    mean_control = sum(controls) / count
    mean_frequency = sum(frequencies) / count
    slope = (sum((control - mean_control) * (value - mean_frequency) for control, value in zip(controls, frequencies))
             / sum((control - mean_control) ** 2 for control in controls))
    span = slope * (controls[-1] - controls[0])
    if span <= 0:
        raise MeasureError(f"the fitted line is flat or falling ({span!r} Hz over the curve)")

    def line(control):
        return mean_frequency + slope * (control - mean_control)

    return max(abs(value - line(control)) for control, value in zip(controls, frequencies)) / span * 100


def secant(function, target, x0, x1, tolerance=0.005, count=8, low=None, high=None, slope=None):
    """(x, function(x), calls) for the first x found with function(x) within tolerance of target, as a share.

    Each new x is clamped into [low, high] where given. A None from function (no oscillation) sends the
    next call halfway back to the last x that gave a value, or to x1 when none has yet. With slope, an
    estimate of the function's slope, the call after the first value is a Newton step along it, not x1.
    """
    if finite(target, "the target") == 0:
        raise MeasureError("a target of zero")
    if finite(tolerance, "the tolerance") < 0:
        raise MeasureError(f"a tolerance of {tolerance!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasureError(f"a count of {count!r}")
    for bound in (low, high):
        if bound is not None:
            finite(bound, "a bound")
    if low is not None and high is not None and low >= high:
        raise MeasureError(f"the bounds {low!r} and {high!r} are not in order")
    for start in (x0, x1):
        finite(start, "a starting point")
        if (low is not None and start < low) or (high is not None and start > high):
            raise MeasureError(f"the starting point {start!r} lies outside the bounds")
    if x0 == x1:
        raise MeasureError("the two starting points are the same")
    if slope is not None and finite(slope, "the slope") == 0:
        raise MeasureError("a slope of zero")

    def clamp(x):
        if low is not None:
            x = max(x, low)
        if high is not None:
            x = min(x, high)
        return x

    good = []
    failed = None
    trial = x0
    for calls in range(1, count + 1):
        value = function(trial)
        if value is None:
            if failed is not None:
                raise MeasureError(f"no value at {failed!r} and again at {trial!r}")
            failed = trial
            trial = (trial + good[-1][0]) / 2 if good else x1
            continue
        finite(value, f"the value at {trial!r}")
        if abs(value / target - 1) <= tolerance:
            return trial, value, calls
        good.append((trial, value))
        if len(good) == 1:
            if slope is not None:
                step = clamp(trial - (value - target) / slope)
                trial = step if step != trial else (x1 if calls == 1 else (trial + failed) / 2)
            else:
                trial = x1 if calls == 1 else (trial + failed) / 2
            failed = None
            continue
        failed = None
        (before, earlier), (now, latest) = good[-2], good[-1]
        if latest == earlier:
            raise MeasureError(f"the same value {latest!r} at {before!r} and {now!r} gives no slope")
        trial = clamp(now - (latest - target) * (now - before) / (latest - earlier))
        if trial == now:
            raise MeasureError(f"the search stays at {now!r}, {latest!r} against {target!r}")
    raise MeasureError(f"{count} calls without a value within {tolerance:.1%} of {target!r}")


def settling(rising_times, start, tolerance=0.01, last=5):
    """Time after start to the rising crossing from which on every period keeps within tolerance of the last ones.

    The reference is the mean of the last periods. None when fewer than last + 2 periods follow start,
    or when the last period itself misses.
    """
    if rising_times is None:
        raise MeasureError("no crossings")
    rising_times = list(rising_times)
    for index, time in enumerate(rising_times):
        finite(time, f"crossing {index}")
        if index and time <= rising_times[index - 1]:
            raise MeasureError(f"crossing {time!r} does not follow {rising_times[index - 1]!r}")
    finite(start, "the start")
    if finite(tolerance, "the tolerance") < 0:
        raise MeasureError(f"a tolerance of {tolerance!r}")
    if isinstance(last, bool) or not isinstance(last, int) or last < 1:
        raise MeasureError(f"a mean over {last!r} periods")

    found = [time for time in rising_times if time > start]
    periods = [end - begin for begin, end in zip(found, found[1:])]
    if len(periods) < last + 2:
        return None
    reference = sum(periods[-last:]) / last
    settled = None
    for index in range(len(periods) - 1, -1, -1):
        if abs(periods[index] / reference - 1) > tolerance:
            break
        settled = index
    if settled is None:
        return None
    return found[settled] - start


def parse_columns(text, columns):
    """(times, {name: values}) from ngspice wrdata output, which holds a time and a value column per vector."""
    if not columns:
        raise MeasureError("no vectors named")
    if text is None:
        raise MeasureError("no wrdata output")
    times = []
    vectors = {name: [] for name in columns}
    if len(vectors) != len(columns):
        raise MeasureError(f"a vector is named twice in {columns!r}")
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(columns):
            raise MeasureError(f"line {line_number} has {len(words)} columns, not {2 * len(columns)}")
        row = [number(word, f"line {line_number}") for word in words]
        if any(row[2 * index] != row[0] for index in range(len(columns))):
            raise MeasureError(f"line {line_number} gives its vectors different times")
        times.append(row[0])
        for index, name in enumerate(columns):
            vectors[name].append(row[2 * index + 1])
    if not times:
        raise MeasureError("the wrdata output is empty")
    return times, vectors
