"""The loadless half-cell, its butterfly, the hold margin in standby and the read current."""

import numpy as np

from ..char import butterfly
from ..layout import assist
from .conditions import READ_POINT, Bias, ModelError
from .junctions import node_junction


ITERS = 56          # bisection steps
CURVE_POINTS = 241  # input points of a transfer curve


def solve_rising(g, lo, hi, iters=ITERS):
    """x in [lo, hi] where g(x), rising in x, crosses zero; the end where it does not."""
    lo, hi = np.broadcast_arrays(np.asarray(lo, dtype=float), np.asarray(hi, dtype=float))
    lo, hi = lo.copy(), hi.copy()
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = g(mid) > 0
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return 0.5 * (lo + hi)


class Devices:
    """The fitted devices of one 5TA design at one condition."""

    def __init__(self, fits, s, point, m1_w=None):
        self.point = point
        p, t = point.process, point.temp
        self.pg = fits.device("pfet", s.pg.w, s.pg.l, p, t)
        self.pd = fits.device("nfet", s.pd.w, s.pd.l, p, t)
        self.pr = fits.device("nfet", s.pr.w, s.pr.l, p, t)
        self._fits, self._s, self._m1_w = fits, s, m1_w
        self._switches = None

    @property
    def switches(self):
        # the slice's devices as the assist leaf draws them: nf fingers of one width; looked up only
        # when a figure needs them, since the finger width follows the column pitch
        if self._switches is None:
            p, t, s = self.point.process, self.point.temp, self._s
            g = assist.geometry(s)
            finger = self._fits.device("nfet", g.fw, s.sw.l, p, t)
            self._switches = {name: (finger, g.nf[name]) for name in ("M1", "M2", "M3", "M4")}
            if self._m1_w is not None:
                self._switches["M1"] = (self._fits.device("nfet", self._m1_w, s.sw.l, p, t), 1)
        return self._switches

    def switch(self, name, vgs, vds):
        dev, nf = self.switches[name]
        return nf * dev.ich_signed(vgs, vds)

    def slice_currents(self, g1, g2, w1, w0):
        """(M2, M1, M3, M4) currents to VSS with the grounds at g1, g2 and the switch gates at w1, w0."""
        sw = self.switches
        if len({dev for dev, _ in sw.values()}) == 1:
            dev = sw["M2"][0]
            vgs, vds = np.array([g1, w1, g2, w0]), np.array([g1, g1, g2, g2])
            nf = np.array([sw[name][1] for name in ("M2", "M1", "M3", "M4")]).reshape((4,) + (1,) * (vgs.ndim - 1))
            return nf * dev.ich_signed(vgs, vds)
        return np.array([self.switch("M2", g1, g1), self.switch("M1", w1, g1), self.switch("M3", g2, g2),
                         self.switch("M4", w0, g2)])


class HalfCell:
    """One 5TA storage node: PG from BL pulls it up, PD to its ground pulls it down; no load device."""

    def __init__(self, d, j, vdd, v_wlb, v_bl=None):
        self.d, self.j, self.vdd, self.v_wlb = d, j, vdd, v_wlb
        self.v_bl = vdd if v_bl is None else v_bl

    def pull_up(self, x):
        pg, j = self.d.pg, self.j
        ch = pg.ich(self.v_bl - self.v_wlb, np.maximum(self.v_bl - x, 0.0))
        up = np.maximum(self.vdd - x, 0.0)
        return ch + pg.igidl(self.v_wlb - x, up) + pg.ijunc(up, j.p_area, j.p_perim)

    def pull_down(self, x, y, gnd):
        pd, j = self.d.pd, self.j
        ch = pd.ich(y - gnd, np.maximum(x - gnd, 0.0), gnd)
        down = np.maximum(x, 0.0)
        return ch + pd.igidl(x - y, down) + pd.ijunc(down, j.n_area, j.n_perim)

    def output(self, y, gnd=0.0):
        y = np.atleast_1d(np.asarray(y, dtype=float))
        gnd = np.broadcast_to(np.asarray(gnd, dtype=float), y.shape)
        return solve_rising(lambda x: self.pull_down(x, y, gnd) - self.pull_up(x), gnd, np.full_like(y, self.v_bl))


def butterfly_lobes(half_q, half_qb, vdd, gnd1=0.0, gnd2=0.0, points=CURVE_POINTS):
    """(lobe around Q=0, lobe around Q=1) in V: QB = f(Q) from the QB half, Q = g(QB) from the Q half."""
    x = np.linspace(0.0, vdd, points)
    qb_of_q = half_qb.output(x, gnd2)
    q_of_qb = qb_of_q if (half_q is half_qb and gnd1 == gnd2) else half_q.output(x, gnd1)
    return butterfly.lobes(x, qb_of_q, x, q_of_qb)


