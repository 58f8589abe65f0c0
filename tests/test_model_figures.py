"""The hand model's figures for the chosen design against those stored before the model left snetile/sizing.py."""

import json
import os
import subprocess
import sys

import pytest

from snetile.model import conditions

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STORED = os.path.join(ROOT, "tests", "cases", "model_figures.json")


@pytest.fixture(scope="module")
def stored():
    with open(STORED) as f:
        return json.load(f)["figures"]


@pytest.fixture(scope="module")
def now(tmp_path_factory):
    # the figures as the command writes them, into a temporary file
    out = tmp_path_factory.mktemp("figures") / "model_figures.json"
    run = subprocess.run([sys.executable, "scripts/model_figures.py", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    with open(out) as f:
        return json.load(f)["figures"]


def test_every_stored_figure_is_computed_again(stored, now):
    assert sorted(now) == sorted(stored)


def test_figures_match_the_stored_ones(stored, now):
    # the same code on the same fits: equal to rounding, so any change of the model shows
    changed = {k: (stored[k], now[k]) for k in stored if now[k] != pytest.approx(stored[k], rel=1e-12, abs=1e-30)}
    assert not changed, changed


def test_stored_file_covers_the_rows():
    with open(STORED) as f:
        keys = json.load(f)["figures"]
    holds = [k for k in keys if k.startswith("hold.snm | ")]
    assert len(holds) == len(conditions.HOLD_POINTS) == 20
    for name in ("leak_5ta.q0", "leak_5ta.q1", "leak_6t", "write_margin", "read_current", "write_time.write0",
                 "write_time.write1"):
        assert any(k.split(" | ")[0] == name for k in keys), name

