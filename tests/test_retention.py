"""Bisection of the retention bench on synthetic margins, and its handling of failed runs."""

import re
import subprocess

import numpy as np
import pytest

from snetile import signals
from snetile.char import hold, retention, sweep

LOW, HIGH, STEPS, LEAST = 0.1, 1.8, 10, 0.010
FINAL_STEP = (HIGH - LOW) / 2 ** STEPS


class Counted:
    """A margin function that records the supplies it was asked about."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, vdd):
        self.asked.append(vdd)
        return self.function(vdd)


def test_linear_margin():
    margin = Counted(lambda vdd: 0.3 * (vdd - 0.437))
    drv = retention.bisect(margin, LOW, HIGH, STEPS, LEAST)
    known = 0.437 + LEAST / 0.3
    assert len(margin.asked) == STEPS + 1
    assert margin.asked[0] == HIGH
    assert known <= drv <= known + FINAL_STEP
    assert margin(drv) >= LEAST


@pytest.mark.parametrize("margin", [
    lambda vdd: 0.05 if vdd >= 0.6 else 0.0,
    lambda vdd: max(0.0, min(0.2, 0.5 * (vdd - 0.58))),
], ids=["step", "clipped_ramp"])
def test_margin_flat_in_parts(margin):
    # neither function ever decreases, and both are flat over most of the range
    counted = Counted(margin)
    drv = retention.bisect(counted, LOW, HIGH, STEPS, LEAST)
    assert len(counted.asked) == STEPS + 1
    assert 0.6 <= drv <= 0.6 + FINAL_STEP


def test_top_bound_just_failing_and_just_passing():
    with pytest.raises(retention.RetentionError, match="top bound"):
        retention.bisect(lambda vdd: 0.0099 if vdd >= HIGH else 0.0, LOW, HIGH, STEPS, LEAST)
    assert retention.bisect(lambda vdd: 0.0100 if vdd >= HIGH else 0.0, LOW, HIGH, STEPS, LEAST) == pytest.approx(
        HIGH, abs=FINAL_STEP)


def test_margin_passing_everywhere_fails():
    with pytest.raises(retention.RetentionError, match="below 0.1 V"):
        retention.bisect(lambda vdd: 1.0, LOW, HIGH, STEPS, LEAST)


def test_nan_margin_fails_at_the_top():
    with pytest.raises(retention.RetentionError, match="top bound"):
        retention.bisect(lambda vdd: float("nan"), LOW, HIGH, STEPS, LEAST)


def test_raising_margin_passes_its_error_on():
    def margin(vdd):
        if vdd < 1.0:
            raise sweep.SweepError("garbled")
        return 1.0

    counted = Counted(margin)
    with pytest.raises(sweep.SweepError, match="garbled"):
        retention.bisect(counted, LOW, HIGH, STEPS, LEAST)
    assert len(counted.asked) == 2


@pytest.mark.parametrize("low, high, steps", [(0.0, 1.8, 10), (1.8, 1.8, 10), (1.0, 0.5, 10), (0.1, 1.8, 0)])
def test_bad_bracket_fails(low, high, steps):
    with pytest.raises(retention.RetentionError, match="bracket"):
        retention.bisect(lambda vdd: 1.0, low, high, steps, LEAST)


def test_deck_follows_the_supply():
    text = retention.deck(0.5, "run/header.spice", "run/cells.spice")
    assert ".include run/header.spice" in text and ".include run/cells.spice" in text
    assert ".param vdd = 0.5" in text
    assert "Vdd vdd 0 0.5\n" in text and "Vbl bl 0 0.5\n" in text
    assert f"Vwlb wlb 0 {signals.volts(signals.WLB_STANDBY, 0.5):.9g}\n" in text
    assert "gmin=1e-20" in text


def inverter(path, recorded, trip, vdd):
    forced = np.linspace(0, vdd, 101)
    out = np.interp(forced, [0, trip - 0.01, trip + 0.01, vdd], [vdd, vdd, 0, 0])
    rows = [f" v-sweep v(force) {recorded}"] + [f" {f / vdd:.8e} {f:.8e} {o:.8e}" for f, o in zip(forced, out)]
    path.write_text("\n".join(rows) + "\n")


def sweeps(folder, vdd, trip_q=None, trip_qb=None):
    inverter(folder / "q_forced.txt", "v(xcell.qb_0_0)", trip_q or vdd / 2, vdd)
    inverter(folder / "qb_forced.txt", "v(xcell.q_0_0)", trip_qb or vdd / 2, vdd)


@pytest.mark.parametrize("trip_q, trip_qb", [(0.2, 0.3), (0.3, 0.2)])
def test_lobes_from_files(tmp_path, trip_q, trip_qb):
    sweeps(tmp_path, 0.5, trip_q, trip_qb)
    lobe_q0, lobe_q1 = retention.lobes(tmp_path, 0.5)
    assert min(lobe_q0, lobe_q1) == pytest.approx(0.2, abs=0.02)
    assert lobe_q0 != pytest.approx(lobe_q1, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "cut", "other_supply"])
def test_bad_sweep_files_fail(tmp_path, damage):
    sweeps(tmp_path, 0.5)
    path = tmp_path / "qb_forced.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:50] + [" 0.5 0.25 nan-ish"] + lines[51:]))
    elif damage == "cut":
        path.write_text("\n".join(lines[:60]))
    else:
        sweeps(tmp_path, 0.6)
    with pytest.raises((hold.HoldError, sweep.SweepError)):
        retention.lobes(tmp_path, 0.5)


def fake_ngspice(monkeypatch, returncode=0, stdout="", write=True):
    def run(command, cwd, **options):
        if write:
            sweeps(cwd, float(cwd.joinpath("retention.sp").read_text().split("Vdd vdd 0 ")[1].split()[0]))
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(retention.subprocess, "run", run)


def test_simulate_reads_its_own_step(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    assert min(retention.simulate(0.5, tmp_path, "h", "n", 3)) == pytest.approx(0.24, abs=0.02)
    assert (tmp_path / "step03" / "retention.sp").exists()


@pytest.mark.parametrize("returncode, stdout, write", [
    (1, "", True),
    (0, "Error: unknown subckt: xcell sram5ta_1x1\n", True),
    (0, "", False),
], ids=["exit_code", "error_line", "no_sweep"])
def test_failed_run_fails(tmp_path, monkeypatch, returncode, stdout, write):
    fake_ngspice(monkeypatch, returncode, stdout, write)
    with pytest.raises((retention.RetentionError, sweep.SweepError)):
        retention.simulate(0.5, tmp_path, "h", "n", 0)


@pytest.mark.parametrize("missing", [FileNotFoundError("ngspice"), subprocess.TimeoutExpired("ngspice", 600)],
                         ids=["no_ngspice", "time_out"])
def test_run_that_cannot_finish_fails(tmp_path, monkeypatch, missing):
    def run(*args, **options):
        raise missing
    monkeypatch.setattr(retention.subprocess, "run", run)
    with pytest.raises(retention.RetentionError):
        retention.simulate(0.5, tmp_path, "h", "n", 0)


@pytest.mark.parametrize("worse", [0, 1])
def test_main_prints_steps_and_drv(tmp_path, monkeypatch, capsys, worse):
    # the lesser lobe decides, whichever state it belongs to
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, value)

    def simulate(vdd, *rest):
        lobes = [0.3 * (vdd - 0.437) + 0.1] * 2
        lobes[worse] -= 0.1
        return tuple(lobes)

    monkeypatch.setattr(retention, "simulate", simulate)
    assert retention.main() == 0
    capsys_out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in capsys_out.splitlines() if " = " in line)
    assert set(printed) == {"gmin_s", "steps", "resolution_mv", "drv_mv"}
    assert printed["steps"] == "10"
    assert float(printed["gmin_s"]) == 1e-20
    assert float(printed["resolution_mv"]) == pytest.approx((1.8 - 0.1) / 1024 * 1e3, rel=1e-4)
    assert float(printed["drv_mv"]) == pytest.approx((0.437 + LEAST / 0.3) * 1e3, abs=FINAL_STEP * 1e3)
    # every step line (the top supply, then 10 halvings): the supply tried, both lobes there and the verdict
    steps = [line for line in capsys_out.splitlines() if line.startswith("step ")]
    assert len(steps) == 11
    for index, line in enumerate(steps):
        found = re.fullmatch(r"step (\d+): ([\d.]+) mV, lobes ([\d.-]+) and ([\d.-]+) mV, (holds|fails)", line)
        assert found and int(found[1]) == index, line
        vdd = float(found[2]) / 1e3
        lobes = simulate(vdd)
        assert (float(found[3]), float(found[4])) == (pytest.approx(lobes[0] * 1e3, abs=0.01),
                                                      pytest.approx(lobes[1] * 1e3, abs=0.01))
        assert (found[5] == "holds") == (min(lobes) >= LEAST - 1e-5)


def test_main_fails_with_one_line(tmp_path, monkeypatch, capsys):
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(retention, "simulate", lambda vdd, *rest: (0.0, 0.0))
    assert retention.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "top bound" in err


def test_main_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retention.main() == 2
