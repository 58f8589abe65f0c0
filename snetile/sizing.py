"""Device sizes of the leaf cells, and the hand analysis that chooses them."""

import json
import math
import os
import tomllib
from dataclasses import dataclass, fields, replace

import numpy as np

from . import signals, tech
from .char import butterfly
from .layout import assist, bit5ta


class SizeError(ValueError):
    """A size that the rules or the grid do not allow."""


class ModelError(ValueError):
    """A figure that the hand model cannot give."""


# Sizes, integers in nm

@dataclass(frozen=True)
class Dev:
    w: int
    l: int


@dataclass(frozen=True)
class Sizes5TA:
    """5TA bitcell and its column's ground-switch slice."""

    pg: Dev = Dev(450, 180)      # PG1, PG2: pfet, BL to Q/QB, gate WLB
    pd: Dev = Dev(800, 150)      # PD1, PD2: nfet, Q/QB to GND1/GND2
    pr: Dev = Dev(700, 150)      # PR1: nfet, RBL to RWL, gate QB
    sw: Dev = Dev(20000, 150)    # M1 to M4 of the assist slice, each in total

    def devices(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


@dataclass(frozen=True)
class Sizes6T:
    """The 6T peer: PG nfet (gate WL), PD nfet, PU pfet."""

    pg: Dev = Dev(600, 150)
    pd: Dev = Dev(900, 150)
    pu: Dev = Dev(450, 150)

    def devices(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


# Thesis sizes at 130 nm (Asymmetric High-Density Low Leakage SRAM Cells, Table 3.5)
START_5TA = Sizes5TA()
START_6T = Sizes6T()

# Chosen by the sizing study (scripts/sizing_study.py, docs/sizing.md)
CHOSEN_5TA = Sizes5TA(pg=Dev(1000, 180), pd=Dev(1000, 180), pr=Dev(420, 150))
PEER_6T = Sizes6T(pg=Dev(420, 150), pd=Dev(550, 150), pu=Dev(420, 150))

DEFAULT = {"5ta": CHOSEN_5TA}


def check(sizes):
    """Raise SizeError for a size below the rules or off the grid."""
    for name, dev in sizes.devices().items():
        for what, v in (("width", dev.w), ("length", dev.l)):
            if not isinstance(v, int) or isinstance(v, bool):
                raise SizeError(f"{name} {what} {v!r} is not a whole number of nm")
            if v <= 0:
                raise SizeError(f"{name} {what} {v} nm is not positive")
            if v % tech.GRID:
                raise SizeError(f"{name} {what} {v} nm is off the {tech.GRID} nm grid")
        if dev.w < tech.MOS_W_MIN:
            raise SizeError(f"{name} width {dev.w} nm is below {tech.MOS_W_MIN.rule} ({int(tech.MOS_W_MIN)} nm)")
        if dev.l < tech.MOS_L_MIN_N:
            raise SizeError(f"{name} length {dev.l} nm is below {tech.MOS_L_MIN_N.rule} ({int(tech.MOS_L_MIN_N)} nm)")
    return sizes


def parse_override(sizes, text):
    """Apply 'pd.w=0.42' style overrides (micrometres) to a Sizes record."""
    devs = sizes.devices()
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        try:
            key, val = item.split("=")
            dev, attr = key.strip().split(".")
            value_um = float(val)
        except ValueError:
            raise SizeError(f"size override {item!r} is not DEV.w=UM or DEV.l=UM")
        if dev not in devs or attr not in ("w", "l"):
            raise SizeError(f"size override {item!r} names no device size")
        nm = value_um * 1000.0
        if abs(nm - round(nm)) > 1e-6:
            raise SizeError(f"size override {item!r} is off the {tech.GRID} nm grid")
        devs[dev] = replace(devs[dev], **{attr: int(round(nm))})
    return replace(sizes, **devs)


# Conditions and the specification's limits

@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process} {self.vdd:g} V {self.temp:g} C"


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HOLD_POINTS = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.8) for t in (-40, 125))
HOLD_MID = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.8) for t in (0, 25, 50))
HOLD_CROSS = tuple(Point(p, v, t) for p in PROCESSES for v in (1.62, 1.7, 1.8) for t in (-20, 75, 100)) + \
    tuple(Point(p, 1.7, t) for p in PROCESSES for t in (-40, 0, 25, 50, 125))
