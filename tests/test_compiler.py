"""The compiler's command line: bad input fails with exit 2 and writes nothing; output is repeatable."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(tmp_path, *args):
    out = tmp_path / "out"
    cmd = [sys.executable, "-m", "snetile", "compile", "--out", str(out), *args]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=120)
    files = sorted(os.listdir(out)) if out.exists() else []
    return r, files


BAD = {
    "zero rows": ["--kind", "5ta", "--rows", "0", "--cols", "1"],
    "zero columns": ["--kind", "5ta", "--rows", "1", "--cols", "0"],
    "negative rows": ["--kind", "5ta", "--rows", "-2", "--cols", "1"],
    "rows not a number": ["--kind", "5ta", "--rows", "two", "--cols", "1"],
    "rows not whole": ["--kind", "5ta", "--rows", "1.5", "--cols", "16"],
    "unknown kind": ["--kind", "7t", "--rows", "1", "--cols", "1"],
    "unknown kit": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--kit", "nokit"],
    "negative size": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pd.w=-0.8"],
    "off-grid size": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pd.w=0.802"],
    "size below the rules": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pd.w=0.415"],
    "length below the rules": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pg.l=0.145"],
    "garbled size": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pd.w"],
    "unknown device": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "px.w=1"],
    "bad block name": ["--kind", "5ta", "--rows", "1", "--cols", "1", "--name", "a b"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_exit_2_nothing_written(tmp_path, case):
    r, files = run(tmp_path, *BAD[case])
    assert r.returncode == 2, (case, r.stderr)
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("snetile: error:"), r.stderr
    assert files == []


def test_just_at_the_rules_compiles(tmp_path):
    r, files = run(tmp_path, "--kind", "5ta", "--rows", "1", "--cols", "1", "--size", "pd.w=0.42")
    assert r.returncode == 0, r.stderr
    assert files == ["sram5ta_1x1.gds", "sram5ta_1x1.pins.json", "sram5ta_1x1.spice"]


def test_same_input_same_bytes(tmp_path):
    args = ["--kind", "5ta", "--rows", "2", "--cols", "2"]
    a, _ = run(tmp_path / "a", *args)
    b, _ = run(tmp_path / "b", *args)
    assert a.returncode == b.returncode == 0
    for name in ("sram5ta_2x2.gds", "sram5ta_2x2.spice", "sram5ta_2x2.pins.json"):
        assert (tmp_path / "a" / "out" / name).read_bytes() == (tmp_path / "b" / "out" / name).read_bytes()


def test_compiling_loads_no_hand_analysis(tmp_path):
    probe = ("import sys\n"
             "from snetile.compiler import compile_block\n"
             f"compile_block('5ta', 1, 1, out_dir={str(tmp_path)!r})\n"
             "print(' '.join(sorted(m for m in sys.modules if m.startswith('snetile'))))\n")
    r = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    loaded = r.stdout.split()
    assert "snetile.compiler" in loaded and "snetile.sizes" in loaded
    assert not [m for m in loaded if m.startswith("snetile.model")], loaded
