import cmath
import math
import re
import tomllib

import pytest

from ladcc.ccii import netlist
from ladcc.checks import benches
from ladcc.checks.spice import ROOT, CheckError

# figures of the held-drain netlist at tt
FIGURES = {
    "rx_ohm": 43.759, "rx_deg": 79.411,
    "t_1meg": 6.6527, "t_1meg_deg": -87.585, "pm_deg": 68.278, "ugf_mhz": 5.7731,
    "gm_n_ms": 1.613, "gmb_n_ms": 0.10673, "gds_n_ms": 0.24557, "gm_p_ms": 1.3099, "gds_p_ms": 0.11346,
    "t_probe_1meg": 6.7649, "t_probe_1meg_deg": -87.675, "pm_probe_deg": 68.355, "ugf_probe_mhz": 5.8402,
}
NAMES = ["rx_ohm", "rx_deg", "|T|", "phase of T", "pm_deg", "ugf_mhz"]


def failed(figures):
    return [name for name, comparison in zip(NAMES, benches.compare(figures)) if not comparison.passed]


def hand():
    loop = cmath.rect(FIGURES["t_1meg"], math.radians(FIGURES["t_1meg_deg"]))
    return benches.open_loop_resistance(FIGURES) / (1 + loop)


def probe():
    return cmath.rect(FIGURES["t_probe_1meg"], math.radians(FIGURES["t_probe_1meg_deg"]))


def test_figures_at_tt_agree():
    assert failed(FIGURES) == []
    assert abs(hand()) == pytest.approx(43.60, abs=0.01)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_rx_off_by_a_factor_of_two_fails(scale):
    assert failed(dict(FIGURES, rx_ohm=FIGURES["rx_ohm"] * scale)) == ["rx_ohm"]


def test_real_part_in_place_of_the_magnitude_fails():
    real = FIGURES["rx_ohm"] * math.cos(math.radians(FIGURES["rx_deg"]))
    assert failed(dict(FIGURES, rx_ohm=real, rx_deg=0.0)) == ["rx_ohm", "rx_deg"]


def test_current_taken_out_of_x_fails():
    assert failed(dict(FIGURES, rx_deg=FIGURES["rx_deg"] - 180)) == ["rx_deg"]


def test_loop_of_the_wrong_sign_fails():
    wrong = dict(FIGURES, t_1meg_deg=FIGURES["t_1meg_deg"] + 180, pm_deg=FIGURES["pm_deg"] - 180)
    assert "phase of T" in failed(wrong) and "pm_deg" in failed(wrong)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_loop_gain_off_by_a_factor_of_two_fails(scale):
    wrong = dict(FIGURES, t_1meg=FIGURES["t_1meg"] * scale, ugf_mhz=FIGURES["ugf_mhz"] * scale)
    assert "|T|" in failed(wrong) and "ugf_mhz" in failed(wrong)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(0.099, True), (0.101, False)])
def test_relative_limits_in_both_directions(sign, step, passes):
    cases = {
        "rx_ohm": dict(rx_ohm=abs(hand()) * (1 + sign * step)),
        "|T|": dict(t_1meg=abs(probe()) * (1 + sign * step)),
        "ugf_mhz": dict(ugf_mhz=FIGURES["ugf_probe_mhz"] * (1 + sign * step)),
    }
    for name, change in cases.items():
        assert (name not in failed(dict(FIGURES, **change))) == passes, name


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [-0.01, 0.01])
def test_angle_limits_in_both_directions(sign, past):
    cases = {
        "rx_deg": dict(rx_deg=math.degrees(cmath.phase(hand())) + sign * (benches.RX_DEG + past)),
        "phase of T": dict(t_1meg_deg=math.degrees(cmath.phase(probe())) + sign * (benches.LOOP_DEG + past)),
        "pm_deg": dict(pm_deg=FIGURES["pm_probe_deg"] + sign * (benches.MARGIN_DEG + past)),
    }
    for name, change in cases.items():
        assert (name in failed(dict(FIGURES, **change))) == (past > 0), name


