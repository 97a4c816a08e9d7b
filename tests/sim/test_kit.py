"""The xhigh_po temperature step: the kit's coefficients, the length rewrite, and ngspice against a plain resistor."""

from pathlib import Path

import pytest

from enalp.sim import kit, measure, spice

SS_COLD = (Path(__file__).parents[1] / "cases" / "header_ss_cold.spice").read_text()
KIT_TC2 = 2.7e-6


def fake_kit(tmp_path, monkeypatch, **files):
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / f"{name}.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


# coefficients

def test_tc1_follows_the_sheet_resistance():
    for rs, tc1 in ((2000, -2.47e-3), (2300, -2.62e-3), (1700, -2.32e-3)):
        found, tc2 = kit.body_coefficients(rs)
        cold, hot = (kit.body_factor(found, tc2, temp) for temp in (0, 100))
        print(f"kit rs {rs} tc1 {found:.4e} tc2 {tc2:.2e} factor 0 C {cold:.4f} 100 C {hot:.4f}")
        assert abs(found - tc1) < 1e-9
        assert tc2 == pytest.approx(KIT_TC2, rel=1e-12)


def test_body_factor_and_the_ptat_current_against_27_c():
    tc1, tc2 = kit.body_coefficients(2000)
    factor = {temp: kit.body_factor(tc1, tc2, temp) for temp in (0, 27, 100)}
    assert kit.body_factor(*kit.body_coefficients(2300), 100) == pytest.approx(0.819, abs=0.001)
    assert factor[100] == pytest.approx(0.830, abs=0.001)
    assert 1 / factor[0] == pytest.approx(0.940, abs=0.001)
    assert 1 / factor[100] == pytest.approx(1.205, abs=0.001)

    # factor 1.0634 (0 C), 0.9951 (27 C), 0.8299 (100 C), and I_P ~ T / RB: 273.15 / 300.15 * 0.9951 / 1.0634 = 0.852, 373.15 / 300.15 * 0.9951 / 0.8299 = 1.491
    ratio = {temp: (temp + 273.15) / 300.15 * factor[27] / factor[temp] for temp in (0, 100)}
    print(f"kit I_P against 27 C: 0 C {ratio[0]:.4f} 100 C {ratio[100]:.4f}")
    assert ratio[0] == pytest.approx(0.852, abs=0.001)
    assert ratio[100] == pytest.approx(1.491, abs=0.001)


def test_body_factor_is_one_at_25_c_and_quadratic_about_it():
    assert kit.body_factor(-2.47e-3, 2.7e-6, 25) == 1
    assert kit.body_factor(0, 1e-4, 35) == pytest.approx(1.01)
    assert kit.body_factor(0, 1e-4, 15) == pytest.approx(1.01)
    assert kit.body_factor(-1e-3, 0, 35) == pytest.approx(0.99)


def test_kit_keeps_the_length_offset_of_the_rewrite():
    text = kit.kit_file("models_resistors.spice")
    assert f".param  leff = {{l-{kit.LENGTH_OFFSET}}}" in text


def test_rs_that_is_not_a_sheet_resistance_is_refused():
    for rs in (0, -2000, float("nan"), float("inf"), "2000"):
        with pytest.raises(ValueError, match="not a positive sheet resistance"):
            kit.body_coefficients(rs)


@pytest.mark.parametrize("model, message", [
    ("* no model here\n", "0 '.model resbody' lines"),
    (".model resbody r tc1 = -1e-3 tc2 = 0 tnom = 25\n.model resbody r tc1 = -2e-3 tc2 = 0 tnom = 25\n", "2 '.model resbody' lines"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*} tc2 = 2.7e-6 tnom = 25\n", "unexpected '}'"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*rs_typo} tc2 = 2.7e-6 tnom = 25\n", "rs_typo is not defined"),
    (".model resbody r tc1 = -1.47e-3 tnom = 25\n", "no tc2"),
    (".model resbody r tc1 = -1.47e-3 tc2 = 2.7e-6 tnom = 27\n", "not 25"),
    (".model resbody r tc1 = -1.47e-3m tc2 = 2.7e-6 tnom = 25\n", "unexpected 'm'"),
    (".model resbody nmos tc1 = -1.47e-3 tc2 = 2.7e-6 tnom = 25\n", "not a resistor model"),
])
def test_a_missing_or_garbled_model_line_fails(tmp_path, monkeypatch, model, message):
    fake_kit(tmp_path, monkeypatch, models_resistors=model)
    with pytest.raises(ValueError, match=message):
        kit.body_coefficients(2000)


