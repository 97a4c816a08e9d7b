from pathlib import Path

import pytest

from enalp import bench, measure, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 3.0


def environment(folder, **extra):
    header = folder / "header.spice"
    header.write_text((CASES / "header_ss_cold.spice").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text((ROOT / "cells" / "vco.spice").read_text())
    found = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "SIGNOFF_TEMP": "0", "SIGNOFF_VDD": str(VDD), "SIGNOFF_VCTRL_MIN": "0.5", "SIGNOFF_VCTRL_MAX": "2.5",
             "SIGNOFF_F_TARGET": "200000.0", "SIGNOFF_CLOAD": "5e-14"}
    found.update(extra)
    return found


def square(frequency, stop, high_pct=50.0, extra=()):
    """wrdata text of a square wave at out, then constant columns for the other vectors."""
    lines, time, step = [], 0.0, 1 / frequency / 200
    while time <= stop:
        phase = (time * frequency) % 1
        out = VDD if phase < high_pct / 100 else 0.0
        lines.append(" ".join(f"{value:.9e}" for pair in [(time, out)] + [(time, value) for value in extra] for value in pair))
        time += step
    return "\n".join(lines) + "\n"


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


def fake_tuning(folder, missing=()):
    def simulate(corner, deck, minutes=20):
        assert deck == "tuning.sp"
        for point in bench.POINTS:
            stop = 400e-6 if point == 0 else 150e-6 if point < 9 else 70e-6
            control = 0.5 + point * 0.1
            text = flat(stop, (0, 0, 0, 0)) if point in missing else square(100e3 * control, stop, 48.0, (1e-6, 0, 0, 0))
            (folder / f"point_{point}").write_text(text)
        (folder / "point_raw").write_text(square(40e3, 400e-6, 50.0, (1e-6,)))
        return ""
    return simulate


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_tuning_prints_every_figure_of_a_running_curve(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_tuning(tmp_path))
    found = figures(bench.tuning(bench.Corner(environment(tmp_path))))
    assert found["f_low_khz"] == [pytest.approx(50, rel=1e-3)]
    assert found["f_high_khz"] == [pytest.approx(250, rel=1e-3)]
    assert found["f_low_no_step_khz"] == [pytest.approx(40, rel=1e-3)]
    assert len(found["duty_pct"]) == 15 and all(value == pytest.approx(48, abs=0.2) for value in found["duty_pct"])
    assert found["nonlinearity_pct"][0] < 0.2


def test_a_point_that_does_not_run_gives_no_duty_and_no_nonlinearity(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_tuning(tmp_path, missing=(8,)))
    lines = bench.tuning(bench.Corner(environment(tmp_path)))
    found = figures(lines)
    assert len(found["duty_pct"]) == 14
    assert "nonlinearity_pct" not in found
    assert any("stopped: no rising crossing" in line for line in lines)


def test_no_oscillation_at_the_ends_prints_no_tuning_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_tuning(tmp_path, missing=(0, 20)))
    found = figures(bench.tuning(bench.Corner(environment(tmp_path))))
    assert "f_low_khz" not in found and "f_high_khz" not in found


def fake_slow(folder, case, long_stop=None):
    """The tuning deck with point 0 from a committed ring case, and the second run a ring of 75 us up to the asked stop or long_stop."""
    runs = []

    def simulate(corner, deck, minutes=20):
        if deck == "tuning_long.sp":
            settings = dict(line.split()[1::2] for line in (folder / "long.spice").read_text().splitlines())
            runs.append(float(settings["stop"]))
            stop = long_stop if long_stop is not None else runs[-1]
            (folder / "long").write_text(square(1 / 75e-6, stop, 50.0, (1e-6,)))
            return ""
        fake_tuning(folder)(corner, deck, minutes)
        rows = []
        for line in (CASES / "ring" / f"{case}.txt").read_text().splitlines():
            time, out = line.split()
            rows.append(f"{time} {out}" + f" {time} 1e-6 {time} 0 {time} 0 {time} 0")
        (folder / "point_0").write_text("\n".join(rows) + "\n")
        return ""
    return simulate, runs


def test_four_periods_at_vctrl_min_give_no_figure_from_them_but_a_second_run_of_eight(tmp_path, monkeypatch):
    simulate, runs = fake_slow(tmp_path, "four_periods")
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tuning(bench.Corner(environment(tmp_path)))
    assert runs == [pytest.approx(20e-6 + 8 * 75e-6)]
    assert any("0.500 V: too few periods: 4 whole periods in the 380.0 us after 20 us, fewer than 5, so again for 8 periods" in line
               for line in lines)
    assert figures(lines)["f_low_khz"] == [pytest.approx(13.333, rel=2e-3)]


def test_a_second_run_still_short_prints_how_many_periods_and_no_figure(tmp_path, monkeypatch):
    simulate, runs = fake_slow(tmp_path, "four_periods", long_stop=330e-6)
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tuning(bench.Corner(environment(tmp_path)))
    assert len(runs) == 1 and "f_low_khz" not in figures(lines)
    assert any("second run too few periods: 3 whole periods in the 310.0 us after 20 us" in line for line in lines)


