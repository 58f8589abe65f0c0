"""scripts/pictures.py: a leaf rendered to PNG at the stated size; bad input exits 2."""

import os
import struct
import subprocess
import sys

import pytest

from snetile.compiler import compile_block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pictures.py")


def png_size(path):
    """(width, height) from a PNG's IHDR chunk; fails on anything that is not a PNG."""
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG signature"
    assert head[12:16] == b"IHDR", "no IHDR chunk first"
    return struct.unpack(">II", head[16:24])


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("blocks")
    compile_block("5ta", 1, 1, out_dir=str(out))
    return str(out / "sram5ta_1x1.gds")


def test_leaf_picture_has_the_stated_size(block, tmp_path):
    png = tmp_path / "bit5ta.png"
    r = run(block, "bit5ta", str(png), "--size", "640x200")
    assert r.returncode == 0, r.stderr
    assert png_size(png) == (640, 200)


def test_unequal_sides_are_not_swapped(block, tmp_path):
    png = tmp_path / "tall.png"
    r = run(block, "assist5ta", str(png), "--size", "120x300")
    assert r.returncode == 0, r.stderr
    assert png_size(png) == (120, 300)


BAD = {
    "missing GDS": ("none.gds", "bit5ta", []),
    "garbled GDS": ("garbled.gds", "bit5ta", []),
    "unknown cell": (None, "bit6x", []),
    "garbled size": (None, "bit5ta", ["--size", "640by200"]),
    "size just too small": (None, "bit5ta", ["--size", "15x200"]),
    "size just too large": (None, "bit5ta", ["--size", "640x4001"]),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_one_line_exit_2(block, tmp_path, case):
    gds, cell, extra = BAD[case]
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    png = tmp_path / "out.png"
    r = run(str(tmp_path / gds) if gds else block, cell, str(png), *extra)
    assert r.returncode == 2, (case, r.stderr)
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pictures: error:"), r.stderr
    assert sorted(os.listdir(tmp_path)) == ["garbled.gds"]


def test_unwritable_output_one_line_exit_2(block, tmp_path):
    r = run(block, "bit5ta", str(tmp_path / "nofolder" / "x.png"))
    assert r.returncode == 2, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pictures: error:"), r.stderr
    assert os.listdir(tmp_path) == []


def test_size_at_the_limits(block, tmp_path):
    png = tmp_path / "small.png"
    assert run(block, "bit5ta", str(png), "--size", "16x4000").returncode == 0
    assert png_size(png) == (16, 4000)


def test_no_kit_fails(block, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = subprocess.run([sys.executable, SCRIPT, block, "bit5ta", str(tmp_path / "x.png")], cwd=ROOT,
                       capture_output=True, text=True, timeout=120, env=env)
    assert r.returncode == 2 and "no layer properties" in r.stderr