LEAK_POINT = Point("tt", 1.8, 25)
WRITE_MARGIN_POINT = Point("sf", 1.62, -40)
READ_POINT = Point("ss", 1.62, 125)
WRITE_TIME_POINT = Point("ss", 1.62, 125)

LIMITS_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "signoff", "sram5ta.limits.toml")


def limits(path=LIMITS_PATH):
    """Row name -> (figure, min, max) from the locked specification."""
    try:
        with open(path, "rb") as f:
            spec = tomllib.load(f)
    except OSError as e:
        raise ModelError(f"cannot read the specification {path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise ModelError(f"{path}: {e}") from None
    rows = {}
    for row in spec.get("spec", []):
        rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    if not rows:
        raise ModelError(f"{path}: no [[spec]] rows")
    return rows


def worst(values):
    """(key, value) of the least value; the first such key on a tie."""
    if not values:
        raise ModelError("no values to take the worst of")
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def larger_state(leaks):
    """The larger standby current of the two stored values."""
    if not leaks:
        raise ModelError("no stored state was evaluated")
    return max(leaks.values())


def meets(value, lo=None, hi=None):
    """True when value lies inside the limit; a missing value never does."""
    if value is None or not math.isfinite(value):
        return False
    return (lo is None or value >= lo) and (hi is None or value <= hi)


# Standby bias, the variable of the signal table's standby row

@dataclass(frozen=True)
class Bias:
    wlb_offset: float = signals.WLB_STANDBY_OFFSET      # V below VDD on WLB in standby
    grounds: str = "vss" if signals.W_IDLE_LEVEL == signals.VDD else "diode"
    # "vss": idle W0 = W1 = VDD, M1 and M4 hold GND1 and GND2 at VSS; "diode": idle W0 = W1 = 0

    def __post_init__(self):
        if self.grounds not in ("vss", "diode"):
            raise ModelError(f"unknown standby ground bias {self.grounds!r}")
        if not 0.0 <= self.wlb_offset < 1.0:
            raise ModelError(f"standby WLB offset {self.wlb_offset} V is outside 0 to 1 V")


# Junctions and capacitances of the cell's nodes

EXT_UM = 0.29       # a diffusion's length from gate edge to its end: licon plus licon.11 and licon.5a
CAPS_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "caps.json")


def peer_diffusion(w_nm):
    """A 6T device's drain or source while no 6T leaf is drawn: EXT_UM past the gate, as a leaf
    device gives it (area nm2, perimeter nm with the gate edge)."""
    ext = int(round(EXT_UM * 1000))
    return w_nm * ext, 2 * (w_nm + ext)


def _peer_junction(w_nm):
    # um2 and um, the perimeter without the gate edge, as the junction model takes them
    area, perim = peer_diffusion(w_nm)
    return area * 1e-6, (perim - w_nm) * 1e-3


@dataclass(frozen=True)
class NodeJunction:
    """Diffusion area (um2) and perimeter (um) on a storage node, n and p sides."""

    n_area: float
    n_perim: float
    p_area: float
    p_perim: float


def node_junction(s):
    """The storage node's diffusions as the 5TA leaf draws them: PD's drain and PG's drain.

    Perimeters leave out the edge under the gate, as the junction model takes them."""
    devs = {d.name: d for d in bit5ta.devices(s, "live")}
    pd, pg = devs["PD1"], devs["PG1"]
    return NodeJunction(pd.drain_area * 1e-6, (pd.drain_perimeter - pd.w) * 1e-3,
                        pg.drain_area * 1e-6, (pg.drain_perimeter - pg.w) * 1e-3)


def read_junctions(s):
    """PR1's drain (RBL) and source (RWL) diffusions, (um2, um without the gate edge) each."""
    pr = {d.name: d for d in bit5ta.devices(s, "live")}["PR1"]
    return ((pr.drain_area * 1e-6, (pr.drain_perimeter - pr.w) * 1e-3),
            (pr.source_area * 1e-6, (pr.source_perimeter - pr.w) * 1e-3))