@pytest.mark.parametrize("case, said", [("none", "stopped: no rising crossing"), ("stops_halfway", "stopped: the rising crossings end")])
def test_a_ring_that_stops_at_vctrl_min_is_not_run_again_and_gives_no_figure(tmp_path, monkeypatch, case, said):
    simulate, runs = fake_slow(tmp_path, case)
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tuning(bench.Corner(environment(tmp_path)))
    assert runs == [] and "f_low_khz" not in figures(lines)
    assert any(line.startswith(f"* 0.500 V: {said}") for line in lines)


def test_five_periods_at_vctrl_min_give_the_figure_from_the_first_run(tmp_path, monkeypatch):
    simulate, runs = fake_slow(tmp_path, "at_count")
    monkeypatch.setattr(bench, "simulate", simulate)
    assert runs == [] and figures(bench.tuning(bench.Corner(environment(tmp_path))))["f_low_khz"] == [pytest.approx(1 / 75e-3, rel=1e-5)]


def test_a_second_run_without_a_record_is_a_failure(tmp_path, monkeypatch):
    simulate, runs = fake_slow(tmp_path, "four_periods")

    def lost(corner, deck, minutes=20):
        simulate(corner, deck, minutes)
        if deck == "tuning_long.sp":
            (tmp_path / "long").unlink()
        return ""
    monkeypatch.setattr(bench, "simulate", lost)
    with pytest.raises(measure.MeasureError):
        bench.tuning(bench.Corner(environment(tmp_path)))


def test_a_garbled_first_record_is_a_failure(tmp_path, monkeypatch):
    simulate, runs = fake_slow(tmp_path, "four_periods")

    def garbled(corner, deck, minutes=20):
        simulate(corner, deck, minutes)
        (tmp_path / "point_0").write_text("0.0 0.0 0.0\n")
        return ""
    monkeypatch.setattr(bench, "simulate", garbled)
    with pytest.raises(measure.MeasureError):
        bench.tuning(bench.Corner(environment(tmp_path)))


def fake_startup(folder, final, pg):
    def simulate(corner, deck, minutes=20):
        assert deck == "startup.sp"
        lines, time = [], 0.0
        rising = [10e-6 + 3e-6]
        while rising[-1] < 300e-6:
            period = 5e-6 if rising[-1] > 40e-6 else 6e-6
            rising.append(rising[-1] + period)
        samples = []
        for start, end in zip(rising, rising[1:]):
            samples += [(start - 1e-9, 0.0), (start, VDD), ((start + end) / 2, VDD), ((start + end) / 2 + 1e-9, 0.0)]
        (folder / "ramp").write_text("\n".join(f"{t:.9e} {v:.6e}" for t, v in [(0.0, 0.0)] + samples) + "\n")
        steady = square(1 / final, 60e-6, 50.0, (pg, 0.0))
        (folder / "steady").write_text(steady)
        return ""
    return simulate


def test_startup_prints_the_settling_time_when_both_starts_agree(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_startup(tmp_path, 5e-6, VDD - 1.1))
    found = figures(bench.startup(bench.Corner(environment(tmp_path))))
    assert found["settle_us"] == [pytest.approx(33.0, abs=0.01)]


@pytest.mark.parametrize("final, pg", [(5e-6 * 1.02, VDD - 1.1), (5e-6 / 1.02, VDD - 1.1), (5e-6, VDD - 0.2)])
def test_startup_gives_no_figure_for_a_core_that_ended_elsewhere_or_is_off(tmp_path, monkeypatch, final, pg):
    monkeypatch.setattr(bench, "simulate", fake_startup(tmp_path, final, pg))
    assert "settle_us" not in figures(bench.startup(bench.Corner(environment(tmp_path))))


def test_power_searches_for_the_target_and_reports_the_branch(tmp_path, monkeypatch):
    calls = []

    def simulate(corner, deck, minutes=20):
        control = float((tmp_path / "point.spice").read_text().split("=")[1])
        calls.append((deck, control))
        if deck == "branch.sp":
            return "branch_cold = 1.0e-07\nbranch_hot = 9.0e-08\n"
        (tmp_path / "power").write_text(square(120e3 * control, 70e-6, 50.0, (-0.8e-6,)))
        return ""

    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.power(bench.Corner(environment(tmp_path))))
    assert found["f_khz"][0] == pytest.approx(200, rel=0.005)
    assert found["vctrl_v"][0] == pytest.approx(200 / 120, rel=0.005)
    assert found["idd_ua"] == [pytest.approx(0.8, rel=1e-6)]
    assert found["branch_drift_pct"] == [pytest.approx(-10)]
    assert calls[-1][0] == "branch.sp" and len(calls) <= 9


