#!/usr/bin/env python3
"""Designs D and F powered up from 0 V at sf and followed in time, at -40 C and warm points: writes powerup.md."""

import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from snetile import spice, wlbias  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
# design, point, seconds followed
RUNS = (("wlbias_d", ("sf", 1.62, -40), 60.0), ("wlbias", ("sf", 1.62, -40), 60.0),
        ("wlbias", ("sf", 1.62, 0), 40.0), ("wlbias", ("sf", 1.62, 25), 30.0),
        ("wlbias", ("sf", 1.8, 25), 30.0), ("wlbias", ("sf", 1.62, 125), 10.0))
RAMP_S = 1e-6
# settled: the offset moves by less than this over the last tenth of the run
SETTLED_MV = 1.0
VECTORS = ("v(rail)", "v(x0.x)", "v(x0.z)", "v(x0.s1)")


def deck(name, point, tstop):
    p, v, t = point
    return "\n".join([
        f"wlbias power-up {name} {wlbias.label(point)}", spice.lib_line(p), f".temp {t}",
        ".options gmin=1e-20 abstol=1e-18 reltol=1e-4 klu method=gear maxord=2 itl4=200",
        # VSS is the ground node itself: a source there stopped the runs on its branch current
        f"Vdd VDD 0 pwl(0 0 {RAMP_S:g} {v})", wlbias.subckt(name), f"X0 VDD 0 rail {name}",
        wlbias.drivers("rail").replace(" VSS", " 0"),
        ".control", "set wr_singlescale", f"tran 1u {tstop:g} 0 {tstop / 200:g}",
        "wrdata powerup.txt " + " ".join(VECTORS), ".endc", ".end", ""])


def run(work, case):
    name, point, tstop = case
    folder = os.path.join(work, f"{name}_{wlbias.tag_of(point)}")
    text = deck(name, point, tstop)
    aborted = ""
    cir, log_path = os.path.join(folder, "run.cir"), os.path.join(folder, "run.log")
    # a run whose deck is unchanged is read again, not rerun (REUSE=1)
    if os.environ.get("REUSE") == "1" and os.path.isfile(cir) and open(cir).read() == text:
        aborted = "" if os.path.isfile(log_path) and "Timestep too small" not in open(log_path).read() else "reused"
    else:
        try:
            spice.run(text, folder, timeout=3000)
        except spice.SpiceError as e:
            # a run that stops early is read up to where it stopped, and says so
            aborted = str(e)
    log = open(log_path).read() if os.path.isfile(log_path) else ""
    stop = next((line.strip() for line in log.splitlines() if "Timestep too small" in line), "")
    rows = spice.read_table(os.path.join(folder, "powerup.txt"), 1 + len(VECTORS))
    return case, summary(rows, point, tstop, bool(aborted), stop)


def summary(rows, point, tstop, aborted, stop):
    v = point[1]
    t = rows[:, 0]
    off = 1000 * (v - rows[:, 1])
    after = t >= RAMP_S * 10
    last = t >= 0.75 * t[-1]
    tail = t >= 0.9 * t[-1]
    held = not aborted and t[-1] >= tstop * 0.999 and np.ptp(off[tail]) < SETTLED_MV
    # the rail's descent: from the first time the offset passes 50 mV to the first time it passes 150 mV
    cross = [np.argmax(after & (off >= level)) if np.any(after & (off >= level)) else None for level in (50, 150)]
    slew = (100 / (t[cross[1]] - t[cross[0]])) if None not in cross and t[cross[1]] > t[cross[0]] else None
    return {
        "end_s": t[-1], "end_mv": off[-1], "peak_mv": off[after].max(),
        "last_low": off[last].min(), "last_high": off[last].max(),
        "slew": "" if slew is None else f"{slew:.3g}",
        "s1_low": rows[after, 4].min(), "s1_high": rows[after, 4].max(),
        "how": ("settled" if held else "unresolved: " + (stop or ("stopped early" if aborted else "still moving")))}


def main():
    work = os.path.join(ROOT, "build", "probe-wlbias-powerup")
    made = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        found = list(pool.map(lambda case: run(work, case), RUNS))
    out = ["# Designs D and F powered up", "",
           f"Written by powerup.py on the tree of commit {made}. Each design with its 16 idle drivers: VDD ramps "
           f"from 0 V in {RAMP_S * 1e6:g} us, and the run follows the offset (VDD less VWLB) for the time given (gear, "
           f"abstol 1e-18 A, gmin 1e-20 S). A run counts as settled only if it reaches its end and its offset moves by "
           f"less than {SETTLED_MV:g} mV over the last tenth. docs/wlbias_runs.md gives each point's DC offset.", "",
           "| design | point | followed (s) | offset at the end (mV) | highest offset (mV) | "
           "offset over the last quarter, least to most (mV) | descent from 50 to 150 mV (mV/s) | "
           "VB, least to most (V) | |",
           "|---|---|---|---|---|---|---|---|---|"]
    for (name, point, tstop), s in found:
        out.append(f"| {name} | {wlbias.label(point)} | {s['end_s']:.3g} of {tstop:g} | {s['end_mv']:.1f} | "
                   f"{s['peak_mv']:.1f} | {s['last_low']:.1f} to {s['last_high']:.1f} | {s['slew']} | "
                   f"{s['s1_low']:.4f} to {s['s1_high']:.4f} | {s['how']} |")
    with open(os.path.join(HERE, "powerup.md"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