def load_caps(path=CAPS_PATH):
    try:
        with open(path) as f:
            data = json.load(f)
        kinds = data["kinds"]
        keys = ("gate_on_fF_um2", "gate_off_fF_um2", "overlap_fF_um", "junction_area_fF_um2",
                "junction_perim_fF_um")
        return {k: {name: float(kinds[k][name]) for name in keys} for k in ("nfet", "pfet")}
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise ModelError(f"cannot read the capacitance file {path}: {e}") from None


def _gate(caps, kind, dev):
    c = caps[kind]
    return 0.5 * (c["gate_on_fF_um2"] + c["gate_off_fF_um2"]) * dev.w * dev.l * 1e-6 * 1e-15


def _junction_cap(caps, kind, area_nm2, perim_nm, w_nm):
    """A diffusion's capacitance (F); its perimeter includes the gate edge, which the sidewall leaves out."""
    c = caps[kind]
    return (c["junction_area_fF_um2"] * area_nm2 * 1e-6 + c["junction_perim_fF_um"] * (perim_nm - w_nm) * 1e-3 +
            c["overlap_fF_um"] * w_nm * 1e-3) * 1e-15


def node_caps(s, caps, rows=16):
    """Capacitance (F) of Q, QB and one column ground (rows cells on it, with its switch and diode)."""
    devs = {d.name: d for d in bit5ta.devices(s, "live")}
    pd, pg = devs["PD1"], devs["PG1"]
    q = (_junction_cap(caps, "nfet", pd.drain_area, pd.drain_perimeter, pd.w) +
         _junction_cap(caps, "pfet", pg.drain_area, pg.drain_perimeter, pg.w) + _gate(caps, "nfet", s.pd))
    qb = q + _gate(caps, "nfet", s.pr)
    slice_devs = {d.name: d for d in assist.devices(s)}
    gnd = rows * _junction_cap(caps, "nfet", pd.source_area, pd.source_perimeter, pd.w)
    for name in ("M1", "M2"):
        m = slice_devs[name]
        gnd += _junction_cap(caps, "nfet", m.drain_area, m.drain_perimeter, m.w)
    gnd += _gate(caps, "nfet", Dev(s.sw.w, s.sw.l))            # M2's gate is its drain
    return {"q": q, "qb": qb, "gnd": gnd}


# Solving node voltages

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
            pair = (finger, g.nf)
            self._switches = dict.fromkeys(("M1", "M2", "M3", "M4"), pair)
            if self._m1_w is not None:
                self._switches["M1"] = (self._fits.device("nfet", self._m1_w, s.sw.l, p, t), 1)
        return self._switches

    def switch(self, name, vgs, vds):
        dev, nf = self.switches[name]
        return nf * dev.ich_signed(vgs, vds)

    def slice_currents(self, g1, g2, w1, w0):
        """(M2, M1, M3, M4) currents to VSS with the grounds at g1, g2 and the switch gates at w1, w0."""
        sw = self.switches
        if sw["M1"] is sw["M2"]:
            dev, nf = sw["M2"]
            return nf * dev.ich_signed(np.array([g1, w1, g2, w0]), np.array([g1, g1, g2, g2]))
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


# Standby leakage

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
    a_n, p_n = _peer_junction(peer.pd.w)
    a_g, p_g = _peer_junction(peer.pg.w)
    a_u, p_u = _peer_junction(peer.pu.w)
    # Q = VDD, QB = 0: PU2, PD1 and PG2 are off across the full supply
    channel = float(pu.ich(0.0, vdd) + pd.ich(0.0, vdd) + pg.ich(0.0, vdd))
    gidl = float(pu.igidl(vdd, vdd) + pd.igidl(vdd, vdd) + 3 * pg.igidl(vdd, vdd))   # PG1 at both ends, PG2 at BLB
    junctions = float(pd.ijunc(vdd, a_n, p_n) + 3 * pg.ijunc(vdd, a_g, p_g) + pu.ijunc(vdd, a_u, p_u))
    return channel + gidl + junctions


