import pytest

from ladcc.studies import collect
from ladcc.studies.collect import StudyError

OUTPUT = """probe tt ibias=10u: vgs=0.6466, rpoly=1
probe ss_cold ibias=10u: vgs=0.70216, rpoly=1
probe tt ibias=10u mismatch: offset=-0.0012..0.0031(sigma 0.0017)
Not a sign-off. Schematic of dut; runs in build/try/out/spec
"""


def test_lines_are_read():
    records = collect.parse(OUTPUT)
    assert [record.key for record in records] == ["tt ibias=10u", "ss_cold ibias=10u", "tt ibias=10u"]
    assert records[0].figures == {"vgs": 0.6466, "rpoly": 1.0}
    assert records[2].mismatch and records[2].figures["offset"] == {"low": -0.0012, "high": 0.0031, "sigma": 0.0017}


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_worst_in_both_orders(first, second):
    records = collect.parse(f"b tt: x={first}\nb ss_cold: x={second}\n")
    assert collect.worst(records, "b", "x", "min")[0] == 0.5
    assert collect.worst(records, "b", "x", "max")[0] == 0.7
    assert collect.worst(records, "b", "x", "max")[1] == ("tt" if first > second else "ss_cold")


def test_table_has_a_row_per_corner():
    text = collect.table(collect.parse("b tt: x=1, y=2\nb ff_hot: x=3, y=4\n"), "b", ["x", "y"], "demo")
    assert text.count("   * - ") == 3
    assert "     - 4\n" in text


@pytest.mark.parametrize("text, message", [
    ("", "no figures"),
    ("b tt x=1\n", "cannot read the line"),
    ("b tt: x=one\n", "cannot read 'one'"),
    ("b tt: x\n", "cannot read 'x'"),
    ("b tt: x=nan\n", "nan"),
    ("SIGNOFF ERROR: the deck failed\n", "cannot read"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(StudyError, match=message):
        collect.parse(text)


def test_a_missing_figure_fails():
    records = collect.parse("b tt: x=1\n")
    with pytest.raises(StudyError, match="printed no y"):
        collect.table(records, "b", ["x", "y"], "demo")


def test_a_twice_printed_point_fails():
    records = collect.parse("b tt: x=1\nb tt: x=2\n")
    with pytest.raises(StudyError, match="2 records"):
        collect.value(records, "b", "tt", "x")


def test_unknown_sense_fails():
    with pytest.raises(StudyError, match="unknown sense"):
        collect.worst(collect.parse("b tt: x=1\n"), "b", "x", "least")


def test_missing_file_fails(tmp_path, capsys):
    assert collect.main([str(tmp_path / "none.txt"), "--bench", "b", "--figures", "x", "--title", "t"]) == 1
    assert "no file" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(150.6, 323.9), (323.9, 150.6)])
def test_least_names_its_device_in_both_orders(first, second):
    record = collect.parse(f"b tt rtc=1.0: ib_ua=40, margin_feed={first}, margin_cascode={second}\n")[0]
    assert collect.least(record, "margin_") == (150.6, "feed" if first < second else "cascode")


def test_least_columns_in_the_table():
    text = collect.table(collect.parse("b tt: x=1, margin_a=5, margin_b=3\n"), "b", ["x"], "demo", prefix="margin_")
    assert "     - least margin\n     - device\n" in text
    assert text.endswith("     - 3\n     - b\n")


def test_least_without_such_figures_fails():
    with pytest.raises(StudyError, match="printed no figure margin_"):
        collect.table(collect.parse("b tt: x=1\n"), "b", ["x"], "demo", prefix="margin_")


def test_corners_are_kept_and_checked():
    records = collect.parse("b tt: x=1\nb ss_cold rtc=1.18: x=2\nb ff_hot: x=3\n")
    text = collect.table(records, "b", ["x"], "demo", corners=["ss_cold"])
    assert "ss_cold rtc=1.18" in text and "tt" not in text and "ff_hot" not in text
    with pytest.raises(StudyError, match="no records of b at sf_cold"):
        collect.table(records, "b", ["x"], "demo", corners=["ss_cold", "sf_cold"])


def test_verdicts_of_study_rows_are_skipped():
    text = "b tt: x=1\nrow tr_margin, met on the schematic: 150.6 mV (at least 50) at fs_cold rtc=1.0\n"
    assert [record.key for record in collect.parse(text)] == ["tt"]


SIM = """loop tt rtc=1.0 vy=0.75: pm_deg=72.791, ugf_mhz=5.4242
row phase_margin, met on the schematic: 72.7914 deg (at least 55) at tt rtc=1.0 vy=0.75
row swing_gain_min, missed on the schematic: 0.716661 (at least 0.95) at sf_cold rtc=1.0 vy=0.75
Not a sign-off. Schematic of ccii; runs in build/x/spec
"""


def test_verdicts_are_read():
    assert collect.verdicts(SIM) == [
        ("phase_margin", "met", "72.7914 deg (at least 55) at tt rtc=1.0 vy=0.75"),
        ("swing_gain_min", "missed", "0.716661 (at least 0.95) at sf_cold rtc=1.0 vy=0.75")]
    text = collect.verdict_table(collect.verdicts(SIM), "demo")
    assert "   * - swing_gain_min\n     - missed\n" in text


@pytest.mark.parametrize("text, message", [
    (SIM.replace("Not a sign-off.", "SIGNOFF ERROR:"), "cannot read"),
    ("\n".join(SIM.splitlines()[:-1]), "not the whole output"),
    (SIM + SIM, "not the whole output"),
    (SIM.replace("met on the schematic", "not measured", 1), "was not measured"),
    (SIM.replace("met on the schematic", "unknown", 1), "cannot read the row"),
    (SIM.replace("pm_deg=72.791", "ngspice: Error: no such vector"), "cannot read"),
])
def test_incomplete_output_fails_the_check(text, message):
    with pytest.raises(StudyError, match=message):
        collect.verdicts(text)


def test_check_passes_with_missed_rows(tmp_path):
    output = tmp_path / "sim.txt"
    output.write_text(SIM)
    assert collect.main([str(output), "--check"]) == 0
    assert collect.main([str(output), "--rows"]) == 1


SWEEP = "b tt rtc=1.0: x=2\nb ss_cold rtc=1.0: x=5\nb ss_cold rtc=1.18: x=7\n"


def test_summary_keeps_the_worst_with_its_point():
    records = collect.select(collect.parse(SWEEP), only="rtc=1.0")
    text = collect.summary(records, ["b:x:max", "b:x:min"], "demo")
    assert "     - 5\n     - ss_cold rtc=1.0" in text and "     - 2\n     - tt rtc=1.0" in text
    assert "7" not in text


def test_summary_of_the_other_points():
    records = collect.select(collect.parse(SWEEP), unless="rtc=1.0")
    assert collect.worst(records, "b", "x", "min") == (7.0, "ss_cold rtc=1.18")


@pytest.mark.parametrize("only, unless, message", [("rtc", None, "cannot read the setting"), ("rtc=2", None, "no records left")])
def test_bad_selection_fails(only, unless, message):
    with pytest.raises(StudyError, match=message):
        collect.select(collect.parse(SWEEP), only, unless)


def test_garbled_summary_item_fails():
    with pytest.raises(StudyError, match="expected BENCH:FIGURE"):
        collect.summary(collect.parse(SWEEP), ["b:x"], "demo")
