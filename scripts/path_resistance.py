"""Series resistance of each current path of the live cell in the extracted one-cell block."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "sram5ta_1x1"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# (device, model, gate net, the two channel nets) of the live cell of row {r} and its column's switches
DEVICES = {
    "PG1": (PFET, "wlb[{r}]", {"bl[0]", "q_{r}_0"}),
    "PG2": (PFET, "wlb[{r}]", {"bl[0]", "qb_{r}_0"}),
    "PD1": (NFET, "qb_{r}_0", {"q_{r}_0", "gnd1_0"}),
    "PD2": (NFET, "q_{r}_0", {"qb_{r}_0", "gnd2_0"}),
    "PR1": (NFET, "qb_{r}_0", {"rbl[0]", "rwl[{r}]"}),
    "M1": (NFET, "w1[0]", {"gnd1_0", "vss"}),
    "M4": (NFET, "w0[0]", {"gnd2_0", "vss"}),
}
SWITCHES = ("M1", "M4")

# Each path is a list of pieces (net, from, to); an end is a pin or label ("net") or a device's
# terminal on that net ("PD1"); a switch stands for all of its fingers joined.
PATHS = [
    ("BL through PG1 to Q", [("bl[0]", "pin", "PG1"), ("q_{r}_0", "PG1", "label")]),
    ("BL through PG2 to QB", [("bl[0]", "pin", "PG2"), ("qb_{r}_0", "PG2", "label")]),
    ("Q through PD1 to GND1, M1 and VSS", [("q_{r}_0", "label", "PD1"), ("gnd1_0", "PD1", "M1"), ("vss", "M1", "pin")]),
    ("QB through PD2 to GND2, M4 and VSS", [("qb_{r}_0", "label", "PD2"), ("gnd2_0", "PD2", "M4"), ("vss", "M4", "pin")]),
    ("RBL through PR1 to RWL", [("rbl[0]", "pin", "PR1"), ("rwl[{r}]", "PR1", "pin")]),
]


class PathError(ValueError):
    """A netlist that does not hold the live cell as expected."""


def base(node):
    """The net of an extracted node: NET, or NET__piece."""
    return node.split("__")[0].lower()


def parse(text, block=BLOCK):
    """(devices, resistors) of subcircuit `block`: devices as (name, d, g, s, model), resistors as (a, b, ohm)."""
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words[:2] == [".subckt", block]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words:
            lines.append(raw)
    if not inside:
        raise PathError(f"no subcircuit {block}")
    devices, resistors = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6:
                raise PathError(f"unread device line {line!r}")
            devices.append((words[0], words[1], words[2], words[3], words[5]))
        elif kind == "R":
            try:
                ohm = float(words[3])
            except (IndexError, ValueError):
                raise PathError(f"unread resistor line {line!r}") from None
            if ohm <= 0:
                raise PathError(f"resistor {words[0]} of {ohm} ohm")
            resistors.append((words[1], words[2], ohm))
        elif kind not in "C*":
            raise PathError(f"unread line {line!r}")
    return devices, resistors


def find(devices, row):
    """{name: [(d, g, s), ...]}: one instance of each device of row `row`'s cell, one or more fingers of each switch."""
    found = {}
    for name, (model, gate, channel) in DEVICES.items():
        gate, channel = gate.format(r=row), {net.format(r=row) for net in channel}
        hits = [(d, g, s) for _, d, g, s, m in devices
                if m == model and base(g) == gate and {base(d), base(s)} == channel]
        if not hits or (len(hits) > 1 and name not in SWITCHES):
            raise PathError(f"{len(hits)} devices match {name}")
        found[name] = hits
    return found


def terminals(found, name, net):
    """The nodes on `net` of every finger of device `name`."""
    return [d if base(d) == net else s for d, _, s in found[name]]


