import re
from pathlib import Path

import pytest

from enalp.sim import measure, spice
from enalp.vco import bench

CASES = Path(__file__).parents[1] / "cases"
ROOT = Path(__file__).resolve().parents[2]
VDD = 3.0


@pytest.fixture(autouse=True)
def one_core(monkeypatch):
    monkeypatch.setattr(bench, "cores", lambda: 1)


def environment(folder, **extra):
    header = folder / "header.spice"
    header.write_text((CASES / "header_ss_cold.spice").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text((ROOT / "cells" / "vco.spice").read_text())
    found = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "SIGNOFF_TEMP": "0", "SIGNOFF_VDD": str(VDD), "SIGNOFF_VCTRL_MIN": "0.5", "SIGNOFF_VCTRL_MAX": "2.5",
             "SIGNOFF_F_TARGET": "200000.0", "SIGNOFF_CLOAD": "5e-14", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TRIM": "0",
             "SIGNOFF_CORNER": "ss_cold"}
    found.update(extra)
    return found


def square(frequency, stop, high_pct=50.0, extra=()):
    """wrdata text of a square wave at out with its edges sampled exactly, then constant columns for the other vectors."""
    period, edge = 1 / frequency, 1e-12
    samples, start = [(0.0, 0.0)], 0.0
    while start <= stop:
        fall = start + period * high_pct / 100
        samples += [(start + edge, VDD), (fall, VDD), (fall + edge, 0.0), (start + period, 0.0)]
        start += period
    samples = [(time, out) for time, out in samples if time <= stop]
    if stop > samples[-1][0]:
        samples.append((stop, samples[-1][1]))
    keep = [pair for index, pair in enumerate(samples) if index == 0 or pair[0] > samples[index - 1][0]]
    return "\n".join(" ".join(f"{value:.17e}" for pair in [(time, out)] + [(time, value) for value in extra] for value in pair)
                     for time, out in keep) + "\n"


def flat(stop, extra=()):
    return "\n".join(" ".join(f"{value:.9e}" for pair in [(time, 0.0)] + [(time, value) for value in extra] for value in pair)
                     for time in (0.0, stop / 2, stop)) + "\n"


def test_a_missing_setting_is_a_failure(tmp_path):
    found = environment(tmp_path)
    del found["SIGNOFF_TEMP"]
    with pytest.raises(spice.SimulationError, match="SIGNOFF_TEMP"):
        bench.Corner(found)


def test_prepare_scales_every_xhigh_po_for_the_corner(tmp_path):
    corner = bench.Corner(environment(tmp_path))
    lines = bench.prepare(corner)
    assert "1.0672" in lines[0]
    step = (tmp_path / "step.spice").read_text()
    assert step.startswith(".param rtc = ") and float(step.split("=")[1]) == pytest.approx(1.0672, abs=1e-4)
    assert "l={(20-0.0592)*rtc+0.0592}" in (tmp_path / "netlist.spice").read_text()


def runs_of(folder):
    """The runs that runs.spice asks for, as [{name: value}] in order, or {name: value} where it gives no count."""
    found, count = {}, None
    for line in (folder / "runs.spice").read_text().splitlines():
        kind, name, _, value = line.split()
        if kind == ".param":
            continue
        if name == "count":
            count = int(float(value))
            continue
        match = re.fullmatch(r"([a-z]+)(\d+)", name)
        found.setdefault(int(match[2]), {})[match[1]] = float(value)
    return [found[index] for index in range(1, count + 1)] if count is not None else found


def by_hand(ratio=1.0, slowest=50e-6):
    """An expected period of ratio times the fake block's, in place of the hand equations."""
    def expected(corner, control, code, **changes):
        return ratio / (100e3 * control), slowest
    return expected


def fake_tuning(folder, missing=(), frequency=lambda control: 100e3 * control, log=None):
    """A block at 100 kHz per volt of control; a control in missing gives a flat record."""
    def simulate(corner, deck, minutes=20, **options):
        assert deck == "tuning.sp"
        for index, run in enumerate(runs_of(folder), 1):
            if log is not None:
                log.append(run)
            stop, control = run["stop"], run["vctrl"]
            if any(abs(control - value) < 1e-9 for value in missing):
                text = flat(stop, (0, 0, 0, 0))
            else:
                text = square(frequency(control) * (1.05 if run["rtc"] == 1 else 1), stop, 48.0, (1e-6, 0, 0, 0))
            (folder / f"run_{index}").write_text(text)
        return ""
    return simulate


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def tuning_corner(tmp_path, monkeypatch, ratio=1.0, slowest=50e-6, **fake):
    log = []
    monkeypatch.setattr(bench, "simulate", fake_tuning(tmp_path, log=log, **fake))
    monkeypatch.setattr(bench, "expected", by_hand(ratio, slowest))
    return bench.Corner(environment(tmp_path)), log


