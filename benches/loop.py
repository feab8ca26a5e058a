import argparse
import math
import sys

from benches import wrdata

COLUMNS = ["frequency", "magnitude", "phase"]


class LoopError(RuntimeError):
    pass


def read(path):
    """(frequency, |T|, unwrapped phase in degrees) rows of a file that ngspice's wrdata wrote."""
    rows = wrdata.read(path, COLUMNS, LoopError)
    for row in rows:
        if row[0] <= 0 or row[1] <= 0:
            raise LoopError(f"{path}: frequency and magnitude must be positive in {' '.join(f'{value:g}' for value in row)!r}")
    return rows


def margin(phase):
    """180 degrees plus the phase, folded into -180 to 180 so that a loop of the wrong sign reads near 0."""
    return (phase + 360) % 360 - 180


def crossings(rows):
    """(frequency, phase margin) at every unity crossing of |T|, interpolated in log frequency and log |T|."""
    found = []
    for (f0, m0, p0), (f1, m1, p1) in zip(rows, rows[1:]):
        if (m0 >= 1) == (m1 >= 1):
            continue
        share = math.log(m0) / (math.log(m0) - math.log(m1))
        frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
        found.append((frequency, margin(p0 + share * (p1 - p0))))
    return found


def worst(rows):
    """The least phase margin over every crossing, its frequency, and the number of crossings."""
    found = crossings(rows)
    if not found:
        raise LoopError("|T| never crosses 1")
    frequency, least = min(found, key=lambda crossing: crossing[1])
    return least, frequency, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.loop")
    parser.add_argument("data", help="frequency, |T| and unwrapped phase in degrees, as ngspice's wrdata writes them")
    parser.add_argument("--tag", default="", help="word added to the figure names, such as probe")
    args = parser.parse_args(argv)
    try:
        least, frequency, count = worst(read(args.data))
    except LoopError as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    tag = f"_{args.tag}" if args.tag else ""
    print(f"pm{tag}_deg = {least:.6g}")
    print(f"ugf{tag}_mhz = {frequency / 1e6:.6g}")
    print(f"crossings{tag} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
