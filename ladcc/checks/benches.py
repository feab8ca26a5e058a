import argparse
import cmath
import math
import subprocess
import sys
from dataclasses import dataclass

from ladcc.checks.spice import CONFIG, ROOT, CheckError
from ladcc.studies.collect import StudyError, parse

CHECK_CONFIG = "ladcc/checks/decks/benches.toml"
OUTPUT = "build/checks/benches"

RX_SHARE = 0.10
RX_DEG = 10.0
LOOP_SHARE = 0.10
LOOP_DEG = 5.0
MARGIN_DEG = 3.0
UGF_SHARE = 0.10

# figures that each run must print, by bench
WANTED = {
    "ports": ("rx_ohm", "rx_deg"),
    "loop": ("t_1meg", "t_1meg_deg", "pm_deg", "ugf_mhz"),
    "follower": ("gm_n_ms", "gmb_n_ms", "gds_n_ms", "gm_p_ms", "gds_p_ms"),
    "probe": ("t_probe_1meg", "t_probe_1meg_deg", "pm_probe_deg", "ugf_probe_mhz"),
}


@dataclass
class Comparison:
    name: str
    bench: float
    reference: float
    difference: float
    limit: float
    unit: str

    @property
    def passed(self):
        return abs(self.difference) <= self.limit

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.name}: bench {self.bench:.4g}, reference {self.reference:.4g}, "
                f"difference {self.difference:+.3g} {self.unit} (limit {self.limit:g})")


def phasor(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def angle_apart(first, second):
    return (first - second + 180) % 360 - 180


def share_apart(bench, reference):
    if reference <= 0:
        raise CheckError(f"reference magnitude {reference} is not positive")
    return bench / reference - 1


def open_loop_resistance(figures):
    """1/G at X, with the native follower's body and both output conductances counted."""
    conductance = (figures["gm_n_ms"] + figures["gmb_n_ms"] + figures["gds_n_ms"]
                   + figures["gm_p_ms"] + figures["gds_p_ms"]) * 1e-3
    if conductance <= 0:
        raise CheckError(f"the X-stage conductance is {conductance} S")
    return 1 / conductance


def compare(figures):
    """Bench figures against the hand value of rx and the loop probe at node A."""
    loop = phasor(figures["t_1meg"], figures["t_1meg_deg"])
    probe = phasor(figures["t_probe_1meg"], figures["t_probe_1meg_deg"])
    hand = open_loop_resistance(figures) / (1 + loop)
    return [
        Comparison("rx_ohm against r0/|1 + T|", figures["rx_ohm"], abs(hand),
                   100 * share_apart(figures["rx_ohm"], abs(hand)), 100 * RX_SHARE, "%"),
        Comparison("rx_deg against the phase of r0/(1 + T)", figures["rx_deg"], math.degrees(cmath.phase(hand)),
                   angle_apart(figures["rx_deg"], math.degrees(cmath.phase(hand))), RX_DEG, "deg"),
        Comparison("|T| at 1 MHz against the probe", figures["t_1meg"], abs(probe),
                   100 * share_apart(figures["t_1meg"], abs(probe)), 100 * LOOP_SHARE, "%"),
        Comparison("phase of T at 1 MHz against the probe", figures["t_1meg_deg"], math.degrees(cmath.phase(probe)),
                   angle_apart(figures["t_1meg_deg"], math.degrees(cmath.phase(probe))), LOOP_DEG, "deg"),
        Comparison("pm_deg against the probe", figures["pm_deg"], figures["pm_probe_deg"],
                   figures["pm_deg"] - figures["pm_probe_deg"], MARGIN_DEG, "deg"),
        Comparison("ugf_mhz against the probe", figures["ugf_mhz"], figures["ugf_probe_mhz"],
                   100 * share_apart(figures["ugf_mhz"], figures["ugf_probe_mhz"]), 100 * UGF_SHARE, "%"),
    ]


def collect(text, corner, benches, source):
    """The wanted figures of each bench at one corner from what signoff sim printed."""
    try:
        records = parse(text, source)
    except StudyError as error:
        raise CheckError(str(error)) from None
    figures = {}
    for bench in benches:
        found = [record for record in records if record.bench == bench and record.corner == corner
                 and not record.at and not record.mismatch]
        if len(found) != 1:
            raise CheckError(f"{source}: {len(found)} runs of {bench} at {corner}, expected one")
        for name in WANTED[bench]:
            if name not in found[0].figures:
                raise CheckError(f"{source}: {bench} at {corner} printed no {name}")
            figures[name] = found[0].figures[name]
    return figures


def simulate(config, benches, corner, folder):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--schematic", "--out", folder]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None

    # signoff sim also exits 1 when a row is missed, which is no concern here, so only the figures count
    source = " ".join(command)
    try:
        return collect(result.stdout, corner, benches, source)
    except CheckError as error:
        raise CheckError(f"{error}\n{result.stdout}{result.stderr}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.checks.benches",
                                     description="Compares rx_ohm and pm_deg of the sign-off benches with a hand "
                                                 "value and with the loop broken at node A.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = simulate(CONFIG, ["ports", "loop"], args.corner, f"{OUTPUT}/signoff")
        figures.update(simulate(CHECK_CONFIG, ["follower", "probe"], args.corner, f"{OUTPUT}/probe"))
        comparisons = compare(figures)
    except CheckError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 2
    plain = 1e3 / (figures["gm_n_ms"] + figures["gm_p_ms"])
    print(f"benches: {args.corner}, r0 = {open_loop_resistance(figures):.4g} Ohm, 1/(gm_n + gm_p) = {plain:.4g} Ohm")
    for comparison in comparisons:
        print(f"benches: {comparison.line()}")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
