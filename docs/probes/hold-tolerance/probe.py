"""Probe: how far the cell's hold figures move with ngspice's tolerances at the cold points.

Run from the project's root after `make hold-pvt`, which leaves the decks and netlists:

    .venv/bin/python docs/probes/hold-tolerance/probe.py [-j N]

It reruns the deck of bench hold at each point below at other reltol and abstol and
reads the one cell's lobes (the deck holds the column too), and
sweeps QB by a source with Q held at 0 by another, on the bench's netlist and on a copy
with every extraction resistor raised to at least 100 kOhm, where the current of the
'1' node is not lost in rounding.  It writes docs/probes/hold-tolerance/report.md.
Not part of CI.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from snetile.char import hold  # noqa: E402

PVT = Path("build/sim-hold-pvt")
OUT = Path("build/probe-hold-tolerance")
REPORT = Path("docs/probes/hold-tolerance/report.md")
POINTS = ("tt_temp_25.0_vdd_1.8", "sf_temp_-40.0_vdd_1.62", "sf_temp_-20.0_vdd_1.62", "sf_temp_0.0_vdd_1.62", "tt_temp_-40.0_vdd_1.62",
          "ss_temp_-20.0_vdd_1.62", "ss_temp_-40.0_vdd_1.7")
TOLERANCES = (("1e-3", "1e-18"), ("1e-4", "1e-18"), ("1e-3", "1e-16"), ("1e-4", "1e-16"))
FLOOR = 1e5
OPTIONS = re.compile(r"^\.options .*abstol=1e-18.*$", re.M)


def ngspice(folder, deck):
    """Runs one deck in its folder; (finished, transient fallbacks)."""
    with open(folder / (deck + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=1800).returncode == 0
    return done, (folder / (deck + ".log")).read_text(errors="replace").count("Transient op started")


def prepare(point, name, floor=None):
    src, folder = PVT / "spec" / "hold" / point, OUT / point / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PVT / "spice" / ".spiceinit", folder / ".spiceinit")
    netlist = (src / "cells.spice").read_text()
    if floor:
        netlist = re.sub(r"^(R\S+ \S+ \S+ )(\S+)", lambda m: m[1] + repr(max(float(m[2]), floor)), netlist, flags=re.M)
    (folder / "cells.spice").write_text(netlist)
    return src, folder


def butterfly(point, reltol, abstol):
    src, folder = prepare(point, f"reltol{reltol}_abstol{abstol}")
    deck = (src / "run.sp").read_text()
    if not OPTIONS.search(deck):
        raise SystemExit(f"{src}/run.sp: no .options line with abstol=1e-18")
    deck = OPTIONS.sub(lambda m: m[0].replace("abstol=1e-18", f"abstol={abstol} reltol={reltol}"), deck)
    (folder / "run.sp").write_text(deck)
    done, fallbacks = ngspice(folder, "run.sp")
    vdd = float(point.rsplit("_", 1)[1])
    figures = hold.margins(folder, "cell", vdd) if done else None
    high = float(np.loadtxt(folder / "q_forced.txt", skiprows=1)[0, 2]) if done else None
    return figures, high, fallbacks


def one_level(point, floor):
    """Zeros of the current into QB with Q at 0: [(V, stable)], and the smallest |current| seen."""
    src, folder = prepare(point, f"level_floor{floor or 0:g}", floor)
    vdd = float(point.rsplit("_", 1)[1])
    head = (src / "run.sp").read_text().split("\nVu u 0 0")[0]
    (folder / "level.sp").write_text(head + f"""
Vq xcell.q_0_0 0 0
Vqb xcell.qb_0_0 0 0
.control
set wr_singlescale
set wr_vecnames
dc vqb 0 {vdd} 0.002
wrdata level.txt v(xcell.qb_0_0) i(vqb)
.endc
.end
""")
    done, _ = ngspice(folder, "level.sp")
    if not done:
        return None
    data = np.loadtxt(folder / "level.txt", skiprows=1)
    v, i = data[:, 1], data[:, 2]
    zeros = [(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k]), i[k + 1] < i[k])
             for k in np.where(np.diff(np.sign(i)) != 0)[0]]
    return zeros


def level_text(zeros):
    if zeros is None:
        return "did not finish"
    stable = [z for z, s in zeros if s]
    if len(zeros) == 1:
        return f"{stable[0]:.3f} V" if stable else f"one unstable zero at {zeros[0][0]:.3f} V"
    return f"{len(zeros)} sign changes, {min(stable):.3f} to {max(stable):.3f} V" if stable else f"{len(zeros)} sign changes"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=2)
    jobs = parser.parse_args().j
    for point in POINTS:
        if not (PVT / "spec" / "hold" / point / "run.sp").exists():
            raise SystemExit(f"{PVT}/spec/hold/{point}: no deck; run make hold-pvt first")
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(jobs) as pool:
        runs = {(p, t): pool.submit(butterfly, p, *t) for p in POINTS for t in TOLERANCES}
        levels = {(p, f): pool.submit(one_level, p, f) for p in POINTS for f in (None, FLOOR)}
        runs = {key: job.result() for key, job in runs.items()}
        levels = {key: job.result() for key, job in levels.items()}
    lines = ["<!-- Generated by docs/probes/hold-tolerance/probe.py; do not edit. -->", "",
             "# Hold figures of the one cell against ngspice's tolerances", "",
             f"The deck of bench hold from `make hold-pvt`, rerun by `.venv/bin/python docs/probes/hold-tolerance/probe.py` "
             f"on commit {commit}. The bench runs at reltol 1e-3 and abstol 1e-18. Each entry is lobe0 / lobe1 in mV, "
             "then the '1' level of QB with Q forced to 0, then the number of operating points that ngspice reached only "
             "by its transient fallback.", "",
             "| point | " + " | ".join(f"reltol {r}, abstol {a}" for r, a in TOLERANCES) + " |",
             "|---" * (len(TOLERANCES) + 1) + "|"]
    for point in POINTS:
        cells = []
        for tol in TOLERANCES:
            figures, high, fallbacks = runs[(point, tol)]
            cells.append("did not finish" if figures is None else
                         f"{figures['lobe0_mv']:.2f} / {figures['lobe1_mv']:.2f}; {high:.3f} V; {fallbacks}")
        lines.append(f"| {point} | " + " | ".join(cells) + " |")
    lines += ["", "The '1' level of QB with Q held at 0 by a source, from the zeros of the current that a second "
              "source, sweeping QB in steps of 2 mV, takes from the node.", "",
              "| point | extracted netlist | every resistor at least 100 kOhm |", "|---|---|---|"]
    for point in POINTS:
        lines.append(f"| {point} | {level_text(levels[(point, None)])} | {level_text(levels[(point, FLOOR)])} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
