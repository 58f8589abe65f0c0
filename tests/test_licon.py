"""Own licon check: every block passes, and licon on field or outside li fails."""

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from snetile.tech import LAYERS

from blocks import BLOCKS, BUILD, ROOT, edited_block, garbled, write_layout
from loader import load

SCRIPT = os.path.join(ROOT, "scripts", "licon_check.py")
licon_check = load("scripts/licon_check.py")
OFF_BASE, OFF_LI, LiconError = licon_check.OFF_BASE, licon_check.OFF_LI, licon_check.LiconError
licon_errors = licon_check.licon_errors


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def edited_16x1(tmp_path, edit):
    return edited_block(tmp_path, "sram5ta_16x1", edit)


def first_licon(layout, cell_name):
    """(cell, its licon shapes, its first licon shape) of `cell_name`."""
    cell = layout.cell(cell_name)
    shapes = cell.shapes(layout.layer(*LAYERS["licon"]))
    shape = next(iter(shapes.each()))
    return cell, shapes, shape


def test_makefile_lists_blocks():
    assert BLOCKS, "no BLOCKS line in the Makefile"


# Built blocks
@pytest.mark.parametrize("name", BLOCKS)
def test_built_block_is_clean(name):
    assert licon_errors(os.path.join(BUILD, f"{name}.gds")) == []


# Edited copies of sram5ta_16x1
def test_corner_without_poly_fails(tmp_path):
    def edit(layout, top):
        layout.cell("corner5ta").shapes(layout.layer(*LAYERS["poly"])).clear()

    errors = licon_errors(edited_16x1(tmp_path, edit))
    # three poly contacts in each of the four corners
    assert len(errors) == 12, errors
    assert all(e.endswith(OFF_BASE) for e in errors), errors


# The assist slice is placed once per block, so an edit to it shows up once.
def test_licon_moved_to_field_fails_on_base_only(tmp_path):
    def edit(layout, top):
        _, shapes, shape = first_licon(layout, "assist5ta")
        box = shape.box
        shapes.erase(shape)
        field = box.moved(top.bbox().right + 2000 - box.left, 0)
        top.shapes(layout.layer(*LAYERS["licon"])).insert(field)
        top.shapes(layout.layer(*LAYERS["li"])).insert(field.enlarged(80, 80))

    errors = licon_errors(edited_16x1(tmp_path, edit))
    assert len(errors) == 1 and errors[0].endswith(OFF_BASE) and OFF_LI not in errors[0], errors


def test_licon_without_li_fails_on_li_only(tmp_path):
    def edit(layout, top):
        cell, _, shape = first_licon(layout, "assist5ta")
        li = cell.shapes(layout.layer(*LAYERS["li"]))
        opened = kdb.Region(li) - kdb.Region(shape.box)
        li.clear()
        li.insert(opened)

    errors = licon_errors(edited_16x1(tmp_path, edit))
    assert len(errors) == 1 and errors[0].endswith(OFF_LI) and OFF_BASE not in errors[0], errors


# One grid step either side of each limit
STEPS = {
    "one step onto diff": ({"diff": [(0, 0, 1000, 1000)], "li": [(0, 0, 2000, 1000)],
                            "licon": [(995, 400, 1165, 570)]}, []),
    "abutting diff": ({"diff": [(0, 0, 1000, 1000)], "li": [(0, 0, 2000, 1000)],
                       "licon": [(1000, 400, 1170, 570)]}, [f"licon (1,0.4;1.17,0.57) um {OFF_BASE}"]),
    "exactly inside li": ({"diff": [(0, 0, 2000, 2000)], "li": [(0, 0, 1000, 1000)],
                           "licon": [(830, 830, 1000, 1000)]}, []),
    "one step past li": ({"diff": [(0, 0, 2000, 2000)], "li": [(0, 0, 1000, 1000)],
                          "licon": [(835, 830, 1005, 1000)]}, [f"licon (0.835,0.83;1.005,1) um {OFF_LI}"]),
}


@pytest.mark.parametrize("case", STEPS)
def test_one_step_either_side_of_each_limit(tmp_path, case):
    shapes, expected = STEPS[case]
    assert licon_errors(write_layout(tmp_path / "a.gds", shapes)) == expected


def test_abutting_squares_are_judged_alone(tmp_path):
    gds = write_layout(tmp_path / "a.gds", {"diff": [(0, 0, 170, 170)], "li": [(0, 0, 340, 170)],
                                            "licon": [(0, 0, 170, 170), (170, 0, 340, 170)]})
    errors = licon_errors(gds)
    assert errors == [f"licon (0.17,0;0.34,0.17) um {OFF_BASE}"], errors


# Layouts that cannot be checked
CLEAN = {"diff": [(0, 0, 1000, 1000)], "li": [(0, 0, 1000, 1000)], "licon": [(0, 0, 170, 170)]}

BAD = {
    "missing file": str,
    "garbled file": garbled,
    "no licon": lambda path: write_layout(path, {"diff": CLEAN["diff"], "li": CLEAN["li"]}),
    "no top cell": lambda path: write_layout(path, {}, tops=()),
    "two top cells": lambda path: write_layout(path, CLEAN, tops=("a", "b")),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_uncheckable_layout_raises(tmp_path, case):
    with pytest.raises(LiconError):
        licon_errors(BAD[case](tmp_path / "x.gds"))


# Command line
def test_command_line_clean_exit_0():
    r = run(os.path.join(BUILD, "sram5ta_1x1.gds"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(r.stdout.strip().splitlines()) == 1 and " 1 GDS, " in r.stdout, r.stdout


def test_command_line_error_exit_1(tmp_path):
    gds = write_layout(tmp_path / "a.gds", {"diff": [(0, 0, 1000, 1000)], "li": [(0, 0, 2000, 1000)],
                                            "licon": [(1000, 400, 1170, 570)]})
    r = run(gds)
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout.splitlines() == [f"{gds}: licon (1,0.4;1.17,0.57) um {OFF_BASE}"], r.stdout


def test_command_line_unreadable_exit_2(tmp_path):
    r = run(garbled(tmp_path / "garbled.gds"))
    assert r.returncode == 2, r.stdout + r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("licon_check: error:"), r.stderr