def test_tuning_prints_every_figure_of_a_running_curve(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch)
    found = figures(bench.tuning(corner))
    assert found["f_low_khz"] == [pytest.approx(50, rel=1e-3)]
    assert found["f_high_khz"] == [pytest.approx(250, rel=1e-3)]
    assert found["f_low_no_step_khz"] == [pytest.approx(52.5, rel=1e-3)]
    assert len(found["duty_pct"]) == 15 and all(value == pytest.approx(48, abs=0.2) for value in found["duty_pct"])
    assert found["nonlinearity_pct"][0] < 0.2
    assert len(log) == 16


def test_each_point_gets_its_own_window_from_its_expected_period(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch)
    bench.tuning(corner)
    for run in log:
        span = measure.window(1 / (100e3 * run["vctrl"]))
        assert run["stop"] == pytest.approx(span.stop, rel=1e-6) and run["tmax"] == pytest.approx(span.tmax, rel=1e-6)


def test_the_run_without_the_step_takes_its_period_from_the_lowest_point(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch, ratio=0.5)
    bench.tuning(corner)
    raw = [run for run in log if run["rtc"] == 1]
    assert len(raw) == 1 and raw[0]["stop"] == pytest.approx(measure.window(1 / 50e3).stop, rel=1e-3)


def test_a_point_that_does_not_run_gives_no_duty_and_no_nonlinearity(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch, missing=(1.3,))
    lines = bench.tuning(corner)
    found = figures(lines)
    assert len(found["duty_pct"]) == 14
    assert "nonlinearity_pct" not in found
    assert any("1.300 V: stopped: no rising crossing" in line for line in lines)
    # the first window spans less than two slowest periods, so the stopped verdict waits for a second run
    assert len([run for run in log if abs(run["vctrl"] - 1.3) < 1e-9]) == 2


def test_no_oscillation_at_the_ends_prints_no_tuning_figure(tmp_path, monkeypatch):
    corner, _ = tuning_corner(tmp_path, monkeypatch, missing=(0.5, 2.5))
    found = figures(bench.tuning(corner))
    assert "f_low_khz" not in found and "f_high_khz" not in found


def test_a_short_record_runs_again_for_its_measured_period(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch, ratio=0.5)
    lines = bench.tuning(corner)
    assert figures(lines)["f_low_khz"] == [pytest.approx(50, rel=1e-3)]
    assert any(line.startswith("* 0.500 V: too few periods") and "so again for 20.00 us" in line for line in lines)
    assert len(log) == 31


def test_a_record_with_too_few_steps_a_period_runs_again(tmp_path, monkeypatch):
    corner, log = tuning_corner(tmp_path, monkeypatch, ratio=1.5)
    lines = bench.tuning(corner)
    assert len(log) == 31
    again = log[15:30]
    assert all(run["tmax"] * measure.STEPS <= 1 / (100e3 * run["vctrl"]) for run in again)
    assert figures(lines)["f_high_khz"] == [pytest.approx(250, rel=1e-3)]


def test_a_ring_slower_every_time_stops_after_the_last_run_without_a_figure(tmp_path, monkeypatch):
    def slower(control, seen={}):
        seen[control] = seen.get(control, 0) + 1
        return 100e3 * control / 2 ** seen[control]
    corner, log = tuning_corner(tmp_path, monkeypatch, frequency=slower)
    lines = bench.tuning(corner)
    assert len([run for run in log if abs(run["vctrl"] - 0.5) < 1e-9 and run["rtc"] != 1]) == bench.RUNS
    assert "f_low_khz" not in figures(lines)
    assert any(line.startswith("* 0.500 V: too few periods") for line in lines)


