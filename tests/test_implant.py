"""Own implant check: every block passes, and a tap or diffusion too near its implant's edge fails."""

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from snetile.layout import strap
from snetile.tech import LAYERS

from blocks import BLOCKS, BUILD, ROOT, edited_block, garbled, write_layout
from loader import load

SCRIPT = os.path.join(ROOT, "scripts", "implant_check.py")
implant_check = load("scripts/implant_check.py")
ImplantError, implant_errors = implant_check.ImplantError, implant_check.implant_errors


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


# Built blocks
@pytest.mark.parametrize("name", BLOCKS)
def test_built_block_is_clean(name):
    assert implant_errors(os.path.join(BUILD, f"{name}.gds")) == []


# Edited copies of sram5ta_1x1: a leaf's P tap run out to its left edge.  Each
# leaf is placed with that edge on the block's outer edge once: the right frame
# column's strap, mirrored, and the one slice.
def extend_tap(leaf):
    def edit(layout, top):
        cell = layout.cell(leaf)
        taps = cell.shapes(layout.layer(*LAYERS["tap"]))
        left = min((s.box for s in taps.each()), key=lambda b: b.left)
        taps.insert(kdb.Box(0, left.bottom, left.left, left.top))
    return edit


@pytest.mark.parametrize("leaf, at", [("strap5ta_foot_tie", "(19.41,8.875;19.41,9.165)"),
                                      ("assist5ta", "(6.47,0.125;6.47,0.375)")])
def test_tap_to_the_edge_fails(tmp_path, leaf, at):
    errors = implant_errors(edited_block(tmp_path, "sram5ta_1x1", extend_tap(leaf)))
    assert errors == [f"psd.5b tap edge {at} um enclosed by psdm by 0.000 um, under 0.125 um"], errors


def test_leaf_tap_end_keeps_both_rules():
    assert strap.TAP_END >= 125 and 2 * strap.TAP_END >= 270


# One grid step either side of each limit; each expected enclosure is the difference of the drawn boxes
BOX = (0, 0, 1000, 1000)
STEPS = {
    "tap 125 nm in psdm": ({"psdm": [BOX], "tap": [(125, 125, 875, 875)]}, []),
    "tap 120 nm in psdm": ({"psdm": [BOX], "tap": [(120, 125, 875, 875)]},
                           ["psd.5b tap edge (0.12,0.125;0.12,0.875) um enclosed by psdm by 0.120 um, under 0.125 um"]),
    "diff 125 nm in nsdm": ({"nsdm": [BOX], "diff": [(125, 125, 875, 875)]}, []),
    "diff 120 nm in nsdm, top": ({"nsdm": [BOX], "diff": [(125, 125, 875, 880)]},
                                 ["nsd.5a diff edge (0.125,0.88;0.875,0.88) um enclosed by nsdm by 0.120 um, "
                                  "under 0.125 um"]),
    "diff 120 nm in psdm": ({"psdm": [BOX], "diff": [(125, 120, 875, 875)]},
                            ["psd.5a diff edge (0.125,0.12;0.875,0.12) um enclosed by psdm by 0.120 um, "
                             "under 0.125 um"]),
    "tap 120 nm in nsdm": ({"nsdm": [BOX], "tap": [(125, 125, 880, 875)]},
                           ["nsd.5b tap edge (0.88,0.125;0.88,0.875) um enclosed by nsdm by 0.120 um, "
                            "under 0.125 um"]),
    "tap out of its implant": ({"psdm": [BOX], "tap": [(125, 125, 1100, 875)]},
                               ["psd.5b tap edge (1,0.125;1,0.875) um enclosed by psdm by 0.000 um, under 0.125 um",
                                "psd.9 tap (1,0.125;1.1,0.875) um in neither nsdm nor psdm"]),
    # p diffusion butting an n tap: the implants meet on the butting edge
    "butting": ({"psdm": [(0, 0, 500, 1000)], "nsdm": [(500, 0, 1000, 1000)],
                 "diff": [(125, 125, 500, 875)], "tap": [(500, 125, 875, 875)]}, []),
    "not butting": ({"psdm": [(0, 0, 500, 1000)], "nsdm": [(500, 0, 1000, 1000)],
                     "diff": [(125, 125, 495, 875)], "tap": [(500, 125, 875, 875)]},
                    ["psd.5a diff edge (0.495,0.125;0.495,0.875) um enclosed by psdm by 0.005 um, "
                     "under 0.125 um",
                     "nsd.5b tap edge (0.5,0.125;0.5,0.875) um enclosed by nsdm by 0.000 um, under 0.125 um"]),
}


@pytest.mark.parametrize("case", STEPS)
def test_one_step_either_side_of_each_limit(tmp_path, case):
    shapes, expected = STEPS[case]
    assert implant_errors(write_layout(tmp_path / "a.gds", shapes)) == expected


def test_errors_are_listed_bottom_up_whatever_the_drawing_order(tmp_path):
    low, high = (120, 125, 300, 300), (120, 600, 300, 875)
    lines = [implant_errors(write_layout(tmp_path / f"{i}.gds", {"psdm": [BOX], "tap": taps}))
             for i, taps in enumerate(([low, high], [high, low]))]
    assert lines[0] == lines[1] and len(lines[0]) == 2 and "0.125;0.12,0.3" in lines[0][0], lines


# Layouts that cannot be checked
CLEAN = {"psdm": [BOX], "tap": [(125, 125, 875, 875)]}

BAD = {
    "missing file": str,
    "garbled file": garbled,
    "no diffusion or tap": lambda path: write_layout(path, {"psdm": [BOX]}),
    "no top cell": lambda path: write_layout(path, {}, tops=()),
    "two top cells": lambda path: write_layout(path, CLEAN, tops=("a", "b")),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_uncheckable_layout_raises(tmp_path, case):
    with pytest.raises(ImplantError):
        implant_errors(BAD[case](tmp_path / "x.gds"))


# Command line
def test_command_line_clean_exit_0():
    r = run(*(os.path.join(BUILD, f"{name}.gds") for name in BLOCKS))
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(r.stdout.strip().splitlines()) == 1 and f" {len(BLOCKS)} GDS, " in r.stdout, r.stdout


def test_command_line_error_exit_1(tmp_path):
    gds = write_layout(tmp_path / "a.gds", STEPS["tap 120 nm in psdm"][0])
    r = run(gds)
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout.splitlines() == [f"{gds}: {STEPS['tap 120 nm in psdm'][1][0]}"], r.stdout


@pytest.mark.parametrize("args", [[], ["garbled"]])
def test_command_line_unusable_exit_2(tmp_path, args):
    r = run(*[garbled(tmp_path / "garbled.gds") for _ in args])
    assert r.returncode == 2, r.stdout + r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("implant_check: error:"), r.stderr
