#!/usr/bin/env python3
"""Hold SNM from the butterfly sweeps written by the case-1 decks (stdlib only).

Two input kinds. Plain (*_bflyplain_*): each pair of columns is (QB with Q
forced to the sweep value, Q with QB forced to the sweep value). Grid
(*_bfly2d_*): both nodes forced on a grid, with the current into each; for each
forced Q the QB where the current into QB is zero (linear interpolation
between grid points) is the half-cell's output, and likewise for Q. Both curves are rotated by 45 degrees
(u = (x - y)/sqrt2, v = (x + y)/sqrt2 with x = Q, y = QB), put on one u grid,
and d(u) = v_fwd - v_back. The largest square in the Q=0 lobe (upper left) has
side max(d)/sqrt2, in the Q=1 lobe max(-d)/sqrt2; the SNM is the lesser
(the architecture, section 5, hold).

usage: snm.py FILE...     prints one line per curve pair
       snm.py --selftest  step inverters with known lobes (0.5 and 0.4 V)
"""
import bisect
import math
import os
import sys

R2 = math.sqrt(2.0)


def interp(x, xs, ys):
    i = bisect.bisect_left(xs, x)
    if i <= 0:
        return ys[0]
    if i >= len(xs):
        return ys[-1]
    x0, x1 = xs[i - 1], xs[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0) if x1 > x0 else ys[i]


def lobes(s, qb_of_q, q_of_qb, n=4001):
    fwd = sorted(((x - y) / R2, (x + y) / R2) for x, y in zip(s, qb_of_q))
    back = sorted(((x - y) / R2, (x + y) / R2) for x, y in zip(q_of_qb, s))
    uf, vf = [p[0] for p in fwd], [p[1] for p in fwd]
    ub, vb = [p[0] for p in back], [p[1] for p in back]
    lo, hi = max(uf[0], ub[0]), min(uf[-1], ub[-1])
    if not hi > lo:
        raise ValueError("curves do not overlap in u")
    d = []
    for k in range(n):
        u = lo + (hi - lo) * k / (n - 1)
        d.append(interp(u, uf, vf) - interp(u, ub, vb))
    q0 = max(0.0, max(d)) / R2
    q1 = max(0.0, -min(d)) / R2
    return q0, q1


def read_wrdata(path):
    with open(path) as fh:
        names = fh.readline().split()
        rows = [list(map(float, line.split())) for line in fh if line.strip()]
    if len(names) < 3 or not rows:
        raise ValueError(f"{path}: expected sweep + pairs of columns, got {names}")
    cols = list(zip(*rows))
    return names, cols


def zero_of(ys, cur):
    """Voltage where the node current changes sign along the grid ys (one crossing expected)."""
    cross = [k for k in range(len(ys) - 1) if (cur[k] > 0) != (cur[k + 1] > 0)]
    if not cross:   # zero outside the grid: the end with the smaller current
        return (ys[0] if abs(cur[0]) < abs(cur[-1]) else ys[-1]), 0
    k = cross[0]
    return ys[k] + (ys[k + 1] - ys[k]) * cur[k] / (cur[k] - cur[k + 1]), len(cross)


def from_grid(names, cols, j):
    """Curves from a nested sweep: inner = forced QB (scale), outer = forced Q (v(fq))."""
    qb, q, iq, iqb = cols[0], cols[1], cols[j], cols[j + 1]
    grid = sorted(set(round(v, 9) for v in qb))
    n = len(grid)
    if len(qb) % n:
        raise ValueError("grid is not rectangular")
    m = len(qb) // n
    # I(QB) at [outer i][inner k]; I(Q) likewise
    qs = [q[i * n] for i in range(m)]
    fwd, back, multi = [], [], 0
    for i in range(m):
        y, c = zero_of(grid, iqb[i * n:(i + 1) * n])
        fwd.append(y)
        multi += c > 1
    for k in range(n):
        x, c = zero_of(qs, [iq[i * n + k] for i in range(m)])
        back.append(x)
        multi += c > 1
    if m != n or any(abs(a - b) > 1e-9 for a, b in zip(qs, grid)):
        raise ValueError("Q and QB grids differ")
    return grid, fwd, back, multi


def selftest():
    vdd, n = 1.0, 2001
    s = [vdd * k / (n - 1) for k in range(n)]
    step = lambda x, th: vdd if x < th else 0.0
    q0, q1 = lobes(s, [step(x, 0.6) for x in s], [step(y, 0.5) for y in s])
    # Q forced -> QB steps at Q=0.6, QB forced -> Q steps at QB=0.5:
    # Q=0 lobe is [0,0.6]x[0.5,1] -> 0.5; Q=1 lobe is [0.6,1]x[0,0.5] -> 0.4
    ok = abs(q0 - 0.5) < 0.002 and abs(q1 - 0.4) < 0.002
    print(f"selftest: lobe_q0 = {q0:.4f} (expect 0.5000) lobe_q1 = {q1:.4f} (expect 0.4000) {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


def main(argv):
    if argv[1:] == ["--selftest"]:
        return selftest()
    if len(argv) < 2:
        print(__doc__)
        return 2
    for path in argv[1:]:
        names, cols = read_wrdata(path)
        grid = len(names) > 1 and names[1] == "v(fq)"
        for j in range(2 if grid else 1, len(names), 2):
            if grid:
                s, fwd, back, multi = from_grid(names, cols, j)
                tag = names[j].replace("i(vq", "").rstrip(")")
                note = f" multiple_crossings = {multi}" if multi else ""
            else:
                s, fwd, back, note = cols[0], cols[j], cols[j + 1], ""
                tag = names[j].replace("v(pf_qb", "").rstrip(")")
            q0, q1 = lobes(s, fwd, back)
            print(f"{os.path.basename(path)}: col {tag}: lobe_q0_mv = {1e3*q0:.1f} lobe_q1_mv = {1e3*q1:.1f} snm_mv = {1e3*min(q0, q1):.1f}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
