"""N-curve margins from the sweep that benches/ncurve.sp writes; the post script of bench ncurve."""

import sys
from pathlib import Path

import numpy as np

from . import sweep

FILE = "ncurve.txt"
FORCED, CURRENT = "v(force)", "iq"


class NcurveError(ValueError):
    """A curve that cannot give the N-curve margins."""


def crossings(volts, amps):
    """(voltage, direction) of every zero crossing, direction +1 where the current rises through zero.

    A crossing between two samples is placed by linear interpolation. A run of samples at
    exactly zero counts once, at its middle, when the current changes sign across it, and at
    either end of the sweep, where it has one side only.
    """
    found = []
    nonzero = np.flatnonzero(amps != 0)
    if nonzero.size == 0:
        raise NcurveError("the current is zero at every point")

    first, last = nonzero[0], nonzero[-1]
    if first > 0:
        found.append((float(volts[first - 1]), int(np.sign(amps[first]))))

    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(amps[left]) == np.sign(amps[right]):
            continue
        if right == left + 1:
            v0, v1, i0, i1 = volts[left], volts[right], amps[left], amps[right]
            at = v0 - i0 * (v1 - v0) / (i1 - i0)
        else:
            at = np.mean(volts[left + 1:right])
        found.append((float(at), int(np.sign(amps[right]))))

    if last < amps.size - 1:
        found.append((float(volts[last + 1]), -int(np.sign(amps[last]))))
    return found


def margins(volts, amps, vdd):
    """SVNM and WTV in V, SINM and WTI in A, and the crossings A, B, C in V.

    The points may come in any order; they are taken in order of the forced voltage, which
    must run from 0 to `vdd` without a repeated value.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1 or volts.size < 3:
        raise NcurveError("needs matching voltage and current columns of at least 3 points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise NcurveError("holds a value that is not a finite number")

    order = np.argsort(volts, kind="stable")
    volts, amps = volts[order], amps[order]
    if np.any(np.diff(volts) <= 0):
        raise NcurveError("the forced voltage repeats a value")
    if abs(volts[0]) > 1e-6 or abs(volts[-1] - vdd) > 1e-6:
        raise NcurveError(f"the forced node runs from {volts[0]:g} to {volts[-1]:g} V, not 0 to {vdd:g} V")

    found = crossings(volts, amps)
    if len(found) < 3:
        raise NcurveError(f"{len(found)} zero crossing(s), 3 expected: the cell is not bistable")
    if len(found) > 3:
        where = ", ".join(f"{v:.4g}" for v, _ in found)
        raise NcurveError(f"{len(found)} zero crossings (at {where} V), 3 expected")
    (a, rise_a), (b, rise_b), (c, rise_c) = found
    if (rise_a, rise_b, rise_c) != (1, -1, 1):
        raise NcurveError("the current falls through zero at A: the current is not the one pushed into the node")

    hump = amps[(volts > a) & (volts < b)]
    valley = amps[(volts > b) & (volts < c)]
    if hump.size == 0 or valley.size == 0:
        raise NcurveError("no sweep point between two crossings: the sweep is too coarse")
    return {
        "svnm": b - a,
        "sinm": float(np.max(hump)),
        "wtv": c - b,
        "wti": -float(np.min(valley)),
        "a": a,
        "b": b,
        "c": c,
    }


def figures(folder, vdd):
    """The printed figures, from the sweep file in `folder`."""
    table = sweep.read(Path(folder) / FILE, (FORCED, CURRENT))
    found = margins(table[FORCED], table[CURRENT], vdd)
    return [
        ("svnm_mv", found["svnm"] * 1e3, "%.4f"),
        ("sinm_ua", found["sinm"] * 1e6, "%.6g"),
        ("wtv_mv", found["wtv"] * 1e3, "%.4f"),
        ("wti_ua", found["wti"] * 1e6, "%.6g"),
        ("va_mv", found["a"] * 1e3, "%.4f"),
        ("vb_mv", found["b"] * 1e3, "%.4f"),
        ("vc_mv", found["c"] * 1e3, "%.4f"),
    ]


def main(argv=None):
    return sweep.post("ncurve", lambda folder, vdd: [f"{name} = {form % value}" for name, value, form in figures(folder, vdd)],
                      (NcurveError,), argv)


if __name__ == "__main__":
    sys.exit(main())