def test_angles_are_compared_across_the_wrap():
    assert benches.angle_apart(179.0, -179.0) == pytest.approx(-2.0)
    assert benches.angle_apart(-179.0, 179.0) == pytest.approx(2.0)


def test_conductance_that_is_not_positive_fails():
    with pytest.raises(CheckError, match="conductance"):
        benches.open_loop_resistance(dict(FIGURES, gm_n_ms=-3.0))


PRINTED = "ports tt: rx_ohm=43.759, rx_deg=79.411, ry_kohm=5180.4, rz_kohm=12.957\nNot a sign-off. Schematic of ccii\n"


def test_figures_are_read_from_the_output():
    assert benches.collect(PRINTED, "tt", ["ports"], "case") == {"rx_ohm": 43.759, "rx_deg": 79.411}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("rx_deg=79.411, ", ""), "printed no rx_deg"),
    (PRINTED.replace("43.759", "nan"), "nan"),
    ("ports tt: ngspice: Error: no such vector\n", "cannot read"),
    (PRINTED.replace("ports tt", "ports ss_hot"), "0 runs of ports at tt"),
    (PRINTED + PRINTED.splitlines()[0] + "\n", "2 runs of ports at tt"),
    ("", "no figures"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(CheckError, match=message):
        benches.collect(text, "tt", ["ports"], "case")


def test_benches_agree_at_tt(capsys):
    assert netlist.main([str(ROOT / "build" / "netlist" / "ccii.spice")]) == 0
    assert benches.main([]) == 0
    out = capsys.readouterr().out
    assert out.count("benches: pass") == 8


# noise and step figures of the z-tracking netlist at tt
DEVICES = {
    "xpin_ms": 1.1613, "xpout_ms": 1.2823, "xnin_ms": 1.8327, "xnout_ms": 1.9336, "xnloadp_ms": 0.80735,
    "xploadn_ms": 0.50375, "xpretp_ms": 0.46246, "xnretn_ms": 0.69009, "xnfeed_ms": 1.0798, "xpdiode_ms": 0.63567,
}
NOISE = dict(DEVICES, in_pa=15.959, rise_first_ns=1.4186, cz_ff=248.78)
LOAD = (1001.6, 0.5e-12)


def noise_and_step_failures(figures):
    names = ["in_pa", "rise"]
    return [name for name, comparison in zip(names, benches.compare_noise_and_step(figures, 27, *LOAD))
            if not comparison.passed]


def test_noise_sum_by_hand():
    # 4kT gm at 300.15 K for the eight direct devices, the pb line's two at the gain of its two copies
    direct = 1.1613 + 1.2823 + 1.8327 + 1.9336 + 0.80735 + 0.50375 + 0.46246 + 0.69009
    line = (1.0798 + 0.63567) * ((0.50375 + 0.46246) / 0.63567) ** 2
    hand = math.sqrt(4 * 1.380649e-23 * 300.15 * (direct + line) * 1e-3) * 1e12
    assert benches.noise_sum(NOISE, 27) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(14.47, abs=0.01)


def test_rise_by_hand():
    rise = benches.compare_noise_and_step(NOISE, 27, *LOAD)[1]
    assert rise.reference == pytest.approx(2.2 * 1001.6 * 748.78e-15 * 1e9, rel=1e-12)


def test_noise_and_step_agree_at_tt():
    assert noise_and_step_failures(NOISE) == []


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_noise_off_by_a_factor_of_two_fails(scale):
    assert noise_and_step_failures(dict(NOISE, in_pa=NOISE["in_pa"] * scale)) == ["in_pa"]


def test_noise_at_z_that_is_not_referred_to_x_fails():
    # onoise in V/rtHz at 1 kOhm, read as pA/rtHz, is 1000 times too large
    assert noise_and_step_failures(dict(NOISE, in_pa=NOISE["in_pa"] * 1000)) == ["in_pa"]


@pytest.mark.parametrize("factor, passes", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_noise_factor_just_inside_and_past(factor, passes):
    hand = benches.noise_sum(NOISE, 27)
    assert ("in_pa" not in noise_and_step_failures(dict(NOISE, in_pa=hand * factor))) == passes


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(0.299, True), (0.301, False)])
def test_rise_share_just_inside_and_past(sign, step, passes):
    hand = benches.compare_noise_and_step(NOISE, 27, *LOAD)[1].reference
    assert ("rise" not in noise_and_step_failures(dict(NOISE, rise_first_ns=hand * (1 + sign * step)))) == passes


