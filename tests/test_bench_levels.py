"""benches/levels.inc and benches/raw_drive.inc against their generators; the standby levels against the signal table."""

import subprocess
import sys

import pytest

from loader import ROOT, load
from snetile import signals

levels = load("scripts/bench_levels.py")
GENERATORS = ["scripts/bench_levels.py", "scripts/bench_sequence.py"]


@pytest.mark.parametrize("script", GENERATORS)
def test_committed_file_is_current(script):
    generator = load(script)
    with open(generator.OUTPUT) as stream:
        assert stream.read() == generator.text(), "run make levels"


@pytest.mark.parametrize("script", GENERATORS)
def test_command_writes_the_committed_file(tmp_path, script):
    # as make levels runs it, into a temporary file
    generator = load(script)
    out = tmp_path / "out.inc"
    run = subprocess.run([sys.executable, script, "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    with open(generator.OUTPUT) as stream:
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
