"""Second simulations of the hand analysis: ngspice on the netlister's schematic cells."""

import os
from dataclasses import replace

import numpy as np

from . import netlist, spice
from .model import conditions, junctions, transient, write
from .char import butterfly
from .layout import assist, bit5ta
from .leaf import Device

OPTIONS = ".option gmin=1e-22 abstol=1e-22 reltol=1e-6"
# relative tolerance of each comparison with the hand model (tests/test_sizing_sim.py, docs/sizing.md)
TOLERANCE = {"hold": 0.2, "leak": 0.3, "trip": 0.25, "read": 0.15, "write_time": 0.3, "victim_dip": 0.3}
GRID_STEP = 0.005           # V, both axes of the hold grid


def _head(title, point):
    return [f"* {title}, {point.label}", spice.lib_line(point.process), f".temp {point.temp:g}", OPTIONS]


def _cell_5ta(s):
    return netlist.leaf_subckt(bit5ta.leaf(s, "live"))


def _cell_6t(peer):
    ports = ["BL", "BLB", "WL", "Q", "QB", "VDD", "VSS"]
    devs = [Device("PG1", "nfet", d="BL", g="WL", s="Q", b="VSS", w=peer.pg.w, l=peer.pg.l),
            Device("PG2", "nfet", d="BLB", g="WL", s="QB", b="VSS", w=peer.pg.w, l=peer.pg.l),
            Device("PD1", "nfet", d="Q", g="QB", s="VSS", b="VSS", w=peer.pd.w, l=peer.pd.l),
            Device("PD2", "nfet", d="QB", g="Q", s="VSS", b="VSS", w=peer.pd.w, l=peer.pd.l),
            Device("PU1", "pfet", d="Q", g="QB", s="VDD", b="VDD", w=peer.pu.w, l=peer.pu.l),
            Device("PU2", "pfet", d="QB", g="Q", s="VDD", b="VDD", w=peer.pu.w, l=peer.pu.l)]
    lines = [".subckt bit6t_schematic " + " ".join(ports)]
    for dv in devs:
        area, perim = junctions.peer_diffusion(dv.w)
        dv = replace(dv, drain_area=area, drain_perimeter=perim, source_area=area, source_perimeter=perim)
        lines.append(netlist.device_line(dv))
    lines.append(".ends bit6t_schematic")
    return "\n".join(lines)


def _pins(leaf, nets):
    return " ".join(nets[p] for p in leaf.ports)


def _first_rise(x, y, reached):
    """x where y, negative at the start, first reaches zero at a point of `reached`
    (linear between samples), or None."""
    k = np.nonzero(reached)[0]
    if k.size == 0:
        return None
    k = k[0]
    return float(x[k - 1] + (x[k] - x[k - 1]) * (-y[k - 1]) / (y[k] - y[k - 1]))


def _zero_crossings(axis, current):
    """For each row of `current` (along `axis`), where it crosses zero from above; asinh keeps the
    interpolation fair across decades of current."""
    out = np.empty(current.shape[0])
    for k, row in enumerate(current):
        f = np.arcsinh(row / 1e-21)
        idx = np.nonzero((f[:-1] > 0) & (f[1:] <= 0))[0]
        if idx.size == 0:
            out[k] = axis[0] if f[0] <= 0 else axis[-1]
            continue
        i = idx[0]
        out[k] = axis[i] + (axis[i + 1] - axis[i]) * f[i] / (f[i] - f[i + 1])
    return out


