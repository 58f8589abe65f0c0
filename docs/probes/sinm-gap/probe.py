"""Probe: why SINM of the extracted cell is a third below the schematic's.

Run from the project's root after `make paths`, which leaves the N-curve runs at tt, 1.8 V,
25 C on the extracted block (build/sim-paths) and on the schematic (build/sim-paths-sch):

    .venv/bin/python docs/probes/sinm-gap/probe.py

It reruns the deck of bench ncurve on six netlists of sram5ta_1x1 and reads every figure
with the bench's own post script:
  extracted      the bench's netlist as it is
  shorted        every extracted resistor of the block at 0.1 ohm
  shorted_pd1    only the resistors of Q, GND1 and VSS at 0.1 ohm (the PD1 path)
  schematic      the compiled netlist, no resistors
  lumped         the schematic with the path resistances of docs/path_resistance.md
                 in series with each terminal of PG1, PG2, PD1 and PD2 on Q, QB, GND1 and GND2
  lumped_2licon  the same with every diffusion contact of those pieces at two licons, an
                 estimate of a redrawn cell (one licon's resistance halved), not a drawn layout
and then PR1 of the schematic alone at ss, 1.62 V, 125 C (the read_current point), gate and
drain at VDD, source at 0 V, with and without the RBL and RWL pieces of the one cell and of
row 15 of the column in series.  It writes docs/probes/sinm-gap/report.md.  Not part of CI.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, ".")
from snetile.char import ncurve  # noqa: E402

POINT = "tt_temp_25.0_vdd_1.8"
VDD = 1.8
EXTRACTED = Path("build/sim-paths")
SCHEMATIC = Path("build/sim-paths-sch")
OUT = Path("build/probe-sinm-gap")
REPORT = Path("docs/probes/sinm-gap/report.md")
PATHS = Path("docs/path_resistance.md")
SHORT = "0.1"
NDC, PDC = 185.0, 585.0     # one licon on n- and p-diffusion, the kit's typical extraction style


def block(netlist, name="sram5ta_1x1"):
    """(start, end) of the block's subcircuit in the netlist text."""
    start = netlist.index(f".subckt {name} ")
    return start, netlist.index(".ends", start)


def short(netlist, nets=None):
    """Every resistor of the block, or those whose both ends are on `nets`, at SHORT ohm."""
    start, end = block(netlist)

    def edit(m):
        a, b = (node.split("__")[0].lower() for node in (m[2], m[3]))
        if nets is None or (a in nets and b in nets):
            return f"{m[1]}{SHORT}"
        return m[0]

    body = re.sub(r"^(R\S+ (\S+) (\S+) )(\S+)", edit, netlist[start:end], flags=re.M)
    return netlist[:start] + body + netlist[end:]


def piece(table, path, net):
    """The resistance of one piece of docs/path_resistance.md, in ohm."""
    for line in table.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] == path and cells[1] == net:
            return float(cells[4])
    raise SystemExit(f"probe: no piece {path!r} / {net!r} in {PATHS}")


def lumped(netlist, table, licons=1):
    """The schematic's bit5ta with the extracted pieces in series with its four cell devices.

    With licons=2 each piece loses half of its one diffusion contact (PG pieces p-type, PD pieces n-type).
    """
    q = "Q through PD1 to GND1, M1 and VSS"
    qb = "QB through PD2 to GND2, M4 and VSS"
    cut_p, cut_n = (PDC - PDC / licons), (NDC - NDC / licons)
    r = {"pg1_q": piece(table, "BL through PG1 to Q", "q_0_0") - cut_p,
         "pg2_qb": piece(table, "BL through PG2 to QB", "qb_0_0") - cut_p,
         "pg_bl": piece(table, "BL through PG1 to Q", "bl[0]") - cut_p,
         "pd1_q": piece(table, q, "q_0_0") - cut_n, "pd1_g": piece(table, q, "gnd1_0") + piece(table, q, "vss") - cut_n,
         "pd2_qb": piece(table, qb, "qb_0_0") - cut_n, "pd2_g": piece(table, qb, "gnd2_0") + piece(table, qb, "vss") - cut_n}
    start, end = block(netlist, "bit5ta")
    body = netlist[start:end]
    swaps = {
        "XPG1 Q WLB BL ": "XPG1 Q_pg WLB BL_pg1 ",
        "XPG2 QB WLB BL ": "XPG2 QB_pg WLB BL_pg2 ",
        "XPD1 Q QB GND1 ": "XPD1 Q_pd QB GND1_pd ",
        "XPD2 QB Q GND2 ": "XPD2 QB_pd Q GND2_pd ",
    }
    for old, new in swaps.items():
        if old not in body:
            raise SystemExit(f"probe: no {old.strip()!r} in the schematic's bit5ta")
        body = body.replace(old, new)
    # the BL piece is shared by the two access devices: each gets twice it, in parallel the shared value
    body += (f"Rpg1q Q Q_pg {r['pg1_q']}\nRpg2qb QB QB_pg {r['pg2_qb']}\n"
             f"Rpg1bl BL BL_pg1 {2 * r['pg_bl']}\nRpg2bl BL BL_pg2 {2 * r['pg_bl']}\n"
             f"Rpd1q Q Q_pd {r['pd1_q']}\nRpd1g GND1 GND1_pd {r['pd1_g']}\n"
             f"Rpd2qb QB QB_pd {r['pd2_qb']}\nRpd2g GND2 GND2_pd {r['pd2_g']}\n")
    return netlist[:start] + body + netlist[end:], r


