import cmath
import math

import pytest

from enalp.sim import noise, spice
from enalp.sim.measure import MeasureError

FREQUENCIES = [10 ** (step / 10) for step in range(0, 71)]


def amplitudes(white, flicker, exponent, frequencies=FREQUENCIES):
    return [math.sqrt(white + flicker * frequency ** -exponent) for frequency in frequencies]


# fit

@pytest.mark.parametrize("white, flicker, exponent, corner", [
    (1e-26, 1e-24, 0.9, 167.0),
    (1e-26, 1e-21, 0.88, 4.8e5),
    (3e-26, 1e-26, 1.2, 0.400),
])
def test_fit_recovers_white_flicker_and_exponent(white, flicker, exponent, corner):
    found = noise.fit(FREQUENCIES, amplitudes(white, flicker, exponent), 1, 1e5)
    assert found.white == pytest.approx(white, rel=0.01)
    assert found.flicker == pytest.approx(flicker, rel=0.03)
    assert found.exponent == pytest.approx(exponent, abs=0.005)
    assert found.corner == pytest.approx(corner, rel=0.05)
    assert found.error < 0.01


def test_the_corner_orders_the_parts_either_way():
    low = noise.fit(FREQUENCIES, amplitudes(1e-24, 1e-24, 1.0), 1, 1e5)
    high = noise.fit(FREQUENCIES, amplitudes(1e-26, 1e-22, 1.0), 1, 1e5)
    assert low.corner == pytest.approx(1.0, rel=0.05)
    assert high.corner == pytest.approx(1e4, rel=0.05)
    assert low.at(1e4) == pytest.approx(1.0001e-24, rel=0.01)
    assert high.at(1.0) == pytest.approx(1e-22, rel=0.01)


def test_the_order_of_the_points_does_not_matter():
    values = amplitudes(2e-26, 5e-24, 0.85)
    forward = noise.fit(FREQUENCIES, values, 1, 1e5)
    backward = noise.fit(FREQUENCIES[::-1], values[::-1], 1, 1e5)
    assert forward == backward


def test_white_or_flicker_alone():
    white = noise.fit(FREQUENCIES, amplitudes(2e-26, 0, 1.0), 1, 1e5)
    assert white.white == pytest.approx(2e-26) and white.flicker < 1e-35 and white.corner < 1e-6
    flicker = noise.fit(FREQUENCIES, amplitudes(0, 2e-24, 0.9), 1, 1e5)
    assert flicker.flicker == pytest.approx(2e-24) and flicker.white < 1e-35 and flicker.corner > 1e10
    assert noise.Density(1e-26, 0.0, 1.0, 0.0).corner == 0 and noise.Density(0.0, 1e-24, 1.0, 0.0).corner == math.inf


def bumped(factor, index=45):
    values = amplitudes(1e-26, 0, 1.0)
    values[index] *= math.sqrt(factor)
    return values


def test_a_density_just_past_the_fit_limit_fails():
    assert noise.fit(FREQUENCIES, bumped(1.25), 1, 1e5).error == pytest.approx(0.197, abs=0.001)
    with pytest.raises(MeasureError, match="at 31622.8 Hz by 20.4%, past 20%"):
        noise.fit(FREQUENCIES, bumped(1.26), 1, 1e5)
    found = noise.fit(FREQUENCIES, bumped(1.5), 1, 1e5, limit=1.0)
    noise.fit(FREQUENCIES, bumped(1.5), 1, 1e5, limit=found.error * 1.001)
    with pytest.raises(MeasureError, match="past"):
        noise.fit(FREQUENCIES, bumped(1.5), 1, 1e5, limit=found.error * 0.999)


@pytest.mark.parametrize("change, message", [
    (lambda values: values[:-1], "71 frequencies against 70"),
    (lambda values: values[:20] + [float("nan")] + values[21:], "not a finite number"),
    (lambda values: values[:20] + [0.0] + values[21:], "not positive"),
    (lambda values: values[:20] + [-1e-13] + values[21:], "not positive"),
    (lambda values: values[:20] + ["1e-13"] + values[21:], "not a finite number"),
])
def test_a_garbled_spectrum_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        noise.fit(FREQUENCIES, change(amplitudes(1e-26, 1e-24, 0.9)), 1, 1e5)


