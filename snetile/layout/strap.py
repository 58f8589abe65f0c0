"""The well-tap strap strap5ta and its variants."""

from .. import tech
from ..leaf import Leaf, Pin
from . import bit5ta
from .route import Canvas

FACE = bit5ta.IMP_EXT                 # 250: bitcell implants stop here
SUB_SWITCH = FACE + tech.IMP_S        # 630: where the substrate's implant turns to psdm
TAP_Y0 = SUB_SWITCH + tech.IMP_ENC_DIFF   # 755
TAP_H = tech.LICON + 2 * 60               # licon with 60 nm of tap above and below
TAP_LICON_Y = (2 * TAP_Y0 + TAP_H) // 2 // tech.GRID * tech.GRID    # centre of the tap licon row
# A P tap stops this short of a leaf's side edge: the neighbour's tap is then
# difftap.3 away, and at the block's edge the psdm, which runs to the edge,
# still encloses it by psd.5b.
TAP_END = tech.DIFF_S // 2
assert TAP_END >= tech.IMP_ENC_TAP and TAP_END % tech.GRID == 0


def geometry(s):
    g = bit5ta.geometry(s)
    H = TAP_Y0 + TAP_H + tech.IMP_ENC_DIFF + SUB_SWITCH
    return g, H


def rails(H):
    """(y0, y1) of the VSS and VDD met1 rails: clear of the bitcells' met1 pads (130 nm out) by m1.2."""
    lo = 130 + tech.M1_S
    hi = H - 130 - tech.M1_S
    mid = H // 2 // tech.GRID * tech.GRID
    return (lo, mid - 250), (mid + 250, hi)