def read_currents(src, table):
    """PR1 alone at ss, 1.62 V, 125 C: uA with no series resistance and with each block's RBL and RWL pieces."""
    header = (src / "run.sp").read_text()
    header = header[:header.index(".include cells.spice")]
    header = re.sub(r"corners/tt", "corners/ss", header).replace("parameters_fet_tt", "parameters_fet_ss")
    header = re.sub(r"^\.temp .*$", ".temp 125", header, flags=re.M)
    header = re.sub(r"^\.param vdd=.*$", ".param vdd=1.62", header, flags=re.M)
    cases = {"none": (0.0, 0.0)}
    for title, row in (("sram5ta_1x1, row 0", "0"), ("sram5ta_16x1, row 15", "15")):
        section = table[table.index(f"## {title}"):]
        section = section[:section.index("\n## ")] if "\n## " in section else section
        cases[title] = (piece(section, "RBL through PR1 to RWL", "rbl[0]"), piece(section, "RBL through PR1 to RWL", f"rwl[{row}]"))
    found = {}
    for name, (rd, rs) in cases.items():
        folder = OUT / ("read_" + re.sub(r"\W+", "_", name))
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(src.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
        deck = header + f"""
Vdd vdd 0 {{vdd}}
Rd vdd d {max(rd, 1e-3)}
Rs s 0 {max(rs, 1e-3)}
XPR1 d vdd s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2457 as=0.1113 pd=1.59 ps=1.37
.control
op
print -i(vdd)
.endc
.end
"""
        (folder / "read.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        value = re.search(r"-i\(vdd\) = (\S+)", run.stdout)
        if run.returncode != 0 or not value:
            raise SystemExit(f"probe: the read deck failed in {folder}")
        found[name] = (rd, rs, float(value[1]) * 1e6)
    return found


def run(name, src, netlist):
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(src.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(src / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(netlist)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=1800).returncode
    if code != 0:
        raise SystemExit(f"probe: ngspice exited with {code} in {folder}")
    return {name: value for name, value, _ in ncurve.figures(folder, VDD)}


def main():
    ext, sch = EXTRACTED / "spec" / "ncurve" / POINT, SCHEMATIC / "spec" / "ncurve" / POINT
    table = PATHS.read_text()
    ext_net, sch_net = (ext / "cells.spice").read_text(), (sch / "cells.spice").read_text()
    lumped_net, r = lumped(sch_net, table)
    lumped2_net, r2 = lumped(sch_net, table, licons=2)
    cases = [
        ("extracted", ext, ext_net, "the bench's netlist"),
        ("shorted", ext, short(ext_net), "every resistor of sram5ta_1x1 at 0.1 ohm"),
        ("shorted_pd1", ext, short(ext_net, {"q_0_0", "gnd1_0", "vss"}), "only Q, GND1 and VSS at 0.1 ohm"),
        ("schematic", sch, sch_net, "the compiled netlist"),
        ("lumped", sch, lumped_net, "the schematic with the pieces of docs/path_resistance.md"),
        ("lumped_2licon", sch, lumped2_net, "the same with two licons a diffusion contact (an estimate)"),
    ]
    found = {name: run(name, src, net) for name, src, net, _ in cases}
    names = ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "va_mv", "vb_mv", "vc_mv")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = ["# SINM of the extracted cell against the schematic's", "",
             f"Made by `.venv/bin/python docs/probes/sinm-gap/probe.py` on commit {commit}, after `make paths`: the deck of bench ncurve at "
             f"tt, 1.8 V, 25 C rerun on six netlists of sram5ta_1x1, each read by `snetile.char.ncurve`. "
             "The lumped netlist puts, in series with the schematic's devices, "
             + ", ".join(f"{k} {v:.1f} ohm" for k, v in r.items()) + " (pd1_g and pd2_g include the VSS piece); "
             "lumped_2licon takes half of one licon off each (185 ohm on n-diffusion, 585 ohm on p-diffusion): "
             + ", ".join(f"{k} {v:.1f} ohm" for k, v in r2.items()) + ".", "",
             "| netlist | what | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name, _, _, what in cases:
        lines.append(f"| {name} | {what} | " + " | ".join(f"{found[name][n]:.4g}" for n in names) + " |")
    reads = read_currents(sch, table)
    lines += ["", "PR1 of the schematic alone at ss, 1.62 V, 125 C (the read_current point), gate and drain at VDD, "
              "source at 0 V, with the RBL piece in series with its drain and the RWL piece with its source:", "",
              "| series pieces of | RBL (ohm) | RWL (ohm) | current (uA) | against none |", "|---|---|---|---|---|"]
    for name, (rd, rs, ua) in reads.items():
        lines.append(f"| {name} | {rd:.1f} | {rs:.1f} | {ua:.2f} | {ua / reads['none'][2] - 1:+.1%} |")
    lines.append("")
    REPORT.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
