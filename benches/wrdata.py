import math
from pathlib import Path

COUNTS = {2: "two", 3: "three"}


def read(path, columns, error, least=2):
    """Rows of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    The header must name exactly `columns`, every value must be finite, the first column must rise,
    and there must be at least `least` rows. Anything else raises `error`.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise error(f"{path} does not start with the columns {' '.join(columns)}")
    rows = []
    for words in lines[1:]:
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise error(f"{path}: cannot read {' '.join(words)!r}") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise error(f"{path}: cannot read {' '.join(words)!r}")
        if rows and row[0] <= rows[-1][0]:
            raise error(f"{path}: {columns[0]} does not rise at {row[0]:g}")
        rows.append(row)
    if len(rows) < least:
        raise error(f"{path} holds fewer than {COUNTS.get(least, least)} points")
    return rows
