"""Probe: reads after many passes of writes, on the drawn column and on six changes to it.

Run from the project's root (about 25 minutes with 7 jobs):

    .venv/bin/python docs/probes/raw-passes/probe.py --jobs 7

It runs bench raw through signoff sim at sf, 1.8 V, 125 C, tt, 1.8 V, 125 C and tt, 1.8 V,
25 C into build/probe-raw-passes/, then reruns the bench's deck with more passes of writes
(scripts/bench_sequence.py with more passes) on these netlists and timings:
  drawn         the extracted sram5ta_16x1 as the bench runs it
  pulse         WLB's write pulse 1.5 ns and W0/W1 back 0.1 ns after it (the signal table: 2 and 0.2 ns)
  pd2_long      PD2 of every live cell at L = 0.30 um (drawn 0.18 um)
  diode_x2      the GND1 diode M2 twice as wide (m = 2 on each finger)
  pg2_wide      PG2 of every live cell at W = 2.0 um (drawn 1.0 um)
  pd2_diode     pd2_long and diode_x2 together
  pr1_wide      PR1 of every live cell at W = 0.84 um (drawn 0.42 um)
The changes are made to the extracted netlist in place (W, L or m of the named devices),
with the drawn parasitics kept; none of them is drawn.  Each run is read with the bench's
post script.  Writes docs/probes/raw-passes/report.md.  Not part of CI.
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from scripts import bench_sequence  # noqa: E402
from snetile import signals  # noqa: E402
from snetile.char import raw, sweep  # noqa: E402

OUT = Path("build/probe-raw-passes")
REPORT = Path("docs/probes/raw-passes/report.md")
VDD = 1.8
POINTS = {"sf125": ("sf", 125), "tt125": ("tt", 125), "tt25": ("tt", 25)}
SIM = "signoff sim signoff/sram5ta.toml raw --corner {corner} --at vdd=1.8 --at temp={temp} --samples 0 -j 1 --out {out}"

# name: (what, netlist edits {role: {param: value}}, timing {signals name: value})
VARIANTS = {
    "drawn": ("the extracted column as drawn", {}, {}),
    "pulse": ("write pulse 1.5 ns, W0/W1 trail 0.1 ns", {}, {"WRITE_PULSE": 1.5e-9, "W_TRAIL": 0.1e-9}),
    "pd2_long": ("PD2 at 1.0/0.30 um", {"pd2": {"l": "0.3"}}, {}),
    "diode_x2": ("M2 at 70/0.15 um", {"m2": {"m": "2"}}, {}),
    "pg2_wide": ("PG2 at 2.0/0.18 um", {"pg2": {"w": "2"}}, {}),
    "pd2_diode": ("PD2 at 1.0/0.30 um and M2 at 70/0.15 um", {"pd2": {"l": "0.3"}, "m2": {"m": "2"}}, {}),
    "pr1_wide": ("PR1 at 0.84/0.15 um", {"pr1": {"w": "0.84"}}, {}),
}
# (point, variant, passes)
RUNS = [("sf125", v, 4) for v in VARIANTS] + [(p, v, n) for p, n in (("tt125", 8), ("tt25", 10)) for v in ("drawn", "pd2_diode")]


def role(fields):
    """The cell or slice device that an extracted instance line is, by its nets."""
    d, g, s = (re.sub(r"_\d+_0$", "", f.split("__")[0]) for f in fields[1:4])
    kind = fields[5]
    if "nfet" in kind and g == "q" and {d, s} == {"qb", "gnd2_0"}:
        return "pd2"
    if "pfet" in kind and g.startswith("WLB") and {d, s} == {"qb", "BL[0]"}:
        return "pg2"
    if "nfet" in kind and g == "gnd1_0" and {d, s} == {"gnd1_0", "VSS"}:
        return "m2"
    if "nfet" in kind and g == "qb" and "RBL[0]" in (d, s):
        return "pr1"
    return None


def edit(netlist, changes):
    """The netlist with each instance of a changed role given the new parameters."""
    out, count = [], {}
    for line in netlist.splitlines(keepends=True):
        if line.startswith("X") and (name := role(line.split())) in changes:
            count[name] = count.get(name, 0) + 1
            for key, value in changes[name].items():
                if re.search(rf"\b{key}=", line):
                    line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
                else:
                    line = line.rstrip("\n") + f" {key}={value}\n"
        out.append(line)
    expected = {"pd2": 16, "pg2": 16, "m2": 7, "pr1": 16}
    for name in changes:
        if count.get(name) != expected[name]:
            raise SystemExit(f"{name}: {count.get(name, 0)} instances found, {expected[name]} expected")
    return "".join(out)


def drive(passes, timing):
    """The driver inputs of the bench's sequence with `passes` passes and the timing changed."""
    saved = {name: getattr(signals, name) for name in timing}
    try:
        for name, value in timing.items():
            setattr(signals, name, value)
        text = bench_sequence.text(passes)
    finally:
        for name, value in saved.items():
            setattr(signals, name, value)
    return [line for line in text.splitlines() if not line.startswith("*")]