def test_a_missing_record_is_a_failure(tmp_path, monkeypatch):
    corner, _ = tuning_corner(tmp_path, monkeypatch)
    simulate = bench.simulate

    def lost(corner, deck, minutes=20, **options):
        simulate(corner, deck, minutes)
        (tmp_path / "run_3").unlink()
        return ""
    monkeypatch.setattr(bench, "simulate", lost)
    with pytest.raises(measure.MeasureError, match="run_3"):
        bench.tuning(corner)


def test_a_garbled_record_is_a_failure(tmp_path, monkeypatch):
    corner, _ = tuning_corner(tmp_path, monkeypatch)
    simulate = bench.simulate

    def garbled(corner, deck, minutes=20, **options):
        simulate(corner, deck, minutes)
        (tmp_path / "run_1").write_text("0.0 0.0 0.0\n")
        return ""
    monkeypatch.setattr(bench, "simulate", garbled)
    with pytest.raises(measure.MeasureError):
        bench.tuning(corner)


def cut(name):
    """A record of out from tests/cases/ring as two lists."""
    rows = [line.split() for line in (CASES / "ring" / f"{name}.txt").read_text().splitlines()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def test_a_slow_ring_in_a_fast_points_window_is_not_called_stopped():
    # out at 0.5 V, tt, code 0 (39.4 us), cut to the window of the 2 us point (review of the bench steps, case 2)
    times, out = cut("slow_in_fast_window")
    span = measure.window(2.0e-6)
    found = measure.ring(times, out, 3.3, after=span.after, periods=measure.MEASURED)
    following = measure.again(found, span, 40.1e-6)
    assert following is not None and following.stop - following.after > 2 * 40.1e-6


def test_a_trial_slower_than_its_window_runs_again_and_gives_its_frequency():
    # out at 1.3 V, tt, code 0 (about 191.7 kHz), in the window of a 248 kHz trial (review of the bench steps, case 1)
    times, out = cut("trial_slower_than_window")
    span = measure.window(1 / 248e3, room=1.0)
    found = measure.ring(times, out, 3.3, after=span.after, periods=measure.MEASURED)
    assert found.state == "short"
    following = measure.again(found, span, 40.1e-6)
    assert following.period == pytest.approx(1 / 191.7e3, rel=0.01)


def test_a_coarse_step_from_a_slower_point_runs_again():
    # point 4 (84.3 kHz) in the window that point 0 (25.4 kHz) would give it (review of the bench steps, case 3)
    span = measure.window(1 / 25.4e3)
    times, out = square_ring(1 / 84.3e3, span.stop)
    found = measure.ring(times, out, 3.3, after=span.after, periods=measure.MEASURED)
    following = measure.again(found, span, 40.1e-6)
    assert found.state == "running" and following.period == pytest.approx(1 / 84.3e3, rel=1e-3)


def square_ring(period, stop):
    times, out, time = [], [], 0.0
    while time <= stop:
        times.append(time)
        out.append(3.3 if (time / period) % 1 < 0.5 else 0.0)
        time += period / 200
    return times, out


def fake_startup(folder, final, pg, start=3e-6):
    """A ring that starts 3 us after the ramp at 6 us periods and runs at 5 us from 40 us on."""
    def simulate(corner, deck, minutes=20, **options):
        assert deck == "startup.sp"
        windows = runs_of(folder)
        rising = [10e-6 + start]
        while rising[-1] < windows[1]["stop"]:
            period = 5e-6 if rising[-1] > 40e-6 else 6e-6
            rising.append(rising[-1] + period)
        samples = [(0.0, 0.0)]
        for begin, end in zip(rising, rising[1:]):
            samples += [(begin - 1e-9, 0.0), (begin, VDD), ((begin + end) / 2, VDD), ((begin + end) / 2 + 1e-9, 0.0)]
        samples.append((max(windows[1]["stop"], samples[-1][0] + 1e-9), 0.0))
        (folder / "ramp").write_text("\n".join(f"{t:.9e} {v:.6e}" for t, v in samples) + "\n")
        steady = square(1 / final, windows[2]["stop"], 50.0, (pg, 0.0))
        (folder / "steady").write_text(steady)
        return ""
    return simulate


def startup_corner(tmp_path, monkeypatch, *arguments):
    monkeypatch.setattr(bench, "simulate", fake_startup(tmp_path, *arguments))
    monkeypatch.setattr(bench, "expected", lambda corner, control, code, **changes: (5e-6, 40e-6))
    return bench.Corner(environment(tmp_path))


def test_startup_prints_the_settling_time_when_both_starts_agree(tmp_path, monkeypatch):
    found = figures(bench.startup(startup_corner(tmp_path, monkeypatch, 5e-6, VDD - 1.1)))
    assert found["settle_us"] == [pytest.approx(33.0, abs=0.01)]


def test_the_ramp_runs_past_the_bound_on_settling_for_the_compared_periods(tmp_path, monkeypatch):
    bench.startup(startup_corner(tmp_path, monkeypatch, 5e-6, VDD - 1.1))
    windows = runs_of(tmp_path)
    assert windows[1]["stop"] == pytest.approx(10e-6 + 100e-6 + (bench.SETTLED + 2) * measure.ROOM * 5e-6)


@pytest.mark.parametrize("final, pg", [(5e-6 * 1.02, VDD - 1.1), (5e-6 / 1.02, VDD - 1.1), (5e-6, VDD - 0.2)])
def test_startup_gives_no_figure_for_a_core_that_ended_elsewhere_or_is_off(tmp_path, monkeypatch, final, pg):
    assert "settle_us" not in figures(bench.startup(startup_corner(tmp_path, monkeypatch, final, pg)))


def test_a_core_that_never_starts_is_run_again_over_the_slowest_periods_and_gives_no_figure(tmp_path, monkeypatch):
    corner = startup_corner(tmp_path, monkeypatch, 5e-6, VDD - 1.1, 1.0)
    lines = bench.startup(corner)
    assert "settle_us" not in figures(lines)
    assert any("stopped" in line and "so again for 40.00 us" in line for line in lines)


def test_a_startup_bound_that_does_not_read_is_a_failure(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "startup"\nmax = 100\nunit = "furlong"\n')
    with pytest.raises(spice.SimulationError, match="startup"):
        bench.startup_limit(limits)
    assert bench.startup_limit() == pytest.approx(100e-6)


def test_power_searches_for_the_target_and_reports_the_branch(tmp_path, monkeypatch):
    calls = []

    def simulate(corner, deck, minutes=20, **options):
        control = float((tmp_path / "point.spice").read_text().split("=")[1])
        calls.append((deck, control))
        if deck == "branch.sp":
            return "branch_cold = 1.0e-07\nbranch_hot = 9.0e-08\n"
        (tmp_path / "run_1").write_text(square(120e3 * control, runs_of(tmp_path)[0]["stop"], 50.0, (-0.8e-6,)))
        return ""

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "expected", lambda corner, control, code, **changes: (1 / (120e3 * control), 50e-6))
    found = figures(bench.power(bench.Corner(environment(tmp_path))))
    assert found["f_khz"][0] == pytest.approx(200, rel=0.005)
    assert found["vctrl_v"][0] == pytest.approx(200 / 120, rel=0.005)
    assert found["idd_ua"] == [pytest.approx(0.8, rel=1e-6)]
    assert found["branch_drift_pct"] == [pytest.approx(-10)]
    assert calls[-1][0] == "branch.sp" and len(calls) <= 9


def test_a_power_trial_slower_than_its_window_is_not_read_as_a_dead_ring(tmp_path, monkeypatch):
    def simulate(corner, deck, minutes=20, **options):
        if deck == "branch.sp":
            return "branch_cold = 1.0e-07\nbranch_hot = 9.0e-08\n"
        control = float((tmp_path / "point.spice").read_text().split("=")[1])
        (tmp_path / "run_1").write_text(square(120e3 * control, runs_of(tmp_path)[0]["stop"], 50.0, (-0.8e-6,)))
        return ""

    monkeypatch.setattr(bench, "simulate", simulate)
    # every window is sized for a ring 1.6 times faster than the block
    monkeypatch.setattr(bench, "expected", lambda corner, control, code, **changes: (1 / (1.6 * 120e3 * control), 50e-6))
    lines = bench.power(bench.Corner(environment(tmp_path)))
    assert figures(lines)["f_khz"][0] == pytest.approx(200, rel=0.005)


def test_a_branch_without_current_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda corner, deck, minutes=20, **options: "branch_cold = 0\nbranch_hot = 1e-9\n")
    with pytest.raises(measure.MeasureError):
        bench.branch(bench.Corner(environment(tmp_path)), 1.5)


