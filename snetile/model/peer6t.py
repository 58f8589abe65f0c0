"""The 6T peer: cell ratio and pull-up ratio by strong-inversion currents."""

from ..sizes import Dev, Sizes6T
from .conditions import HOLD_POINTS, ModelError
from .halfcell import solve_rising


PEER_CORNERS = HOLD_POINTS      # the 6T is sized to read and write at every point of the hold row
READ_FRACTION = 0.8             # the read bump must stay below 0.8 of PD2's threshold
WRITE_FRACTION = 0.8            # the write must pull the '1' node below 0.8 of the other inverter's trip
CELL_RATIO_MIN = 1.2            # (W/L) of PD over PG, the customary floor
PULL_UP_RATIO_MAX = 1.8         # (W/L) of PU over PG, the customary ceiling


def peer_read_bump(fits, peer, point):
    """The '0' node's rise (V) in a read: PG (BL at VDD) against PD (gate at VDD)."""
    p, t, vdd = point.process, point.temp, point.vdd
    pg = fits.device("nfet", peer.pg.w, peer.pg.l, p, t)
    pd = fits.device("nfet", peer.pd.w, peer.pd.l, p, t)
    return float(solve_rising(lambda x: pd.ich(vdd, x) - pg.ich(vdd - x, vdd - x, x), 0.0, vdd))


def peer_write_level(fits, peer, point):
    """The '1' node's level (V) in a write: PG (BL at 0) against PU (gate at 0)."""
    p, t, vdd = point.process, point.temp, point.vdd
    pg = fits.device("nfet", peer.pg.w, peer.pg.l, p, t)
    pu = fits.device("pfet", peer.pu.w, peer.pu.l, p, t)
    return float(solve_rising(lambda x: pg.ich(vdd, x) - pu.ich(vdd, vdd - x), 0.0, vdd))


def peer_trip(fits, peer, point):
    """Switching threshold (V) of one 6T inverter: output equals input."""
    p, t, vdd = point.process, point.temp, point.vdd
    pd = fits.device("nfet", peer.pd.w, peer.pd.l, p, t)
    pu = fits.device("pfet", peer.pu.w, peer.pu.l, p, t)
    return float(solve_rising(lambda v: pd.ich(v, v) - pu.ich(vdd - v, vdd - v), 0.0, vdd))


def peer_margins(fits, peer, points=PEER_CORNERS):
    """Worst read and write headroom of the 6T over the points (V; negative fails), with where."""
    read, write = [], []
    for pt in points:
        vth = fits.device("nfet", peer.pd.w, peer.pd.l, pt.process, pt.temp).vth
        read.append((READ_FRACTION * vth - peer_read_bump(fits, peer, pt), pt))
        write.append((WRITE_FRACTION * peer_trip(fits, peer, pt) - peer_write_level(fits, peer, pt), pt))
    return min(read, key=lambda r: r[0]), min(write, key=lambda r: r[0])


def size_peer(fits, widths_pg, widths_pd, widths_pu, length=150, points=PEER_CORNERS):
    """The 6T of least total width that keeps the customary cell and pull-up ratios and reads and
    writes at every point; ties go to the narrower PG."""
    best = None
    for wg in widths_pg:
        for wd in widths_pd:
            for wu in widths_pu:
                peer = Sizes6T(Dev(wg, length), Dev(wd, length), Dev(wu, length))
                if wd < CELL_RATIO_MIN * wg or wu > PULL_UP_RATIO_MAX * wg:
                    continue
                (r, _), (w, _) = peer_margins(fits, peer, points)
                if r < 0 or w < 0:
                    continue
                key = (wg + wd + wu, wg, wd, wu)
                if best is None or key < best[0]:
                    best = (key, peer)
    if best is None:
        raise ModelError("no 6T in the grid reads and writes at every point")
    return best[1]
