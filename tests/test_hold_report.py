"""The hold reports from run folders: tables, the least point, damaged runs."""

import subprocess
import sys
from pathlib import Path

import pytest

from loader import ROOT, load

report = load("scripts/hold_report.py")


def run(base, bench, name, snm, fallback=False, extra="", col=None):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    col = snm if col is None else col
    (folder / "post.log").write_text(f"lobe0_1x1_mv = {snm + 1:.4f}\nlobe1_1x1_mv = {snm:.4f}\nsnm_1x1_mv = {snm:.4f}\n"
                                     f"snm_col_mv = {col:.4f}\nsnm_mv = {min(snm, col):.4f}\n{extra}")
    (folder / "run.log").write_text("Note: Transient op started\n" if fallback else "No. of Data Rows : 51\n")


@pytest.fixture
def pvt_runs(tmp_path):
    # the cell and the column's lesser lobes; the column is the lower at sf, 1.62 V, -40 C
    values = {("tt", 1.8, 25): (190.0, 190.1), ("sf", 1.62, -40): (102.2, 102.0), ("sf", 1.62, 0): (59.1, 59.2)}
    for (process, vdd, temp), (cell, col) in values.items():
        run(tmp_path, "hold", f"{process}_temp_{temp}_vdd_{vdd}", cell, fallback=process == "tt", col=col)
    return tmp_path


def test_pvt_names_the_least_point_and_the_column_gap(pvt_runs):
    text = report.pvt(report.runs(pvt_runs), "make hold-pvt")
    assert "the least is 59.1 mV at sf, 1.62 V, 0 C" in text
    assert "between -0.200 mV (sf, 1.62 V, -40 C) and +0.100 mV" in text
    assert "| sf | **102.0** | **59.1** |" in text
    assert "190.0*" in text


def test_pvt_lists_a_run_that_failed(pvt_runs):
    folder = pvt_runs / "spec" / "hold" / "sf_temp_0_vdd_1.62"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Warning: source stepping failed\nError: Transient op failed, timestep too small\n")
    with pytest.raises(report.ReportError, match="no post.log"):
        report.runs(pvt_runs)
    text = report.pvt(report.runs(pvt_runs, failures=True), "make hold-pvt")
    assert "no figure at 1 points: sf, 1.62 V, 0 C (Error: Transient op failed" in text
    assert "| sf | **102.0** | no figure |" in text
    assert "the least is 102.0 mV at sf, 1.62 V, -40 C" in text
    assert "At the 2 points with a figure" in text


def test_pvt_fails_when_no_run_gave_a_figure(tmp_path):
    run(tmp_path, "hold", "ff_temp_25_vdd_1.8", 230.0)
    (tmp_path / "spec" / "hold" / "ff_temp_25_vdd_1.8" / "post.log").unlink()
    with pytest.raises(report.ReportError, match="no run gave a figure"):
        report.pvt(report.runs(tmp_path, failures=True), "make hold-pvt")


def test_pvt_fails_on_a_run_without_the_column(tmp_path):
    run(tmp_path, "hold", "ff_temp_25_vdd_1.8", 230.0)
    (tmp_path / "spec" / "hold" / "ff_temp_25_vdd_1.8" / "post.log").write_text("snm_mv = 230.0\n")
    with pytest.raises(report.ReportError, match="no snm_1x1_mv, snm_col_mv"):
        report.pvt(report.runs(tmp_path), "make hold-pvt")


@pytest.mark.parametrize("damage", ["missing post", "unread line", "no snm", "stray folder"])
def test_damaged_runs_fail(tmp_path, damage):
    run(tmp_path, "hold", "tt_temp_25_vdd_1.8", 190.0)
    folder = tmp_path / "spec" / "hold" / "tt_temp_25_vdd_1.8"
    if damage == "missing post":
        (folder / "post.log").unlink()
    elif damage == "unread line":
        (folder / "post.log").write_text("snm_mv = 190.0\nhold: error: garbled\n")
    elif damage == "no snm":
        (folder / "post.log").write_text("lobe0_mv = 190.0\n")
    else:
        (tmp_path / "spec" / "hold" / "notes").mkdir()
    with pytest.raises(report.ReportError):
        report.runs(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no runs of bench hold"):
        report.runs(tmp_path)


def test_mc_statistics_against_a_hand_sum(tmp_path):
    # three samples of 100, 110 and 120 mV: mean 110, sample sigma 10, worst 100 at seed 2
    for seed, snm in ((1, 110.0), (2, 100.0), (3, 120.0)):
        run(tmp_path, "hold", f"tt_temp_25.0_vdd_1.8_sample_{seed}", snm)
    table = report.mc(report.runs(tmp_path), "make mc1000").splitlines()
    for row in ("| mean (mu) | 110.00 mV |", "| sigma | 10.00 mV |", "| mu / sigma | 11.00 |",
                "| worst sample | 100.00 mV (seed 2) |"):
        assert row in table


def test_mc_needs_two_samples_at_one_point(tmp_path):
    run(tmp_path, "hold", "tt_temp_25.0_vdd_1.8_sample_1", 110.0)
    with pytest.raises(report.ReportError, match="1 mismatch samples"):
        report.mc(report.runs(tmp_path), "make mc1000")
    run(tmp_path, "hold", "ss_temp_25.0_vdd_1.8_sample_2", 100.0)
    with pytest.raises(report.ReportError, match="2 different points"):
        report.mc(report.runs(tmp_path), "make mc1000")


CASES = Path(ROOT) / "tests" / "cases" / "hold-runs"


def command(kind, folder, out):
    return subprocess.run([sys.executable, "scripts/hold_report.py", kind, str(folder),
                           "--command", "make test", "--commit", "abc", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_writes_the_pvt_report(tmp_path):
    # as make hold-pvt runs it: the least of three points, sf, 1.62 V, 0 C, and the column's gap
    out = tmp_path / "hold_pvt.md"
    run = command("pvt", CASES / "pvt", out)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "the least is 59.1 mV at sf, 1.62 V, 0 C" in text
    assert "between -0.100 mV (sf, 1.62 V, -40 C) and +0.050 mV (tt, 1.8 V, 25 C)" in text
    assert "from `make test` on commit abc" in text
    assert "| sf | **102.1*** | **59.1** |" in text


def test_command_writes_the_mc_report(tmp_path):
    # samples of 110, 100 and 120 mV: mean 110, sigma 10, worst 100 at seed 2
    out = tmp_path / "mc.md"
    run = command("mc", CASES / "mc", out)
    assert run.returncode == 0, run.stderr
    for row in ("| samples | 3 |", "| mean (mu) | 110.00 mV |", "| sigma | 10.00 mV |", "| mu / sigma | 11.00 |",
                "| worst sample | 100.00 mV (seed 2) |", "| mu - 6 sigma | 50.00 mV |"):
        assert row in out.read_text().splitlines()


@pytest.mark.parametrize("kind", ["pvt", "mc"])
def test_command_without_runs_fails_and_writes_nothing(tmp_path, kind):
    out = tmp_path / "report.md"
    run = command(kind, tmp_path / "none", out)
    assert run.returncode == 1
    assert run.stderr.startswith("hold_report: error:") and len(run.stderr.splitlines()) == 1
    assert not out.exists()
