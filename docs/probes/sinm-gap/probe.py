"""Probe: why SINM of the extracted cell is a third below the schematic's.

Run from the project's root after `make paths`, which leaves the N-curve runs at tt, 1.8 V,
25 C on the extracted block (build/sim-paths) and on the schematic (build/sim-paths-sch):

    .venv/bin/python docs/probes/sinm-gap/probe.py

It reruns the deck of bench ncurve on five netlists of sram5ta_1x1 and reads every figure
with the bench's own post script:
  extracted      the bench's netlist as it is
  shorted        every extracted resistor of the block at 0.1 ohm
  shorted_pd1    only the resistors of Q, GND1 and VSS at 0.1 ohm (the PD1 path)
  schematic      the compiled netlist, no resistors
  lumped         the schematic with the path resistances of docs/path_resistance.md
                 in series with each terminal of PG1, PG2, PD1 and PD2 on Q, QB, GND1 and GND2
It writes docs/probes/sinm-gap/report.md.  Not part of CI.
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


def block(netlist, name="sram5ta_1x1"):
    """(start, end) of the block's subcircuit in the netlist text."""
    start = netlist.index(f".subckt {name} ")
    return start, netlist.index(".ends", start)


def short(netlist, nets=None):
    """Every resistor of the block, or those whose both ends are on `nets`, at 1 mOhm."""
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


def lumped(netlist, table):
    """The schematic's bit5ta with the extracted pieces in series with its four cell devices."""
    q = "Q through PD1 to GND1, M1 and VSS"
    qb = "QB through PD2 to GND2, M4 and VSS"
    r = {"pg1_q": piece(table, "BL through PG1 to Q", "q_0_0"), "pg2_qb": piece(table, "BL through PG2 to QB", "qb_0_0"),
         "pg_bl": piece(table, "BL through PG1 to Q", "bl[0]"),
         "pd1_q": piece(table, q, "q_0_0"), "pd1_g": piece(table, q, "gnd1_0") + piece(table, q, "vss"),
         "pd2_qb": piece(table, qb, "qb_0_0"), "pd2_g": piece(table, qb, "gnd2_0") + piece(table, qb, "vss")}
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
    cases = [
        ("extracted", ext, ext_net, "the bench's netlist"),
        ("shorted", ext, short(ext_net), "every resistor of sram5ta_1x1 at 0.1 ohm"),
        ("shorted_pd1", ext, short(ext_net, {"q_0_0", "gnd1_0", "vss"}), "only Q, GND1 and VSS at 0.1 ohm"),
        ("schematic", sch, sch_net, "the compiled netlist"),
        ("lumped", sch, lumped_net, "the schematic with the pieces of docs/path_resistance.md"),
    ]
    found = {name: run(name, src, net) for name, src, net, _ in cases}
    names = ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "va_mv", "vb_mv", "vc_mv")
    lines = ["# SINM of the extracted cell against the schematic's", "",
             "Made by `.venv/bin/python docs/probes/sinm-gap/probe.py` after `make paths`: the deck of bench ncurve at "
             f"tt, 1.8 V, 25 C rerun on five netlists of sram5ta_1x1, each read by `snetile.char.ncurve`. "
             "The lumped netlist puts, in series with the schematic's devices, "
             + ", ".join(f"{k} {v:.1f} ohm" for k, v in r.items()) + " (pd1_g and pd2_g include the VSS piece).", "",
             "| netlist | what | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name, _, _, what in cases:
        lines.append(f"| {name} | {what} | " + " | ".join(f"{found[name][n]:.4g}" for n in names) + " |")
    lines.append("")
    REPORT.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
