"""The standby WLB bias generator: its offset table, figures and study decks."""

import math
import os
import re

from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells", "wlbias.spice")
NEED = os.path.join(ROOT, "benches", "wlbias_need.txt")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.8)
TEMPS = (-40, 0, 25, 50, 125)
POINTS = tuple((p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPS)
LEAK_POINT = ("tt", 1.8, 25)
HOLD_POINT = ("sf", 1.62, -40)

MIN_SAMPLES = 40
MULT = 1000
DRIVERS = 16
CELLS_PER_ARRAY = 256


class WlbiasError(ValueError):
    """An offset table, a sample set or a figure that cannot be used."""


def label(point):
    p, v, t = point
    return f"{p} {v:g} V {t} C"


def read_need(path=NEED):
    """The least standby WLB offset (mV) for 150 mV of hold at each point."""
    if not os.path.isfile(path):
        raise WlbiasError(f"no offset table {path}")
    need = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            try:
                if len(words) != 4:
                    raise ValueError
                point = (words[0], float(words[1]), int(words[2]))
                value = float(words[3])
            except ValueError:
                raise WlbiasError(f"{path}:{number}: expected 'process vdd temp offset_mv', got {text!r}") from None
            if point not in POINTS:
                raise WlbiasError(f"{path}:{number}: {label(point)} is not one of the table's points")
            if point in need:
                raise WlbiasError(f"{path}:{number}: {label(point)} given twice")
            if not 0 <= value < 1000:
                raise WlbiasError(f"{path}:{number}: offset {value} mV out of range")
            need[point] = value
    missing = [label(p) for p in POINTS if p not in need]
    if missing:
        raise WlbiasError(f"{path}: no offset for {', '.join(missing)}")
    return need


def ratio_array(i6t, icell, standby, cells=CELLS_PER_ARRAY):
    """6T cell current over the 5TA cell's plus the generator's standby total shared by the array."""
    if cells <= 0:
        raise WlbiasError(f"a cell count of {cells} shares nothing")
    for name, value in (("6T current", i6t), ("5TA current", icell), ("standby total", standby)):
        if not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
            raise WlbiasError(f"{name} {value!r} is not a current")
    if icell + standby / cells <= 0:
        raise WlbiasError("the 5TA side draws nothing")
    return i6t / (icell + standby / cells)


def three_sigma_ends(samples, minimum=MIN_SAMPLES):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) of a sample set."""
    values = list(samples)
    if len(values) < minimum:
        raise WlbiasError(f"{len(values)} samples; {minimum} are needed")
    if any(not isinstance(v, (int, float)) or math.isnan(v) for v in values):
        raise WlbiasError("a sample is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def cell_current(i0, offset_mv, factor_per_20mv):
    """The 5TA cell's standby current at a WLB offset, scaled from its current at none."""
    return i0 * factor_per_20mv ** (max(offset_mv, 0.0) / 20.0)


# decks

FET = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_01v8\b.*)$", re.MULTILINE)


def subckt(name, path=CELLS):
    """The text of one .subckt of the generator file."""
    with open(path) as f:
        text = f.read()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not m:
        raise WlbiasError(f"{path} holds no .subckt {name}")
    return m.group(0)


def multiplied(text, mult=MULT):
    """Every transistor of `text` given m=mult; capacitors are left alone."""
    if mult == 1:
        return text
    return FET.sub(lambda m: f"{m.group(1)} m={mult}", text)


def stack_nodes(text):
    """The bias stack's inner nodes S1..Sk-1 and k, from the generator text (none for other designs)."""
    nodes = sorted({int(n) for n in re.findall(r"\bS(\d+)\b", text)})
    return nodes, (nodes[-1] + 1 if nodes else 0)


def drivers(rail, mult=1):
    """Idle word-line drivers on `rail`: pull-up on, pull-down off."""
    m = f" m={mult}" if mult != 1 else ""
    out = []
    for i in range(DRIVERS):
        out.append(f"XDP{i} wl{i} VSS {rail} VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 "
                   f"pd=3.94 ps=3.94{m}")
        out.append(f"XDN{i} wl{i} VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 "
                   f"pd=2.26 ps=2.26{m}")
    return "\n".join(out)


COLD_STEP = 1.0
HOT_STEP = 5.0


