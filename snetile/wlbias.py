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


def point_deck(process, designs, gmin, abstol, mult=1, points=None, path=CELLS):
    """One deck of a process section: every design, with its drivers, at every supply and temperature."""
    points = [p for p in (points or POINTS) if p[0] == process]
    lines = [f"wlbias {process}", spice.lib_line(process), ".param vdd=1.8",
             f".options gmin={gmin} abstol={abstol} klu", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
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
    lines.append(".control")
    for p, v, t in points:
        tag = tag_of((p, v, t))
        lines += [f"alterparam vdd={v}", "reset", f"option temp={t}", "op"]
        for name in designs:
            lines.append(f"let off_{name}_{tag} = 1000 * (v(vdd) - v(rail_{name}))")
            lines.append(f"let idd_{name}_{tag} = -i(vdd_{name}) / {mult}")
            lines.append(f"print off_{name}_{tag} idd_{name}_{tag}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tag_of(point):
    p, v, t = point
    return f"{p}_{int(round(v * 100))}_{'m' if t < 0 else ''}{abs(t)}"


def mismatch_deck(point, name, samples, gmin, abstol):
    """`samples` copies of one design, each its own draw, in one operating point."""
    p, v, t = point
    text = subckt(name)
    lines = [f"wlbias mismatch {label(point)}", spice.lib_line(p), ".param MC_MM_SWITCH=1",
             f".options gmin={gmin} abstol={abstol} klu", f".temp {t}", f"Vdd VDD 0 {v}", "Vss VSS 0 0", text]
    inner, k = stack_nodes(text)
    nodeset = []
    for i in range(samples):
        lines.append(f"X{i} VDD VSS rail{i} {name}")
        nodeset += [f"v(x{i}.s{j})={j * v / k:.6g}" for j in inner]
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    lines += [".control", "op"]
    lines += [f"let off{i} = 1000 * (v(vdd) - v(rail{i}))\nprint off{i}" for i in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
