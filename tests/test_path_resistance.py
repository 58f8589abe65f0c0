"""Path resistances of the live cell: a hand-built netlist, bad input, and the drawn contact of PG1."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from loader import ROOT, load
from snetile import compiler

paths = load("scripts/path_resistance.py")
CASE = Path(ROOT) / "tests" / "cases" / "paths" / "cell.spice"
DOC = Path(ROOT) / "docs" / "path_resistance.md"
TECH = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# every piece of the hand-built case, its resistors summed in series and in parallel
KNOWN = {
    "BL through PG1 to Q": [100, 600],
    "BL through PG2 to QB": [150, 500],
    "Q through PD1 to GND1, M1 and VSS": [310, 200 + 100 / 2, 20 / 2],
    "QB through PD2 to GND2, M4 and VSS": [200 / 2, 300 + 60, 7],
    "RBL through PR1 to RWL": [400, 250],
}


def test_hand_built_case_gives_every_piece():
    found, fingers = paths.paths(CASE.read_text())
    assert [title for title, _, _ in found] == list(KNOWN)
    for title, rows, total in found:
        assert [ohm for *_, ohm in rows] == pytest.approx(KNOWN[title], rel=1e-9), title
        assert total == pytest.approx(sum(KNOWN[title]), rel=1e-9)
    assert fingers["M1"] == 2 and fingers["M4"] == 1


def test_command_writes_the_table(tmp_path):
    out = tmp_path / "paths.md"
    run = subprocess.run([sys.executable, "scripts/path_resistance.py", str(CASE), "--cell", "sram5ta_1x1:0",
                          "--source", "a hand-built case", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "| Q through PD1 to GND1, M1 and VSS | gnd1_0 | PD1 | M1 | 250.0 |" in text
    assert "| RBL through PR1 to RWL | all | | | **650.0** |" in text
    assert "## sram5ta_1x1, row 0" in text and "M1 has 2 fingers and M4 1." in text


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("X3 gnd1_0__t", "*X3 gnd1_0__t"), "0 devices match PD1"),
    (lambda t: t.replace("X4 ", "X4b qb_0_0__t1 q_0_0__g gnd2_0__t VSS sky130_fd_pr__nfet_01v8 w=1\nX4 "), "2 devices match PD2"),
    (lambda t: t.replace("R16 VSS__s1 VSS 20", "R16 VSS__s1 VSS twenty"), "unread resistor line"),
    (lambda t: t.replace("R16 VSS__s1 VSS 20", "R16 VSS__s1 VSS 0"), "0.0 ohm"),
    (lambda t: t.replace("R11 gnd1_0__t gnd1_0 200", ""), "no resistive path"),
    (lambda t: t.replace(".subckt sram5ta_1x1", ".subckt sram5ta_2x1"), "no subcircuit"),
    (lambda t: t.replace("C1 q_0_0", "L1 q_0_0"), "unread line"),
])
def test_bad_netlist_fails(edit, message):
    with pytest.raises(paths.PathError, match=message):
        paths.paths(edit(CASE.read_text()))


def test_missing_netlist_fails_with_one_line(tmp_path):
    run = subprocess.run([sys.executable, "scripts/path_resistance.py", str(tmp_path / "none.spice"), "--cell",
                          "sram5ta_1x1:0", "--source", "x", "--out", str(tmp_path / "out.md")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and run.stderr.startswith("path_resistance: error:")
    assert not (tmp_path / "out.md").exists()


def test_row_of_a_column_and_a_bad_cell_argument(tmp_path):
    # the case's nets renamed to row 3 of a column are found by row; row 0 is then missing
    text = CASE.read_text()
    for net in ("q_0_0", "qb_0_0", "WLB[0]", "RWL[0]"):
        text = text.replace(net, net.replace("0", "3", 1))
    text = text.replace("sram5ta_1x1", "sram5ta_16x1")
    found, _ = paths.paths(text, "sram5ta_16x1", 3)
    assert [total for *_, total in found] == pytest.approx([sum(v) for v in KNOWN.values()], rel=1e-9)
    with pytest.raises(paths.PathError, match="0 devices match PG1"):
        paths.paths(text, "sram5ta_16x1", 0)
    run = subprocess.run([sys.executable, "scripts/path_resistance.py", str(CASE), "--cell", "sram5ta_1x1",
                          "--source", "x", "--out", str(tmp_path / "out.md")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2 and not (tmp_path / "out.md").exists()


def kit(kind, layer):
    """The first (typical) resistance of the extraction style: 'contact pdc' in ohm, 'resist pdiff' in ohm a square."""
    pattern = {"contact": rf"^\s*contact\s+\S*\b{layer}\b\S*\s+(\d+)", "resist": rf"^\s*resist\s+\S*{layer}\S*/active\s+(\d+)"}
    found = re.search(pattern[kind], TECH.read_text(), re.M)
    assert found, f"{kind} {layer} not in {TECH}"
    return int(found[1]) / 1000


def test_pg1_contact_against_a_hand_sum_from_the_drawing(tmp_path):
    # Q's label sits on PG1's internal contact: the piece is the p-diffusion contacts in parallel plus
    # the p-diffusion from the contacts' middle to the gate edge, in squares of the gate's width
    compiler.compile_block("5ta", 1, 1, out_dir=str(tmp_path))
    layout = db.Layout()
    layout.read(str(tmp_path / "sram5ta_1x1.gds"))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    pdiff = region(65, 20) & region(94, 20)
    label = next(s for s in top.each_shape(layout.layer(67, 5)) if s.is_text() and s.text_string == "Q_0_0")
    where = db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1, 1))
    cuts = (region(66, 44) & pdiff).interacting(where)
    assert cuts.count() == 1
    cut = cuts.bbox()
    gates = (region(66, 20) & pdiff).interacting(db.Region(cut.enlarged(0, 1000)))
    gate = min(gates.each(), key=lambda g: abs(g.bbox().center().y - cut.center().y)).bbox()
    squares = (min(abs(cut.center().y - gate.top), abs(cut.center().y - gate.bottom))) / gate.width()
    hand = kit("contact", "pdc") / cuts.count() + kit("resist", "pdiff") * squares
    row = re.search(r"^\| BL through PG1 to Q \| q_0_0 \| PG1 \| label \| ([\d.]+) \|$", DOC.read_text(), re.M)
    assert row, "no PG1 piece in docs/path_resistance.md (make paths)"
    assert float(row[1]) == pytest.approx(hand, rel=0.05)