def test_a_branch_without_current_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda corner, deck, minutes=20: "branch_cold = 0\nbranch_hot = 1e-9\n")
    with pytest.raises(measure.MeasureError):
        bench.branch(bench.Corner(environment(tmp_path)), 1.5)


def test_main_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    for key, value in environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(bench, "simulate", lambda corner, deck, minutes=20: "")
    assert bench.main(["tuning"]) == 1


EDGES = "".join(f"meas tran rise{index} when v(out)=1.65 rise={index} td=20u\n" for index in range(2, 6))
EDGES += "".join(f"meas tran fall{index} when v(out)=1.65 fall={index} td=20u\n" for index in range(1, 7))


def test_frequency_duty_and_current_agree_with_ngspice_measures(tmp_path):
    """The project's figures against ngspice's own .meas on the same transient of the schematic at tt."""
    deck = f"""* second computation of the oscillator's figures
{spice.header(temp=27)}.param rtc = 0.9951
.include {tmp_path / 'netlist.spice'}
vdd vdd 0 3.3
vc vctrl 0 1.35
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
    from enalp import kit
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


def fake_tempco(tmp_path, slopes, missing=()):
    """A block whose 27 C frequency is 120 kHz per volt and whose drift per 100 K is slopes[code] %."""
    runs = []

    def simulate(corner, deck, minutes=20):
        assert deck in ("tempco.sp", "branch.sp")
        if deck == "branch.sp":
            return "branch_cold = 1.0e-07\nbranch_hot = 9.5e-08\n"
        point = dict(line.replace("=", " ").split()[1:] for line in (tmp_path / "point.spice").read_text().splitlines())
        control, code = float(point["vctrl"]), int(point["trim"])
        lines = (tmp_path / "temperatures.spice").read_text().splitlines()
        count = int(lines[0].split("=")[1])
        for index in range(1, count + 1):
            fields = lines[index].replace("=", " ").split()
            temp, factor = float(fields[2]), float(fields[4])
            runs.append((code, temp, factor))
            frequency = 120e3 * control * (1 + slopes[code] / 100 * (temp - 27) / 100 + 0.002 * ((temp - 50) / 50) ** 2)
            text = flat(70e-6) if (code, temp) in missing else square(frequency, 70e-6)
            (tmp_path / f"run_{index}").write_text(text)
        return ""
    return simulate, runs


@pytest.mark.parametrize("slopes, best", [([-9, -6, -3, -0.5, 2, 5, 8, 11], 3), ([-9, -6, -3, 2, -0.5, 5, 8, 11], 4)])
def test_tempco_reports_the_code_with_the_least_drift(tmp_path, monkeypatch, slopes, best):
    simulate, runs = fake_tempco(tmp_path, slopes)
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    assert found["best_code"] == [best]
    assert found["drift_pp_pct"][0] == pytest.approx(0.525, abs=0.07)
    assert found["vctrl_v"][0] == pytest.approx(200 / 120, rel=0.01)
    assert found["branch_drift_pct"] == [pytest.approx(-5)]
    assert {temp for code, temp, factor in runs if code == best} == {0, 25, 27, 50, 75, 100}
    assert {temp for code, temp, factor in runs if code not in (3, 4)} == {0, 27, 100}


def test_tempco_restores_the_resistor_coefficient_at_each_temperature(tmp_path, monkeypatch):
    simulate, runs = fake_tempco(tmp_path, [-9, -6, -3, -0.5, 2, 5, 8, 11])
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    corrected = {temp: factor for code, temp, factor in runs if factor != 1.0}
    assert corrected[0] == pytest.approx(1.0672, abs=1e-4) and corrected[100] < 0.83
    assert sorted(temp for code, temp, factor in runs if factor == 1.0 and temp != 25) == [0, 50, 100]
    assert "drift_no_step_pct" in found


def test_a_code_without_a_frequency_at_one_temperature_is_not_the_best(tmp_path, monkeypatch):
    simulate, _ = fake_tempco(tmp_path, [-9, -6, -3, -0.5, 2, 5, 8, 11], missing={(3, 100.0)})
    monkeypatch.setattr(bench, "simulate", simulate)
    found = figures(bench.tempco(bench.Corner(environment(tmp_path))))
    assert found["best_code"] == [4]


def test_tempco_gives_no_drift_when_fewer_than_two_codes_run(tmp_path, monkeypatch):
    missing = {(code, temp) for code in range(8) for temp in (0.0, 100.0) if code != 5}
    simulate, _ = fake_tempco(tmp_path, [-9, -6, -3, -0.5, 2, 5, 8, 11], missing=missing)
    monkeypatch.setattr(bench, "simulate", simulate)
    lines = bench.tempco(bench.Corner(environment(tmp_path)))
    assert "drift_pp_pct" not in figures(lines) and any("fewer than two codes" in line for line in lines)


def test_the_best_code_at_the_end_of_the_range_is_named(tmp_path, monkeypatch):
    simulate, _ = fake_tempco(tmp_path, [-0.2, 2, 4, 6, 8, 10, 12, 14])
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