def resistance(resistors, net, one, other):
    """Ohm between node sets `one` and `other` of `net`, each set joined, through the net's resistors."""
    edges = [(a, b, ohm) for a, b, ohm in resistors if base(a) == net and base(b) == net]
    one, other = set(one), set(other)
    if one & other:
        return 0.0
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} | one | other)
    index = {}
    for n in nodes:
        index[n] = 0 if n in one else 1 if n in other else None
    count = 2
    for n in nodes:
        if index[n] is None:
            index[n] = count
            count += 1
    g = np.zeros((count, count))
    for a, b, ohm in edges:
        i, j = index[a], index[b]
        if i != j:
            g[i, i] += 1 / ohm
            g[j, j] += 1 / ohm
            g[i, j] -= 1 / ohm
            g[j, i] -= 1 / ohm
    # node 1 at 0 V, 1 A into node 0: the voltage of node 0 is the resistance
    keep = [k for k in range(count) if k != 1]
    reduced = g[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[0] = 1.0
    try:
        volts = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise PathError(f"{net}: no resistive path between {sorted(one)} and {sorted(other)}") from None
    if not np.isfinite(volts[0]) or volts[0] > 1e12:
        raise PathError(f"{net}: no resistive path between {sorted(one)} and {sorted(other)}")
    return float(volts[0])


def end(found, net, which):
    """The node set of one end of a piece."""
    if which in ("pin", "label"):
        return [net]
    return terminals(found, which, net)


def paths(text, block=BLOCK, row=0):
    """[(path, [(net, from, to, ohm), ...], total ohm)] of the live cell of row `row`, and each switch's finger count."""
    devices, resistors = parse(text, block)
    found = find(devices, row)
    named = {n.lower(): n for a, b, _ in resistors for n in (a, b) if "__" not in n}
    out = []
    for title, pieces in PATHS:
        rows = []
        for net, start, stop in pieces:
            net = net.format(r=row)
            if net not in named:
                raise PathError(f"no node {net} in {block}")
            ends = ([named.get(n.lower(), n) for n in end(found, net, which)] for which in (start, stop))
            rows.append((net, start, stop, resistance(resistors, net, *ends)))
        out.append((title, rows, sum(r[3] for r in rows)))
    return out, {name: len(hits) for name, hits in found.items()}


def render(results, source):
    """Markdown of [(block, row, found, fingers), ...]."""
    lines = ["<!-- Generated by scripts/path_resistance.py (make paths); do not edit. -->", "",
             "# Series resistance of the live cell's current paths", "",
             f"From the extracted netlists of {source}. Each piece is the resistance between its two "
             "ends through the extracted resistors of one net, with every device left out: a pin or "
             "label is the net's named node, a device's end is its terminal node on that net, and the "
             "switches M1 and M4 each count as their fingers joined.", ""]
    for block, row, found, fingers in results:
        lines += [f"## {block}, row {row}", "",
                  f"M1 has {fingers['M1']} fingers and M4 {fingers['M4']}.", "",
                  "| path | net | from | to | ohm |", "|---|---|---|---|---|"]
        for title, rows, total in found:
            for net, start, stop, ohm in rows:
                lines.append(f"| {title} | {net} | {start} | {stop} | {ohm:.1f} |")
            lines.append(f"| {title} | all | | | **{total:.1f}** |")
        lines.append("")
    return "\n".join(lines)


def cell(text):
    """BLOCK:ROW of the command line."""
    block, _, row = text.partition(":")
    if not block or not row.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not BLOCK:ROW")
    return block, int(row)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", help="cells.spice of a signoff sim run on the extracted blocks")
    ap.add_argument("--cell", type=cell, action="append", required=True, help="BLOCK:ROW of a live cell, once or more")
    ap.add_argument("--source", required=True, help="the run that made the netlist, for the record")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text = Path(a.netlist).read_text()
        results = [(block, row, *paths(text, block, row)) for block, row in a.cell]
    except (PathError, OSError) as error:
        sys.stderr.write(f"path_resistance: error: {error}\n")
        return 1
    Path(a.out).write_text(render(results, a.source))
    for block, row, found, _ in results:
        for title, _, total in found:
            print(f"{block} row {row}: {title}: {total:.1f} ohm")
    print(f"wrote {os.path.relpath(a.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