def test_main_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    for key, value in environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(bench, "simulate", lambda corner, deck, minutes=20, **options: "")
    assert bench.main(["tuning"]) == 1


EDGES = "".join(f"meas tran rise{index} when v(out)=1.65 rise={index} td=20u\n" for index in range(2, 6))
EDGES += "".join(f"meas tran fall{index} when v(out)=1.65 fall={index} td=20u\n" for index in range(1, 7))


def test_frequency_duty_and_current_agree_with_ngspice_measures(tmp_path):
    """The project's figures against ngspice's own .meas on the same transient of the schematic at tt."""
    deck = f"""* second computation of the oscillator's figures
{spice.header(temp=27)}.param rtc = 0.9951
.include {tmp_path / 'netlist.spice'}
vdd vdd 0 3.3
vc vctrl 0 0.9
vt0 trim0 0 3.3
vt1 trim1 0 3.3
vt2 trim2 0 0
xdut vdd 0 vctrl trim0 trim1 trim2 out vco
cl out 0 50f
.ic v(xdut.n1)=0 v(xdut.n2)=3.3 v(xdut.n3)=0 v(xdut.n4)=3.3 v(xdut.n5)=0
.control
tran 20n 70u 0 50n
wrdata wave v(out) i(vdd)
meas tran first when v(out)=1.65 rise=1 td=20u
meas tran sixth when v(out)=1.65 rise=6 td=20u
{EDGES}meas tran current avg i(vdd) from=first to=sixth
.endc
.end
"""
    from enalp.sim import kit
    text, _ = kit.rewrite((ROOT / "cells" / "vco.spice").read_text())
    (tmp_path / "netlist.spice").write_text(text)
    output = spice.run(deck, tmp_path / "run")
    names = ["first", "rise2", "rise3", "rise4", "rise5", "sixth"] + [f"fall{index}" for index in range(1, 7)]
    found = measure.measures(output, names + ["current"])
    times, values = measure.parse_columns((tmp_path / "run" / "wave").read_text(), ["out", "idd"])

    # the same five periods on both sides
    rises = [found[name] for name in names[:6]]
    falls = [found[f"fall{index}"] for index in range(1, 7)]
    period = (rises[-1] - rises[0]) / 5
    high = sum(min(fall for fall in falls if fall > rise) - rise for rise in rises[:-1]) / 5
    keep = [index for index, time in enumerate(times) if time <= rises[-1] + period / 4]
    times, values = [times[index] for index in keep], {name: [column[index] for index in keep] for name, column in values.items()}
    edges = [edge for edge in measure.crossings(times, values["out"], 1.65) if edge > 20e-6]
    print(f"frequency {measure.frequency(times, values['out'], 3.3):.1f} Hz against {1 / period:.1f} Hz, "
          f"duty {measure.duty(times, values['out'], 3.3):.2f} % against {high / period * 100:.2f} %")
    assert measure.frequency(times, values["out"], 3.3) == pytest.approx(1 / period, rel=0.003)
    assert measure.duty(times, values["out"], 3.3) == pytest.approx(high / period * 100, abs=0.3)
    assert -measure.mean_over_periods(times, values["idd"], edges) == pytest.approx(-found["current"], rel=0.02)