def test_a_continued_model_line_is_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, models_resistors=".model resbody r\n+ tc1 = {-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs}\n* between\n+ tc2 = 3e-6 tnom = 25\n")
    assert kit.body_coefficients(1000) == pytest.approx((-2e-3, 3e-6))


def test_the_kit_is_read_from_pdk_root_only(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="does not hold sky130A"):
        kit.body_coefficients(2000)
    with pytest.raises(ValueError, match="does not hold sky130A"):
        kit.sheet_resistance(SS_COLD)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="unset"):
        kit.body_coefficients(2000)

    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="the kit has no .*models_resistors.spice"):
        kit.body_coefficients(2000)


# sheet resistance

def test_sheet_resistance_follows_the_included_res_file():
    assert kit.sheet_resistance(SS_COLD) == 2300
    assert kit.sheet_resistance(SS_COLD.replace("parameters_res_high", "parameters_res_nom")) == 2000
    assert kit.sheet_resistance(SS_COLD.replace("parameters_res_high", "parameters_res_low")) == 1700
    assert kit.sheet_resistance(SS_COLD.replace(".param corner_factor=1", ".param corner_factor=0.5")) == 2150


@pytest.mark.parametrize("change, message", [
    ((".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1"), "MC_PR_SWITCH is not 0"),
    ((".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1e-9"), "MC_PR_SWITCH is not 0"),
    ((".param MC_PR_SWITCH=0", "* no switch"), "does not set MC_PR_SWITCH"),
    ((".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=off"), "off is not defined"),
    ((".param corner_factor=1", "* no corner factor"), "corner_factor is not defined"),
    ((".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice\n", ""), "no res parameter files"),
    ((".param vdd=3.0", ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"), "2 res parameter files"),
    (("parameters_res_high", "parameters_res_unknown"), "the kit has no .*parameters_res_unknown.spice"),
])
def test_a_header_that_gives_no_single_rs_fails(change, message):
    header = SS_COLD.replace(*change)
    assert header != SS_COLD
    with pytest.raises(ValueError, match=message):
        kit.sheet_resistance(header)


@pytest.mark.parametrize("expression, message", [
    ("{2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1", "expected '\\)', not the end"),
    ("{2000.0+corner_factor*300.0 + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)", "expected '}', not the end"),
    ("{2000.0+corner_factor**300.0}", "unexpected '\\*'"),
    ("{2000.0+corner_factor*300.0} + GAUSS(0,0.04,1)", "random draw is not switched off"),
    ("{2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*EXP(0.04)", "function EXP is not read"),
    ("{2k+corner_factor*300.0}", "expected '}', not 'k'"),
    ("{2000.0/(corner_factor-1)}", "division by zero"),
    ("__import__('os').getcwd()", "function __import__ is not read"),
    ("{sw_sky130_fd_pr__res_xhigh_po_rs}", "defined through itself"),
    ("{300.0-corner_factor*300.0}", "not a positive sheet resistance"),
    ("", "empty"),
])
def test_a_garbled_res_expression_fails(tmp_path, monkeypatch, expression, message):
    fake_kit(tmp_path, monkeypatch, parameters_res_high=f".param sw_sky130_fd_pr__res_xhigh_po_rs = {expression}\n")
    with pytest.raises(ValueError, match=message):
        kit.sheet_resistance(SS_COLD)


def test_a_res_file_without_the_xhigh_po_sheet_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, parameters_res_high=".param sw_sky130_fd_pr__res_high_po_rs = 370\n")
    with pytest.raises(ValueError, match="does not set sw_sky130_fd_pr__res_xhigh_po_rs"):
        kit.sheet_resistance(SS_COLD)


def test_expressions_keep_precedence_and_zero_factors_remove_a_draw():
    scope = {"a": 2, "b": "{a*3}", "off": 0}
    assert kit.evaluate("1+2*3", scope) == 7
    assert kit.evaluate("(1+2)*3", scope) == 9
    assert kit.evaluate("-b/4+{a}", scope) == 0.5
    assert kit.evaluate("8/2/2", scope) == 2
    assert kit.evaluate("1 - 2 - 3", scope) == -4
    assert kit.evaluate("5 + off*GAUSS(0, 1, 1)", scope) == 5
    assert kit.evaluate("5 + AGAUSS(0, 1, 1)*off", scope) == 5
    for text in ("5 + a*GAUSS(0, 1, 1)", "5 + GAUSS(0, 1, 1)*a", "GAUSS(0,1,1)*GAUSS(0,1,1)*off", "off/GAUSS(0,1,1)"):
        with pytest.raises(ValueError, match="random draw"):
            kit.evaluate(text, scope)
    for text, message in (("1 +", "ends early"), ("1 2", "unexpected '2'"), ("(1", "not the end"), ("1)", "unexpected '\\)'"),
                          ("a^2", "unexpected '\\^'"), ("", "ends early"), ("1e999", "not finite")):
        with pytest.raises(ValueError, match=message):
            kit.evaluate(text, scope)


# length rewrite

def scaled(length):
    return f"l={{({length}-0.0592)*rtc+0.0592}}"


def test_rewrite_scales_every_width_and_keeps_the_rest():
    netlist = (
        ".subckt res_rb a0 a8 vss\n"
        "xa0 a0 a1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1\n"
        "xa1 a1 a2 vss sky130_fd_pr__res_xhigh_po_0p69 L=20.0\n"
        "xa2 a2 a3 vss sky130_fd_pr__res_xhigh_po_1p41 mult=2 l = 2e1\n"
        "xa3 a3 a4 vss sky130_fd_pr__res_xhigh_po_2p85 l=.5\n"
        "xa4 a4 a5 vss sky130_fd_pr__res_xhigh_po_5p73 l=10 ; ten um\n"
        "xa5 a5 a6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=20\n"
        "xa6 a6 a8 vss sky130_fd_pr__res_high_po_0p35 l=20\n"
        "* xa7 a6 a8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20\n"
        "rlead a8 a8 l=20\n"
        ".ends res_rb\n"
    )
    text, count = kit.rewrite(netlist)
    assert count == 6
    assert text.splitlines() == [
        ".subckt res_rb a0 a8 vss",
        f"xa0 a0 a1 vss sky130_fd_pr__res_xhigh_po_0p35 {scaled(20)} mult=1",
        f"xa1 a1 a2 vss sky130_fd_pr__res_xhigh_po_0p69 L={{(20.0-0.0592)*rtc+0.0592}}",
        f"xa2 a2 a3 vss sky130_fd_pr__res_xhigh_po_1p41 mult=2 l = {{(2e1-0.0592)*rtc+0.0592}}",
        f"xa3 a3 a4 vss sky130_fd_pr__res_xhigh_po_2p85 {scaled('.5')}",
        f"xa4 a4 a5 vss sky130_fd_pr__res_xhigh_po_5p73 {scaled(10)} ; ten um",
        f"xa5 a5 a6 vss sky130_fd_pr__res_xhigh_po w=0.35 {scaled(20)}",
        "xa6 a6 a8 vss sky130_fd_pr__res_high_po_0p35 l=20",
        "* xa7 a6 a8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20",
        "rlead a8 a8 l=20",
        ".ends res_rb",
    ]


def test_rewrite_follows_continued_instances():
    netlist = (
        "xb0 b0 b1\n"
        "* a comment between\n"
        "+ vss sky130_fd_pr__res_xhigh_po_0p35\n"
        "+ l=20 mult=1\n"
        "xb1 b1 b2 vss\n"
        "+ sky130_fd_pr__res_xhigh_po_0p69 l\n"
        "+ = 12.5\n"
        "xb2 b2 b3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20\n"
        "+ mult=1\n"
    )
    text, count = kit.rewrite(netlist)
    assert count == 3
    lines = text.splitlines()
    assert lines[3] == f"+ {scaled(20)} mult=1"
    assert lines[6] == f"+ = {{(12.5-0.0592)*rtc+0.0592}}"
    assert lines[7] == f"xb2 b2 b3 vss sky130_fd_pr__res_xhigh_po_0p35 {scaled(20)}"
    assert lines[8] == "+ mult=1"
    assert kit.rewrite("xc a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20\r\n")[0] == f"xc a b vss sky130_fd_pr__res_xhigh_po_0p35 {scaled(20)}\r\n"


def test_rewrite_leaves_control_blocks_and_other_devices_alone():
    netlist = "r1 a 0 1k\n.control\nx a 0 sky130_fd_pr__res_xhigh_po_0p35 l=20u\n.endc\nm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1\n"
    assert kit.rewrite(netlist) == (netlist, 0)
    assert kit.rewrite("") == ("", 0)


def test_rewrite_takes_lengths_just_past_the_offset():
    assert kit.rewrite("x a b c sky130_fd_pr__res_xhigh_po_0p35 l=0.0593\n")[1] == 1
    with pytest.raises(ValueError, match="no longer than the body's length offset"):
        kit.rewrite("x a b c sky130_fd_pr__res_xhigh_po_0p35 l=0.0592\n")
    with pytest.raises(ValueError, match="no longer than the body's length offset"):
        kit.rewrite("x a b c sky130_fd_pr__res_xhigh_po_0p35 l=-20\n")


@pytest.mark.parametrize("instance, message", [
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 mult=1", "no l parameters"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n+ mult=1", "no l parameters"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20 l=10", "2 l parameters"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={(20-0.0592)*rtc+0.0592}", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={ length * 2 }", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l='length*2'", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=length", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20u", "2e-11 m"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=2e1U", "2e-11 m"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20um", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20meg", "not a plain number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=", "without a name or value"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20 = 3", "without a name or value"),
])
def test_rewrite_refuses_lengths_it_cannot_scale(instance, message):
    with pytest.raises(ValueError, match=message):
        kit.rewrite(f"* bench\nv1 a 0 1\n{instance}\n.end\n")


