"""Reads of rows 15 and 14 after each half pass of writes into the other rows, from the wave of benches/raw.sp; its post script."""

from pathlib import Path

import numpy as np

from .. import signals
from . import sweep


class ReadError(ValueError):
    """A wave that cannot give the read figures."""


ROWS = 16
ZERO, ONE = ROWS - 1, ROWS - 2     # the victims: row 15 holds 0, row 14 holds 1
WRITTEN = range(ONE)                # rows written with 1 and then 0 in each pass
RBL = "v(rbl)"
SWING = 0.2          # V that RBL must fall, as the rbl_develop row counts it
SENSE = 400e-12      # s after RWL's 50% edge at which the fall is taken


def node(name, row):
    return f"v(xcol.{name}_{row}_0)"


def wordline(row):
    return f"v(wlb{row})"


def readline(row):
    return f"v(rwl{row})"


COLUMNS = (readline(ZERO), readline(ONE), RBL, *(wordline(r) for r in WRITTEN),
           *(node(n, r) for r in (ZERO, ONE, *WRITTEN) for n in ("q", "qb")))


def falls(time, wave, level):
    """Times at which `wave` falls through `level`, linearly between points."""
    above = wave > level
    out = []
    for k in np.nonzero(above[:-1] & ~above[1:])[0]:
        t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
        out.append(float(t0 + (t1 - t0) * (v0 - level) / (v0 - v1)))
    return out


def at(time, wave, t):
    if not time[0] <= t <= time[-1]:
        raise ReadError(f"no point at {t * 1e9:.3f} ns (the run covers {time[0] * 1e9:.3f} .. {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(t, time, wave))


def read(time, table, vdd, row, edge):
    """One read of `row` from its RWL's 50% fall at `edge`: its nodes before it, RBL's fall at SENSE and t200.

    RBL must fall SWING before RWL rises again; where it does not, t200 is the read's whole
    length, a failing value.
    """
    rwl, rbl = np.asarray(table[readline(row)]), np.asarray(table[RBL])
    start = edge - signals.W_LEAD - signals.EDGE / 2
    rises = [t for t in falls(time, -rwl, -vdd / 2) if t > edge]
    if not rises:
        raise ReadError(f"RWL does not rise again after its fall at {edge * 1e9:.3f} ns")
    window = rises[0]
    level = at(time, rbl, start)
    crossed = [t for t in falls(time, rbl, level - SWING) if edge <= t <= window]
    return {
        "q": at(time, np.asarray(table[node("q", row)]), start),
        "qb": at(time, np.asarray(table[node("qb", row)]), start),
        "rbl": level,
        "fall": level - at(time, rbl, edge + SENSE),
        "t200": (crossed[0] if crossed else window) - edge,
    }


def write_times(time, table, row, vdd):
    """Each write of `row`: from WLB's 50% fall until Q and QB cross, or until WLB is back at 50% if they never do."""
    wlb = np.asarray(table[wordline(row)])
    split = np.asarray(table[node("q", row)]) - np.asarray(table[node("qb", row)])
    ups = falls(time, -wlb, -vdd / 2)
    out = []
    for fall in falls(time, wlb, vdd / 2):
        back = [t for t in ups if t > fall]
        if not back:
            raise ReadError(f"WLB of row {row} does not rise again after its fall at {fall * 1e9:.3f} ns")
        crossings = sorted(falls(time, split, 0.0) + falls(time, -split, 0.0))
        cross = next((t for t in crossings if fall < t <= back[0]), back[0])
        out.append(float(cross - fall))
    return out


def stored(table, time, t, row, vdd):
    """1 or 0 where Q and QB of `row` differ by more than VDD/2 at time t, else None."""
    split = at(time, np.asarray(table[node("q", row)]), t) - at(time, np.asarray(table[node("qb", row)]), t)
    return 1 if split > vdd / 2 else 0 if split < -vdd / 2 else None


def figures(folder, vdd):
    """The figures of one run: the worst read of each victim over every half pass, and how far row 15's QB still fell."""
    table = sweep.read(Path(folder) / "raw.txt", ("time", *COLUMNS))
    time = np.asarray(table["time"])
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise ReadError("raw.txt: time does not run forward")
    edges = {row: falls(time, np.asarray(table[readline(row)]), vdd / 2) for row in (ZERO, ONE)}
    halves = len(edges[ZERO])
    if halves < 4 or halves % 2 or len(edges[ONE]) != halves:
        raise ReadError(f"raw.txt: RWL falls {halves} times on row {ZERO} and {len(edges[ONE])} on row {ONE}, "
                        "the same even number of at least 4 expected (a read of each after every half pass)")
    zeros = [read(time, table, vdd, ZERO, edge) for edge in edges[ZERO]]
    ones = [read(time, table, vdd, ONE, edge) for edge in edges[ONE]]
    worst0 = max(zeros, key=lambda r: (r["t200"], -r["fall"]))
    worst1 = max(ones, key=lambda r: r["fall"])

    # the same half of the last two passes: a QB still falling has not settled
    drop = max(zeros[k - 2]["qb"] - zeros[k]["qb"] for k in (halves - 2, halves - 1))

    # the written rows hold 1 after the first half of each pass and 0 after the second
    landed = sum(stored(table, time, edge, row, vdd) == (1 - k % 2)
                 for k, edge in enumerate(edges[ZERO]) for row in WRITTEN)
    times = [t for row in WRITTEN for t in write_times(time, table, row, vdd)]
    if len(times) != halves * len(WRITTEN):
        raise ReadError(f"raw.txt: {len(times)} writes into rows 0 to {WRITTEN[-1]}, {halves * len(WRITTEN)} expected")
    return {
        "t200_ps": worst0["t200"] * 1e12,
        "fall0_mv": worst0["fall"] * 1e3,
        "q0_mv": worst0["q"] * 1e3,
        "qb0_mv": worst0["qb"] * 1e3,
        "qb0_drop_mv": drop * 1e3,
        "fall1_mv": worst1["fall"] * 1e3,
        "q1_mv": worst1["q"] * 1e3,
        "qb1_mv": worst1["qb"] * 1e3,
        "passes": halves // 2,
        "writes": len(times),
        "writes_landed": landed,
        "write_ns": max(times) * 1e9,
    }


def lines(folder, vdd):
    return [f"{name} = {value:.6g}" for name, value in figures(folder, vdd).items()]


def main(argv=None):
    """python -m snetile.char.raw [FOLDER VDD]"""
    return sweep.post("raw", lines, (ReadError,), argv)


if __name__ == "__main__":
    raise SystemExit(main())
