"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
import os
import sys
from pathlib import Path


class SweepError(ValueError):
    """A sweep file that is missing, truncated or garbled."""


def read(path, columns, points=None):
    """{column: [values]} of the named columns; `points`, when given, is the row count required."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise SweepError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if missing := [name for name in columns if name not in header]:
        raise SweepError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    table = {name: [] for name in columns}
    for number, words in enumerate(rows, start=2):
        if len(words) != len(header):
            raise SweepError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise SweepError(f"{path}:{number}: a value that is not finite")
        for name in columns:
            table[name].append(values[header.index(name)])
    if points is not None and len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} points, {points} expected")
    return table


def post(name, lines, errors, argv=None):
    """Run a bench's post script: FOLDER VDD, or SIGNOFF_DIR and SIGNOFF_VDD, in; 'figure = value' lines out.

    `lines(folder, vdd)` gives the lines; the exception classes in `errors`, and SweepError, end
    the script with one error line and status 1.
    """
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd = float(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        vdd = math.nan
    if not folder or not math.isfinite(vdd):
        sys.stderr.write(f"usage: python -m snetile.char.{name} FOLDER VDD (or SIGNOFF_DIR and SIGNOFF_VDD)\n")
        return 2
    try:
        printed = lines(folder, vdd)
    except (SweepError, *errors) as error:
        sys.stderr.write(f"{name}: error: {error}\n")
        return 1
    for line in printed:
        print(line)
    return 0
