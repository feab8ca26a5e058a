import shutil
from pathlib import Path

import pytest

from ladcc.studies import samples
from ladcc.studies.samples import SamplesError

CASES = Path(__file__).resolve().parent / "cases" / "samples"
FIGURES = ("gain_min", "iz_rest_ua", "nd_z_mv", "pd_z_mv")
POINT = (("rtc", "1.0"), ("vy", "0.8"))


def column(found, figure):
    return [sample[figure] for sample in found]


def test_seeds_follow_signoff():
    assert [samples.seed(7, sample) for sample in (1, 3)] == [70001, 70003]
    assert samples.seed(0, 4) == 4
    assert samples.seed(20261223, 10) == 612230010


def test_samples_are_read_in_order():
    found, point = samples.read_samples(CASES / "good", "tt", 5, 3, FIGURES)
    assert point == POINT
    assert column(found, "nd_z_mv") == [1.0, -2.0, 4.0]
    assert column(found, "gain_min") == [0.98, 0.97, 0.96]


def test_runs_keep_corners_apart():
    assert samples.runs(CASES / "good", "ff") == {}
    assert len(samples.runs(CASES / "good", "ff_hot")) == 3
    assert samples.runs(CASES / "probe", "ff_hot")["ff_hot_offb_0.01_offt_0.0_rtc_1.0_vy_0.8"] == (
        (("offb", "0.01"), ("offt", "0.0")) + POINT, None)


@pytest.mark.parametrize("corner, figure, expected", [
    # tt: mean, sigma (n - 1), least and greatest with their samples
    ("tt", "gain_min", (0.97, 0.01, (0.96, 3), (0.98, 1))),
    ("tt", "iz_rest_ua", (4.0, 2.0, (2.0, 1), (6.0, 3))),
    ("tt", "nd_z_mv", (1.0, 3.0, (-2.0, 2), (4.0, 3))),
    ("tt", "pd_z_mv", (-10.0, 2.0, (-12.0, 3), (-8.0, 2))),
    ("ff_hot", "gain_min", (0.97, 0.02, (0.95, 1), (0.99, 3))),
    ("ff_hot", "iz_rest_ua", (6.0, 1.0, (5.0, 2), (7.0, 1))),
    ("ff_hot", "nd_z_mv", (3.0, 3.0, (0.0, 1), (6.0, 2))),
    ("ff_hot", "pd_z_mv", (-5.0, 1.0, (-6.0, 1), (-4.0, 2))),
])
def test_hand_values(corner, figure, expected):
    values = column(samples.read_samples(CASES / "good", corner, 5, 3, FIGURES)[0], figure)
    mean, sigma, least, greatest = expected
    assert samples.spread(values) == pytest.approx((mean, sigma), rel=1e-12, abs=1e-12)
    assert samples.extremes(values) == (pytest.approx(least), pytest.approx(greatest))


@pytest.mark.parametrize("values, expected", [
    ([3.0, 2.0, 1.0], ((1.0, 3), (3.0, 1))),
    ([1.0, 2.0, 3.0], ((1.0, 1), (3.0, 3))),
    ([2.0, 5.0, -1.0, 4.0], ((-1.0, 3), (5.0, 2))),
    ([2.0, 2.0], ((2.0, 1), (2.0, 1))),
])
def test_extremes_in_either_order(values, expected):
    assert samples.extremes(values) == expected


def test_table(capsys):
    arguments = ["table", str(CASES / "good"), "--seed", "5", "--samples", "3", "--corners", "tt,ff_hot",
                 "--figures", ",".join(FIGURES), "--title", "demo"]
    assert samples.main(arguments) == 0
    text = capsys.readouterr().out
    assert text.startswith(".. list-table:: demo\n   :header-rows: 1\n\n   * - corner\n     - figure\n")
    assert text.count("   * - ") == 1 + 2 * len(FIGURES)
    assert ("   * - tt\n     - gain_min\n     - 0.97\n     - 0.01\n     - 0.96 (sample 3)\n"
            "     - 0.98 (sample 1)\n") in text
    assert "   * - ff_hot\n     - nd_z_mv\n     - 3\n     - 3\n     - 0 (sample 1)\n     - 6 (sample 2)\n" in text
    assert text.index("   * - tt") < text.index("   * - ff_hot")
    assert "fs_cold" not in text


@pytest.mark.parametrize("case, count, message", [
    ("missing", 3, "lacks 1 of 3 samples of tt: 2 \\(seed 50002 first\\)"),
    ("good", 4, "lacks 1 of 4 samples of tt: 4"),
    ("good", 2, "seed 50003, not among the seeds 50001 to 50002"),
    ("no_figure", 2, "holds 0 values of pd_z_mv"),
    ("repeated", 2, "holds 2 values of nd_z_mv"),
    ("garbled", 2, "cannot read '-2.0e\\[\\+\\]0x'"),
    ("not_finite", 2, "nan in 'nd_z_mv = nan' is not a finite number"),
    ("error", 2, "ngspice reported 'Error: no such vector xdut.xcore.nd'"),
    ("aborted", 2, "ngspice reported 'run simulation\\(s\\) aborted'"),
    ("absent", 2, "no folder"),
])
def test_bad_samples_fail(case, count, message):
    with pytest.raises(SamplesError, match=message):
        samples.read_samples(CASES / case, "tt", 5, count, FIGURES)


def test_other_seed_fails():
    with pytest.raises(SamplesError, match="seed 50001, not among the seeds 60001 to 60003"):
        samples.read_samples(CASES / "good", "tt", 6, 3, FIGURES)


