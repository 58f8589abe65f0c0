#!/usr/bin/env python3
"""Designs D and F powered up from 0 V at sf, 1.62 V, -40 C and followed in time: writes powerup.md."""

import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from snetile import spice, wlbias  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
POINT = ("sf", 1.62, -40)
DESIGNS = ("wlbias_d", "wlbias")
RAMP_S = 1e-6
TSTOP_S = 60.0
# settled: the offset moves by less than this over the last tenth of the run
SETTLED_MV = 1.0
VECTORS = ("v(rail)", "v(x0.x)", "v(x0.z)", "v(x0.s1)")


def deck(name):
    p, v, t = POINT
    return "\n".join([
        f"wlbias power-up {name} {wlbias.label(POINT)}", spice.lib_line(p), f".temp {t}",
        ".options gmin=1e-20 abstol=1e-18 reltol=1e-4 klu method=gear maxord=2 itl4=200",
        # VSS is the ground node itself: a source there stopped the runs on its branch current
        f"Vdd VDD 0 pwl(0 0 {RAMP_S:g} {v})", wlbias.subckt(name), f"X0 VDD 0 rail {name}",
        wlbias.drivers("rail").replace(" VSS", " 0"),
        ".control", "set wr_singlescale", f"tran 1u {TSTOP_S:g} 0 {TSTOP_S / 200:g}",
        "wrdata powerup.txt " + " ".join(VECTORS), ".endc", ".end", ""])


def run(work, name):
    folder = os.path.join(work, name)
    aborted = ""
    cir, log_path = os.path.join(folder, "run.cir"), os.path.join(folder, "run.log")
    # a run whose deck is unchanged is read again, not rerun (REUSE=1)
    reuse = os.environ.get("REUSE") == "1" and os.path.isfile(cir) and open(cir).read() == deck(name)
    if reuse:
        aborted = "" if os.path.isfile(log_path) and "Timestep too small" not in open(log_path).read() else "reused"
    else:
        try:
            spice.run(deck(name), folder, timeout=3000)
        except spice.SpiceError as e:
            # a run that stops early is read up to where it stopped, and says so
            aborted = str(e)
    log = open(log_path).read() if os.path.isfile(log_path) else ""
    stop = next((line.strip() for line in log.splitlines() if "Timestep too small" in line), "")
    rows = spice.read_table(os.path.join(folder, "powerup.txt"), 1 + len(VECTORS))
    return name, summary(rows, bool(aborted), stop)


def summary(rows, aborted, stop):
    v = POINT[1]
    t = [r[0] for r in rows]
    off = [1000 * (v - r[1]) for r in rows]
    after = [i for i, x in enumerate(t) if x >= RAMP_S * 10]
    peak = max(after, key=lambda i: off[i])
    tail = [off[i] for i in after if t[i] >= 0.9 * t[-1]]
    held = not aborted and t[-1] >= TSTOP_S * 0.999 and max(tail) - min(tail) < SETTLED_MV
    s1 = [rows[i][4] for i in after]
    # the rail's descent: from the first time the offset passes 50 mV to the first time it passes 150 mV
    cross = [next((i for i in after if off[i] >= level), None) for level in (50, 150)]
    slew = (100 / (t[cross[1]] - t[cross[0]])) if None not in cross and t[cross[1]] > t[cross[0]] else None
    # snaps: the offset falling by more than 100 mV within a second, on a 50 ms grid
    grid = np.arange(t[after[0]], t[-1], 0.05)
    o = np.interp(grid, t, off)
    fell = [k for k in range(20, len(grid)) if o[k - 20] - o[k] > 100]
    snaps = [grid[k] for k in fell if k - 1 not in fell]
    low = float(min(off[i] for i in after if t[i] >= snaps[0])) if snaps else None
    return {
        "slew": "" if slew is None else f"{slew:.3g}",
        "snaps": len(snaps), "snap_s": ", ".join(f"{x:.3g}" for x in snaps),
        "low": "" if low is None else f"{low:.1f}",
        "end_s": t[-1], "end_mv": off[-1], "peak_mv": off[peak], "peak_s": t[peak],
        "s1_low": min(s1), "s1_high": max(s1), "settled": held,
        "how": ("settled" if held else "unresolved: " + (stop or ("stopped early" if aborted else "still moving")))}


def main():
    work = os.path.join(ROOT, "build", "probe-wlbias-powerup")
    made = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(len(DESIGNS)) as pool:
        found = dict(pool.map(lambda name: run(work, name), DESIGNS))
    out = ["# Designs D and F powered up at -40 C", "",
           f"Written by powerup.py on the tree of commit {made}. Each design with its 16 idle drivers at "
           f"{wlbias.label(POINT)}: VDD ramps from 0 V in {RAMP_S * 1e6:g} us, and the run follows the offset "
           f"(VDD less VWLB) up to {TSTOP_S:g} s (gear, abstol 1e-18 A, gmin 1e-20 S). A run counts as settled "
           f"only if it reaches the end and its offset moves by less than {SETTLED_MV:g} mV over the last tenth.", "",
           "| design | end of the run (s) | offset there (mV) | highest offset (mV) | at (s) | "
           "descent from 50 to 150 mV (mV/s) | snaps back at (s) | least offset after the first snap (mV) | "
           "VB, least to most (V) | |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for name in DESIGNS:
        s = found[name]
        out.append(f"| {name} | {s['end_s']:.3g} | {s['end_mv']:.1f} | {s['peak_mv']:.1f} | {s['peak_s']:.3g} | {s['slew']} | {s['snap_s']} | {s['low']} | "
                   f"{s['s1_low']:.4f} to {s['s1_high']:.4f} | {s['how']} |")
    with open(os.path.join(HERE, "powerup.md"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
