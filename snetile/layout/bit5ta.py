"""The 5TA bitcell leaf bit5ta and its dummy variants."""

from dataclasses import dataclass

from .. import tech
from ..leaf import Device, Leaf, Pin
from .route import Canvas

MODES = ("live", "dummy_col", "dummy_row", "corner")     # variants, described in docs/cells.md


def _half(v):
    """Half of a length, rounded down to the grid."""
    return (v // 2) // tech.GRID * tech.GRID


@dataclass(frozen=True)
class Geo5TA:
    """Every coordinate of the 5TA tile, in nm, computed from the sizes."""

    W: int
    H: int
    n1: tuple       # (x0, x1) of each diffusion stripe
    n2: tuple
    p1: tuple
    p2: tuple
    n3: tuple
    nw: tuple       # nwell (x0, x1)
    gw: tuple       # WLB gate (y0, y1)
    p_int: int      # y0 of the internal licon on P1 and P2
    p_top: int      # top of P1 and P2
    wlb_licon: int  # y0 of the WLB poly licon
    y_qb: int       # centre of the QB poly line
    y_q: int        # centre of the Q poly line
    n_low: dict     # y0 of the low licon of N1, N2, N3
    n_bot: dict     # bottom of N1, N2, N3
    m1_wlb: tuple   # (y0, y1) of the WLB met1 line
    m1_rwl: tuple   # (y0, y1) of the RWL met1 line
    rwl_mcon: int   # y centre of the RWL mcon
    x: dict         # x centres: N1, N2, P1, P2, N3 and BL (the met2 column lines)
    lengths: dict   # gate lengths: pg, pd, pr


def geometry(s):
    """Place every stripe and line of the tile for Sizes5TA `s`."""
    T = tech
    pg, pd, pr = s.pg, s.pd, s.pr
    hc = T.LICON // 2
    edge = T.POLY_EXT_DIFF + _half(T.POLY_S)           # end caps of mirrored neighbours stay poly.2 apart
    n1 = (edge, edge + pr.w)
    n2 = (n1[1] + T.DIFF_S, n1[1] + T.DIFF_S + pd.w)
    nw0 = n2[1] + T.NDIFF_NWELL_S
    p1 = (nw0 + T.NWELL_ENC_PDIFF, nw0 + T.NWELL_ENC_PDIFF + pg.w)
    p2 = (p1[1] + T.DIFF_S, p1[1] + T.DIFF_S + pg.w)
    nw1 = p2[1] + T.NWELL_ENC_PDIFF
    n3 = (nw1 + T.NDIFF_NWELL_S, nw1 + T.NDIFF_NWELL_S + pd.w)
    W = n3[1] + edge
    cx = {"N1": _mid(n1), "N2": _mid(n2), "P1": _mid(p1), "P2": _mid(p2), "N3": _mid(n3)}
    cx["BL"] = _mid((cx["P1"], cx["P2"]))

    # P stripes: BL contact centred on y = 0, WLB gate, internal contact.
    gw = (hc + T.LICON_GATE_S, hc + T.LICON_GATE_S + pg.l)
    p_int = gw[1] + T.LICON_GATE_S
    p_top = p_int + T.LICON + T.DIFF_ENC_LICON

    # WLB poly licon on the x = 0 edge.  The mirrored row below has the same
    # contact: its li pad (li.5 to left and right) stays li.3/2 off y = 0 and
    # its poly pad poly.2/2.
    wlb_licon = tech.snap(max(_half(T.LI_S), _half(T.POLY_S) + T.POLY_ENC_LICON))
    # N1 and N2 stay licon.14 above the WLB licon.  A dummy row also runs its
    # WLB-to-BL tie in li at the licon's height under N1 and N2, so their low
    # contacts' li pads keep li.3 from it.
    n_bot_min = wlb_licon + T.LICON + max(T.POLY_LICON_DIFF_S,
                                          T.LI_S + T.LI_ENC_LICON_2 - T.DIFF_ENC_LICON)

    # QB pad above P2: licon.9 + psdm.5a (235 nm) from the top of P2.
    y_qb = p_top + T.POLY_LICON_PDIFF_S + hc
    # N1 and N2 hang below the QB line: keep them above the WLB licon.
    for dev in (pr, pd):
        bot = y_qb - _half(dev.l) - T.LICON_GATE_S - T.LICON - T.DIFF_ENC_LICON
        if bot < n_bot_min:
            y_qb += tech.snap(n_bot_min - bot)
    qb_pad_top = y_qb + hc + T.POLY_ENC_LICON
    # The Q line passes over the QB pad and the Q pad over the QB line (poly.2).
    y_q = tech.snap(max(qb_pad_top + T.POLY_S + _half(T.POLY_W),
                        y_qb + _half(T.POLY_W) + T.POLY_S + T.POLY_ENC_LICON + hc))
    g3 = (y_q - _half(pd.l), y_q - _half(pd.l) + pd.l)
    # The top contacts sit on y = H; the Q pad keeps poly.2/2 from it, since the
    # mirrored row above has its own Q pad there.
    H = max(g3[1] + T.LICON_GATE_S + hc, y_q + hc + T.POLY_ENC_LICON + _half(T.POLY_S))

    n_low, n_bot = {}, {}
    for name, dev, yc in (("N1", pr, y_qb), ("N2", pd, y_qb), ("N3", pd, y_q)):
        n_low[name] = yc - _half(dev.l) - T.LICON_GATE_S - T.LICON
        n_bot[name] = n_low[name] - T.DIFF_ENC_LICON

    # met1 rows: WLB just above the BL pads, RWL from there to the top pads.
    pad_half = _half(T.VIA) + T.M1_ENC_VIA                    # the via pad's short half
    m1_wlb = (pad_half + T.M1_S, pad_half + T.M1_S + T.MCON + 2 * T.M1_ENC_MCON)
    m1_rwl = (m1_wlb[1] + T.M1_S, H - pad_half - T.M1_S)
    rwl_mcon = max(m1_rwl[0] + T.M1_ENC_MCON, n_low["N1"]) + hc
    return Geo5TA(W=W, H=H, n1=n1, n2=n2, p1=p1, p2=p2, n3=n3, nw=(nw0, nw1), gw=gw,
                  p_int=p_int, p_top=p_top, wlb_licon=wlb_licon, y_qb=y_qb, y_q=y_q,
                  n_low=n_low, n_bot=n_bot, m1_wlb=m1_wlb, m1_rwl=m1_rwl,
                  rwl_mcon=rwl_mcon, x=cx, lengths={"pg": pg.l, "pd": pd.l, "pr": pr.l})


def _mid(r):
    return (r[0] + r[1]) // 2 // tech.GRID * tech.GRID


def draw(cv, g, mode):
    """Draw the tile (or a dummy variant) of geometry `g` into Canvas `cv`."""
    if mode not in MODES:
        raise ValueError(f"unknown 5TA mode {mode}")
    T = tech
    hc = T.LICON // 2
    x = g.x
    row_lines = mode in ("live", "dummy_col")

    # Wells and implants.
    nw_ext = FACE_REACH      # covers the P stripes' shared end
    cv.rect("nwell", g.nw[0], -nw_ext, g.nw[1], g.H + nw_ext)
    cv.rect("psdm", g.nw[0], -IMP_EXT, g.nw[1], g.p_top + T.IMP_ENC_DIFF)
    nb = min(g.n_bot.values()) - T.IMP_ENC_DIFF
    cv.rect("nsdm", 0, nb, g.nw[0], g.H + IMP_EXT)
    cv.rect("nsdm", g.nw[1], nb, g.W, g.H + IMP_EXT)

    # Diffusion stripes.
    shared = FACE_DIFF
    for p in (g.p1, g.p2):
        cv.rect("diff", p[0], -shared, p[1], g.p_top)
    for name, n in (("N1", g.n1), ("N2", g.n2), ("N3", g.n3)):
        cv.rect("diff", n[0], g.n_bot[name], n[1], g.H + shared)

    # BL contacts on y = 0 and their li bar, mcon, via, met2 line.
    for c in (x["P1"], x["P2"]):
        cv.licon(c, 0)
    e = T.LI_ENC_LICON_2
    cv.rect("li", x["P1"] - hc - e, -hc, x["P2"] + hc + e, hc)
    _column_stack(cv, x["BL"], 0)

    # Top contacts on y = H: RBL, GND1, GND2.
    for name in ("N1", "N2", "N3"):
        c = cv.licon(x[name], g.H)
        cv.li_pad(c, vertical=False)
        _column_stack(cv, x[name], g.H)
    for name in COLUMN_PINS:
        column_line(cv, g.x[COLUMN_X[name]], 0, g.H)

    # Internal contacts.
    for name in ("P1", "P2"):
        cv.licon(x[name], g.p_int + hc)
    for name in ("N1", "N2", "N3"):
        cv.licon(x[name], g.n_low[name] + hc)

    # WLB poly line and its contact.
    if row_lines:
        cv.rect("poly", 0, g.gw[0], g.W, g.gw[1])
        wx = 0
    else:
        cut = _half(T.POLY_S)
        cv.rect("poly", cut, g.gw[0], g.W - cut, g.gw[1])
        wx = cut + T.POLY_ENC_LICON_2 + hc
    wy = g.wlb_licon + hc
    n = T.NPC_ENC_LICON
    if mode != "dummy_col":
        # A dummy column draws no WLB contact: its poly line is joined to its
        # live neighbour's, and a contact of its own would stand out of the
        # block where the column is mirrored with its x = 0 face outside.
        cv.poly_contact(wx, wy, long_x=True, li_vertical=False)
        # npc.2: reach y = 0 so that this npc and the mirrored row's merge; a
        # cut pad's npc reaches x = 0, where the mirrored neighbour's meets it.
        cv.rect("npc", wx - hc - n if mode == "live" else 0, 0, wx + hc + n, wy + hc + n)
    if row_lines:
        if mode == "live":
            cv.rect("li", wx - hc - e, g.wlb_licon, wx + hc + e, g.m1_wlb[1] - T.M1_ENC_MCON)
            cv.mcon(wx, _mid(g.m1_wlb), m1_long_x=True)
        cv.rect("met1", 0, g.m1_wlb[0], g.W, g.m1_wlb[1])
    else:
        # Tie WLB to BL: along y just above the BL bar, then down into the bar.
        xl = x["P1"] - hc - T.LI_S - T.LI_W            # keep li.3 from the Q stack on P1
        cv.rect("li", wx - hc - e, g.wlb_licon, xl + T.LI_W, g.wlb_licon + T.LICON)
        cv.rect("li", xl, -hc, xl + T.LI_W, g.wlb_licon + T.LICON)
        cv.rect("li", xl, -hc, x["P1"], hc)

    # QB poly: PR1 gate on N1, PD1 gate on N2, over P1 to its pad above P2.
    lmin = min(g_l(g, "pr"), g_l(g, "pd"))
    cv.rect("poly", g.n1[0] - T.POLY_EXT_DIFF, g.y_qb - _half(g_l(g, "pr")),
            g.n1[1] + T.POLY_EXT_DIFF, g.y_qb - _half(g_l(g, "pr")) + g_l(g, "pr"))
    cv.rect("poly", g.n1[1], g.y_qb - _half(lmin), g.n2[0], g.y_qb - _half(lmin) + lmin)
    cv.rect("poly", g.n2[0] - T.POLY_EXT_DIFF, g.y_qb - _half(g_l(g, "pd")),
            g.n2[1] + T.POLY_EXT_DIFF, g.y_qb - _half(g_l(g, "pd")) + g_l(g, "pd"))
    cv.rect("poly", g.n2[1], g.y_qb - _half(T.POLY_W), x["P2"], g.y_qb - _half(T.POLY_W) + T.POLY_W)
    cv.poly_contact(x["P2"], g.y_qb, long_x=True, li_vertical=True)
    # Q poly: pad above P1, over P2 and the QB pad, PD2 gate on N3.
    cv.rect("poly", x["P1"], g.y_q - _half(T.POLY_W), g.n3[0], g.y_q - _half(T.POLY_W) + T.POLY_W)
    cv.rect("poly", g.n3[0] - T.POLY_EXT_DIFF, g.y_q - _half(g_l(g, "pd")),
            g.n3[1] + T.POLY_EXT_DIFF, g.y_q - _half(g_l(g, "pd")) + g_l(g, "pd"))
    cv.poly_contact(x["P1"], g.y_q, long_x=True, li_vertical=False)   # li.3 to the mirrored row above
    cv.rect("npc", x["P1"] - hc - n, g.y_q - hc - n, x["P1"] + hc + n, g.H)  # npc.2: merge with the row above

    # Q li: N2 low contact, P1 internal contact, Q pad.
    n2l = g.n_low["N2"]
    cv.rect("li", x["N2"] - hc, n2l - e, x["N2"] + hc, n2l + T.LICON + e)
    cv.rect("li", x["N2"] - hc, n2l, x["P1"] + hc, n2l + T.LICON)
    cv.rect("li", x["P1"] - hc, g.p_int - e, x["P1"] + hc, g.y_q + hc)
    # QB li: P2 internal contact, QB pad, N3 low contact (li.5 left and right:
    # the top contact's pad is too near above and below).
    n3l = g.n_low["N3"]
    cv.rect("li", x["P2"] - hc, g.p_int - e, x["P2"] + hc, max(g.y_qb + hc + e, n3l + T.LICON))
    cv.rect("li", x["P2"] - hc, n3l, x["N3"] + hc + e, n3l + T.LICON)
    # RWL li on N1's low contact.
    n1l = g.n_low["N1"]
    if row_lines:
        top = max(n1l + T.LICON + e, g.rwl_mcon + hc)
        cv.rect("li", x["N1"] - hc, n1l - e, x["N1"] + hc, top)
        cv.mcon(x["N1"], g.rwl_mcon, m1_long_x=True)
        cv.rect("met1", 0, g.m1_rwl[0], g.W, g.m1_rwl[1])
    else:
        cv.rect("li", x["N1"] - hc, n1l - e, x["N1"] + hc, g.H)      # RWL tied to RBL
    if mode != "live":
        cv.rect("li", x["N2"] - hc, n2l - e, x["N2"] + hc, g.H)      # Q tied to GND1
        cv.rect("li", x["N3"] - hc, n3l, x["N3"] + hc, g.H)          # QB tied to GND2


FACE_DIFF = tech.LICON // 2 + tech.DIFF_ENC_LICON   # 125: diffusion of a face contact beyond the tile
FACE_REACH = FACE_DIFF + tech.NWELL_ENC_PDIFF        # 305: nwell beyond the tile, the farthest shape
IMP_EXT = 250   # implant beyond a shared row edge: the shared diffusion (125) plus nsd.5a/psd.5a (125)


def g_l(g, dev):
    return g.lengths[dev]


def _column_stack(cv, cx, cy):
    """mcon, met1 pad and via from a contact's li up to its met2 column line."""
    cv.mcon(cx, cy, m1_long_x=True)
    cv.via1(cx, cy, m1_long_x=True, m2_long_x=False)


M2_HALF = 130   # half width of a met2 column line: the via (150) with m2.4 (55) each side


def column_line(cv, cx, y0, y1):
    """A met2 column line at x = cx from y0 to y1."""
    return cv.rect("met2", cx - M2_HALF, y0, cx + M2_HALF, y1)


COLUMN_PINS = ("BL", "RBL", "GND1", "GND2")
COLUMN_X = {"BL": "BL", "RBL": "N1", "GND1": "N2", "GND2": "N3"}


def devices(s, mode="live"):
    """The device list of the tile in `mode`, with its local net names."""
    net = {"Q": "Q", "QB": "QB", "RWL": "RWL", "WLB": "WLB"}
    if mode != "live":
        net["Q"], net["QB"] = "GND1", "GND2"
    if mode in ("dummy_row", "corner"):
        net["RWL"], net["WLB"] = "RBL", "BL"
    q, qb, rwl, wlb = net["Q"], net["QB"], net["RWL"], net["WLB"]
    inner, edge = junctions(geometry(s))
    return [
        Device("PG1", "pfet", d=q, g=wlb, s="BL", b="VDD", w=s.pg.w, l=s.pg.l, **_owned(inner["P1"], edge["P1"])),
        Device("PG2", "pfet", d=qb, g=wlb, s="BL", b="VDD", w=s.pg.w, l=s.pg.l, **_owned(inner["P2"], edge["P2"])),
        Device("PD1", "nfet", d=q, g=qb, s="GND1", b="VSS", w=s.pd.w, l=s.pd.l, **_owned(inner["N2"], edge["N2"])),
        Device("PD2", "nfet", d=qb, g=q, s="GND2", b="VSS", w=s.pd.w, l=s.pd.l, **_owned(inner["N3"], edge["N3"])),
        Device("PR1", "nfet", d="RBL", g=qb, s=rwl, b="VSS", w=s.pr.w, l=s.pr.l, **_owned(edge["N1"], inner["N1"])),
    ]


def junctions(g):
    """Area (nm2) and perimeter (nm) of each stripe's two diffusions, as two dicts: inner and edge.

    Every stripe holds one gate.  Its edge side is the contact on a row edge,
    which the mirrored neighbour row shares.  Each device owns the diffusion
    up to the tile edge, and that edge is left out of its perimeter, so the two
    halves add up to the drawn region.  The gate edge is counted (permod = 1),
    as Magic counts it.
    """
    def side(w, length, at_edge):
        return w * length, w + 2 * length + (0 if at_edge else w)

    inner, edge = {}, {}
    # P stripes: BL from y = 0 up to the WLB gate, Q or QB above it.
    for name, (x0, x1) in (("P1", g.p1), ("P2", g.p2)):
        inner[name] = side(x1 - x0, g.p_top - g.gw[1], False)
        edge[name] = side(x1 - x0, g.gw[0], True)
    # N stripes: Q, QB or RWL below the gate, RBL, GND1 or GND2 from it up to y = H.
    for name, (x0, x1), dev, yc in (("N1", g.n1, "pr", g.y_qb), ("N2", g.n2, "pd", g.y_qb),
                                    ("N3", g.n3, "pd", g.y_q)):
        gate0 = yc - _half(g_l(g, dev))
        inner[name] = side(x1 - x0, gate0 - g.n_bot[name], False)
        edge[name] = side(x1 - x0, g.H - gate0 - g_l(g, dev), True)
    return inner, edge


def _owned(drain, source):
    return {"drain_area": drain[0], "drain_perimeter": drain[1],
            "source_area": source[0], "source_perimeter": source[1]}


LEAF_NAMES = {"live": "bit5ta", "dummy_col": "edge5ta_col", "dummy_row": "edge5ta_row", "corner": "corner5ta"}


def leaf(s, mode="live"):
    """The Leaf record (no cell yet) of the tile in `mode`."""
    g = geometry(s)
    hw = M2_HALF
    pins = []
    for name in COLUMN_PINS:
        cx = g.x[COLUMN_X[name]]
        pins.append(Pin(name, "col", "met2", (cx - hw, 0, cx + hw, g.H)))
    if mode in ("live", "dummy_col"):
        pins.append(Pin("WLB", "row", "met1", (0, g.m1_wlb[0], g.W, g.m1_wlb[1])))
        pins.append(Pin("RWL", "row", "met1", (0, g.m1_rwl[0], g.W, g.m1_rwl[1])))
    if mode == "live":
        hc = tech.LICON // 2
        pins.append(Pin("Q", "node", "li", (g.x["P1"] - hc, g.p_int, g.x["P1"] + hc, g.p_int + tech.LICON)))
        pins.append(Pin("QB", "node", "li", (g.x["P2"] - hc, g.p_int, g.x["P2"] + hc, g.p_int + tech.LICON)))
    ports = [p.name for p in pins] + ["VDD", "VSS"]
    return Leaf(LEAF_NAMES[mode], g.W, g.H, pins, devices(s, mode), ports,
                notes={"mode": mode, "geometry": g})


