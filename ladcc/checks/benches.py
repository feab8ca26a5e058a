import argparse
import cmath
import math
import re
import subprocess
import sys
from dataclasses import dataclass

from ladcc.checks.spice import CONFIG, ROOT, CheckError, read_subckt, statements
from ladcc.studies.collect import StudyError, parse
from ladcc.studies.tempco import TempcoError, corners, hand_resistance

CHECK_CONFIG = "ladcc/checks/decks/benches.toml"
OUTPUT = "build/checks/benches"

RX_SHARE = 0.10
RX_DEG = 10.0
LOOP_SHARE = 0.10
LOOP_DEG = 5.0
MARGIN_DEG = 3.0
UGF_SHARE = 0.10
NOISE_FACTOR = 1.5
RISE_SHARE = 0.30
STEP_AT = (("step_ma", "0.25"),)
LIMITS = "signoff/ladcc.limits.toml"
STEP_DECK = "benches/step.spice"

BOLTZMANN = 1.380649e-23
# the kit's noise model gives these devices 1.2 to 1.6 (nmos) and 0.7 to 0.9 (pmos) at tt, against 2/3 in long channel
GAMMA = 1.0

# figures that each run must print, by bench
WANTED = {
    "ports": ("rx_ohm", "rx_deg"),
    "loop": ("t_1meg", "t_1meg_deg", "pm_deg", "ugf_mhz"),
    "follower": ("gm_n_ms", "gmb_n_ms", "gds_n_ms", "gm_p_ms", "gds_p_ms"),
    "probe": ("t_probe_1meg", "t_probe_1meg_deg", "pm_probe_deg", "ugf_probe_mhz"),
    "noise": ("in_pa",),
    "step": ("rise_first_ns",),
    "zport": ("cz_ff",),
    "noise_devices": ("xpin_ms", "xpout_ms", "xnin_ms", "xnout_ms", "xnloadp_ms", "xploadn_ms",
                      "xpretp_ms", "xnretn_ms", "xnfeed_ms", "xpdiode_ms"),
}

# mirror devices and the hold and return sources at the mirror inputs reach z one to one. the pb line's
# feed and diode reach it through the gain of its two copies there, xploadn and xpretp, over xpdiode.
# the followers' noise leaves both halves alike and cancels at z, as does that of the nb line, whose
# copies in the two mirror inputs are matched by copies of pb.
DIRECT = ("xpin_ms", "xpout_ms", "xnin_ms", "xnout_ms", "xnloadp_ms", "xploadn_ms", "xpretp_ms", "xnretn_ms")
PB_LINE = ("xnfeed_ms", "xpdiode_ms")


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
        if self.unit == "times":
            return 1 / self.limit <= self.difference <= self.limit
        return abs(self.difference) <= self.limit

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        if self.unit == "times":
            return (f"{verdict} {self.name}: bench {self.bench:.4g}, reference {self.reference:.4g}, "
                    f"ratio {self.difference:.3g} (limit {1 / self.limit:.3g} to {self.limit:g})")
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


def noise_sum(figures, temp):
    """X-port current noise in pA/rtHz from 4kT gamma gm of each device that reaches z."""
    if figures["xpdiode_ms"] <= 0:
        raise CheckError(f"gm of xpdiode is {figures['xpdiode_ms']} mS")
    gain = (figures["xploadn_ms"] + figures["xpretp_ms"]) / figures["xpdiode_ms"]
    shares = [(figures[name], 1.0) for name in DIRECT] + [(figures[name], gain) for name in PB_LINE]
    if any(gm <= 0 for gm, _ in shares):
        raise CheckError(f"a device that reaches z has no transconductance: {figures}")
    power = sum(4 * BOLTZMANN * (temp + 273.15) * GAMMA * gm * 1e-3 * share ** 2 for gm, share in shares)
    return math.sqrt(power) * 1e12