def deck(run_sp, lines):
    """The bench's deck with its driver inputs replaced."""
    kept = [line for line in run_sp.splitlines()
            if not (line.startswith("Vin_") or line.startswith("Vpch ") or line.startswith(".param t_stop"))]
    at = next(k for k, line in enumerate(kept) if line.startswith(".param w_idle"))
    return "\n".join(kept[:at + 1] + lines + kept[at + 1:]) + "\n"


def prepare(point, variant, passes):
    """The run folder of one variant: its netlist and the bench's deck with its own driver inputs."""
    corner, temp = POINTS[point]
    source = OUT / f"sim-{point}" / "spec" / "raw" / f"{corner}_temp_{float(temp)}_vdd_{VDD}"
    folder = OUT / f"{point}-{variant}-{passes}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    what, changes, timing = VARIANTS[variant]
    (folder / "cells.spice").write_text(edit((source / "cells.spice").read_text(), changes))
    (folder / "run.sp").write_text(deck((source / "run.sp").read_text(), drive(passes, timing)))
    shutil.copy(OUT / f"sim-{point}" / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return read(folder)


def read(folder):
    """The bench's figures and row 15's QB and t200 at each read."""
    found = raw.figures(folder, VDD)
    table = sweep.read(folder / "raw.txt", ("time", *raw.COLUMNS))
    time = np.asarray(table["time"])
    edges = raw.falls(time, np.asarray(table[raw.readline(raw.ZERO)]), VDD / 2)
    found["reads"] = [raw.read(time, table, VDD, raw.ZERO, edge) for edge in edges]
    return found


def row(point, variant, passes, found, most):
    corner, temp = POINTS[point]
    cells = [f"{r['qb'] * 1e3:.0f} / {r['t200'] * 1e12:.0f}" for r in found["reads"][0::2]]
    cells += [""] * (most - len(cells))
    return "| " + " | ".join([f"{corner}, 1.8 V, {temp} C", variant, str(passes), *cells, f"{found['qb0_drop_mv']:.1f}",
                              f"{found['writes_landed']}/{found['writes']}", f"{found['write_ns']:.3f}"]) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True).stdout.strip()
    OUT.mkdir(parents=True, exist_ok=True)
    commands = {}
    for point, (corner, temp) in POINTS.items():
        commands[point] = SIM.format(corner=corner, temp=temp, out=OUT / f"sim-{point}")
    with ThreadPoolExecutor(args.jobs) as pool:
        sims = {p: pool.submit(subprocess.run, c.split(), capture_output=True, text=True) for p, c in commands.items()}
        for point, job in sims.items():
            job.result()        # signoff sim exits 1 on a missed row; the run folder is what counts
        # the decks are written one after another: drive() sets module-wide timing while it works
        folders = {key: prepare(*key) for key in RUNS}
        runs = {key: pool.submit(simulate, folder) for key, folder in folders.items()}
        results = {key: job.result() for key, job in runs.items()}
    bench = {p: read(next((OUT / f"sim-{p}" / "spec" / "raw").iterdir())) for p in POINTS}

    lines = [
        "# Reads after many passes of writes",
        "",
        f"Made by `.venv/bin/python docs/probes/raw-passes/probe.py --jobs {args.jobs}` on commit {commit}. "
        "Bench raw's deck on the extracted sram5ta_16x1 (benches/raw.sp: rows 0 to 13 written with 1 and then 0 "
        "in each pass, row 15 holding 0 and row 14 holding 1, both read after each half pass), with more passes "
        "than the bench's two, on the netlists and timings below. A changed device is changed in the extracted "
        "netlist (W, L or m) with the drawn parasitics kept; none of the changes is drawn.",
        "",
        "| variant | what |",
        "|---|---|",
        *(f"| {name} | {what} |" for name, (what, _, _) in VARIANTS.items()),
        "",
        "Row 15's QB before the read after the writes of 1 of each pass, and that read's t200 (mV / ps; "
        "a t200 of about 2000 ps is the whole read pulse: RBL never fell 200 mV). The drop is the bench's "
        "qb0_drop_mv over the last two passes.",
        "",
    ]
    most = max(passes for _, _, passes in RUNS)
    lines += ["| point | variant | passes | " + " | ".join(f"pass {k + 1}" for k in range(most))
              + " | drop (mV) | writes landed | slowest write (ns) |",
              "|---" * (most + 6) + "|"]
    lines += [row(*key, results[key], most) for key in RUNS]
    lines += ["", "The bench itself (two passes) at the same points, from `" + SIM.format(corner="CORNER", temp="TEMP", out=OUT / "sim-POINT") + "`:", "",
              "| point | t200 (ps) | qb0 (mV) | qb0_drop_mv | fall1_mv |", "|---|---|---|---|---|"]
    for point, found in bench.items():
        corner, temp = POINTS[point]
        lines.append(f"| {corner}, 1.8 V, {temp} C | {found['t200_ps']:.1f} | {found['qb0_mv']:.1f} | {found['qb0_drop_mv']:.1f} | {found['fall1_mv']:.1f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
