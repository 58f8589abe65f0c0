"""The hand analysis against ngspice on the netlister's schematic cells, at the chosen sizes."""

import numpy as np
import pytest

from snetile import crosscheck, sizes
from snetile.model import conditions, devices, halfcell, leakage, transient, write
from snetile.model.conditions import Point

S = sizes.DEFAULT["5ta"]
PEER = sizes.PEER_6T
BIAS = conditions.Bias()
TOL = crosscheck.TOLERANCE


@pytest.fixture(scope="module")
def fits():
    return devices.Fits.load()


@pytest.mark.parametrize("point", [Point("tt", 1.8, 25), Point("sf", 1.62, -40)], ids=lambda p: p.label)
def test_hold_margin(fits, tmp_path, point):
    model = halfcell.hold(fits, S, point, BIAS, held=False)["snm"]
    sim = min(crosscheck.hold(S, point, str(tmp_path), BIAS))
    assert model == pytest.approx(sim, rel=TOL["hold"]), (model, sim)


def test_leakage_of_both_cells(fits, tmp_path):
    p = conditions.LEAK_POINT
    model5 = conditions.larger_state(leakage.leak_5ta(fits, S, p, BIAS))
    sim5 = max(crosscheck.leak_5ta(S, p, str(tmp_path / f"q{int(q)}"), q, BIAS) for q in (False, True))
    model6 = leakage.leak_6t(fits, PEER, p)
    sim6 = crosscheck.leak_6t(PEER, p, str(tmp_path / "6t"))
    assert model5 == pytest.approx(sim5, rel=TOL["leak"]), (model5, sim5)
    assert model6 == pytest.approx(sim6, rel=TOL["leak"]), (model6, sim6)
    assert model6 / model5 == pytest.approx(sim6 / sim5, rel=TOL["leak"])


def test_write_trip(fits, tmp_path):
    p = conditions.WRITE_MARGIN_POINT
    model, trips = write.write_margin(fits, S, p)
    sim = {op: crosscheck.write_trip(S, p, str(tmp_path / op), op) for op in ("write0", "write1")}
    for op in sim:
        assert trips[op] == pytest.approx(sim[op], rel=TOL["trip"]), (op, trips[op], sim[op])
    assert model == pytest.approx(min(sim.values()), rel=TOL["trip"])


def test_read_current(fits, tmp_path):
    p = conditions.READ_POINT
    model = halfcell.read_current(fits, S, p)
    sim = crosscheck.read_current(S, p, str(tmp_path))
    assert model == pytest.approx(sim, rel=TOL["read"]), (model, sim)


@pytest.fixture(scope="module")
def writes(fits, tmp_path_factory):
    p = conditions.WRITE_TIME_POINT
    out = {}
    for op in ("write0", "write1"):
        sim = crosscheck.write_time(S, p, str(tmp_path_factory.mktemp(op)), op)
        hand = transient.column_transient(fits, S, p, writes=1, op=op, rows=2, bias=BIAS)
        out[op] = (hand, sim)
    return out


@pytest.mark.parametrize("op", ["write0", "write1"])
def test_write_time(writes, op):
    hand, sim = writes[op]
    assert hand["crossed"]
    assert hand["time"] == pytest.approx(sim["time"], rel=TOL["write_time"]), (hand["time"], sim["time"])


@pytest.mark.parametrize("op", ["write0", "write1"])
def test_victim_dip_is_not_understated(writes, op):
    hand, sim = writes[op]
    vdd = conditions.WRITE_TIME_POINT.vdd
    assert vdd - hand["victim_margin"] >= vdd - sim["victim_margin"] > 0


@pytest.mark.xfail(strict=True, reason="listed miss: the hand model leaves out the coupling of the victim's '1' "
                   "node to the channel of its on PD, which lifts that node as the ground rises; its dip is "
                   "about twice ngspice's (docs/sizing.md)")
@pytest.mark.parametrize("op", ["write0", "write1"])
def test_victim_dip_against_ngspice(writes, op):
    hand, sim = writes[op]
    vdd = conditions.WRITE_TIME_POINT.vdd
    assert vdd - hand["victim_margin"] == pytest.approx(vdd - sim["victim_margin"], rel=TOL["victim_dip"])


def test_every_tolerance_catches_a_factor_of_two():
    assert TOL and all(0 < v < 0.5 for v in TOL.values())


def test_first_rise_interpolates_and_misses():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-2.0, -1.0, 3.0, 4.0])
    assert crosscheck._first_rise(x, y, y >= 0) == pytest.approx(1.25)     # hand: 1 + 1 * 1/4
    assert crosscheck._first_rise(x, -np.abs(y), -np.abs(y) >= 0) is None