# Read

def read_current(fits, s, point=READ_POINT, qb=None):
    """PR1's current (A) with RBL at VDD, RWL at 0 and its gate QB at `qb` (VDD unless given)."""
    d = Devices(fits, s, point)
    v = point.vdd if qb is None else qb
    return float(d.pr.ich(v, point.vdd))


# Write margin: quasi-static trip of the word line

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


# Write time and column disturb: a fixed-step transient of the written cell and one victim

@dataclass(frozen=True)
class Timing:
    """Write pulse of the signal table, s: edges, W0/W1 lead and lag around WLB, WLB low time."""

    edge: float = signals.EDGE
    lead: float = signals.W_LEAD
    lag: float = signals.W_TRAIL
    pulse: float = signals.WRITE_PULSE
    relax: float = 100e-12      # after W0/W1 return high: the next write's lead starts from settled grounds


def _ramp(t, t0, edge, v0, v1):
    x = np.clip((t - t0) / edge, 0.0, 1.0)
    return v0 + (v1 - v0) * x


def column_transient(fits, s, point, writes=1, reading=None, op="write1", timing=Timing(), rows=16,
                     caps=None, dt=2e-12, bias=Bias(), m1_w=None):
    """Write `writes` rows of one column in turn with `op`, each starting from the opposite value,
    while a victim row holds that opposite value.

    Returns {'time': the first write's time from WLB's 50% edge to the Q/QB crossing (s, or the
    window's end if none), 'victim_margin': least (V(QB) - V(Q)) x sign of the victim over the run (V),
    'victim_end': its (Q, QB) after the last write}.
    """
    caps = load_caps() if caps is None else caps
    d = Devices(fits, s, point, m1_w)
    c = node_caps(s, caps, rows)
    vdd = point.vdd
    lowered = write_lines(op, reading)
    target_q_high = op == "write1"
    stby = vdd - bias.wlb_offset
    sign = -1.0 if target_q_high else 1.0            # the victim holds the value opposite to the write

    # nodes: written Q, written QB, GND1, GND2, victim Q, victim QB.  Edges start at the times
    # below and take `edge`; WLB's falling 50% point is edge / 2, and lead, pulse and lag are
    # measured between 50% points as in the signal table.
    w_fall = -timing.lead
    wlb_rise = timing.pulse
    w_rise = timing.pulse + timing.lag
    t_start = w_fall - timing.edge
    t_end = w_rise + timing.edge + timing.relax
    steps = int(round((t_end - t_start) / dt))
    victim = np.array([0.0, vdd]) if target_q_high else np.array([vdd, 0.0])
    least = float(sign * (victim[0] - victim[1]))
    first_time = None

    for k in range(writes):
        written = np.array([0.0, vdd]) if target_q_high else np.array([vdd, 0.0])
        y = np.array([written[0], written[1], 0.0, 0.0, victim[0], victim[1]])
        # cells still holding the victim's value follow the floating ground through their on PD
        followers = max(rows - 2 - k, 0)
        cg = np.array([c["gnd"], c["gnd"]])
        cg[0 if lowered == "W1" else 1] += followers * c["q"]
        cap = np.array([c["q"], c["qb"], cg[0], cg[1], c["q"], c["qb"]])
        crossed = None

        def deriv(t, y):
            wq, wqb, g1, g2, vq, vqb = y
            wlb = _ramp(t, 0.0, timing.edge, vdd, 0.0) if t < wlb_rise else _ramp(t, wlb_rise, timing.edge, 0.0, vdd)
            wl = _ramp(t, w_fall, timing.edge, vdd, 0.0) if t < w_rise else _ramp(t, w_rise, timing.edge, 0.0, vdd)
            w1 = wl if lowered == "W1" else vdd
            w0 = wl if lowered == "W0" else vdd
            gates = np.array([vdd - wlb, vdd - wlb, vdd - stby, vdd - stby])
            nodes = np.array([wq, wqb, vq, vqb])
            i_pg = d.pg.ich_signed(gates, vdd - nodes)
            grounds = np.array([g1, g2, g1, g2])
            pd_gate = np.array([wqb, wq, vqb, vq])
            i_pd = d.pd.ich_signed(pd_gate - grounds, nodes - grounds, grounds)
            sink = d.slice_currents(g1, g2, w1, w0)
            into = np.array([i_pg[0] - i_pd[0], i_pg[1] - i_pd[1],
                             i_pd[0] + i_pd[2] - sink[0] - sink[1],
                             i_pd[1] + i_pd[3] - sink[2] - sink[3],
                             i_pg[2] - i_pd[2], i_pg[3] - i_pd[3]])
            return into / cap

        t = t_start
        prev = y[0] - y[1]
        for _ in range(steps):
            k1 = deriv(t, y)
            k2 = deriv(t + dt / 2, y + dt / 2 * k1)
            k3 = deriv(t + dt / 2, y + dt / 2 * k2)
            k4 = deriv(t + dt, y + dt * k3)
            y = y + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += dt
            if not np.all(np.isfinite(y)):
                raise ModelError("the write transient diverged")
            diff = y[0] - y[1]
            if crossed is None and np.sign(diff) != np.sign(prev) and t > 0:
                # the crossing inside the step, by linear interpolation
                crossed = t - dt * diff / (diff - prev) - timing.edge / 2
            prev = diff
            least = min(least, float(sign * (y[4] - y[5])))
        victim = y[4:6].copy()
        if k == 0:
            first_time = crossed
    window = t_end - timing.edge / 2
    return {"time": window if first_time is None else first_time, "crossed": first_time is not None,
            "victim_margin": least, "victim_end": tuple(float(v) for v in victim)}


