"""Reads of row 15 after writes into the other rows, from the wave that benches/raw.sp writes; its post script."""

from pathlib import Path

import numpy as np

from .. import signals
from . import sweep


class ReadError(ValueError):
    """A wave that cannot give the read figures."""


ROWS = 16
VICTIM = ROWS - 1
RWL, RBL = "v(rwl15)", "v(rbl)"
SWING = 0.2          # V that RBL must fall, as the rbl_develop row counts it
SENSE = 400e-12      # s after RWL's 50% edge at which the fall is taken


def node(name, row):
    return f"v(xcol.{name}_{row}_0)"


def wordline(row):
    return f"v(wlb{row})"


COLUMNS = (RWL, RBL, *(wordline(r) for r in range(VICTIM)),
           *(node(n, r) for r in (VICTIM, *range(VICTIM)) for n in ("q", "qb")))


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


def read(time, table, vdd, edge):
    """One read from RWL's 50% fall at `edge`: the victim's nodes before it, RBL's fall at SENSE and t200.

    RBL must fall SWING before RWL rises again; where it does not, t200 is the read's whole
    length, a failing value.
    """
    rwl, rbl = np.asarray(table[RWL]), np.asarray(table[RBL])
    start = edge - signals.W_LEAD - signals.EDGE / 2
    rises = [t for t in falls(time, -rwl, -vdd / 2) if t > edge]
    if not rises:
        raise ReadError(f"RWL does not rise again after its fall at {edge * 1e9:.3f} ns")
    window = rises[0]
    level = at(time, rbl, start)
    crossed = [t for t in falls(time, rbl, level - SWING) if edge <= t <= window]
    return {
        "q": at(time, np.asarray(table[node("q", VICTIM)]), start),
        "qb": at(time, np.asarray(table[node("qb", VICTIM)]), start),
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
    """The figures of one run: the read of a stored 0 after writes of 1, then of a stored 1 after writes of 0."""
    table = sweep.read(Path(folder) / "raw.txt", ("time", *COLUMNS))
    time = np.asarray(table["time"])
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise ReadError("raw.txt: time does not run forward")
    edges = falls(time, np.asarray(table[RWL]), vdd / 2)
    if len(edges) != 2:
        raise ReadError(f"raw.txt: RWL falls {len(edges)} times, 2 expected")
    zero, one = (read(time, table, vdd, edge) for edge in edges)

    # the other rows hold 1 at the first read and 0 at the second
    landed = sum(stored(table, time, edges[0], row, vdd) == 1 for row in range(VICTIM))
    landed += sum(stored(table, time, edges[1], row, vdd) == 0 for row in range(VICTIM))
    times = [t for row in range(VICTIM) for t in write_times(time, table, row, vdd)]
    if len(times) != 2 * VICTIM:
        raise ReadError(f"raw.txt: {len(times)} writes into rows 0 to {VICTIM - 1}, {2 * VICTIM} expected")
    return {
        "t200_ps": zero["t200"] * 1e12,
        "fall0_mv": zero["fall"] * 1e3,
        "q0_mv": zero["q"] * 1e3,
        "qb0_mv": zero["qb"] * 1e3,
        "fall1_mv": one["fall"] * 1e3,
        "q1_mv": one["q"] * 1e3,
        "qb1_mv": one["qb"] * 1e3,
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
