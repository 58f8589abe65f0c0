"""One row of nfet fingers on a shared diffusion."""

from dataclasses import dataclass

from .. import tech

HC = tech.LICON // 2
END_ENC = tech.DIFF_ENC_LICON       # licon.5a at the row's two ends, where the
SIDE_ENC = tech.DIFF_ENC_LICON_2    # sides keep licon.5c (60 nm across the row)


def pitch(l):
    """Contacted gate pitch for gate length l: licon, licon.11 on both sides, the gate."""
    return l + 2 * tech.LICON_GATE_S + tech.LICON


def split(total, w_max, w_min=tech.MOS_W_MIN):
    """Fingers (nf, w) for a total width: the fewest equal fingers of at most w_max.

    An exact split (nf * w == total, w on the grid) is taken when one exists
    with w_min <= w <= w_max; otherwise the fewest fingers that fit, each
    rounded down to the grid, and the caller reports the total drawn.
    """
    total, w_max = int(total), int(w_max)
    if w_max < w_min:
        raise ValueError(f"no room for a finger: {w_max} nm is below {int(w_min)} nm")
    nf_min = max(1, -(-total // w_max))
    nf_max = max(nf_min, total // w_min)
    for nf in range(nf_min, nf_max + 1):
        if total % nf == 0 and (total // nf) % tech.GRID == 0:
            return nf, total // nf
    w = max(int(w_min), total // nf_min // tech.GRID * tech.GRID)
    return nf_min, w


def fill(a, b, step_min):
    """Centres from a to b, at least step_min apart, as many as fit, on the grid."""
    if b < a:
        return []
    n = (b - a) // step_min + 1
    if n == 1:
        return [(a + b) // 2 // tech.GRID * tech.GRID]
    step = (b - a) // (n - 1) // tech.GRID * tech.GRID
    return [a + i * step for i in range(n)]


@dataclass(frozen=True)
class Row:
    """A planned row in row coordinates: u along the row, v across it (the finger width).

    u0 is the centre of the first contact column and v0 the low edge of the
    diffusion.  Axis "x" draws the row as it stands (gates run in y); axis "y"
    turns it, so the fingers stack up the cell and the gates run in x.
    """

    l: int
    w: int
    gates: tuple        # gate net of each finger, in u order
    sd: tuple           # net of each contact column, len(gates) + 1
    u0: int
    v0: int
    axis: str = "y"

    def __post_init__(self):
        if len(self.sd) != len(self.gates) + 1:
            raise ValueError("a row of n gates has n + 1 contact columns")
        if self.axis not in ("x", "y"):
            raise ValueError(f"unknown row axis {self.axis}")
        if self.w < tech.MOS_W_MIN:
            raise ValueError(f"finger width {self.w} nm is below {tech.MOS_W_MIN.rule}")

    @property
    def pitch(self):
        return pitch(self.l)

    @property
    def v1(self):
        return self.v0 + self.w

    def contact_u(self, i):
        return self.u0 + i * self.pitch

    def gate_u(self, i):
        """(u0, u1) of gate i, between contact columns i and i + 1."""
        a = self.contact_u(i) + HC + tech.LICON_GATE_S
        return a, a + self.l

    def gate_mid(self, i):
        a, b = self.gate_u(i)
        return (a + b) // 2 // tech.GRID * tech.GRID

    def diff_u(self):
        return (self.u0 - HC - END_ENC, self.contact_u(len(self.gates)) + HC + END_ENC)

    def licon_v(self):
        return fill(self.v0 + SIDE_ENC + HC, self.v1 - SIDE_ENC - HC, tech.LICON + tech.LICON_S)

    def mcon_v(self):
        return fill(self.v0 + SIDE_ENC + HC, self.v1 - SIDE_ENC - HC, tech.MCON + tech.MCON_S)

    def li_v(self):
        """(v0, v1) of a contact column's li strip: li.5 past the end licons."""
        vs = self.licon_v()
        return vs[0] - HC - tech.LI_ENC_LICON_2, vs[-1] + HC + tech.LI_ENC_LICON_2

    def m1_v(self):
        """(v0, v1) of a contact column's met1 strip: m1.5 past the end mcons."""
        vs = self.mcon_v()
        return vs[0] - HC - tech.M1_ENC_MCON_2, vs[-1] + HC + tech.M1_ENC_MCON_2

    def box(self, u0, v0, u1, v1):
        """Cell coordinates (x0, y0, x1, y1) of a box given in row coordinates."""
        if self.axis == "x":
            return (u0, v0, u1, v1)
        return (v0, u0, v1, u1)

    def point(self, u, v):
        return (u, v) if self.axis == "x" else (v, u)


def junctions(row):
    """Each gate's diffusion (area nm2, perimeter nm) on its low and high side, in gate order.

    A contact column between two gates is split in halves along the row, one
    for each finger, and a column at a row end belongs wholly to its one gate.
    A share's perimeter counts its gate edge (permod = 1) and its two sides
    along the row, but not the cut between two halves, so the shares of a
    column add up to the drawn column, as Magic splits it.
    """
    n = len(row.gates)
    du = row.diff_u()
    w = row.w
    out = []
    for k in range(n):
        a, b = row.gate_u(k)
        if k == 0:
            low = (w * (a - du[0]), 2 * (w + a - du[0]))
        else:
            low = _half_share(w, a - row.gate_u(k - 1)[1], upper=True)
        if k == n - 1:
            high = (w * (du[1] - b), 2 * (w + du[1] - b))
        else:
            high = _half_share(w, row.gate_u(k + 1)[0] - b, upper=False)
        out.append((low, high))
    return out


def _half_share(w, length, upper):
    """One finger's half of an inner contact column; the upper half takes the odd nanometre."""
    h = length - length // 2 if upper else length // 2
    return w * h, w + 2 * h


def plan(gates, sd, l, w, u0, v0, axis="y"):
    return Row(l=int(l), w=int(w), gates=tuple(gates), sd=tuple(sd), u0=int(u0), v0=int(v0), axis=axis)


def draw(cv, row, gate_v=None, met1=True):
    """Draw the row into Canvas cv.

    gate_v: optional list of (v0, v1) per gate, the poly's reach across the
    row (to a comb or a contact); by default each gate ends poly.8 past the
    diffusion.  met1: True puts mcons and a met1 strip on every contact
    column, False on none, a set of column indices on those only.
    """
    T = tech
    du = row.diff_u()
    cv.box("diff", row.box(du[0], row.v0, du[1], row.v1))
    for i in range(len(row.gates)):
        a, b = row.gate_u(i)
        if gate_v is not None and gate_v[i] is not None:
            v0, v1 = gate_v[i]
        else:
            v0, v1 = row.v0 - T.POLY_EXT_DIFF, row.v1 + T.POLY_EXT_DIFF
        if v0 > row.v0 - T.POLY_EXT_DIFF or v1 < row.v1 + T.POLY_EXT_DIFF:
            raise ValueError("a gate must cross the diffusion by poly.8")
        cv.box("poly", row.box(a, v0, b, v1))
    lv, mv = row.licon_v(), row.mcon_v()
    li0, li1 = row.li_v()
    m0, m1 = row.m1_v()
    for i in range(len(row.sd)):
        u = row.contact_u(i)
        for v in lv:
            x, y = row.point(u, v)
            cv.licon(x, y)
        cv.box("li", row.box(u - HC, li0, u + HC, li1))
        if met1 is True or (met1 and i in met1):
            for v in mv:
                x, y = row.point(u, v)
                h = T.MCON // 2
                cv.rect("mcon", x - h, y - h, x + h, y + h)
            e = T.M1_ENC_MCON
            cv.box("met1", row.box(u - HC - e, m0, u + HC + e, m1))
    return row
