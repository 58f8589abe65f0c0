"""benches/levels.inc against its generator and the signal table."""

import subprocess
import sys

import pytest

from loader import ROOT, load
from snetile import signals

levels = load("scripts/bench_levels.py")


def test_committed_file_is_current():
    with open(levels.OUTPUT) as stream:
        assert stream.read() == levels.text(), "run make levels"


def test_command_writes_the_committed_file(tmp_path):
    # as make levels runs it, into a temporary file
    out = tmp_path / "levels.inc"
    run = subprocess.run([sys.executable, "scripts/bench_levels.py", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    with open(levels.OUTPUT) as stream:
        assert out.read_text() == stream.read()


def test_standby_offset_follows_the_table(monkeypatch):
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", 0.18)
    assert ".param wlb_standby = {vdd - 0.18}" in levels.text()


def test_idle_ground_level_follows_the_table(monkeypatch):
    monkeypatch.setattr(signals, "W_IDLE_LEVEL", signals.GND)
    assert ".param w_idle = 0" in levels.text()


@pytest.mark.parametrize("offset", [-0.01, 1.62])
def test_offset_out_of_range_fails(monkeypatch, offset):
    monkeypatch.setattr(signals, "WLB_STANDBY_OFFSET", offset)
    with pytest.raises(signals.SignalError):
        levels.text()
