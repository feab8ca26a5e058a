import argparse
import math
import sys

from benches import wrdata

COLUMNS = ["time", "output"]
STEP_TOLERANCE = 1e-3
WINDOW_TOLERANCE = 0.01
# rounding leaves about 1e-16 of the window's rms value in a bin that holds nothing
EMPTY_BIN = 1e-9


class ThdError(RuntimeError):
    pass


def read(path):
    """(time, value) rows of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    return wrdata.read(path, COLUMNS, ThdError)


def window(rows, frequency, periods):
    """Values of the last whole periods, after checking that the step is uniform and the record long enough."""
    if len(rows) < 2:
        raise ThdError("the record holds fewer than two points")
    step = (rows[-1][0] - rows[0][0]) / (len(rows) - 1)
    for (t0, _), (t1, _) in zip(rows, rows[1:]):
        if abs(t1 - t0 - step) > STEP_TOLERANCE * step:
            raise ThdError(f"the time step is not uniform at {t0:g} s ({t1 - t0:g} s against {step:g} s)")

    span = periods / frequency
    exact = span / step
    count = round(exact)
    if abs(exact - count) > WINDOW_TOLERANCE:
        raise ThdError(f"{periods} periods of {frequency:g} Hz are not a whole number of {step:g} s steps")
    if count > len(rows):
        raise ThdError(f"the record holds {len(rows)} points, fewer than the {count} of {periods} periods")
    return [value for _, value in rows[-count:]]


def amplitude(values, bin_index):
    """Peak amplitude of the sine at bin_index cycles over the whole of values."""
    count = len(values)
    angles = [2 * math.pi * (bin_index * n % count) / count for n in range(count)]
    real = math.fsum(value * math.cos(angle) for value, angle in zip(values, angles))
    imaginary = math.fsum(value * math.sin(angle) for value, angle in zip(values, angles))
    return 2 * math.hypot(real, imaginary) / count


def decibels(ratio, name):
    if ratio <= 0:
        raise ThdError(f"{name} is zero, so it has no value in dB")
    return 20 * math.log10(ratio)


def harmonics(values, periods, highest):
    """Amplitudes of the fundamental and harmonics 2 to highest, over a window of exactly periods periods."""
    if highest * periods >= len(values) / 2:
        raise ThdError(f"harmonic {highest} is not below half the sample rate")
    found = [amplitude(values, k * periods) for k in range(1, highest + 1)]
    rms = math.sqrt(math.fsum(value ** 2 for value in values) / len(values))
    if found[0] <= EMPTY_BIN * rms:
        raise ThdError("the fundamental has zero amplitude")
    return found


def figures(amplitudes):
    fundamental = amplitudes[0]
    distortion = math.sqrt(math.fsum(value ** 2 for value in amplitudes[1:]))
    return {
        "thd_db": decibels(distortion / fundamental, "the harmonic sum"),
        "h2_db": decibels(amplitudes[1] / fundamental, "harmonic 2"),
        "h3_db": decibels(amplitudes[2] / fundamental, "harmonic 3"),
        "out_vpp": 2 * fundamental,
    }


def positive(kind):
    def parse(text):
        value = kind(text)
        if not value > 0 or not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{text} is not a positive number")
        return value
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.thd")
    parser.add_argument("data", help="time and output columns, linearized, as ngspice's wrdata writes them")
    parser.add_argument("--frequency", type=positive(float), default=4e6, help="fundamental in Hz")
    parser.add_argument("--periods", type=positive(int), default=4, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=positive(int), default=10, help="highest harmonic counted, at least 3")
    args = parser.parse_args(argv)
    if args.harmonics < 3:
        parser.error("--harmonics must be at least 3")
    try:
        values = window(read(args.data), args.frequency, args.periods)
        results = figures(harmonics(values, args.periods, args.harmonics))
    except ThdError as failure:
        print(f"thd: {failure}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
