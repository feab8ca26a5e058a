import os
import tomllib
from pathlib import Path

from ladcc.checks.spice import ROOT, read_printed, run_batch

CASE = Path(__file__).resolve().parent / "cases" / "ccii_ff_hot_sample17.spice"
PROBES = "let vx = v(x)\nlet reference_x = v(xdut.xcore.xbias.x)\nprint vx reference_x\n"


def sign_off_options():
    """The ngspice options that sign-off puts into the header of every run."""
    with open(ROOT / "signoff" / "ladcc.toml", "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    assert "gminsteps=0" in options.split()
    return options


def sample_deck(bench, options):
    lines = bench.splitlines(keepends=True)
    body = "".join(lines[1:])
    assert body.count(".endc") == 1
    header = CASE.read_text().replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    if options:
        header += f".option {options}\n"
    return header + body.replace(".endc", PROBES + ".endc")


def operating_point(folder, bench, options):
    output = run_batch(folder, "dc", sample_deck(bench, options))
    assert "Compatibility modes selected: hs a" in output
    return read_printed(output, "vx", "x voltage", "V"), read_printed(output, "reference_x", "reference node x", "V")


def test_sample_17_at_ff_hot_settles_on_the_working_point(tmp_path):
    vx, reference_x = operating_point(tmp_path, (ROOT / "benches" / "dc.spice").read_text(), sign_off_options())
    assert 0.70 < vx < 0.90
    assert reference_x < 1.5


# without the option the case must still reach the kilovolt root, or the test above proves nothing
def test_sample_17_reaches_the_kilovolt_root_under_gmin_stepping(tmp_path):
    bench = (ROOT / "benches" / "dc.spice").read_text()
    assert "gminsteps" not in bench
    vx, reference_x = operating_point(tmp_path, bench, "")
    assert reference_x > 1e3
    assert not 0.70 < vx < 0.90