# The 6T peer: cell ratio and pull-up ratio by strong-inversion currents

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


# The joint search

@dataclass
class Candidate:
    s: Sizes5TA
    bias: Bias
    leak: float                 # A, the larger stored value, at LEAK_POINT
    ratio: float                # 6T peer's leakage over this
    hold: dict                  # Point -> snm (V), over the points searched
    area_um2: float
    writes: bool = True         # both writes flip the cell with WLB at the write target

    @property
    def hold_worst(self):
        return min(self.hold.values())

    @property
    def hold_worst_point(self):
        return min(self.hold, key=lambda p: self.hold[p])


def cell_area_um2(s):
    g = bit5ta.geometry(s)
    return g.W * g.H * 1e-6


def hold_points(fits, s, bias, points):
    """SNM (V) of the one-cell hold butterfly at each point."""
    return {pt: hold(fits, s, pt, bias, held=False)["snm"] for pt in points}


def leak_screen(fits, s, point, bias):
    """A lower bound (A) on the cell's standby current: the access device across the '0' node alone."""
    d = Devices(fits, s, point)
    vdd = point.vdd
    return float(d.pg.ich(bias.wlb_offset, vdd) + d.pg.igidl(vdd - bias.wlb_offset, vdd))


BOUND_POINT = Point("sf", 1.62, 25)     # where the margin is least for every design tried: searched first
RATIO_MARGIN = 0.10                     # design margin on the leakage ratio, for the extracted cell


def bounds(fits, peer_leak, pg, pd_sizes, offsets, ratio_target, pr=START_5TA.pr, sw=START_5TA.sw,
           bound=BOUND_POINT):
    """(margin at `bound`, sizes, bias, leakage) of every PD and offset with this PG that meets the ratio."""
    out = []
    for off in offsets:
        bias = Bias(wlb_offset=off)
        probe = Sizes5TA(pg=Dev(*pg), pd=Dev(*pd_sizes[0]), pr=pr, sw=sw)
        if peer_leak / leak_screen(fits, probe, LEAK_POINT, bias) < ratio_target:
            continue
        for pd in pd_sizes:
            s = Sizes5TA(pg=Dev(*pg), pd=Dev(*pd), pr=pr, sw=sw)
            try:
                leak = larger_state(leak_5ta(fits, s, LEAK_POINT, bias))
            except ModelError:
                continue
            if peer_leak / leak < ratio_target:
                continue
            out.append((hold(fits, s, bound, bias, held=False)["snm"], s, bias, leak))
    return out


