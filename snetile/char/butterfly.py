"""Static noise margin of a butterfly: the largest square in each lobe, by 45-degree rotation."""

import math

import numpy as np

ROOT2 = math.sqrt(2.0)


class CurveError(ValueError):
    """A transfer curve that cannot give a margin: too short, not finite, or not one-to-one."""


def _rotated(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 3:
        raise CurveError(f"{name}: needs matching 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{name}: holds a value that is not a finite number")
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise CurveError(f"{name}: not one-to-one after rotation (a transfer curve must fall as its input rises)")
    return u, v


def lobes(q_in, qb_out, qb_in, q_out, points=4001):
    """Both lobes of a butterfly, as the sides of their largest squares (same unit as the inputs).

    Curve A is QB = f(Q) (q_in swept, qb_out recorded); curve B is Q = g(QB).
    Returns (lobe_q0, lobe_q1): the lobe around the state Q low, QB high, and the one
    around Q high, QB low.  A lobe that does not exist is 0, never negative.
    """
    ua, va = _rotated(q_in, qb_out, "curve QB(Q)")
    ub, vb = _rotated(q_out, qb_in, "curve Q(QB)")
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise CurveError("the two curves have no common range after rotation")
    u = np.linspace(lo, hi, points)
    d = np.interp(u, ua, va) - np.interp(u, ub, vb)
    # u < 0 is the Q-low side, where curve A bounds the lobe from above in v;
    # on the Q-high side curve B does
    side_q0 = d[u <= 0]
    side_q1 = -d[u >= 0]
    lobe_q0 = max(0.0, float(np.max(side_q0))) / ROOT2 if side_q0.size else 0.0
    lobe_q1 = max(0.0, float(np.max(side_q1))) / ROOT2 if side_q1.size else 0.0
    return lobe_q0, lobe_q1


def snm(q_in, qb_out, qb_in, q_out, points=4001):
    """The lesser lobe: the hold margin of one stored-state pair of curves."""
    return min(lobes(q_in, qb_out, qb_in, q_out, points))