def step_load(path=STEP_DECK):
    """Resistor segments (width, length) of the step bench's load cell and its parallel capacitance."""
    path = ROOT / path
    if not path.is_file():
        raise CheckError(f"no step bench {path}")
    lines = [line.lower() for line in statements(path.read_text())]
    cells = [re.fullmatch(r"xload z middle 0 (\w+)", line) for line in lines if line.startswith("xload ")]
    capacitors = [re.fullmatch(r"cload z middle ([\d.]+)p", line) for line in lines if line.startswith("cload ")]
    if len(cells) != 1 or not cells[0] or len(capacitors) != 1 or not capacitors[0]:
        raise CheckError(f"{path} must hold one load cell xload and one cload from z to middle")
    name = cells[0][1]
    _, body = read_subckt(ROOT / "cells" / f"{name}.spice", name)

    # the dummies tie every terminal to the substrate, so only segments between nets count
    segments = []
    for line in body:
        found = re.fullmatch(r"x\w+ (\w+) (\w+) (\w+) sky130_fd_pr__res_xhigh_po_(\d+)p(\d+) l=([\d.]+)", line.lower())
        if not found:
            raise CheckError(f"{name}: cannot read {line!r}")
        first, second, _, whole, part, length = found.groups()
        if first != second:
            segments.append((float(f"{whole}.{part}"), float(length)))
    if not segments:
        raise CheckError(f"{name} holds no resistor between its ends")
    return segments, float(capacitors[0][1]) * 1e-12


def corner_of(name, limits=LIMITS):
    try:
        found = [entry for entry in corners(ROOT / limits) if entry[0] == name]
    except TempcoError as error:
        raise CheckError(str(error)) from None
    if len(found) != 1:
        raise CheckError(f"{limits} holds {len(found)} corners {name}")
    return found[0]


def compare_noise_and_step(figures, temp, resistance, capacitance):
    """in_pa against the hand noise sum, and rise_first_ns against 2.2 R C at z."""
    hand_noise = noise_sum(figures, temp)
    total = capacitance + figures["cz_ff"] * 1e-15
    hand_rise = 2.2 * resistance * total * 1e9
    return [
        Comparison("in_pa against the channel noise sum", figures["in_pa"], hand_noise,
                   figures["in_pa"] / hand_noise, NOISE_FACTOR, "times"),
        Comparison("rise_first_ns against 2.2 R C at z", figures["rise_first_ns"], hand_rise,
                   100 * share_apart(figures["rise_first_ns"], hand_rise), 100 * RISE_SHARE, "%"),
    ]


def collect(text, corner, benches, source, at=()):
    """The wanted figures of each bench at one corner from what signoff sim printed."""
    try:
        records = parse(text, source)
    except StudyError as error:
        raise CheckError(str(error)) from None
    figures = {}
    for bench in benches:
        found = [record for record in records if record.bench == bench and record.corner == corner
                 and record.at == at and not record.mismatch]
        if len(found) != 1:
            raise CheckError(f"{source}: {len(found)} runs of {bench} at {corner}, expected one")
        for name in WANTED[bench]:
            if name not in found[0].figures:
                raise CheckError(f"{source}: {bench} at {corner} printed no {name}")
            figures[name] = found[0].figures[name]
    return figures


def simulate(config, benches, corner, folder, at=()):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--schematic", "--out", folder]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None

    # signoff sim also exits 1 when a row is missed, which is no concern here, so only the figures count
    source = " ".join(command)
    try:
        return collect(result.stdout, corner, benches, source, at)
    except CheckError as error:
        raise CheckError(f"{error}\n{result.stdout}{result.stderr}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ladcc.checks.benches",
                                     description="Compares rx_ohm, pm_deg, in_pa and the step's rise time of the "
                                                 "sign-off benches with hand values and with the loop broken at node A.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        _, process, res, temp = corner_of(args.corner)
        segments, capacitance = step_load()
        resistance = sum(hand_resistance(width, length, process, res, temp, body=False) for width, length in segments)
        figures = simulate(CONFIG, ["ports", "loop", "noise"], args.corner, f"{OUTPUT}/signoff")
        figures.update(simulate(CONFIG, ["step"], args.corner, f"{OUTPUT}/step", STEP_AT))
        figures.update(simulate(CHECK_CONFIG, ["follower", "probe", "zport", "noise_devices"], args.corner,
                                f"{OUTPUT}/probe"))
        comparisons = compare(figures) + compare_noise_and_step(figures, temp, resistance, capacitance)
    except (CheckError, TempcoError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 2
    plain = 1e3 / (figures["gm_n_ms"] + figures["gm_p_ms"])
    print(f"benches: {args.corner}, r0 = {open_loop_resistance(figures):.4g} Ohm, 1/(gm_n + gm_p) = {plain:.4g} Ohm, "
          f"step load {resistance:.5g} Ohm and {capacitance * 1e12:g} pF with {figures['cz_ff']:.4g} fF at z")
    for comparison in comparisons:
        print(f"benches: {comparison.line()}")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