WRITE_DESIGN_MARGIN = 0.10     # the hand model's write trip over ngspice's, and extraction


def write_target():
    """WLB level (V) at which a design must still write: the write_margin limit and its design margin."""
    return limits()["write_margin"][1] / 1000 * (1 + WRITE_DESIGN_MARGIN)


def writes_at(fits, s, v_wlb, point=WRITE_MARGIN_POINT, reading=None, flat=1e-3):
    """True when both writes flip the cell with WLB at v_wlb, i.e. the write margin is at least v_wlb."""
    return all(write_lobe(fits, s, point, op, reading, v_wlb) <= flat for op in ("write0", "write1"))


def branch_and_bound(fits, peer_leak, candidates, points=HOLD_POINTS + HOLD_MID, bound=BOUND_POINT, log=None,
                     write_v=None):
    """Run designs over every point in falling order of their margin at `bound`, which caps their worst
    margin, until that cap falls below the best worst margin found.  With `write_v`, a design that does
    not write at that WLB level is kept with writes=False and sets no best."""
    found = []
    best = -1.0
    for ub, s, bias, leak in sorted(candidates, key=lambda b: -b[0]):
        if ub < best:
            break
        if write_v is not None and not writes_at(fits, s, write_v):
            found.append(Candidate(s, bias, leak, peer_leak / leak, {bound: ub}, cell_area_um2(s), writes=False))
            continue
        full = hold_points(fits, s, bias, [p for p in points if p != bound])
        full[bound] = ub
        c = Candidate(s, bias, leak, peer_leak / leak, full, cell_area_um2(s))
        found.append(c)
        if c.hold_worst > best:
            best = c.hold_worst
            if log:
                log(f"best so far {best * 1000:.1f} mV at {c.hold_worst_point.label}: PG {s.pg}, PD {s.pd}, "
                    f"offset {bias.wlb_offset} V, ratio {c.ratio:.2f}")
    return found


def search(fits, peer_leak, pg_sizes, pd_sizes, offsets, ratio_target, points=HOLD_POINTS + HOLD_MID, log=None):
    """Every PG, PD and standby WLB offset that meets ratio_target, by branch and bound on the hold margin."""
    candidates = []
    for pg in pg_sizes:
        candidates += bounds(fits, peer_leak, pg, pd_sizes, offsets, ratio_target)
    return branch_and_bound(fits, peer_leak, candidates, points, log=log), candidates


def choose(found):
    """The writing candidate with the greatest worst-case hold margin; equal margins go to the smaller cell."""
    writing = [c for c in found if c.writes]
    if not writing:
        raise ModelError("no candidate meets the leakage ratio and writes")
    return max(writing, key=lambda c: (round(c.hold_worst, 4), -c.area_um2))


RAIL_ERROR = 0.010      # V, the least error of a standby WLB rail set below VDD by a bias generator


def rail_ratio(fits, c, peer_leak):
    """The leakage ratio of candidate c with its standby WLB offset RAIL_ERROR larger (c's own ratio at VDD)."""
    if c.bias.wlb_offset == 0:
        return c.ratio
    bias = Bias(wlb_offset=c.bias.wlb_offset + RAIL_ERROR, grounds=c.bias.grounds)
    return peer_leak / larger_state(leak_5ta(fits, c.s, LEAK_POINT, bias))


def choose_bias(fits, best_any, best_at_vdd, peer_leak, ratio_target, hold_limit):
    """The design to draw.  A standby WLB level below VDD needs a rail and a generator of its own, so
    the best over every offset is taken only where it meets the hold limit that the best with WLB at
    VDD misses, and still meets the ratio target with its rail RAIL_ERROR off (the standby current
    grows by a decade per 90 to 130 mV of offset); else the best with WLB at VDD."""
    if best_at_vdd is None:
        return best_any
    if best_any.hold_worst >= hold_limit > best_at_vdd.hold_worst and \
            rail_ratio(fits, best_any, peer_leak) >= ratio_target:
        return best_any
    return best_at_vdd


