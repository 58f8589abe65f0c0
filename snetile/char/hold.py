"""Hold margins from the curves that benches/hold.sp writes for the one cell and the column; its post script."""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import butterfly, sweep


class HoldError(ValueError):
    """Sweeps that cannot give a hold margin."""


# bench -> (forced storage node's recorded partner for Q forced, for QB forced)
RECORDED = {
    "cell": ("v(xcell.qb_0_0)", "v(xcell.q_0_0)"),
    "column": ("v(xcol.qb_15_0)", "v(xcol.q_15_0)"),
}
FORCED = "v(force)"

# The sweeps step VDD/50.  Each curve is resampled on a 3601-point grid by monotone cubic
# interpolation, because straight lines between the points cut the lobe's corner and
# read up to 1.4 mV high at that step.
FINE = 3601


def resampled(forced, recorded):
    """A transfer curve on FINE evenly spaced points of the forced node."""
    x = np.asarray(forced, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise HoldError("the forced node repeats a value")
    grid = np.linspace(x[0], x[-1], FINE)
    return grid, PchipInterpolator(x, np.asarray(recorded, dtype=float))(grid)


def curve(path, recorded, vdd):
    """(forced, recorded) of one sweep file, in order of the forced node, which must run from 0 to vdd."""
    table = sweep.read(path, (FORCED, recorded))
    order = np.argsort(table[FORCED], kind="stable")
    forced, values = (np.asarray(table[name])[order] for name in (FORCED, recorded))
    if len(forced) < 3 or abs(forced[0]) > 1e-6 or abs(forced[-1] - vdd) > 1e-6:
        raise HoldError(f"{Path(path).name}: the forced node runs from {forced[0]:g} to {forced[-1]:g} V, not 0 to {vdd:g} V")
    return resampled(forced, values)


def lobes(folder, bench, vdd, suffix=""):
    """(lobe around Q low, lobe around Q high) in V, from q_forced{suffix}.txt and qb_forced{suffix}.txt."""
    after_q, after_qb = RECORDED[bench]
    q_in, qb_out = curve(Path(folder) / f"q_forced{suffix}.txt", after_q, vdd)
    qb_in, q_out = curve(Path(folder) / f"qb_forced{suffix}.txt", after_qb, vdd)
    return butterfly.lobes(q_in, qb_out, qb_in, q_out)


def margins(folder, bench, vdd):
    """Every figure of a bench in mV.  The column's lobe around each state is taken with the other rows in that state."""
    if bench == "cell":
        low, high = lobes(folder, bench, vdd)
    elif bench == "column":
        low, high = lobes(folder, bench, vdd, "_0")[0], lobes(folder, bench, vdd, "_1")[1]
    else:
        raise HoldError(f"no bench {bench!r}: cell or column")
    return {"lobe0_mv": low * 1e3, "lobe1_mv": high * 1e3, "snm_mv": min(low, high) * 1e3}


def both(folder, vdd):
    """The cell's and the column's figures from one run, and snm_mv, the least of their four lobes."""
    cell, col = margins(folder, "cell", vdd), margins(folder, "column", vdd)
    found = {f"{name[:-3]}_1x1_mv": value for name, value in cell.items()}
    found |= {f"{name[:-3]}_col_mv": value for name, value in col.items()}
    found["snm_mv"] = min(cell["snm_mv"], col["snm_mv"])
    return found


def main(argv=None):
    """python -m snetile.char.hold cell|column|both [FOLDER VDD]"""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in (*RECORDED, "both"):
        sys.stderr.write("usage: python -m snetile.char.hold cell|column|both [FOLDER VDD]\n")
        return 2
    bench = argv[0]
    figures = both if bench == "both" else lambda folder, vdd: margins(folder, bench, vdd)
    return sweep.post("hold", lambda folder, vdd: [f"{name} = {value:.4f}" for name, value in figures(folder, vdd).items()],
                      (HoldError, butterfly.CurveError), argv[1:])


if __name__ == "__main__":
    sys.exit(main())