def test_a_band_with_too_few_points_or_none_fails():
    with pytest.raises(MeasureError, match="fewer than 6"):
        noise.fit(FREQUENCIES, amplitudes(1e-26, 1e-24, 0.9), 1, 2)
    with pytest.raises(MeasureError, match="not a positive range"):
        noise.fit(FREQUENCIES, amplitudes(1e-26, 1e-24, 0.9), 1e5, 1)
    with pytest.raises(MeasureError, match="no spectrum"):
        noise.fit(None, None, 1, 1e5)


# .noise output

NOISE_TEXT = (" frequency       frequency       onoise_spectrum onoise.m.x1.mn\n"
              " 1.0e+00  1.0e+00  2.0e-12  1.0e-12\n"
              " 1.0e+01  1.0e+01  1.0e-12  5.0e-13\n")


def test_columns_reads_named_vectors():
    found = noise.columns(NOISE_TEXT, ["frequency", "onoise.m.x1.mn"])
    assert found == {"frequency": [1.0, 10.0], "onoise.m.x1.mn": [1e-12, 5e-13]}


@pytest.mark.parametrize("text, message", [
    (None, "no .noise output"),
    ("", "holds no rows"),
    (NOISE_TEXT.splitlines()[0], "holds no rows"),
    (NOISE_TEXT.replace("onoise.m.x1.mn", "onoise.m.x2.mn"), "has no onoise.m.x1.mn"),
    (NOISE_TEXT.replace("5.0e-13", "nan"), "not finite"),
    (NOISE_TEXT.replace("5.0e-13", "-nan"), "not finite"),
    (NOISE_TEXT.replace("5.0e-13", "5.0e-1x"), "not a number"),
    (NOISE_TEXT.replace("  5.0e-13", ""), "3 columns, not 4"),
    (NOISE_TEXT.replace("onoise_spectrum", "onoise.m.x1.mn"), "written twice"),
    (NOISE_TEXT.replace("2.0e-12", "-nan"), "onoise_spectrum in row 2: '-nan' is not finite"),
])
def test_a_missing_or_garbled_noise_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        noise.columns(text, ["frequency", "onoise.m.x1.mn"])


# trnoise sizing

def test_source_amplitudes_follow_the_one_sided_density():
    found = noise.source(noise.Density(2e-26, 1e-23, 1.0, 0.0), 1e-7)
    assert found.white == pytest.approx(math.sqrt(1e-19))
    assert found.flicker == pytest.approx(math.sqrt(1e-23 * math.pi))
    assert found.step == 1e-7 and found.exponent == 1.0
    other = noise.source(noise.Density(2e-26, 1e-23, 0.8, 0.0), 1e-7)
    assert other.flicker == pytest.approx(math.sqrt(1e-23 * (2 * math.pi) ** 0.8 * 1e-7 ** -0.2 / 2))
    half = noise.source(noise.Density(2e-26, 1e-23, 1.0, 0.0), 1e-7, scale=0.5)
    assert half.white == pytest.approx(found.white / 2) and half.flicker == pytest.approx(found.flicker / 2)
    assert found.text() == "trnoise(3.162278e-10 1.000000e-07 1.0000 5.604991e-12)"


@pytest.mark.parametrize("density, step, scale, message", [
    (noise.Density(1e-26, 1e-24, 2.0, 0), 1e-7, 1, "between 0 and 2"),
    (noise.Density(1e-26, 1e-24, 0.0, 0), 1e-7, 1, "between 0 and 2"),
    (noise.Density(1e-26, 1e-24, 1.0, 0), 0.0, 1, "sample time"),
    (noise.Density(-1e-26, 1e-24, 1.0, 0), 1e-7, 1, "white density"),
    (noise.Density(1e-26, float("nan"), 1.0, 0), 1e-7, 1, "not a finite number"),
    (noise.Density(1e-26, 1e-24, 1.0, 0), 1e-7, -1, "scale"),
])
def test_source_refuses_what_trnoise_cannot_draw(density, step, scale, message):
    with pytest.raises(MeasureError, match=message):
        noise.source(density, step, scale)


