import argparse
import sys
from dataclasses import dataclass

from benches import wrdata

COLUMNS = ["time", "input", "output"]
LOW = 0.1
HIGH = 0.9
BAND = 0.01
# the end of each hold must sit this close to its final level, or the hold was too short to judge
TAIL = 0.1
TAIL_BAND = 0.0025
FLAT = 1e-6


class StepError(RuntimeError):
    pass


@dataclass
class Edge:
    time: float
    rise: float
    settle: float
    overshoot: float
    change: float


def read(path):
    """(time, input, output) rows of a file that ngspice's wrdata wrote."""
    return wrdata.read(path, COLUMNS, StepError, least=3)


def crossing(rows, column, level, first, last, upward):
    """Time at which a column first passes a level between rows first and last, interpolated."""
    for index in range(first, last):
        before, after = rows[index][column], rows[index + 1][column]
        if (before < level <= after) if upward else (before > level >= after):
            share = (level - before) / (after - before)
            return rows[index][0] + share * (rows[index + 1][0] - rows[index][0])
    raise StepError(f"column {column} never passes {level:g} after {rows[first][0]:g} s")


def ramps(rows):
    """(midpoint time, last flat row before, first flat row after) of every step of the input."""
    height = max(abs(row[1]) for row in rows)
    if height <= 0:
        raise StepError("the input never leaves zero")
    flat = [index for index in range(1, len(rows) - 1)
            if abs(rows[index][1] - rows[index - 1][1]) <= FLAT * height
            and abs(rows[index + 1][1] - rows[index][1]) <= FLAT * height]
    found = []
    for before, after in zip(flat, flat[1:]):
        change = rows[after][1] - rows[before][1]
        if abs(change) < 0.5 * height:
            continue
        middle = crossing(rows, 1, rows[before][1] + change / 2, before, after, change > 0)
        found.append((middle, before, after))
    if not found:
        raise StepError("the input holds no step")
    return found


def response(rows, time, start, end):
    """Rise, settling time and overshoot of the output after the input step at `time`.

    The output is normalised from its level at `start`, the last flat input row before the step,
    to its level at `end`, the last row of the hold.
    """
    begin, final = rows[start][2], rows[end][2]
    change = final - begin
    if change == 0:
        raise StepError(f"the output does not move after the step at {time:g} s")
    shares = [(row[0], (row[2] - begin) / change) for row in rows[start:end + 1]]
    low = crossing(shares, 1, LOW, 0, len(shares) - 1, True)
    high = crossing(shares, 1, HIGH, 0, len(shares) - 1, True)

    tail = time + (1 - TAIL) * (rows[end][0] - time)
    drift = max(abs(share - 1) for t, share in shares if t >= tail)
    if drift > TAIL_BAND:
        raise StepError(f"the output after the step at {time:g} s is still {drift:.2%} off its final level "
                        f"in the last {TAIL:.0%} of the hold")

    # settling ends where the error last leaves the band
    settled = time
    for (t0, s0), (t1, s1) in zip(shares, shares[1:]):
        if abs(s0 - 1) > BAND >= abs(s1 - 1):
            e0, e1 = abs(s0 - 1), abs(s1 - 1)
            settled = t0 + (e0 - BAND) / (e0 - e1) * (t1 - t0)
    peak = max(share for t, share in shares if t >= time)
    return Edge(time, high - low, max(settled - time, 0.0), max(peak - 1, 0.0), change)


def edges(rows):
    found = ramps(rows)
    result = []
    for number, (time, before, _) in enumerate(found):
        end = found[number + 1][1] if number + 1 < len(found) else len(rows) - 1
        result.append(response(rows, time, before, end))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.step")
    parser.add_argument("data", help="time, input and output, as ngspice's wrdata writes them")
    args = parser.parse_args(argv)
    try:
        found = edges(read(args.data))
    except StepError as failure:
        print(f"step: {failure}", file=sys.stderr)
        return 1
    print(f"rise_ns = {max(edge.rise for edge in found) * 1e9:.6g}")
    print(f"settle_ns = {max(edge.settle for edge in found) * 1e9:.6g}")
    print(f"overshoot_pct = {max(edge.overshoot for edge in found) * 100:.6g}")
    print(f"rise_first_ns = {found[0].rise * 1e9:.6g}")
    print(f"edges = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