def draw(cv, s, tie_columns, foot=False):
    g, H = geometry(s)
    T = tech
    hc = T.LICON // 2
    W = g.W
    nw0, nw1 = g.nw
    cv.rect("nwell", nw0, 0, nw1, H)
    # Implants.  Over the nwell the N tap's nsdm starts FACE in from each face,
    # where a bitcell's psdm (on its BL face) ends; over the substrate nsdm
    # runs from the face to SUB_SWITCH and so meets the nwell's nsdm along an
    # edge, never at a corner; the P taps' psdm lies between.
    cv.rect("nsdm", nw0, FACE, nw1, H - FACE)
    for x0, x1 in ((0, nw0), (nw1, W)):
        cv.rect("nsdm", x0, 0, x1, SUB_SWITCH)
        cv.rect("nsdm", x0, H - SUB_SWITCH, x1, H)
        cv.rect("psdm", x0, SUB_SWITCH, x1, H - SUB_SWITCH)
    t0, t1 = TAP_Y0, TAP_Y0 + TAP_H
    ty = TAP_LICON_Y
    vss, vdd = rails(H)
    # N tap in the nwell, li to the VDD rail.
    ntap = (nw0 + T.NWELL_ENC_NTAP, nw1 - T.NWELL_ENC_NTAP)
    cv.rect("tap", ntap[0], t0, ntap[1], t1)
    xs = _licon_row(ntap[0] + T.TAP_ENC_LICON + hc, ntap[1] - T.TAP_ENC_LICON - hc)
    for xc in xs:
        cv.licon(xc, ty)
    e = T.LI_ENC_LICON_2
    cv.rect("li", xs[0] - hc - e, ty - hc, xs[-1] + hc + e, ty + hc)
    for xc in xs:
        mc = (vdd[0] + vdd[1]) // 2 // T.GRID * T.GRID
        cv.rect("li", xc - hc, ty - hc, xc + hc, mc + hc)
        cv.mcon(xc, mc, m1_long_x=True)
    # P taps in the substrate on both sides, each TAP_END short of the cell edge.
    for x0, x1, inner in ((TAP_END, nw0 - T.PTAP_NWELL_S, "right"), (nw1 + T.PTAP_NWELL_S, W - TAP_END, "left")):
        cv.rect("tap", x0, t0, x1, t1)
        xs = _licon_row(x0 + T.TAP_ENC_LICON + hc, x1 - T.TAP_ENC_LICON - hc)
        for xc in xs:
            cv.licon(xc, ty)
        # the li bar runs to the cell edge so that it merges with the mirrored neighbour's (li.3)
        la = 0 if inner == "right" else xs[0] - hc - e
        lb = W if inner == "left" else xs[-1] + hc + e
        cv.rect("li", la, ty - hc, lb, ty + hc)
        for xc in xs:
            mc = (vss[0] + vss[1]) // 2 // T.GRID * T.GRID
            cv.rect("li", xc - hc, mc - hc, xc + hc, ty + hc)
            cv.mcon(xc, mc, m1_long_x=True)
    cv.rect("met1", 0, vss[0], W, vss[1])
    cv.rect("met1", 0, vdd[0], W, vdd[1])
    # The lowest strap (foot) takes a VSS stub down to the face at y = 0 on
    # the x = 0 edge, where the assist slice's VSS spine meets it (and the
    # mirrored neighbour's stub).  Over a bitcell row it would come within
    # m1.2 of the row's face pads, so no other strap has it.
    if foot:
        cv.rect("met1", 0, 0, STUB_W, vss[1])
    sx = rail_x(g)
    if tie_columns:
        # VDD up to the met3 line that the tiler runs over a frame column.
        vy = _mid(vdd)
        cv.via1(sx, vy, m1_long_x=True, m2_long_x=True)
        cv.via2(sx, vy)
    # met2 column lines pass through; a frame column's are tied to VSS.
    for name in bit5ta.COLUMN_PINS:
        cx = g.x[bit5ta.COLUMN_X[name]]
        bit5ta.column_line(cv, cx, 0, H)
        if tie_columns:
            cv.via1(cx, (vss[0] + vss[1]) // 2 // T.GRID * T.GRID, m1_long_x=True, m2_long_x=False)
    return g, H


STUB_W = 170          # as wide as the assist slice's VSS spine


def _mid(r):
    return (r[0] + r[1]) // 2 // tech.GRID * tech.GRID


def rail_x(g):
    """x of the VSS stub and of the VDD via stack: the free track between the GND1 and BL lines."""
    return _mid((g.x[bit5ta.COLUMN_X["GND1"]], g.x[bit5ta.COLUMN_X["BL"]]))


def _licon_row(a, b):
    """Licon centres from a to b, at least licon.2 apart, as many as fit."""
    pitch = tech.LICON + tech.LICON_S + 130
    if b < a:
        raise ValueError("no room for a tap contact")
    n = max(1, (b - a) // pitch + 1)
    if n == 1:
        return [(a + b) // 2 // tech.GRID * tech.GRID]
    step = (b - a) // (n - 1) // tech.GRID * tech.GRID
    return [a + i * step for i in range(n)]


def leaf(s, tie_columns=False, foot=False):
    g, H = geometry(s)
    vss, vdd = rails(H)
    pins = []
    for name in bit5ta.COLUMN_PINS:
        cx = g.x[bit5ta.COLUMN_X[name]]
        pins.append(Pin(name, "col", "met2", (cx - bit5ta.M2_HALF, 0, cx + bit5ta.M2_HALF, H)))
    pins.append(Pin("VDD", "global", "met1", (0, vdd[0], g.W, vdd[1])))
    pins.append(Pin("VSS", "global", "met1", (0, vss[0], g.W, vss[1])))
    if tie_columns:
        h = (tech.VIA2 // 2) + tech.M3_ENC_VIA2
        vx, vy = rail_x(g), _mid(vdd)
        pins.append(Pin("VDD3", "global", "met3", (vx - h, vy - h, vx + h, vy + h)))
    name = leaf_name(tie_columns, foot)
    ports = ["VDD", "VSS"] if tie_columns else [p.name for p in pins]
    return Leaf(name, g.W, H, pins, [], ports, notes={"tie_columns": tie_columns, "foot": foot})


def leaf_name(tie_columns, foot):
    return "strap5ta" + ("_foot" if foot else "") + ("_tie" if tie_columns else "")


VARIANTS = {leaf_name(t, f): (t, f) for t in (False, True) for f in (False, True)}