def point_deck(process, designs, gmin, abstol, mult=1, supplies=SUPPLIES, path=CELLS, span=(min(TEMPS), max(TEMPS))):
    """One deck of a process section: every design, with its drivers, swept in temperature at each supply.

    Each supply solves 25 C first and then walks down to -40 C and up to 125 C, every point
    starting from the last one: at -40 C an operating point found from nodesets alone is
    not reliable.
    """
    lines = [f"wlbias {process}", spice.lib_line(process), ".param vdd=1.8",
             f".options gmin={gmin} abstol={abstol} klu itl2=5000", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    # each design from its own supply, so that its current is seen apart
    nodeset = []
    for name in designs:
        text = multiplied(subckt(name, path), mult)
        lines.append(text.replace(f".subckt {name} ", f".subckt {name}_run ").replace(f".ends {name}", f".ends {name}_run"))
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
        lines.append(f"X{name} vdd_{name} VSS rail_{name} {name}_run")
        lines.append(drivers(f"rail_{name}", mult).replace("wl", f"wl_{name}_").replace("XD", f"XD{name}_")
                     .replace(" VDD ", f" vdd_{name} "))
        inner, k = stack_nodes(text)
        nodeset += [f"v(x{name}.s{i})={{{i}*vdd/{k}}}" for i in inner]
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    vectors = " ".join(f"v(rail_{name}) i(vdd_{name})" for name in designs)
    lines += [".control", "set wr_singlescale"]
    for v in supplies:
        tag = int(round(v * 100))
        lines += [f"alterparam vdd={v}", "reset",
                  f"dc temp 25 {span[0]} -{COLD_STEP}", f"wrdata cold_{tag}.txt {vectors}",
                  f"dc temp 25 {span[1]} {HOT_STEP}", f"wrdata hot_{tag}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(folder, process, designs, mult=1, supplies=SUPPLIES, span=(min(TEMPS), max(TEMPS))):
    """{(design, point): (offset mV, supply current A)} from the tables of a point deck's run."""
    out = {}
    for v in supplies:
        tag = int(round(v * 100))
        for half in ("cold", "hot"):
            table = spice.read_table(os.path.join(folder, f"{half}_{tag}.txt"), 1 + 2 * len(designs))
            for row in table:
                t = round(row[0], 3)
                if t not in TEMPS or (half == "hot" and t == 25 and t != span[1]):
                    continue
                for k, name in enumerate(designs):
                    out[(name, (process, v, int(t)))] = (1000 * (v - row[1 + 2 * k]), -row[2 + 2 * k] / mult)
    for v in supplies:
        for t in (t for t in TEMPS if span[0] <= t <= span[1]):
            for name in designs:
                if (name, (process, v, t)) not in out:
                    raise WlbiasError(f"{folder}: no solution of {name} at {label((process, v, t))}")
    return out


def tag_of(point):
    p, v, t = point
    return f"{p}_{int(round(v * 100))}_{'m' if t < 0 else ''}{abs(t)}"


def sample_deck(point, name, seed, gmin, abstol, text=None):
    """One mismatch draw of a design, `.option seed` fixed, walked in temperature from 25 C to the point.

    `text` is the design's .subckt named `name`; by default it is read from the generator file.
    """
    p, v, t = point
    text = subckt(name) if text is None else text
    lines = [f"wlbias sample {seed} {label(point)}", spice.lib_line(p), ".param MC_MM_SWITCH=1", f".option seed={seed}",
             f".options gmin={gmin} abstol={abstol} klu itl2=5000", f"Vdd VDD 0 {v}", "Vss VSS 0 0", text,
             f"X0 VDD VSS rail {name}"]
    inner, k = stack_nodes(text)
    if inner:
        lines.append(".nodeset " + " ".join(f"v(x0.s{j})={j * v / k:.6g}" for j in inner))
    step = -COLD_STEP if t < 25 else HOT_STEP
    lines += [".control", "set wr_singlescale", f"dc temp 25 {t} {step}", "wrdata samples.txt v(rail)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_samples(folder, point, samples=1):
    """The offsets (mV) of a mismatch deck's copies at the point's temperature."""
    table = spice.read_table(os.path.join(folder, "samples.txt"), 1 + samples)
    row = table[-1]
    if round(row[0], 3) != point[2]:
        raise WlbiasError(f"{folder}: the walk stopped at {row[0]} C, not {point[2]} C")
    return [1000 * (point[1] - x) for x in row[1:]]


# hand analysis of designs D and F

def count(text, prefix):
    return len(re.findall(rf"^X{prefix}\d*\s", text, re.MULTILINE))


def hand_offset(fits, point, text):
    """Offset at which the replica PGs carry what the replica PDs carry with their gates at VB.

    X is taken at VDD / 2, where both replicas are past a few vT of drain voltage and the
    subthreshold currents hardly depend on it.
    """
    p, vdd, temp = point
    _, units = stack_nodes(text)
    if not units:
        raise WlbiasError("the design has no supply divider")
    pg = fits.device("pfet", 1000, 180, p, temp)
    pd = fits.device("nfet", 1000, 180, p, temp)
    x = vdd / 2
    target = count(text, "PDR") * float(pd.ich(vdd / units, x)) / count(text, "PGR")
    if float(pg.ich(0.0, vdd - x)) >= target:
        return 0.0
    low, high = 0.0, vdd / 2
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if float(pg.ich(mid, vdd - x)) < target else (low, mid)
    return 1000 * (low + high) / 2


def hand_standby(fits, point, text):
    """Standby supply current of design D or F in its clamp, with the idle drivers: the off-currents summed.

    The divider's current is that of its first unit: its fingers, each from the fit of its size.
    """
    p, vdd, temp = point
    _, units = stack_nodes(text)
    pd = fits.device("nfet", 1000, 180, p, temp)
    driver = fits.device("nfet", 420, 150, p, temp)
    replica = count(text, "PDR") * float(pd.ich(vdd / units, vdd))
    widths = re.findall(r"^XST0_\d*\s.*\bw=([\d.]+) l=0\.18\b", text, re.MULTILINE)
    if not widths or len(set(widths)) != 1:
        raise WlbiasError("the divider's first unit XST0_ is not one or more equal fingers of L = 0.18 um")
    divider = fits.device("pfet", round(float(widths[0]) * 1000), 180, p, temp)
    stack = len(widths) * float(divider.ich(vdd / units, vdd / units))
    pulldown = count(text, "ND") * float(pd.ich(0.0, vdd))
    drivers = DRIVERS * 2 * float(driver.ich(0.0, vdd))
    return replica + stack + pulldown + drivers
