"""The joint search over the 5TA's sizes and standby bias, and every predicted figure of one design."""

from dataclasses import dataclass, replace

from ..layout import bit5ta
from ..sizes import START_5TA, Dev, Sizes5TA
from .conditions import (HOLD_CROSS, HOLD_MID, HOLD_POINTS, LEAK_POINT, READ_POINT, WRITE_MARGIN_POINT,
                         WRITE_TIME_POINT, Bias, ModelError, Point, larger_state, worst)
from .halfcell import Devices, hold, read_current
from .junctions import load_caps
from .leakage import leak_5ta, leak_6t
from .transient import column_disturb, column_transient, worst_disturb
from .write import write_margin, writes_at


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
           bound=BOUND_POINT, dio=START_5TA.dio):
    """(margin at `bound`, sizes, bias, leakage) of every PD and offset with this PG that meets the ratio."""
    out = []
    for off in offsets:
        bias = Bias(wlb_offset=off)
        probe = Sizes5TA(pg=Dev(*pg), pd=Dev(*pd_sizes[0]), pr=pr, sw=sw, dio=dio)
        if peer_leak / leak_screen(fits, probe, LEAK_POINT, bias) < ratio_target:
            continue
        for pd in pd_sizes:
            s = Sizes5TA(pg=Dev(*pg), pd=Dev(*pd), pr=pr, sw=sw, dio=dio)
            try:
                leak = larger_state(leak_5ta(fits, s, LEAK_POINT, bias))
            except ModelError:
                continue
            if peer_leak / leak < ratio_target:
                continue
            out.append((hold(fits, s, bound, bias, held=False)["snm"], s, bias, leak))
    return out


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
