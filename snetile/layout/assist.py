"""The column ground-switch slice assist5ta."""

from dataclasses import dataclass

from .. import sizes, tech
from ..leaf import Device, Leaf, Pin
from . import bit5ta, mos, strap

HC = tech.LICON // 2
ORDER = ("M4", "M3", "M2", "M1")                    # up the column
GATE = {"M1": "W1", "M2": "GND1", "M3": "GND2", "M4": "W0"}
DRAIN = {"M1": "GND1", "M2": "GND1", "M3": "GND2", "M4": "GND2"}
SIDE = {"M4": "right", "M3": "left", "M2": "right", "M1": "left"}
PORTS = ["BL", "RBL", "GND1", "GND2", "W0", "W1", "VSS"]
SPINE_W = 170          # VSS met1 spine inside the column; the mirrored neighbour adds as much


def _half(v):
    return (v // 2) // tech.GRID * tech.GRID


@dataclass(frozen=True)
class GeoAssist:
    """Every coordinate of the slice, in nm, computed from the sizes."""

    W: int
    H: int
    nf: dict                # fingers of each device
    fw: int                 # finger width
    fw_max: int             # widest finger the column holds
    total: dict             # width drawn of each device, nf * fw
    row: mos.Row
    first: dict             # index of each device's first gate in the row
    pad_gate: dict          # the gate each device's comb contact sits on
    tap: tuple              # ptap (y0, y1)
    imp: int                # y where psdm (below) turns to nsdm (above)
    rail: tuple             # VSS met1 rail (y0, y1)
    spine: tuple            # VSS met1 spine (x0, x1)
    pad_x: dict             # x of the comb contacts, left and right
    comb_x: dict            # (x0, x1) of the poly combs, left and right
    nw: tuple               # (x0, x1) of the strap's nwell above the top face
    diff_top: int
    w1_y: int               # y of the li track, mcon and via from M1's comb to the W1 line
    w1_cut: tuple           # (x0, x1) where the top source strip has no met1, under the W1 via
    x: dict                 # x of the met2 lines
    lines: dict             # (y0, y1) of the met2 lines


def geometry(s):
    """Place the row, combs, rails and lines of the slice for Sizes5TA `s`."""
    T = tech
    g5 = bit5ta.geometry(s)
    W = g5.W
    sw = s.sw
    x = {name: g5.x[bit5ta.COLUMN_X[name]] for name in bit5ta.COLUMN_PINS}
    hm = bit5ta.M2_HALF

    # Comb contacts: licon on poly with its npc (licon.15) kept npc.2/2 from the
    # column edge, and its poly pad poly.2/2, as the mirrored neighbour's are.
    pad_in = max(_half(T.NPC_S) + T.NPC_ENC_LICON, _half(T.POLY_S) + T.POLY_ENC_LICON_2) + HC
    pad_x = {"left": pad_in, "right": W - pad_in}
    ext = T.POLY_ENC_LICON_2 + HC                       # pad half width: licon.8a on the sides
    comb_x = {k: (c - ext, c + ext) for k, c in pad_x.items()}
    # Diffusion: licon.14 from both pads; licon.4 from their npc.
    dx0 = max(pad_x["left"] + HC + T.POLY_LICON_DIFF_S,
              pad_x["left"] + HC + T.NPC_ENC_LICON + T.LICON_NPC_S - mos.SIDE_ENC)
    dx1_max = pad_x["right"] - HC - T.POLY_LICON_DIFF_S
    # The diodes are drawn in the switches' fingers; the sd strips alternate across the device
    # boundaries, so both counts must have the same parity.
    nf_sw, fw = mos.split(sw.w, dx1_max - dx0)
    dio = s.dio
    if dio.l != sw.l or dio.w % fw or (dio.w // fw - nf_sw) % 2:
        raise sizes.SizeError(f"dio {dio.w}/{dio.l} nm is not a count of the switches' {fw}/{sw.l} nm fingers "
                              f"of the same parity as their {nf_sw}")
    nf = {"M1": nf_sw, "M4": nf_sw, "M2": dio.w // fw, "M3": dio.w // fw}

    # W1 line between GND1 and BL, W0 line between BL and GND2, each m2.2 from
    # its neighbours; W1's via pad is wider (m2.5 across the line).
    wp = T.VIA // 2 + T.M2_ENC_VIA_2
    for name, a, b, half in (("W1", "GND1", "BL", wp), ("W0", "BL", "GND2", hm)):
        lo, hi = x[a] + hm + T.M2_S + half, x[b] - hm - T.M2_S - half
        if hi < lo:
            raise ValueError(f"no room for the {name} line between {a} and {b} in a {W} nm column")
        x[name] = (lo + hi) // 2 // T.GRID * T.GRID

    # y: ptap at the bottom inside its psdm, then the row.
    tap = (T.IMP_ENC_TAP, T.IMP_ENC_TAP + T.LICON + 2 * T.DIFF_ENC_LICON)
    imp = tap[1] + T.IMP_ENC_TAP
    dy0 = max(tap[1] + T.DIFF_S, imp + T.IMP_ENC_DIFF)
    gates, sd, first = [], ["VSS"], {}
    for dev in ORDER:
        first[dev] = len(gates)
        for _ in range(nf[dev]):
            gates.append(GATE[dev])
            sd.append(DRAIN[dev] if len(gates) % 2 else "VSS")
    row = mos.plan(gates, sd, sw.l, fw, dy0 + mos.END_ENC + HC, dx0, axis="y")
    pad_gate = {dev: first[dev] + nf[dev] // 2 for dev in ORDER}
    pad_gate["M4"] = first["M4"]                        # next to the W0 route on the bottom strip
    pad_gate["M1"] = first["M1"] + nf["M1"] - 1         # next to the W1 track above the row

    tapc = (tap[0] + tap[1]) // 2
    rail = (0, tapc + HC + T.M1_ENC_MCON_2)
    diff_top = row.diff_u()[1]
    # W1: an li track li.3 above the top source strip's li, from M1's comb
    # contact to an mcon and via under the W1 line.  The top face lies on its
    # via pads, which also keeps difftap.9 from the strap's nwell.
    u_top = row.contact_u(len(sd) - 1)
    w1_y = u_top + HC + T.LI_S + HC
    pad_h = T.VIA // 2 + T.M1_ENC_VIA                   # via pads: 55 nm along y, 85 across
    H = tech.snap(max(w1_y + pad_h, diff_top + T.NDIFF_NWELL_S))
    # The top source strip's met1 (m1.2) keeps clear of the W1 via pad.
    w1_cut = (x["W1"] - wp - T.M1_S, x["W1"] + wp + T.M1_S)

    via_top = T.VIA // 2 + T.M2_ENC_VIA_2               # met2 past a via where a line ends
    lines = {"BL": (0, H), "RBL": (0, H)}
    for name in ("GND1", "GND2"):
        ys = [row.contact_u(i) for i, n in enumerate(sd) if n == name]
        lines[name] = (min(ys) - via_top, H)
    lines["W0"] = (0, row.u0 + via_top)
    lines["W1"] = (0, w1_y + pad_h)
    return GeoAssist(W=W, H=H, nf=nf, fw=fw, fw_max=dx1_max - dx0,
                     total={dev: n * fw for dev, n in nf.items()}, row=row, first=first,
                     pad_gate=pad_gate, tap=tap, imp=imp, rail=rail, spine=(0, SPINE_W),
                     pad_x=pad_x, comb_x=comb_x, nw=g5.nw, diff_top=diff_top, w1_y=w1_y,
                     w1_cut=w1_cut, x=x, lines=lines)


def draw(cv, s):
    """Draw the slice for Sizes5TA `s` into Canvas `cv`; returns its geometry."""
    T = tech
    g = geometry(s)
    row, W, H = g.row, g.W, g.H
    e = T.LI_ENC_LICON_2

    # Implants: psdm over the tap, nsdm over the row, both full width so that
    # they merge with the mirrored neighbour's; nsdm meets the strap's at y = H.
    cv.rect("psdm", 0, 0, W, g.imp)
    # Over the substrate nsdm runs to the face and meets the strap's.  Under the
    # strap's nwell the strap's nsdm starts FACE (250 nm) up, so the row's
    # nsdm stops at nsd.5a past the diffusion, nsd.2 clear of it, and the
    # face there has no implant.
    nw0, nw1 = g.nw
    top = g.diff_top + T.IMP_ENC_DIFF
    if H - top + strap.FACE < T.IMP_S:
        raise ValueError("no room for nsd.2 under the strap's nwell")
    cv.rect("nsdm", 0, g.imp, W, top)
    cv.rect("nsdm", 0, top, nw0, H)
    cv.rect("nsdm", nw1, top, W, H)

    # ptap row and VSS rail.
    tap_end = strap.TAP_END
    cv.rect("tap", tap_end, g.tap[0], W - tap_end, g.tap[1])
    tapc = (g.tap[0] + g.tap[1]) // 2
    xs = mos.fill(tap_end + T.TAP_ENC_LICON + HC, W - tap_end - T.TAP_ENC_LICON - HC, T.LICON + T.LICON_S)
    for xc in xs:
        cv.licon(xc, tapc)
    cv.rect("li", 0, tapc - HC, W, tapc + HC)          # VSS: merges with the neighbour's
    for xc in mos.fill(xs[0], xs[-1], T.MCON + T.MCON_S):
        cv.rect("mcon", xc - HC, tapc - HC, xc + HC, tapc + HC)
    cv.rect("met1", 0, g.rail[0], W, g.rail[1])

    # The row: each gate reaches across to its device's comb.
    gate_v = []
    for i in range(len(row.gates)):
        dev = _device_of(g, i)
        c0, c1 = g.comb_x[SIDE[dev]]
        if SIDE[dev] == "left":
            gate_v.append((c0, row.v1 + T.POLY_EXT_DIFF))
        else:
            gate_v.append((row.v0 - T.POLY_EXT_DIFF, c1))
    # The bottom and top source strips get their met1 below.
    last = len(row.sd) - 1
    mos.draw(cv, row, gate_v=gate_v, met1=set(range(1, last)))

    # Combs: a poly bar over each device's gates in its margin.
    for dev in ORDER:
        c0, c1 = g.comb_x[SIDE[dev]]
        y0 = row.gate_u(g.first[dev])[0]
        y1 = row.gate_u(g.first[dev] + g.nf[dev] - 1)[1]
        cv.rect("poly", c0, y0, c1, y1)

    # Sources: every VSS strip's met1 runs left onto the spine, but the bottom
    # strip's, whose lane carries W0: that strip reaches the tap's li instead.
    m0, m1 = row.m1_v()
    hs = HC + T.M1_ENC_MCON
    src = [row.contact_u(i) for i, n in enumerate(row.sd) if n == "VSS"]
    for u in src[1:-1]:
        cv.rect("met1", g.spine[0], u - hs, m1, u + hs)
    # The spine runs up to the top face, where it meets the strap's VSS stub.
    cv.rect("met1", g.spine[0], 0, g.spine[1], g.H)
    li0, li1 = row.li_v()
    cv.rect("li", li0, tapc, li1, row.u0)
    # The top source strip: met1 left and right of the W1 via, joined by its li.
    u = src[-1]
    end = HC + T.M1_ENC_MCON_2
    left, right, right_x0 = top_strip_mcons(g)
    for v in left + right:
        cv.rect("mcon", v - HC, u - HC, v + HC, u + HC)
    cv.rect("met1", g.spine[0], u - hs, left[-1] + end, u + hs)
    if right:
        cv.rect("met1", right_x0, u - hs, right[-1] + end, u + hs)

    # Drains: a via on each strip up to its ground's line (via.5a along the strip).
    for i, n in enumerate(row.sd):
        if n in ("GND1", "GND2"):
            u, xc = row.contact_u(i), g.x[n]
            _via(cv, xc, u, m1_long_x=False)
            a = xc - T.VIA // 2 - T.M1_ENC_VIA
            b = xc + T.VIA // 2 + T.M1_ENC_VIA
            cv.rect("met1", min(a, m0), u - hs, max(b, m1), u + hs)

    # Diode gates (M3, M2): comb contact on one gate, li to the drain beside it.
    for dev in ("M3", "M2"):
        k = g.pad_gate[dev]
        yg = row.gate_mid(k)
        cx = g.pad_x[SIDE[dev]]
        _comb_contact(cv, cx, yg)
        d = k if row.sd[k] == DRAIN[dev] else k + 1
        yd = row.contact_u(d)
        lo, hi = sorted((yd, yg))
        # li from the licon to the drain strip, li.5 past the licon on the far side
        cv.rect("li", cx - HC, lo - HC - (e if lo == yg else 0), cx + HC, hi + HC + (e if hi == yg else 0))
        li0, li1 = row.li_v()
        cv.rect("li", min(cx - HC, li0), yd - HC, max(cx + HC, li1), yd + HC)

    # M4: comb contact on its bottom gate, li down to an mcon on the bottom
    # strip's lane, met1 along the lane to the via under the W0 line.
    yg = row.gate_mid(g.pad_gate["M4"])
    cx, u, xv = g.pad_x["right"], row.u0, g.x["W0"]
    _comb_contact(cv, cx, yg)
    cv.rect("li", cx - HC, u - HC, cx + HC, yg + HC + e)
    cv.rect("mcon", cx - HC, u - HC, cx + HC, u + HC)
    pad = T.VIA // 2 + T.M1_ENC_VIA_2                   # via.5a at the lane's far end
    cv.rect("met1", xv - pad, u - T.VIA // 2 - T.M1_ENC_VIA, cx + HC + T.M1_ENC_MCON_2,
            u + T.VIA // 2 + T.M1_ENC_VIA)
    _via(cv, xv, u, m1_long_x=True)

    # M1: comb contact on its top gate, li up beside the diffusion and along
    # the track above it to the mcon and via under the W1 line.
    yg = row.gate_mid(g.pad_gate["M1"])
    cx, yt, xw = g.pad_x["left"], g.w1_y, g.x["W1"]
    _comb_contact(cv, cx, yg)
    cv.rect("li", cx - HC, yg - HC - e, cx + HC, yt + HC)
    cv.rect("li", cx - HC, yt - HC, xw + HC, yt + HC)
    cv.rect("mcon", xw - HC, yt - HC, xw + HC, yt + HC)
    cv.via1(xw, yt, m1_long_x=True, m2_long_x=True)

    # met2 lines.
    for name, (y0, y1) in g.lines.items():
        bit5ta.column_line(cv, g.x[name], y0, y1)
    return g


def top_strip_mcons(g):
    """The top source strip's mcons left and right of the W1 via, and where the right met1 starts.

    A right piece of one or two mcons can fall short of m1.6, so it grows
    left towards the via's m1.2 keep-out; where even that is too small, the
    right mcons are left out and the strip's li alone joins them.
    """
    T = tech
    end = HC + T.M1_ENC_MCON_2
    strip_h = 2 * (HC + T.M1_ENC_MCON)
    left = [v for v in g.row.mcon_v() if v + end <= g.w1_cut[0]]
    right = [v for v in g.row.mcon_v() if v - end >= g.w1_cut[1]]
    if not left:
        raise ValueError("no room for the top source strip's mcon left of the W1 via")
    if not right:
        return left, [], None
    x1 = right[-1] + end
    x0 = min(right[0] - end, x1 - tech.snap(-(-T.M1_AREA // strip_h)))
    if x0 < g.w1_cut[1]:
        return left, [], None
    return left, right, x0


def _device_of(g, i):
    for dev in reversed(ORDER):
        if i >= g.first[dev]:
            return dev
    raise IndexError(i)


def _comb_contact(cv, cx, cy):
    """Licon on a comb: poly pad licon.8a across, npc licon.15, li left to the caller."""
    T = tech
    c = cv.licon(cx, cy)
    e2, e1 = T.POLY_ENC_LICON_2, T.POLY_ENC_LICON
    cv.rect("poly", c[0] - e2, c[1] - e1, c[2] + e2, c[3] + e1)
    n = T.NPC_ENC_LICON
    cv.rect("npc", c[0] - n, c[1] - n, c[2] + n, c[3] + n)
    return c


def _via(cv, cx, cy, m1_long_x):
    """A via with met1 and met2 pads; met2 is the line's (m2.5 along it)."""
    return cv.via1(cx, cy, m1_long_x=m1_long_x, m2_long_x=False)


def devices(s):
    g = geometry(s)
    shares = mos.junctions(g.row)
    out = []
    for dev in ("M1", "M2", "M3", "M4"):
        owned = {"drain": [0, 0], "source": [0, 0]}
        for k in range(g.first[dev], g.first[dev] + g.nf[dev]):
            for column, share in ((k, shares[k][0]), (k + 1, shares[k][1])):
                side = owned["drain" if g.row.sd[column] == DRAIN[dev] else "source"]
                side[0] += share[0]
                side[1] += share[1]
        out.append(Device(dev, "nfet", d=DRAIN[dev], g=GATE[dev], s="VSS", b="VSS", w=g.total[dev], l=s.sw.l, nf=g.nf[dev],
                          drain_area=owned["drain"][0], drain_perimeter=owned["drain"][1],
                          source_area=owned["source"][0], source_perimeter=owned["source"][1]))
    return out


def leaf(s):
    """The Leaf record (no cell yet) of the slice."""
    g = geometry(s)
    hm = bit5ta.M2_HALF
    pins = [Pin(name, "col", "met2", (g.x[name] - hm, g.lines[name][0], g.x[name] + hm, g.lines[name][1]))
            for name in ("BL", "RBL", "GND1", "GND2", "W0", "W1")]
    pins.append(Pin("VSS", "global", "met1", (0, g.rail[0], g.W, g.rail[1])))
    notes = {"geometry": g, "fingers": g.nf, "finger_w": g.fw, "total_w": g.total}
    if g.total["M1"] != s.sw.w:
        notes["width"] = (f"sw.w {s.sw.w} nm has no grid-legal split into equal fingers of at most "
                          f"{g.fw_max} nm; drawn {g.nf['M1']} x {g.fw} = {g.total['M1']} nm per switch")
    return Leaf("assist5ta", g.W, g.H, pins, devices(s), list(PORTS), notes=notes)