def test_rewrite_refuses_a_continuation_without_a_statement():
    with pytest.raises(ValueError, match="continues no statement"):
        kit.rewrite("+ l=20\nx1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20\n")


# ngspice against a plain resistor

CORNERS = {
    "typical": (spice.header("tt", "typical"), -2.47e-3),
    "res_high": (spice.header("tt", "high"), -2.62e-3),
}


def current(deck, folder):
    found = dict(measure.records(spice.run(deck, folder), "bench", 1))
    return found["current"]


def xhigh_po(corner_header, rtc, temp, folder):
    netlist, count = kit.rewrite("xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20\n")
    assert count == 1
    return current(f"""* one xhigh_po through 1 V
{corner_header}.temp {temp}
.param rtc={rtc!r}
v1 a 0 1
{netlist}.control
op
let current = -i(v1)
echo "bench current $&current"
.endc
.end
""", folder)


def plain(resistance, tc1, temp, folder):
    return current(f"""* a plain resistor through 1 V
.options tnom=25
.temp {temp}
v1 a 0 1
r1 a 0 {resistance!r} tc1={tc1!r} tc2={KIT_TC2!r}
.control
op
let current = -i(v1)
echo "bench current $&current"
.endc
.end
""", folder)


def misses(folder):
    """(corner, temp, corrected miss, uncorrected miss) of the xhigh_po against the plain resistor, in %."""
    rows = []
    for corner, (corner_header, tc1) in CORNERS.items():
        at_25 = xhigh_po(corner_header, 1, 25, folder / corner / "25")
        for temp in (0, 100):
            reference = plain(1 / at_25, tc1, temp, folder / corner / f"plain_{temp}")
            corrected = xhigh_po(corner_header, kit.rtc(corner_header, temp), temp, folder / corner / str(temp))
            uncorrected = xhigh_po(corner_header, 1, temp, folder / corner / f"uncorrected_{temp}")
            rows.append((corner, temp, (corrected / reference - 1) * 100, (uncorrected / reference - 1) * 100))
            print(f"kit {folder.name} {corner} {temp} C: plain {reference:.5e} A, corrected {corrected:.5e} A "
                  f"({rows[-1][2]:+.3f} %), uncorrected {uncorrected:.5e} A ({rows[-1][3]:+.3f} %)")
    return rows


def test_rewritten_xhigh_po_follows_a_plain_resistor_with_the_kit_coefficients(tmp_path):
    rows = misses(tmp_path / "kit_tc1")
    assert len(rows) == 4
    for corner, temp, corrected, uncorrected in rows:
        assert abs(corrected) < 1, (corner, temp)
        assert abs(uncorrected) > 1, (corner, temp)


def test_the_comparison_misses_with_the_plain_coefficient(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "body_coefficients", lambda rs: (-1.47e-3, KIT_TC2))
    rows = misses(tmp_path / "plain_tc1")
    assert len(rows) == 4
    for corner, temp, corrected, _ in rows:
        assert abs(corrected) > 1, (corner, temp)