# Every predicted figure of one design

def column_disturb(fits, s, point, op, bias=Bias(), caps=None, m1_w=None, writes=15):
    """Least signed margin (mV) of a victim row while `writes` other rows are written with `op`."""
    return column_transient(fits, s, point, writes=writes, op=op, caps=caps, bias=bias, m1_w=m1_w)["victim_margin"] * 1000


def worst_disturb(results):
    """(label, least margin in mV) over {(point, op): margin}."""
    return worst({f"{p.label}, {op}s": v for (p, op), v in results.items()})


def evaluate(fits, s, bias, peer, caps=None, disturb_points=(), m1_w=None, log=None):
    """The design's predicted figures, each in the unit its row prints."""
    caps = load_caps() if caps is None else caps
    out = {"sizes": s, "bias": bias, "peer": peer}
    hold_all = {}
    # floating grounds depend on the column's data: the 16-row column of equal data is the harder case
    rows = 16 if bias.grounds == "diode" else 1
    for pt in HOLD_POINTS + HOLD_MID + HOLD_CROSS:
        hold_all[pt] = hold(fits, s, pt, bias, rows=rows)
    out["hold"] = hold_all
    locked = {p: hold_all[p]["snm"] * 1000 for p in HOLD_POINTS}
    out["hold_snm"] = worst({p.label: v for p, v in locked.items()})
    out["hold_snm_mid"] = worst({p.label: hold_all[p]["snm"] * 1000 for p in HOLD_MID})
    out["hold_cross"] = worst({p.label: hold_all[p]["snm"] * 1000 for p in HOLD_CROSS})
    leak5 = leak_5ta(fits, s, LEAK_POINT, bias)
    out["leak_5ta_pa"] = larger_state(leak5) * 1e12
    out["leak_5ta_states_pa"] = {k: v * 1e12 for k, v in leak5.items()}
    out["leak_6t_pa"] = leak_6t(fits, peer) * 1e12
    out["leakage_ratio"] = out["leak_6t_pa"] / out["leak_5ta_pa"]
    same_length = replace(peer, pu=Dev(peer.pu.w, s.pg.l))
    out["leak_6t_pg_length_pa"] = leak_6t(fits, same_length) * 1e12
    out["leakage_ratio_pg_length"] = out["leak_6t_pg_length_pa"] / out["leak_5ta_pa"]
    margin, trips = write_margin(fits, s, WRITE_MARGIN_POINT, m1_w=m1_w)
    out["write_margin"] = margin * 1000
    out["write_trips"] = {k: v * 1000 for k, v in trips.items()}
    out["read_current"] = read_current(fits, s, READ_POINT) * 1e6
    held = hold_all.get(READ_POINT) or hold(fits, s, READ_POINT, bias)
    out["read_current_held"] = read_current(fits, s, READ_POINT, qb=held["q_high"]) * 1e6
    times = {}
    for op in ("write0", "write1"):
        r = column_transient(fits, s, WRITE_TIME_POINT, writes=1, op=op, caps=caps, bias=bias, m1_w=m1_w)
        times[op] = r["time"] * 1e9
    out["write_time"] = max(times.values())
    out["write_times"] = times
    disturb = {}
    for pt in disturb_points:
        for op in ("write1", "write0"):
            disturb[(pt, op)] = column_disturb(fits, s, pt, op, bias, caps, m1_w)
    out["column_disturb_all"] = disturb
    out["column_disturb"] = worst_disturb(disturb) if disturb else None
    out["area_um2"] = cell_area_um2(s)
    g = bit5ta.geometry(s)
    out["pitch_um"] = (g.W / 1000, g.H / 1000)
    return out


def required_offset(fits, s, point, target, step=0.01, top=0.4):
    """The least standby WLB offset (V, on a grid of `step`) that gives a hold margin of `target` V
    at `point`; None when no offset up to `top` does."""
    count = int(round(top / step))
    for k in range(count + 1):
        off = k * step
        if hold(fits, s, point, Bias(wlb_offset=off))["snm"] >= target:
            return off
    return None
