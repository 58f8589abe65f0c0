"""Write margin: the quasi-static trip of the word line."""

import numpy as np

from .. import signals
from .conditions import WRITE_MARGIN_POINT, ModelError, limits
from .halfcell import Devices, HalfCell, butterfly_lobes, ground_sink, solve_rising
from .junctions import node_junction


def write_lines(op, reading=None):
    """The W line ('W0' or 'W1') that a write of `op` lowers under a reading of the signal table."""
    if op not in ("write0", "write1"):
        raise ModelError(f"unknown write {op!r}")
    try:
        w0, w1 = signals.READINGS[signals.CHOSEN if reading is None else reading][int(op[-1])]
    except KeyError:
        raise ModelError(f"unknown reading {reading!r}") from None
    return "W0" if w0 == signals.GND else "W1"


class WriteHalf(HalfCell):
    """A half-cell in a write: its ground either floats on the diode or is held by the on switch."""

    def __init__(self, d, j, vdd, v_wlb, ground, floating):
        super().__init__(d, j, vdd, v_wlb)
        self.ground_name, self.floating = ground, floating

    def ground(self, x, y):
        gate = 0.0 if self.floating else self.vdd

        def net(g):
            return ground_sink(self.d, g, gate, self.ground_name) - self.d.pd.ich(y - g, np.maximum(x - g, 0.0), g)
        return solve_rising(net, np.zeros_like(x), np.maximum(x, 0.0), iters=40)

    def output(self, y, gnd=None):
        y = np.atleast_1d(np.asarray(y, dtype=float))

        def net(x):
            g = self.ground(x, y)
            return self.pull_down(x, y, g) - self.pull_up(x)
        return solve_rising(net, np.zeros_like(y), np.full_like(y, self.v_bl), iters=40)


def write_lobe(fits, s, point, op, reading, v_wlb, m1_w=None):
    """The lobe (V) of the value being overwritten, with WLB at v_wlb and the write's W0/W1."""
    d = Devices(fits, s, point, m1_w)
    j = node_junction(s)
    lowered = write_lines(op, reading)
    half_q = WriteHalf(d, j, point.vdd, v_wlb, "GND1", floating=(lowered == "W1"))
    half_qb = WriteHalf(d, j, point.vdd, v_wlb, "GND2", floating=(lowered == "W0"))
    q0, q1 = butterfly_lobes(half_q, half_qb, point.vdd, points=81)
    return q0 if op == "write1" else q1


def write_trip(fits, s, point=WRITE_MARGIN_POINT, op="write1", reading=None, iters=14, flat=1e-3, m1_w=None):
    """Highest WLB voltage (V) at which the write flips the cell; 0 when it does not flip at all."""
    def flips(v):
        return write_lobe(fits, s, point, op, reading, v, m1_w) <= flat
    if not flips(0.0):
        return 0.0
    lo, hi = 0.0, point.vdd
    if flips(hi):
        return hi
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        if flips(mid):
            lo = mid
        else:
            hi = mid
    return lo


def write_margin(fits, s, point=WRITE_MARGIN_POINT, reading=None, m1_w=None):
    trips = {op: write_trip(fits, s, point, op, reading, m1_w=m1_w) for op in ("write0", "write1")}
    return min(trips.values()), trips


WRITE_DESIGN_MARGIN = 0.10     # the hand model's write trip over ngspice's, and extraction


def write_target():
    """WLB level (V) at which a design must still write: the write_margin limit and its design margin."""
    return limits()["write_margin"][1] / 1000 * (1 + WRITE_DESIGN_MARGIN)


def writes_at(fits, s, v_wlb, point=WRITE_MARGIN_POINT, reading=None, flat=1e-3):
    """True when both writes flip the cell with WLB at v_wlb, i.e. the write margin is at least v_wlb."""
    return all(write_lobe(fits, s, point, op, reading, v_wlb) <= flat for op in ("write0", "write1"))