def hold(s, point, folder, bias=conditions.Bias()):
    """Both lobes (V) of the hold butterfly of the schematic cell, grounds at VSS, both nodes forced on a grid.

    For each forced Q the cell's own current into QB gives QB = f(Q) where it is zero, and the
    same for Q = g(QB): no node is left for Newton to find, so leakage-held nodes cannot mislead it.
    """
    if bias.grounds != "vss":
        raise conditions.ModelError("the schematic hold check holds the grounds at VSS")
    leaf = bit5ta.leaf(s, "live")
    vdd = point.vdd
    nets = {"BL": "bl", "RBL": "vdd", "GND1": "0", "GND2": "0", "WLB": "wlb", "RWL": "vdd",
            "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
    data = os.path.join(folder, "grid.dat")
    n = int(round(vdd / GRID_STEP))
    deck = _head("hold grid of the schematic 5TA cell", point) + [
        _cell_5ta(s), f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", f"vwlb wlb 0 {vdd - bias.wlb_offset}",
        "vq q 0 0", "vqb qb 0 0", f"x1 {_pins(leaf, nets)} {leaf.name}",
        ".control", f"dc vq 0 {vdd} {GRID_STEP} vqb 0 {vdd} {GRID_STEP}",
        f"wrdata {data} i(vq) i(vqb)", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder)
    t = spice.read_table(data, 4)
    if t.shape[0] != (n + 1) ** 2:
        raise spice.SpiceError(f"{data}: expected {(n + 1) ** 2} grid points, got {t.shape[0]}")
    axis = np.linspace(0, vdd, n + 1)
    iq = t[:, 1].reshape(n + 1, n + 1)      # [QB index, Q index]
    iqb = t[:, 3].reshape(n + 1, n + 1)
    # i(v) is the cell's current into the node; it falls through zero as the node rises
    qb_of_q = _zero_crossings(axis, iqb.T)
    q_of_qb = _zero_crossings(axis, iq)
    return butterfly.lobes(axis, qb_of_q, axis, q_of_qb)


def leak_5ta(s, point, folder, q_high, bias=conditions.Bias()):
    """Standby current (A) from BL, VDD, RBL and RWL into the schematic cell, grounds at VSS."""
    leaf = bit5ta.leaf(s, "live")
    vdd = point.vdd
    nets = {"BL": "bl", "RBL": "rbl", "GND1": "0", "GND2": "0", "WLB": "wlb", "RWL": "rwl",
            "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
    q0, qb0 = (vdd, 0.0) if q_high else (0.0, vdd)
    deck = _head("standby leakage of the schematic 5TA cell", point) + [
        _cell_5ta(s), f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", f"vrbl rbl 0 {vdd}", f"vrwl rwl 0 {vdd}",
        f"vwlb wlb 0 {vdd - bias.wlb_offset}", f"x1 {_pins(leaf, nets)} {leaf.name}",
        f".nodeset v(q)={q0} v(qb)={qb0}",
        ".control", "op", "let total = -(i(vdd) + i(vbl) + i(vrbl) + i(vrwl))",
        'echo "leak = $&total"', 'echo "q = $&v(q)"', 'echo "qb = $&v(qb)"', ".endc", ".end", ""]
    _, values = spice.run("\n".join(deck), folder)
    leak, q, qb = spice.need(values, "leak", "q", "qb")
    if (q > qb) != q_high:
        raise spice.SpiceError(f"the schematic cell did not hold Q={int(q_high)} (Q={q:.3f} V, QB={qb:.3f} V)")
    return leak


def leak_6t(peer, point, folder):
    """Standby current (A) of the schematic 6T (WL low, BL and BLB at VDD), Q = 1."""
    vdd = point.vdd
    deck = _head("standby leakage of the schematic 6T cell", point) + [
        _cell_6t(peer), f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", "vwl wl 0 0",
        "x1 bl blb wl q qb vdd 0 bit6t_schematic", f".nodeset v(q)={vdd} v(qb)=0",
        ".control", "op", "let total = -(i(vdd) + i(vbl) + i(vblb))", 'echo "leak = $&total"',
        'echo "q = $&v(q)"', ".endc", ".end", ""]
    _, values = spice.run("\n".join(deck), folder)
    leak, q = spice.need(values, "leak", "q")
    if q < vdd / 2:
        raise spice.SpiceError("the schematic 6T cell did not hold Q=1")
    return leak


RAMP = 2e-6                 # s, WLB from VDD to 0 V in the write-trip run


def write_trip(s, point, folder, op="write1", reading=None):
    """WLB voltage (V) at which the write flips the schematic cell on its schematic slice, WLB ramped
    from VDD to 0 V over RAMP with the write's W0/W1; 0 when it does not flip.

    The ramp is slow against every time constant of the flip, so the crossing is the quasi-static
    trip.  A DC sweep of WLB was tried first and wandered between false states at sf, -40 C, where
    the storage nodes carry femtoamperes, and so was a grid of forced nodes, whose floating ground
    then gave Newton a singular matrix; a transient keeps the grounds' capacitance.
    """
    cell = bit5ta.leaf(s, "live")
    slice_ = assist.leaf(s)
    vdd = point.vdd
    lowered = write.write_lines(op, reading)
    w0 = 0.0 if lowered == "W0" else vdd
    w1 = 0.0 if lowered == "W1" else vdd
    q0, qb0 = (0.0, vdd) if op == "write1" else (vdd, 0.0)
    cnets = {"BL": "bl", "RBL": "vdd", "GND1": "g1", "GND2": "g2", "WLB": "wlb", "RWL": "vdd",
             "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
    anets = {"BL": "bl", "RBL": "vdd", "GND1": "g1", "GND2": "g2", "W0": "w0", "W1": "w1", "VSS": "0"}
    data = os.path.join(folder, "ramp.dat")
    t0 = 5e-9
    deck = _head("write trip of the schematic 5TA cell and slice, slow WLB ramp", point) + [
        # backward Euler and a looser abstol: the trapezoidal rule stalls on the switch gates
        # (docs/polarity.md), and the flip itself carries microamperes
        ".option method=gear maxord=1 abstol=1e-18",
        _cell_5ta(s), netlist.leaf_subckt(slice_), f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}",
        f"vwlb wlb 0 pwl(0 {vdd} {t0} {vdd} {t0 + RAMP} 0)", f"vw0 w0 0 {w0}", f"vw1 w1 0 {w1}",
        f"x1 {_pins(cell, cnets)} {cell.name}", f"xa {_pins(slice_, anets)} {slice_.name}",
        f".ic v(q)={q0} v(qb)={qb0} v(g1)=0 v(g2)=0",
        ".control", f"tran 1n {t0 + RAMP + 5e-9} 0 1n uic", f"wrdata {data} v(wlb) v(q) v(qb)", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder)
    t = spice.read_table(data, 6)
    wlb, q, qb = t[:, 1], t[:, 3], t[:, 5]
    diff = (q - qb) if op == "write1" else (qb - q)
    if diff[0] >= 0:
        raise spice.SpiceError("the schematic cell did not start from the value to be overwritten")
    flipped = _first_rise(wlb, diff, diff >= 0)
    return 0.0 if flipped is None else flipped


def write_time(s, point, folder, op="write1", reading=None, timing=transient.Timing(), bias=conditions.Bias()):
    """{'time': s from WLB's falling 50% point to the Q/QB crossing (the window's end when it does
    not cross), 'victim_margin': V, least signed V(QB) - V(Q) of the victim} for one write of a
    schematic cell on its slice, beside a second cell of the column in standby that holds the
    value being overwritten."""
    cell = bit5ta.leaf(s, "live")
    slice_ = assist.leaf(s)
    vdd = point.vdd
    lowered = write.write_lines(op, reading)
    t0 = 1e-9 + timing.lead + timing.edge          # WLB starts to fall
    w_fall, w_rise = t0 - timing.lead, t0 + timing.pulse + timing.lag
    wl = f"pwl(0 {vdd} {w_fall} {vdd} {w_fall + timing.edge} 0 {w_rise} 0 {w_rise + timing.edge} {vdd})"
    w0 = wl if lowered == "W0" else f"{vdd}"
    w1 = wl if lowered == "W1" else f"{vdd}"
    stby = vdd - bias.wlb_offset
    q_old, qb_old = (0.0, vdd) if op == "write1" else (vdd, 0.0)
    nets = {"BL": "bl", "RBL": "vdd", "GND1": "g1", "GND2": "g2", "RWL": "vdd", "VDD": "vdd", "VSS": "0"}
    anets = {"BL": "bl", "RBL": "vdd", "GND1": "g1", "GND2": "g2", "W0": "w0", "W1": "w1", "VSS": "0"}
    written = dict(nets, WLB="wlb1", Q="q1", QB="qb1")
    victim = dict(nets, WLB="wlb2", Q="q2", QB="qb2")
    end = t0 + timing.pulse
    data = os.path.join(folder, "write.dat")
    deck = _head("write time of the schematic 5TA cell on its slice", point) + [
        # a write moves microamperes; at abstol 1e-18 the branches of the 20 um switch gates
        # stop the run with 'timestep too small' before the pulse
        ".option method=gear maxord=1 abstol=1e-15 reltol=1e-4",
        _cell_5ta(s), netlist.leaf_subckt(slice_), f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}",
        f"vwlb1 wlb1 0 pwl(0 {vdd} {t0} {vdd} {t0 + timing.edge} 0)", f"vwlb2 wlb2 0 {stby}",
        f"vw0 w0 0 {w0}", f"vw1 w1 0 {w1}",
        f"x1 {_pins(cell, written)} {cell.name}", f"x2 {_pins(cell, victim)} {cell.name}",
        f"xa {_pins(slice_, anets)} {slice_.name}",
        f".ic v(q1)={q_old} v(qb1)={qb_old} v(q2)={q_old} v(qb2)={qb_old} v(g1)=0 v(g2)=0",
        # .ic sets the initial solution only
        ".control", f"tran 1p {end} 0 1p", f"wrdata {data} v(q1) v(qb1) v(q2) v(qb2)", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder)
    t = spice.read_table(data, 8)
    time, diff = t[:, 0], t[:, 1] - t[:, 3]
    sign = 1.0 if op == "write1" else -1.0
    diff = sign * diff
    # the victim's margin, signed for the value it holds
    victim = -sign * (t[:, 5] - t[:, 7])
    if diff[0] >= 0:
        raise spice.SpiceError("the schematic cell did not start from the value to be overwritten")
    start = t0 + timing.edge / 2
    crossed = _first_rise(time, diff, (diff >= 0) & (time > t0))
    return {"time": (end if crossed is None else crossed) - start, "victim_margin": float(victim.min())}


def read_current(s, point, folder):
    """PR1's current (A) out of RBL at VDD with RWL at 0 and QB forced to VDD."""
    leaf = bit5ta.leaf(s, "live")
    vdd = point.vdd
    nets = {"BL": "vdd", "RBL": "rbl", "GND1": "0", "GND2": "0", "WLB": "vdd", "RWL": "0",
            "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
    deck = _head("read current of the schematic 5TA cell", point) + [
        _cell_5ta(s), f"vdd vdd 0 {vdd}", f"vrbl rbl 0 {vdd}", "vq q 0 0", f"vqb qb 0 {vdd}",
        f"x1 {_pins(leaf, nets)} {leaf.name}",
        ".control", "op", "let icell = -i(vrbl)", 'echo "icell = $&icell"', ".endc", ".end", ""]
    _, values = spice.run("\n".join(deck), folder)
    return spice.need(values, "icell")[0]
