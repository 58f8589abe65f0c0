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

DEFAULT = {"5ta": START_5TA}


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


def _diffusion(w_nm, ext=EXT_UM):
    w = w_nm / 1000.0
    return w * ext, 2 * (w + ext)


@dataclass(frozen=True)
class NodeJunction:
    """Diffusion area (um2) and perimeter (um) on a storage node, n and p sides."""

    n_area: float
    n_perim: float
    p_area: float
    p_perim: float


def node_junction(s):
    """The storage node's diffusions as the 5TA leaf draws them: PD's drain and PG's drain."""
    devs = {d.name: d for d in bit5ta.devices(s, "live")}
    pd, pg = devs["PD1"], devs["PG1"]
    return NodeJunction(pd.drain_area * 1e-6, pd.drain_perimeter * 1e-3,
                        pg.drain_area * 1e-6, pg.drain_perimeter * 1e-3)


def read_junctions(s):
    """PR1's drain (RBL) and source (RWL) diffusions, (um2, um) each."""
    pr = {d.name: d for d in bit5ta.devices(s, "live")}["PR1"]
    return ((pr.drain_area * 1e-6, pr.drain_perimeter * 1e-3), (pr.source_area * 1e-6, pr.source_perimeter * 1e-3))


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
    c = caps[kind]
    return (c["junction_area_fF_um2"] * area_nm2 * 1e-6 + c["junction_perim_fF_um"] * perim_nm * 1e-3 +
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

    def __init__(self, fits, s, point, peer=None):
        self.point = point
        p, t = point.process, point.temp
        self.pg = fits.device("pfet", s.pg.w, s.pg.l, p, t)
        self.pd = fits.device("nfet", s.pd.w, s.pd.l, p, t)
        self.pr = fits.device("nfet", s.pr.w, s.pr.l, p, t)
        self.sw_finger = min(s.sw.w, 4000)
        self.sw_nf = max(1, s.sw.w // self.sw_finger)
        self.sw = fits.device("nfet", self.sw_finger, s.sw.l, p, t)
        if peer is not None:
            self.pg6 = fits.device("nfet", peer.pg.w, peer.pg.l, p, t)
            self.pd6 = fits.device("nfet", peer.pd.w, peer.pd.l, p, t)
            self.pu6 = fits.device("pfet", peer.pu.w, peer.pu.l, p, t)

    def switch(self, vgs, vds, vsb=0.0):
        return self.sw_nf * self.sw.ich(vgs, vds, vsb)


class HalfCell:
    """One 5TA storage node: PG from BL pulls it up, PD to its ground pulls it down; no load device."""

    def __init__(self, d, j, vdd, v_wlb, v_bl=None):
        self.d, self.j, self.vdd, self.v_wlb = d, j, vdd, v_wlb
        self.v_bl = vdd if v_bl is None else v_bl

    def pull_up(self, x):
        pg, j = self.d.pg, self.j
        ch = pg.ich(self.v_bl - self.v_wlb, np.maximum(self.v_bl - x, 0.0))
        return ch + pg.igidl(self.v_wlb - x) + pg.ijunc(np.maximum(self.vdd - x, 0.0), j.p_area, j.p_perim)

    def pull_down(self, x, y, gnd):
        pd, j = self.d.pd, self.j
        ch = pd.ich(y - gnd, np.maximum(x - gnd, 0.0), gnd)
        return ch + pd.igidl(x - y) + pd.ijunc(np.maximum(x, 0.0), j.n_area, j.n_perim)

    def output(self, y, gnd=0.0):
        y = np.atleast_1d(np.asarray(y, dtype=float))
        gnd = np.broadcast_to(np.asarray(gnd, dtype=float), y.shape)
        return solve_rising(lambda x: self.pull_down(x, y, gnd) - self.pull_up(x), gnd, np.full_like(y, self.v_bl))


def butterfly_lobes(half_q, half_qb, vdd, gnd1=0.0, gnd2=0.0, points=CURVE_POINTS):
    """(lobe around Q=0, lobe around Q=1) in V: QB = f(Q) from the QB half, Q = g(QB) from the Q half."""
    x = np.linspace(0.0, vdd, points)
    return butterfly.lobes(x, half_qb.output(x, gnd2), x, half_q.output(x, gnd1))


def held_state(half_q, half_qb, q_high, gnd1=0.0, gnd2=0.0, count=400):
    """(Q, QB) of the stable state reached from the rails, iterating the two transfer curves."""
    vdd = half_q.vdd
    q, qb = (vdd, 0.0) if q_high else (0.0, vdd)
    for _ in range(count):
        qb_new = float(half_qb.output([q], gnd2)[0])
        q_new = float(half_q.output([qb_new], gnd1)[0])
        settled = abs(q_new - q) < 1e-7 and abs(qb_new - qb) < 1e-7
        q, qb = q_new, qb_new
        if settled:
            break
    else:
        raise ModelError("the held state did not settle within the count of iterations")
    # nodes within a tenth of the supply of each other hold no value
    if (q - qb if q_high else qb - q) < 0.1 * vdd:
        raise ModelError("no held state: the cell falls to the other value or to the middle")
    return q, qb


# Hold

def hold(fits, s, point, bias=Bias(), rows=1):
    """Hold butterfly in standby: {'snm', 'lobe_q0', 'lobe_q1', 'q_high', 'grounds'} (V)."""
    d = Devices(fits, s, point)
    j = node_junction(s)
    vdd = point.vdd
    half = HalfCell(d, j, vdd, vdd - bias.wlb_offset)
    if bias.grounds == "vss":
        q0, q1 = butterfly_lobes(half, half, vdd)
        try:
            high = held_state(half, half, True)[0]
        except ModelError:
            high = 0.0
        return {"snm": min(q0, q1), "lobe_q0": q0, "lobe_q1": q1, "q_high": high, "grounds": (0.0, 0.0)}
    out = {"grounds": {}}
    for q_high in (False, True):
        g1, g2 = standby_grounds(d, half, q_high, rows)
        lobes = butterfly_lobes(half, half, vdd, g1, g2)
        out["lobe_q1" if q_high else "lobe_q0"] = lobes[1] if q_high else lobes[0]
        out["grounds"][q_high] = (g1, g2)
    out["snm"] = min(out["lobe_q0"], out["lobe_q1"])
    try:
        out["q_high"] = held_state(half, half, True, *out["grounds"][True])[0]
    except ModelError:
        out["q_high"] = 0.0
    return out


def standby_grounds(d, half, q_high, rows, count=60):
    """GND1 and GND2 on their diodes (W0 = W1 = 0) with `rows` cells of one value, settled levels (V)."""
    vdd = half.vdd
    g1 = g2 = 0.0
    for _ in range(count):
        try:
            q, qb = held_state(half, half, q_high, g1, g2)
        except ModelError:
            q, qb = (vdd, 0.0) if q_high else (0.0, vdd)
        into1 = rows * float(d.pd.ich(qb - g1, max(q - g1, 0.0), g1))
        into2 = rows * float(d.pd.ich(q - g2, max(qb - g2, 0.0), g2))
        n1 = float(solve_rising(lambda g: ground_sink(d, g) - into1, 0.0, vdd))
        n2 = float(solve_rising(lambda g: ground_sink(d, g) - into2, 0.0, vdd))
        settled = abs(n1 - g1) < 1e-6 and abs(n2 - g2) < 1e-6
        g1, g2 = n1, n2
        if settled:
            return g1, g2
    raise ModelError("the floating grounds did not settle within the count of iterations")


def ground_sink(d, g, gate=0.0):
    """Current a column ground at g sends to VSS: its diode (M2 or M3) and its switch (M1 or M4) with gate W."""
    return d.switch(g, g) + d.switch(gate, g)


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
        well = sum(float(d.pg.igidl(wlb - v) + d.pg.ijunc(max(vdd - v, 0.0), j.p_area, j.p_perim)) for v in (q, qb))
        # PR1's drain and source sit at VDD; with QB low both see gate-induced leakage
        read = 2 * float(d.pr.igidl(vdd - qb)) + float(d.pr.ijunc(vdd, *rbl_j) + d.pr.ijunc(vdd, *rwl_j))
        out["q1" if q_high else "q0"] = bl + well + read
    return out


def leak_6t(fits, peer, point=LEAK_POINT):
    """Standby current (A) of the 6T peer (WL low, BL and BLB at VDD), Q = 1; the other value is its mirror."""
    p, t, vdd = point.process, point.temp, point.vdd
    pg = fits.device("nfet", peer.pg.w, peer.pg.l, p, t)
    pd = fits.device("nfet", peer.pd.w, peer.pd.l, p, t)
    pu = fits.device("pfet", peer.pu.w, peer.pu.l, p, t)
    a_n, p_n = _diffusion(peer.pd.w)
    a_g, p_g = _diffusion(peer.pg.w)
    a_u, p_u = _diffusion(peer.pu.w)
    # Q = VDD, QB = 0: PU2, PD1 and PG2 are off across the full supply
    channel = float(pu.ich(0.0, vdd) + pd.ich(0.0, vdd) + pg.ich(0.0, vdd))
    gidl = float(pu.igidl(vdd) + pd.igidl(vdd) + 3 * pg.igidl(vdd))   # PG1 at both ends, PG2 at BLB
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

    def __init__(self, d, j, vdd, v_wlb, floating):
        super().__init__(d, j, vdd, v_wlb)
        self.floating = floating

    def ground(self, x, y):
        gate = 0.0 if self.floating else self.vdd

        def net(g):
            return ground_sink(self.d, g, gate) - self.d.pd.ich(y - g, np.maximum(x - g, 0.0), g)
        return solve_rising(net, np.zeros_like(x), np.maximum(x, 0.0))

    def output(self, y, gnd=None):
        y = np.atleast_1d(np.asarray(y, dtype=float))

        def net(x):
            g = self.ground(x, y)
            return self.pull_down(x, y, g) - self.pull_up(x)
        return solve_rising(net, np.zeros_like(y), np.full_like(y, self.v_bl), iters=40)


def write_lobe(fits, s, point, op, reading, v_wlb):
    """The lobe (V) of the value being overwritten, with WLB at v_wlb and the write's W0/W1."""
    d = Devices(fits, s, point)
    j = node_junction(s)
    lowered = write_lines(op, reading)
    half_q = WriteHalf(d, j, point.vdd, v_wlb, floating=(lowered == "W1"))
    half_qb = WriteHalf(d, j, point.vdd, v_wlb, floating=(lowered == "W0"))
    q0, q1 = butterfly_lobes(half_q, half_qb, point.vdd, points=121)
    return q0 if op == "write1" else q1


def write_trip(fits, s, point=WRITE_MARGIN_POINT, op="write1", reading=None, iters=24, flat=1e-3):
    """Highest WLB voltage (V) at which the write flips the cell; 0 when it does not flip at all."""
    def flips(v):
        return write_lobe(fits, s, point, op, reading, v) <= flat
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


def write_margin(fits, s, point=WRITE_MARGIN_POINT, reading=None):
    trips = {op: write_trip(fits, s, point, op, reading) for op in ("write0", "write1")}
    return min(trips.values()), trips


# Write time and column disturb: a fixed-step transient of the written cell and one victim

@dataclass(frozen=True)
class Timing:
    """Write pulse of the signal table, s: edges, W0/W1 lead and lag around WLB, WLB low time."""

    edge: float = signals.EDGE
    lead: float = signals.W_LEAD
    lag: float = signals.W_TRAIL
    pulse: float = signals.WRITE_PULSE
    relax: float = 300e-12      # after W0/W1 return high: the next write's lead starts from settled grounds


def _ramp(t, t0, edge, v0, v1):
    x = np.clip((t - t0) / edge, 0.0, 1.0)
    return v0 + (v1 - v0) * x


def column_transient(fits, s, point, writes=1, reading=None, op="write1", timing=Timing(), rows=16,
                     caps=None, dt=0.5e-12, bias=Bias()):
    """Write `writes` rows of one column in turn with `op`, each starting from the opposite value,
    while a victim row holds that opposite value.

    Returns {'time': the first write's time from WLB's 50% edge to the Q/QB crossing (s, or the
    window's end if none), 'victim_margin': least (V(QB) - V(Q)) x sign of the victim over the run (V),
    'victim_end': its (Q, QB) after the last write}.
    """
    caps = load_caps() if caps is None else caps
    d = Devices(fits, s, point)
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
            sink = d.sw_nf * d.sw.ich_signed(np.array([g1, w1, g2, w0]), np.array([g1, g1, g2, g2]))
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
                crossed = t - timing.edge / 2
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
    """The 6T of least total width that reads and writes at every point; ties go to the narrower PG."""
    best = None
    for wg in widths_pg:
        for wd in widths_pd:
            for wu in widths_pu:
                peer = Sizes6T(Dev(wg, length), Dev(wd, length), Dev(wu, length))
                (r, _), (w, _) = peer_margins(fits, peer, points)
                if r < 0 or w < 0:
                    continue
                key = (wg + wd + wu, wg, wd, wu)
                if best is None or key < best[0]:
                    best = (key, peer)
    if best is None:
        raise ModelError("no 6T in the grid reads and writes at every point")
    return best[1]
