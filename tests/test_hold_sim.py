"""The extracted hold benches under signoff sim: gmin divided by 100, the column against the cell, the hand model."""

import os
import re
import subprocess

import pytest

from snetile import sizes
from snetile.model import conditions, devices, halfcell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GMIN = (1e-20, 1e-22)
LOBES = {"hold": ("lobe0_mv", "lobe1_mv"), "holdcol": ("lobe0_1x1_mv", "lobe1_1x1_mv", "lobe0_col_mv", "lobe1_col_mv")}
# tt, 1.8 V, 25 C, and the least of the locked hold row's 20 points (docs/benches.md)
POINTS = {"tt": (1.8, 25), "sf": (1.62, -40)}
LABEL = re.compile(r"^(hold|holdcol) (\w+) gmin_hold=(\S+) temp=(\S+) vdd=(\S+): (.*)$")


def figures(text):
    """{(bench, corner, gmin): {name: value}} from the lines that signoff sim prints for each run."""
    found = {}
    for line in text.splitlines():
        if match := LABEL.match(line):
            values = dict(word.split("=", 1) for word in match[6].split(", ") if "=" in word)
            found[match[1], match[2], float(match[3])] = {name: float(value) for name, value in values.items()
                                                          if re.fullmatch(r"[-+.\deE]+", value)}
    return found


def test_figures_parse_the_summary_lines():
    text = ("holdcol sf gmin_hold=1e-22 temp=-40.0 vdd=1.62: gmin_s=1e-22, lobe0_1x1_mv=102.31, snm_mv=102.3\n"
            "hold tt gmin_hold=1e-20 temp=25.0 vdd=1.8: gmin_s=1e-20, lobe0_mv=190.4, snm_mv=190.3\n"
            "row hold_snm, missed: 102.3 mV (at least 150) at sf gmin_hold=1e-22 temp=-40.0 vdd=1.62\n")
    assert figures(text) == {("holdcol", "sf", 1e-22): {"gmin_s": 1e-22, "lobe0_1x1_mv": 102.31, "snm_mv": 102.3},
                             ("hold", "tt", 1e-20): {"gmin_s": 1e-20, "lobe0_mv": 190.4, "snm_mv": 190.3}}
    assert figures("hold sf gmin_hold=1e-22 temp=-40.0 vdd=1.62: 1 of 1 runs failed") == {("hold", "sf", 1e-22): {}}


@pytest.fixture(scope="module")
def runs():
    """Both benches at both points, each at both gmin values, in four signoff sim runs side by side."""
    started = []
    for bench in ("hold", "holdcol"):
        for corner, (vdd, temp) in POINTS.items():
            out = os.path.join("build", "test-runs", f"{bench}_gmin_{corner}")
            command = ["signoff", "sim", "signoff/sram5ta.toml", bench, "--corner", corner,
                       "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--at", "gmin_hold=" + ",".join(map(str, GMIN)),
                       "--samples", "0", "-j", "1" if bench == "hold" else "2", "--out", out]
            started.append(subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True))
    found = {}
    for process in started:
        text, _ = process.communicate(timeout=1800)
        found |= figures(text)
        found.setdefault("log", []).append(text)
    return found


@pytest.mark.parametrize("bench", sorted(LOBES))
@pytest.mark.parametrize("corner", sorted(POINTS))
def test_gmin_divided_by_100_moves_no_lobe_by_1_mv(runs, bench, corner):
    coarse, fine = runs.get((bench, corner, GMIN[0])), runs.get((bench, corner, GMIN[1]))
    assert coarse and fine, "\n".join(runs["log"])
    assert coarse["gmin_s"] == GMIN[0] and fine["gmin_s"] == GMIN[1]
    for name in LOBES[bench]:
        assert abs(coarse[name] - fine[name]) <= 1.0, f"{bench} {corner} {name}: {coarse[name]} against {fine[name]} mV"


@pytest.mark.parametrize("corner", sorted(POINTS))
def test_column_within_1_mv_of_the_cell(runs, corner):
    # both grounds are held at VSS in standby, so 15 neighbours may lift the victim's by microvolts only
    found = runs[("holdcol", corner, GMIN[0])]
    for lobe in ("lobe0", "lobe1"):
        cell, col = found[f"{lobe}_1x1_mv"], found[f"{lobe}_col_mv"]
        assert abs(cell - col) <= 1.0, f"{corner} {lobe}: cell {cell}, column {col} mV"


@pytest.mark.parametrize("corner", sorted(POINTS))
def test_cell_alone_within_0_1_mv_of_the_cell_beside_the_column(runs, corner):
    # bench hold, the cell alone, judges the locked row (docs/benches.md, The column)
    alone, beside = runs[("hold", corner, GMIN[0])], runs[("holdcol", corner, GMIN[0])]
    for lobe in ("lobe0", "lobe1"):
        assert abs(alone[f"{lobe}_mv"] - beside[f"{lobe}_1x1_mv"]) <= 0.1, f"{corner} {lobe}"


def model_snm_mv(corner):
    vdd, temp = POINTS[corner]
    return halfcell.hold(devices.Fits.load(), sizes.CHOSEN_5TA, conditions.Point(corner, vdd, temp))["snm"] * 1e3


def test_one_cell_against_the_hand_model_at_tt(runs):
    # the column reads lower only by its ground rise, so only the one cell is held to 20%
    measured = runs[("hold", "tt", GMIN[0])]["snm_mv"]
    assert measured == pytest.approx(model_snm_mv("tt"), rel=0.2)


def test_worst_point_against_the_hand_model_within_a_factor_of_2(runs):
    measured, predicted = runs[("hold", "sf", GMIN[0])]["snm_mv"], model_snm_mv("sf")
    assert predicted / 2 <= measured <= predicted * 2