def test_two_points_of_one_corner_fail(tmp_path):
    shutil.copytree(CASES / "good", tmp_path, dirs_exist_ok=True)
    shutil.copytree(tmp_path / "tt_rtc_1.0_vy_0.8_sample_50001", tmp_path / "tt_rtc_1.0_vy_0.75_sample_50001")
    with pytest.raises(SamplesError, match="samples of tt at 2 points"):
        samples.read_samples(tmp_path, "tt", 5, 3, FIGURES)


def test_one_sample_is_too_few():
    with pytest.raises(SamplesError, match="at least two samples"):
        samples.read_samples(CASES / "good", "tt", 5, 1, FIGURES)


def test_failed_table_prints_nothing(capsys):
    arguments = ["table", str(CASES / "good"), "--seed", "5", "--samples", "3", "--corners", "tt,fs_hot",
                 "--figures", "nd_z_mv", "--title", "demo"]
    assert samples.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("samples: ") and "lacks 3 of 3 samples of fs_hot" in captured.err


# offsets

def offsets_arguments(probe=CASES / "probe", folder=CASES / "good"):
    return ["offsets", str(folder), "--seed", "5", "--samples", "3", "--corner", "ff_hot", "--probe", str(probe),
            "--step", "0.01"]


def test_offsets_by_hand(capsys):
    # sigmas of 3 and 1 mV, transfers of 0.75 and 0.6
    assert samples.offsets(CASES / "good", 5, 3, "ff_hot", CASES / "probe", 0.01) == pytest.approx((0.012, 0.005))
    assert samples.main(offsets_arguments()) == 0
    assert capsys.readouterr().out == "0.012 0.005\n"


def write_probe(folder, top, bottom):
    """A probe with nd_z_mv rising by top and pd_z_mv by bottom (mV) for a 0.01 V step."""
    for offt, offb in ((0, 0), (1, 0), (0, 1), (1, 1)):
        run = folder / f"ff_hot_offb_{0.01 * offb}_offt_{0.01 * offt}_rtc_1.0_vy_0.8"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"nd_z_mv = {2.0 + top * offt}\npd_z_mv = {-10.0 + bottom * offb}\n")
    return folder


@pytest.mark.parametrize("top, bottom, message", [
    (1.99, 6.0, "transfer of nd_z_mv is 0.199, outside 0.2 to 1.5"),
    (15.01, 6.0, "transfer of nd_z_mv is 1.501, outside"),
    (7.5, 1.99, "transfer of pd_z_mv is 0.199, outside"),
    (7.5, 15.01, "transfer of pd_z_mv is 1.501, outside"),
    (-7.5, 6.0, "transfer of nd_z_mv is -0.75, outside"),
])
def test_transfer_past_a_limit_fails(tmp_path, top, bottom, message):
    with pytest.raises(SamplesError, match=message):
        samples.offsets(CASES / "good", 5, 3, "ff_hot", write_probe(tmp_path, top, bottom), 0.01)


@pytest.mark.parametrize("top, bottom, expected", [(2.0, 15.0, (0.045, 0.002)), (15.0, 2.0, (0.006, 0.015))])
def test_transfer_at_a_limit_passes(tmp_path, top, bottom, expected):
    found = samples.offsets(CASES / "good", 5, 3, "ff_hot", write_probe(tmp_path, top, bottom), 0.01)
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("run", ["ff_hot_offb_0.0_offt_0.0_rtc_1.0_vy_0.8", "ff_hot_offb_0.0_offt_0.01_rtc_1.0_vy_0.8",
                                 "ff_hot_offb_0.01_offt_0.0_rtc_1.0_vy_0.8"])
def test_missing_probe_run_fails(tmp_path, run, capsys):
    shutil.copytree(CASES / "probe", tmp_path, dirs_exist_ok=True)
    shutil.rmtree(tmp_path / run)
    with pytest.raises(SamplesError, match="holds 0 runs at ff_hot"):
        samples.offsets(CASES / "good", 5, 3, "ff_hot", tmp_path, 0.01)
    assert samples.main(offsets_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "holds 0 runs at ff_hot" in captured.err


def test_probe_at_another_point_fails(tmp_path):
    for run in (CASES / "probe").iterdir():
        shutil.copytree(run, tmp_path / run.name.replace("vy_0.8", "vy_0.75"))
    with pytest.raises(SamplesError, match="holds 0 runs at ff_hot rtc=1.0 vy=0.8 offt=0 offb=0"):
        samples.offsets(CASES / "good", 5, 3, "ff_hot", tmp_path, 0.01)


def test_probe_with_a_wrong_step_fails():
    with pytest.raises(SamplesError, match="holds 0 runs at ff_hot rtc=1.0 vy=0.8 offt=0.02 offb=0"):
        samples.offsets(CASES / "good", 5, 3, "ff_hot", CASES / "probe", 0.02)


def test_zero_sigma_fails(tmp_path):
    for number in (1, 2, 3):
        run = tmp_path / f"ff_hot_rtc_1.0_vy_0.8_sample_5000{number}"
        run.mkdir()
        (run / "run.log").write_text(f"nd_z_mv = 2\npd_z_mv = {number}\n")
    with pytest.raises(SamplesError, match="sigma of nd_z_mv at ff_hot is zero"):
        samples.offsets(tmp_path, 5, 3, "ff_hot", CASES / "probe", 0.01)


def test_garbled_probe_fails(tmp_path):
    shutil.copytree(CASES / "probe", tmp_path, dirs_exist_ok=True)
    log = tmp_path / "ff_hot_offb_0.0_offt_0.01_rtc_1.0_vy_0.8" / "run.log"
    log.write_text(log.read_text().replace("nd_z_mv = 9.5000000000e+00", "nd_z_mv = 9.5.0"))
    with pytest.raises(SamplesError, match="cannot read '9.5.0'"):
        samples.offsets(CASES / "good", 5, 3, "ff_hot", tmp_path, 0.01)