def test_a_missing_corner_parameter_is_a_failure(tmp_path):
    found = environment(tmp_path)
    del found["SIGNOFF_F_TARGET"]
    with pytest.raises(spice.SimulationError, match="f_target"):
        bench.Corner(found).number("f_target")


def test_a_table_without_the_design_point_is_a_failure(tmp_path, monkeypatch):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[design]\nvctrl = 1.35\n")
    monkeypatch.setattr(bench, "SIZES", sizes)
    with pytest.raises(spice.SimulationError, match="trim"):
        bench.design()


def test_a_corner_header_needs_the_kit_and_a_known_passive_corner(monkeypatch):
    assert ".include" in spice.header("ss", "high", temp=0) and ".temp 0" in spice.header("ss", "high", temp=0)
    assert "res_high__cap_high__lin" in spice.header("ss", "high")
    with pytest.raises(spice.SimulationError, match="passives"):
        spice.header("tt", "nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.header()


def fake_tempco(tmp_path, monkeypatch, slopes, missing=()):
    """A block whose 27 C frequency is 120 kHz per volt and whose drift per 100 K is slopes[code] %."""
    runs = []

    def simulate(corner, deck, minutes=20, **options):
        assert deck in ("tempco.sp", "branch.sp")
        if deck == "branch.sp":
            return "branch_cold = 1.0e-07\nbranch_hot = 9.5e-08\n"
        point = dict(line.replace("=", " ").split()[1:] for line in (tmp_path / "point.spice").read_text().splitlines())
        control, code = float(point["vctrl"]), int(point["trim"])
        for index, run in enumerate(runs_of(tmp_path), 1):
            temp, factor, stop = run["t"], run["r"], run["stop"]
            runs.append((code, temp, factor))
            frequency = 120e3 * control * (1 + slopes[code] / 100 * (temp - 27) / 100 + 0.002 * ((temp - 50) / 50) ** 2)
            text = flat(stop) if (code, temp) in missing else square(frequency, stop)
            (tmp_path / f"run_{index}").write_text(text)
        return ""
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "expected", lambda corner, control, code, **changes: (1 / (120e3 * control), 50e-6))
    return simulate, runs


