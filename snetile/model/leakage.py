"""Standby current of the 5TA cell and of its 6T peer."""

from .conditions import LEAK_POINT, Bias
from .halfcell import Devices, HalfCell, held_state, standby_grounds
from .junctions import node_junction, peer_junction, read_junctions


def leak_5ta(fits, s, point=LEAK_POINT, bias=Bias()):
    """Standby current (A) drawn from BL, VDD (the nwell), RBL and RWL by one cell, for each stored value."""
    d = Devices(fits, s, point)
    j = node_junction(s)
    vdd = point.vdd
    wlb = vdd - bias.wlb_offset
    half = HalfCell(d, j, vdd, wlb)
    rbl_j, rwl_j = read_junctions(s)
    out = {}
    for q_high in (False, True):
        g1 = g2 = 0.0
        if bias.grounds == "diode":
            g1, g2 = standby_grounds(d, half, q_high, 1)
        q, qb = held_state(half, half, q_high, g1, g2)
        bl = sum(float(d.pg.ich(vdd - wlb, max(vdd - v, 0.0))) for v in (q, qb))
        well = sum(float(d.pg.igidl(wlb - v, vdd - v) + d.pg.ijunc(max(vdd - v, 0.0), j.p_area, j.p_perim))
                   for v in (q, qb))
        # PR1's drain and source sit at VDD; with QB low both see gate-induced leakage
        read = 2 * float(d.pr.igidl(vdd - qb, vdd)) + float(d.pr.ijunc(vdd, *rbl_j) + d.pr.ijunc(vdd, *rwl_j))
        out["q1" if q_high else "q0"] = bl + well + read
    return out


def leak_6t(fits, peer, point=LEAK_POINT):
    """Standby current (A) of the 6T peer (WL low, BL and BLB at VDD), Q = 1; the other value is its mirror."""
    p, t, vdd = point.process, point.temp, point.vdd
    pg = fits.device("nfet", peer.pg.w, peer.pg.l, p, t)
    pd = fits.device("nfet", peer.pd.w, peer.pd.l, p, t)
    pu = fits.device("pfet", peer.pu.w, peer.pu.l, p, t)
    a_n, p_n = peer_junction(peer.pd.w)
    a_g, p_g = peer_junction(peer.pg.w)
    a_u, p_u = peer_junction(peer.pu.w)
    # Q = VDD, QB = 0: PU2, PD1 and PG2 are off across the full supply
    channel = float(pu.ich(0.0, vdd) + pd.ich(0.0, vdd) + pg.ich(0.0, vdd))
    gidl = float(pu.igidl(vdd, vdd) + pd.igidl(vdd, vdd) + 3 * pg.igidl(vdd, vdd))   # PG1 at both ends, PG2 at BLB
    junctions = float(pd.ijunc(vdd, a_n, p_n) + 3 * pg.ijunc(vdd, a_g, p_g) + pu.ijunc(vdd, a_u, p_u))
    return channel + gidl + junctions