def transform(values):
    count = len(values)
    if count == 1:
        return list(values)
    even, odd = transform(values[0::2]), transform(values[1::2])
    turns = [cmath.exp(-2j * math.pi * index / count) * odd[index] for index in range(count // 2)]
    return [even[index] + turns[index] for index in range(count // 2)] + [even[index] - turns[index] for index in range(count // 2)]


def density_estimate(samples, step, low, high, length=1024):
    """Mean over the bins in [low, high] Hz of measured over expected one-sided density, Hann-windowed segments."""
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / length) for index in range(length)]
    power = sum(value * value for value in window)
    found = {}
    for start in range(0, len(samples) - length + 1, length):
        part = samples[start:start + length]
        mean = sum(part) / length
        spectrum = transform([(value - mean) * weight for value, weight in zip(part, window)])
        for index in range(1, length // 2):
            frequency = index / (length * step)
            if low <= frequency <= high:
                found.setdefault(frequency, []).append(2 * abs(spectrum[index]) ** 2 * step / power)
    return {frequency: sum(values) / len(values) for frequency, values in found.items()}


def test_trnoise_sized_from_a_density_gives_that_density_in_ngspice(tmp_path):
    step = 1e-6
    white = noise.Density(4e-26, 0.0, 1.0, 0.0)
    flicker = noise.Density(0.0, 4e-24, 0.9, 0.0)
    deck = ("* trnoise current sources into 1 ohm\n"
            f"iw 0 w dc 0 {noise.source(white, step).text()}\n"
            f"if 0 f dc 0 {noise.source(flicker, step).text()}\n"
            "rw w 0 1\nrf f 0 1\n"
            ".control\nset numdgt=15\ntran 1u 65.536m 0 1u\nlinearize v(w) v(f)\nwrdata spectrum v(w) v(f)\n.endc\n.end\n")
    spice.run(deck, tmp_path, fixed_draws=True)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "spectrum").read_text().splitlines()]
    for column, density in ((1, white), (3, flicker)):
        found = density_estimate([row[column] for row in rows], step, 1e3, 2e4)
        ratios = [value / density.at(frequency) for frequency, value in found.items()]
        assert sum(ratios) / len(ratios) == pytest.approx(1.0, abs=0.12)


def test_fixed_draws_repeat_a_trnoise_run(tmp_path):
    deck = "* one trnoise source\nvn n 0 dc 0 trnoise(1m 1u 1 1m)\nrn n 0 1\n.control\ntran 1u 200u\nprint v(n)[150]\n.endc\n.end\n"
    first = spice.run(deck, tmp_path / "first", fixed_draws=True)
    second = spice.run(deck, tmp_path / "second", fixed_draws=True)
    value = [line for line in first.splitlines() if line.startswith("v(n)[150]")]
    assert value and value == [line for line in second.splitlines() if line.startswith("v(n)[150]")]


# period jitter

def test_period_jitter_takes_the_first_count_periods():
    edges = [0.0]
    for period in [5.0, 5.2, 4.8, 5.0, 9.0]:
        edges.append(edges[-1] + period)
    rms, mean = noise.period_jitter(edges, 4)
    assert mean == pytest.approx(5.0)
    assert rms == pytest.approx(math.sqrt(0.08 / 3))
    with pytest.raises(MeasureError, match="5 whole periods, fewer than 6"):
        noise.period_jitter(edges, 6)
    assert noise.period_jitter(edges, 5)[1] == pytest.approx(5.8)


@pytest.mark.parametrize("edges, count, message", [
    ([0.0, 1.0, 1.0, 2.0], 2, "does not follow"),
    ([0.0, 1.0, float("nan"), 3.0], 2, "not a finite number"),
    (None, 2, "no crossings"),
    ([0.0, 1.0, 2.0], 1, "over 1 periods"),
    ([], 2, "0 whole periods"),
])
def test_period_jitter_refuses_garbled_crossings(edges, count, message):
    with pytest.raises(MeasureError, match=message):
        noise.period_jitter(edges, count)


# fully-on devices

def bias(vgs, vth, vds, vdsat, gds=1e-5):
    return {"vgs": vgs, "vth": vth, "vds": vds, "vdsat": vdsat, "gds": gds}


def test_fully_on_takes_drive_and_triode_just_past_each_limit():
    table = {
        "on": bias(3.3, 0.8, 0.01, 1.5),
        "drive just past": bias(1.301, 0.8, 0.01, 1.5),
        "drive just short": bias(1.299, 0.8, 0.01, 1.5),
        "triode just past": bias(3.3, 0.8, 0.149, 1.5),
        "triode just short": bias(3.3, 0.8, 0.151, 1.5),
        "saturated": bias(1.3, 0.97, 0.9, 0.3),
        "pmos sign": bias(-3.3, -0.9, -1e-8, -1.47, 1.44e-4),
    }
    found = noise.fully_on(table)
    assert sorted(found) == ["drive just past", "on", "pmos sign", "triode just past"]
    assert found["on"] == pytest.approx(1e5) and found["pmos sign"] == pytest.approx(1 / 1.44e-4)


@pytest.mark.parametrize("values, message", [
    ({"vgs": 3.3, "vth": 0.8, "vds": 0.01, "vdsat": 1.5}, "has no gds"),
    (bias(3.3, 0.8, 0.01, 1.5, gds=0.0), "fully on with gds 0.0"),
    (bias(3.3, float("nan"), 0.01, 1.5), "not a finite number"),
])
def test_fully_on_refuses_a_missing_or_garbled_bias(values, message):
    with pytest.raises(MeasureError, match=message):
        noise.fully_on({"x": values})


# hand values

def test_thermal_follows_the_holistic_model_in_strong_inversion():
    kt4 = 4 * noise.BOLTZMANN * (27 + noise.ZERO_CELSIUS)
    found = noise.thermal(1.0e-6, 0.4e-6, 0.577, 0.37, 27)
    assert found == pytest.approx(kt4 * 2 * (0.577 ** 2 - 0.37 ** 2) * 1.4e-6)
    assert found == pytest.approx(9.1e-27, rel=0.01)
    with pytest.raises(MeasureError, match="not above rnoib"):
        noise.thermal(1e-6, 0.4e-6, 0.37, 0.577, 27)
    with pytest.raises(MeasureError, match="gm of 0"):
        noise.thermal(0, 0.4e-6, 0.577, 0.37, 27)


RING = noise.Ring(5, 200e-9, 50e-15, 1.65, 1e-26, 3e-26, 2e-26, 2e-26, 2.0, 2.0)


def test_jitter_hand_sums_the_edges_and_the_bias_nodes():
    edge = 50e-15 * 1.65 / 200e-9
    spread = 1e-26 + 3e-26 + 2 * 4 * 2e-26 + 4 * 2e-26
    assert noise.jitter_hand(RING) == pytest.approx(math.sqrt(5 * edge * spread / (2 * 200e-9 ** 2)))
    assert noise.jitter_hand(RING) == pytest.approx(2.687e-9, rel=0.001)


def test_jitter_hand_weighs_the_summing_node_above_the_bias_node():
    summing = noise.jitter_hand(RING._replace(summing=6e-26))
    bias = noise.jitter_hand(RING._replace(bias=6e-26))
    assert summing > bias > noise.jitter_hand(RING)
    rising = noise.jitter_hand(RING._replace(rising=3e-26, falling=1e-26))
    assert rising == pytest.approx(noise.jitter_hand(RING))


@pytest.mark.parametrize("change, message", [
    ({"stages": 4}, "a ring of 4 stages"),
    ({"current": 0.0}, "current of 0.0"),
    ({"bias": -1e-26}, "bias of"),
    ({"capacitance": float("nan")}, "not a finite number"),
])
def test_jitter_hand_refuses_a_broken_ring(change, message):
    with pytest.raises(MeasureError, match=message):
        noise.jitter_hand(RING._replace(**change))
