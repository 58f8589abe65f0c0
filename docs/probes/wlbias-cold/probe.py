#!/usr/bin/env python3
"""Design D walked from 25 C to -40 C with and without extra gmin and source steps: writes report.md."""

import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from snetile import spice, wlbias  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
STEPS = "itl1=5000 gminsteps=1000 srcsteps=1000 noopiter"
DESIGN = "wlbias_d"
POINTS = [("sf", 1.62)]
CASES = [("drawn, gmin 1e-20", 1, 1e-20, ""), ("x1000, gmin 1e-22", wlbias.MULT, 1e-22, ""),
         ("drawn, gmin 1e-20, more steps", 1, 1e-20, STEPS), ("x1000, gmin 1e-22, more steps", wlbias.MULT, 1e-22, STEPS)]


def walk(work, process, vdd, case):
    name, mult, gmin, steps = case
    deck = wlbias.point_deck(process, [DESIGN], gmin, gmin, mult, supplies=(vdd,), span=(-40, 25))
    deck = deck.replace("klu itl2=5000", f"klu itl2=5000 {steps}".rstrip())
    folder = os.path.join(work, f"{process}_{int(vdd * 100)}_{case[0].replace(' ', '').replace(',', '_')}")
    try:
        cir = os.path.join(folder, "run.cir")
        done = os.path.isfile(os.path.join(folder, "run.log")) and os.path.isfile(cir) and open(cir).read() == deck
        if not done:
            spice.run(deck, folder, timeout=1800)
        found = wlbias.read_points(folder, process, [DESIGN], mult, supplies=(vdd,), span=(-40, 25))
        return (process, vdd, name), f"{found[(DESIGN, (process, vdd, -40))][0]:.1f}"
    except (spice.SpiceError, wlbias.WlbiasError) as e:
        return (process, vdd, name), f"no solution ({str(e).split(':')[-1].strip()[:60]})"


def main():
    work = os.path.join(ROOT, "build", "probe-wlbias-cold")
    made = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        found = dict(pool.map(lambda args: walk(work, *args), [(p, v, c) for p, v in POINTS for c in CASES]))
    out = ["# Design D at -40 C", "", f"Written by probe.py on the tree of commit {made}. Each figure is the offset (mV) at "
           "-40 C of design D with its 16 idle drivers, walked in temperature from 25 C one degree a step "
           "(`dc temp 25 -40 -1`, itl2=5000), with and without the extra steps `" + STEPS + "`.", "",
           "| point | " + " | ".join(c[0] for c in CASES) + " |", "|---" * (len(CASES) + 1) + "|"]
    for p, v in POINTS:
        out.append(f"| {p} {v:g} V | " + " | ".join(found[(p, v, c[0])] for c in CASES) + " |")
    with open(os.path.join(HERE, "report.md"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
