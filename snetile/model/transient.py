"""Write time and column disturb: a fixed-step transient of the written cell and one victim."""

from dataclasses import dataclass

import numpy as np

from .. import signals
from .conditions import Bias, ModelError, worst
from .halfcell import Devices
from .junctions import load_caps, node_caps
from .write import write_lines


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


def column_disturb(fits, s, point, op, bias=Bias(), caps=None, m1_w=None, writes=15):
    """Least signed margin (mV) of a victim row while `writes` other rows are written with `op`."""
    r = column_transient(fits, s, point, writes=writes, op=op, caps=caps, bias=bias, m1_w=m1_w)
    return r["victim_margin"] * 1000


def worst_disturb(results):
    """(label, least margin in mV) over {(point, op): margin}."""
    return worst({f"{p.label}, {op}s": v for (p, op), v in results.items()})