def held_state(half_q, half_qb, q_high, gnd1=0.0, gnd2=0.0, points=61, levels=4):
    """(Q, QB) of the stable state that the cell reaches from the rails of one value.

    F(Q) = g(f(Q)) rises with Q, and iterating it from VDD (or 0) ends at its greatest (or least)
    fixed point, so that point is found directly, on grids that narrow around it.
    """
    vdd = half_q.vdd
    lo, hi = 0.0, vdd
    for _ in range(levels):
        x = np.linspace(lo, hi, points)
        h = half_q.output(half_qb.output(x, gnd2), gnd1) - x
        if q_high:
            idx = np.nonzero(h >= 0)[0]
            k = idx[-1] if idx.size else 0
            lo, hi = x[k], x[min(k + 1, points - 1)]
        else:
            idx = np.nonzero(h <= 0)[0]
            k = idx[0] if idx.size else points - 1
            lo, hi = x[max(k - 1, 0)], x[k]
    q = 0.5 * (lo + hi)
    qb = float(half_qb.output(np.array([q]), gnd2)[0])
    # nodes within a tenth of the supply of each other hold no value
    if (q - qb if q_high else qb - q) < 0.1 * vdd:
        raise ModelError("no held state: the cell falls to the other value or to the middle")
    return q, qb


# Hold

def hold(fits, s, point, bias=Bias(), rows=1, held=True):
    """Hold butterfly in standby: {'snm', 'lobe_q0', 'lobe_q1', 'q_high', 'grounds'} (V).

    'q_high' is the '1' node's held level (0 where no '1' is held), left out unless `held`.
    """
    d = Devices(fits, s, point)
    j = node_junction(s)
    vdd = point.vdd
    half = HalfCell(d, j, vdd, vdd - bias.wlb_offset)
    if bias.grounds == "vss":
        q0, q1 = butterfly_lobes(half, half, vdd)
        high = None
        if held:
            try:
                high = held_state(half, half, True)[0]
            except ModelError:
                high = 0.0
        return {"snm": min(q0, q1), "lobe_q0": q0, "lobe_q1": q1, "q_high": high, "grounds": (0.0, 0.0)}
    out = {"grounds": {}}
    for q_high in (False, True):
        key = "lobe_q1" if q_high else "lobe_q0"
        try:
            g1, g2 = standby_grounds(d, half, q_high, rows)
        except ModelError:
            # no state of this value survives on the floating grounds: no margin
            out[key], out["grounds"][q_high] = 0.0, None
            continue
        lobes = butterfly_lobes(half, half, vdd, g1, g2)
        out[key] = lobes[1] if q_high else lobes[0]
        out["grounds"][q_high] = (g1, g2)
    out["snm"] = min(out["lobe_q0"], out["lobe_q1"])
    out["q_high"] = 0.0
    if held and out["grounds"][True] is not None:
        try:
            out["q_high"] = held_state(half, half, True, *out["grounds"][True])[0]
        except ModelError:
            pass
    return out


def standby_grounds(d, half, q_high, rows, count=60):
    """GND1 and GND2 on their diodes (W0 = W1 = 0) with `rows` cells of one value, settled levels (V)."""
    vdd = half.vdd
    g1 = g2 = 0.0
    for _ in range(count):
        q, qb = held_state(half, half, q_high, g1, g2)
        # the on PD passes what flows into its node, less the node's own leakage to the substrate;
        # reading it from the PD's channel would turn a microvolt's error into nanoamperes
        into1 = rows * float(through_pd(half, q, qb))
        into2 = rows * float(through_pd(half, qb, q))
        n1 = float(solve_rising(lambda g: ground_sink(d, g, 0.0, "GND1") - into1, 0.0, vdd))
        n2 = float(solve_rising(lambda g: ground_sink(d, g, 0.0, "GND2") - into2, 0.0, vdd))
        # half steps: a full step overshoots where many cells share the ground
        n1, n2 = 0.5 * (g1 + n1), 0.5 * (g2 + n2)
        # 10 uV: the held state itself is found to about 0.1 uV
        settled = abs(n1 - g1) < 1e-5 and abs(n2 - g2) < 1e-5
        g1, g2 = n1, n2
        if settled:
            return g1, g2
    raise ModelError(f"the floating grounds did not settle within {count} iterations "
                     f"(GND1 {g1:.6f} V, GND2 {g2:.6f} V)")


def through_pd(half, x, y):
    """Current (A) that a node at x, whose PD's gate is at y, passes to its ground through the PD's channel."""
    pd, j = half.d.pd, half.j
    down = max(x, 0.0)
    return max(float(half.pull_up(x)) - float(pd.igidl(x - y, down) + pd.ijunc(down, j.n_area, j.n_perim)), 0.0)


SLICE = {"GND1": ("M2", "M1"), "GND2": ("M3", "M4")}      # ground: (its diode, its switch)


def ground_sink(d, g, gate, ground):
    """Current that a column ground at g sends to VSS: its diode and its switch, whose gate is W1 or W0."""
    diode, switch = SLICE[ground]
    return d.switch(diode, g, g) + d.switch(switch, gate, g)


def read_current(fits, s, point=READ_POINT, qb=None):
    """PR1's current (A) with RBL at VDD, RWL at 0 and its gate QB at `qb` (VDD unless given)."""
    d = Devices(fits, s, point)
    v = point.vdd if qb is None else qb
    return float(d.pr.ich(v, point.vdd))