def test_step_without_its_load_capacitor_fails():
    # the same load without 0.5 pF rises in about 2.2 x 1 kOhm x 249 fF
    assert noise_and_step_failures(dict(NOISE, rise_first_ns=2.2 * 1001.6 * 248.78e-15 * 1e9)) == ["rise"]


def test_step_read_on_the_other_edge_fails():
    # the edge out of x at tt rises in 2.35 ns, because the top mirror's gate slews
    assert noise_and_step_failures(dict(NOISE, rise_first_ns=2.3458)) == ["rise"]


def test_device_without_transconductance_fails():
    with pytest.raises(CheckError, match="transconductance"):
        benches.noise_sum(dict(NOISE, xnout_ms=0.0), 27)
    with pytest.raises(CheckError, match="xpdiode"):
        benches.noise_sum(dict(NOISE, xpdiode_ms=0.0), 27)


def test_step_load_is_read_from_the_bench():
    segments, capacitance = benches.step_load()
    assert segments == [(5.73, 2.75)]
    assert capacitance == pytest.approx(0.5e-12)


@pytest.mark.parametrize("change", [
    ("cload z middle 0.5p\n", ""),
    ("xload z middle 0 res_load1k\n", ""),
    ("cload z middle 0.5p\n", "cload z middle 0.5p\ncload z middle 0.5p\n"),
    ("xload z middle 0 res_load1k", "xload z 0 res_load1k"),
])
def test_step_bench_without_one_load_fails(tmp_path, change):
    text = (ROOT / benches.STEP_DECK).read_text()
    assert change[0] in text
    path = tmp_path / "step.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(CheckError, match="must hold"):
        benches.step_load(path)


def test_missing_step_bench_fails(tmp_path):
    with pytest.raises(CheckError, match="no step bench"):
        benches.step_load(tmp_path / "none.spice")


def test_load_cell_without_its_schematic_fails(tmp_path):
    path = tmp_path / "step.spice"
    path.write_text((ROOT / benches.STEP_DECK).read_text().replace("res_load1k", "nocell"))
    with pytest.raises(CheckError, match="nocell"):
        benches.step_load(path)


def test_unknown_corner_fails():
    with pytest.raises(CheckError, match="0 corners nocorner"):
        benches.corner_of("nocorner")


STEPPED = "step tt step_ma=0.25: rise_ns=2.25, settle_ns=5.7005, overshoot_pct=10.804, rise_first_ns=1.2462, edges=4\n"


def test_step_figures_are_read_at_their_point():
    assert benches.collect(STEPPED, "tt", ["step"], "case", benches.STEP_AT) == {"rise_first_ns": 1.2462}
    with pytest.raises(CheckError, match="0 runs of step at tt"):
        benches.collect(STEPPED.replace("0.25", "0.5"), "tt", ["step"], "case", benches.STEP_AT)


def signoff_benches():
    with open(ROOT / "signoff" / "ladcc.toml", "rb") as handle:
        return tomllib.load(handle)["bench"]


def test_every_row_bench_is_listed():
    names = {bench["name"] for bench in signoff_benches()}
    assert {"dc", "current", "ports", "voltage", "tia", "swing", "loop", "startup", "noise", "step"} <= names


@pytest.mark.parametrize("bench", signoff_benches(), ids=lambda bench: bench["name"])
def test_signoff_decks_reach_only_the_ports(bench):
    assert bench["cell"] == "ccii"
    text = (ROOT / bench["deck"]).read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert re.search(r"(?m)^xdut x y z vdd 0 ccii$", text)
    assert re.search(r"(?m)^vsup vdd 0 .*\{vdd\}", text)
    assert re.search(r"(?m)^vy y 0 (dc )?0\.8\b", text)
    assert not re.search(r"(?i)xdut\.|@m\.|\bxcore\b|ccii_core", text)