@pytest.mark.parametrize("slopes, best", [([-9, -6, -3, -0.5, 2, 5, 8, 11], 3), ([-9, -6, -3, 2, -0.5, 5, 8, 11], 4)])
def test_tempco_reports_the_code_with_the_least_drift(tmp_path, monkeypatch, slopes, best):
    simulate, runs = fake_tempco(tmp_path, monkeypatch, slopes)
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    assert found["best_code"] == [best]
    assert found["drift_pp_pct"][0] == pytest.approx(0.525, abs=0.07)
    assert found["vctrl_v"][0] == pytest.approx(200 / 120, rel=0.01)
    assert found["branch_drift_pct"] == [pytest.approx(-5)]
    assert {temp for code, temp, factor in runs if code == best} == {0, 25, 27, 50, 75, 100}
    assert {temp for code, temp, factor in runs if code not in (3, 4)} == {0, 27, 100}


def test_tempco_restores_the_resistor_coefficient_at_each_temperature(tmp_path, monkeypatch):
    simulate, runs = fake_tempco(tmp_path, monkeypatch, [-9, -6, -3, -0.5, 2, 5, 8, 11])
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    corrected = {temp: factor for code, temp, factor in runs if factor != 1.0}
    assert corrected[0] == pytest.approx(1.0672, abs=1e-4) and corrected[100] < 0.83
    assert sorted(temp for code, temp, factor in runs if factor == 1.0 and temp != 25) == [0, 50, 100]
    assert "drift_no_step_pct" in found


def test_a_code_without_a_frequency_at_one_temperature_is_not_the_best(tmp_path, monkeypatch):
    simulate, _ = fake_tempco(tmp_path, monkeypatch, [-9, -6, -3, -0.5, 2, 5, 8, 11], missing={(3, 100.0)})
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    assert found["best_code"] == [4]


def test_tempco_gives_no_drift_when_fewer_than_two_codes_run(tmp_path, monkeypatch):
    missing = {(code, temp) for code in range(8) for temp in (0.0, 100.0) if code != 5}
    simulate, _ = fake_tempco(tmp_path, monkeypatch, [-9, -6, -3, -0.5, 2, 5, 8, 11], missing=missing)
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tempco(bench.Corner(environment(tmp_path)))
    assert "drift_pp_pct" not in figures(lines) and any("fewer than two codes" in line for line in lines)


def test_the_best_code_at_the_end_of_the_range_is_named(tmp_path, monkeypatch):
    simulate, _ = fake_tempco(tmp_path, monkeypatch, [-0.2, 2, 4, 6, 8, 10, 12, 14])
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tempco(bench.Corner(environment(tmp_path)))
    assert figures(lines)["best_code"] == [0] and any("end of the trim range" in line for line in lines)


@pytest.mark.parametrize("found, expected", [({0: 198e3, 100: 202e3}, 2.0), ({0: 202e3, 100: 198e3}, 2.0), ({0: 200e3, 100: None}, None), ({}, None)])
def test_peak_to_peak_is_over_the_target(found, expected):
    value = bench.peak_to_peak(found, 200e3)
    assert value == (None if expected is None else pytest.approx(expected))


