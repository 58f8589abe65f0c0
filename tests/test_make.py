"""Make targets of the generators fail when the generator fails or writes nothing."""

import subprocess

import pytest

from loader import ROOT

TARGETS = ["fits", "sizing", "levels", "hold-pvt", "mc1000", "paths", "polarity", "speed", "pictures", "wlbias"]


def make(target, tmp_path, code):
    # a stand-in interpreter that writes nothing and exits with `code`; the sign-off runs are left out
    fake = tmp_path / "python"
    fake.write_text(f"#!/bin/sh\nexit {code}\n")
    fake.chmod(0o755)
    return subprocess.run(["make", "--no-print-directory", "-C", ROOT, target, f"PY={fake}", f"BUILD={tmp_path / 'build'}",
                           "HOLD_PVT=true", "MC1000=true", "PATHS_SIM=true"],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("target", TARGETS)
def test_generator_that_writes_nothing_fails_its_target(tmp_path, target):
    run = make(target, tmp_path, 0)
    assert run.returncode != 0
    assert f"make {target}: " in run.stderr and "was not written" in run.stderr


@pytest.mark.parametrize("target", TARGETS)
def test_generator_that_fails_fails_its_target(tmp_path, target):
    run = make(target, tmp_path, 1)
    assert run.returncode != 0
