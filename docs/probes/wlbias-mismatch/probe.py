#!/usr/bin/env python3
"""Where design D's offset spread at tt, 1.8 V, 25 C comes from: device threshold spreads and variants of D; writes report.md."""

import concurrent.futures
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from snetile import spice, wlbias  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
WORK = os.path.join(ROOT, "build", "probe-wlbias-mismatch")
POINT = ("tt", 1.8, 25)
SEEDS = range(1, 41)
# kind, W, L (um) of the devices whose gate-voltage spread is drawn, each at 1 nA, diode-connected
DEVICES = (("nfet", 1, 0.18), ("pfet", 1, 0.18), ("pfet", 2, 0.18), ("pfet", 0.42, 0.5))
VTH_COPIES = 100
UNIT = "w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def replicas(text, n):
    """D's 8 replica pairs as n pairs."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^X(PGR|PDR)0 (.*)$", line)
        if m:
            out += [f"X{m[1]}{i} {m[2]}" for i in range(n)]
        elif not re.match(r"^X(PGR|PDR)\d+ ", line):
            out.append(line)
    return "\n".join(out)


def divider(text, fingers, w):
    """Each of D's divider units as `fingers` equal fingers of w/0.18."""
    size = f"w={w:g} l=0.18 ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"
    out = []
    for line in text.splitlines():
        m = re.match(r"^XST(\d+)_ (\S+ \S+ \S+ \S+ \S+) " + re.escape(UNIT) + "$", line)
        out += [f"XST{m[1]}_{k} {m[2]} {size}" for k in range(fingers)] if m else [line]
    return "\n".join(out)


D = wlbias.subckt("wlbias_d").replace(".subckt wlbias_d ", ".subckt gen ").replace(".ends wlbias_d", ".ends gen")
VARIANTS = {
    "D": D,
    "D, 32 replica pairs": replicas(D, 32),
    "D, divider units of one 8/0.18": divider(D, 1, 8),
    "D, divider units of one 8/0.18, 32 replica pairs": divider(replicas(D, 32), 1, 8),
    "D, divider units of four 2/0.18 fingers, 32 replica pairs (F)": divider(replicas(D, 32), 4, 2),
}


def vth_deck():
    lines = ["threshold spread", spice.lib_line(POINT[0]), ".param MC_MM_SWITCH=1", ".option seed=7",
             f".temp {POINT[2]}", ".options gmin=1e-15 abstol=1e-16 klu", f"Vdd VDD 0 {POINT[1]}"]
    vectors = []
    for k, (kind, w, l) in enumerate(DEVICES):
        for i in range(VTH_COPIES):
            n = f"d{k}_{i}"
            if kind == "nfet":
                lines += [f"I{n} VDD {n} 1n", f"X{n} {n} {n} 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}"]
            else:
                lines += [f"I{n} {n} 0 1n", f"X{n} {n} {n} VDD VDD sky130_fd_pr__pfet_01v8 w={w} l={l}"]
            vectors.append(f"v({n})")
    lines += [".control", "op", "wrdata vgs.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def vth_spread():
    folder = os.path.join(WORK, "vth")
    spice.run(vth_deck(), folder)
    row = spice.read_table(os.path.join(folder, "vgs.txt"), 2 * len(DEVICES) * VTH_COPIES)[-1][1::2]
    return [1000 * statistics.pstdev(row[k * VTH_COPIES:(k + 1) * VTH_COPIES]) for k in range(len(DEVICES))]


def sample(args):
    name, seed = args
    folder = os.path.join(WORK, str(list(VARIANTS).index(name)), str(seed))
    spice.run(wlbias.sample_deck(POINT, "gen", seed, 1e-20, 1e-20, VARIANTS[name]), folder)
    return name, wlbias.read_samples(folder, POINT)[0]


def main():
    made = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    spread = vth_spread()
    found = {name: [] for name in VARIANTS}
    with concurrent.futures.ProcessPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        for name, value in pool.map(sample, [(n, s) for n in VARIANTS for s in SEEDS]):
            found[name].append(value)
    out = ["# Where the generator's offset spread comes from", "",
           f"Written by probe.py on the tree of commit {made}, at {wlbias.label(POINT)}.", "",
           f"Gate-voltage spread of {VTH_COPIES} diode-connected copies of each device at 1 nA (seed 7), which is "
           "the threshold spread in subthreshold:", "",
           "| device | sigma (mV) |", "|---|---|"]
    out += [f"| {kind} {w:g}/{l:g} | {s:.1f} |" for (kind, w, l), s in zip(DEVICES, spread)]
    out += ["", f"Offset of each variant of design D, without its drivers, over {len(SEEDS)} mismatch samples, "
            f"one deck a sample, seeds {SEEDS[0]} to {SEEDS[-1]}:", "",
            "| variant | mean (mV) | sigma (mV) | mean + 3 sigma (mV) | largest (mV) |", "|---|---|---|---|---|"]
    for name, values in found.items():
        mean, sigma, _, high = wlbias.three_sigma_ends(values)
        out.append(f"| {name} | {mean:.2f} | {sigma:.2f} | {high:.2f} | {max(values):.1f} |")
    with open(os.path.join(HERE, "report.md"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