def test_a_tempco_run_takes_one_to_five_temperatures(tmp_path):
    corner = bench.Corner(environment(tmp_path))
    with pytest.raises(spice.SimulationError):
        bench.frequencies(corner, 1.2, 3, [])
    with pytest.raises(spice.SimulationError):
        bench.frequencies(corner, 1.2, 3, [0, 20, 40, 60, 80, 100])


def test_the_hand_corner_follows_the_header_and_the_environment(tmp_path):
    found = bench.hand_corner(bench.Corner(environment(tmp_path)))
    assert (found.process, found.res, found.cap, found.vdd, found.temp) == ("ss", "high", "high", VDD, 0.0)
    assert bench.hand_corner(bench.Corner(environment(tmp_path)), temp=100.0).temp == 100.0


def test_a_header_with_two_res_files_or_no_process_has_no_hand_corner(tmp_path):
    corner = bench.Corner(environment(tmp_path))
    corner.header += ".include parameters_res_low.spice\n"
    with pytest.raises(spice.SimulationError, match="res"):
        bench.hand_corner(corner)
    found = environment(tmp_path)
    del found["SIGNOFF_PROCESS"]
    with pytest.raises(spice.SimulationError, match="PROCESS"):
        bench.hand_corner(bench.Corner(found))


def test_the_expected_period_at_a_corner_is_the_hand_period(tmp_path):
    from enalp.vco import hand
    period, slowest = bench.expected(bench.Corner(environment(tmp_path)), 1.5, 0)
    corner = hand.Corner("ss_cold", "ss", VDD, 0.0, "high", "high", 200e3, 5e-14)
    assert period == pytest.approx(hand.ring_period(1.5, 0, corner)) and slowest > period


@pytest.mark.parametrize("calibrated, guess", [({}, 1.2), ({0: 1.40}, 1.40 + 0.02), ({0: 1.40, 1: 1.43}, 1.46),
                                               ({0: 1.43, 1: 1.40}, 1.37), ({0: 2.49, 1: 2.49 + 0.05}, 2.5)])
def test_a_codes_first_guess_follows_the_codes_below_it(calibrated, guess):
    by_hand = {code: 1.2 + 0.02 * code for code in range(8)}
    code = len(calibrated)
    assert bench.first_guess(code, calibrated, by_hand, 0.5, 2.5) == pytest.approx(guess)


def test_a_tight_run_replaces_the_decks_reltol_and_a_deck_without_one_fails(tmp_path, monkeypatch):
    texts = []
    monkeypatch.setattr(bench, "run", lambda text, folder, **options: texts.append(text) or "")
    corner = bench.Corner(environment(tmp_path))
    bench.simulate(corner, "tuning.sp", reltol=1e-5)
    bench.simulate(corner, "startup.sp", reltol=1e-5)
    bench.simulate(corner, "power.sp", reltol=1e-5)
    assert all(".options reltol=1e-05" in text and all(f"reltol={value}" not in text for value in ("3e-4", "1e-4", "1e-3")) for text in texts)
    with pytest.raises(spice.SimulationError, match="reltol"):
        bench.simulate(corner, "branch.sp", reltol=1e-5)


def test_runs_split_over_two_cores_come_back_under_their_own_names(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "cores", lambda: 2)
    parts = []

    def simulate(corner, deck, minutes=20, folder=None, **options):
        folder = folder or tmp_path
        parts.append(folder)
        for index, run in enumerate(runs_of(folder), 1):
            (folder / f"run_{index}").write_text(square(100e3 * run["vctrl"], run["stop"], 48.0, (1e-6, 0, 0, 0)))
        return ""
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "expected", by_hand())
    found = figures(bench.tuning(bench.Corner(environment(tmp_path))))
    # the fifteen points in two parts, then the run without the step alone in the corner's folder
    names = [folder.name for folder in parts]
    assert sorted(names[:2]) == ["part_1", "part_2"] and names[2] == tmp_path.name
    assert (tmp_path / "part_1" / "header.spice").read_text() == (tmp_path / "header.spice").read_text()
    assert len(found["duty_pct"]) == 15 and found["f_high_khz"] == [pytest.approx(250, rel=1e-3)]
    assert found["f_low_khz"] == [pytest.approx(50, rel=1e-3)]
