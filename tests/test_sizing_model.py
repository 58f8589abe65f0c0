"""The hand analysis on made-up devices whose answers are known in closed form."""

import math

import numpy as np
import pytest

from snetile.model import conditions, halfcell, junctions, leakage, search, write
from snetile.model.conditions import Bias, Point
from snetile.sizes import Dev, Sizes5TA

U = 8.617333262e-5 * 298.15          # thermal voltage at 25 C


class Expo:
    """A device that only leaks: i0 exp(vgs / (n U)) (1 - exp(-vds / U)); no GIDL, no junction."""

    def __init__(self, i0, n=1.3, vth=0.45):
        self.i0, self.n, self.vth = i0, n, vth

    def ich(self, vgs, vds, vsb=0.0):
        vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
        return self.i0 * np.exp(vgs / (self.n * U)) * (1 - np.exp(-vds / U))

    def ich_signed(self, vgs, vds, vsb=0.0):
        vds = np.asarray(vds, dtype=float)
        return np.sign(vds) * self.ich(np.where(vds >= 0, vgs, np.asarray(vgs) - vds), np.abs(vds))

    def igidl(self, vdg, vdb=None):
        return np.zeros_like(np.asarray(vdg, dtype=float))

    def ijunc(self, vr, area, perim):
        return np.zeros_like(np.asarray(vr, dtype=float))


class FakeFits:
    """fits.device() for made-up devices: the pfet leaks ip, the nfet i0n at vgs = 0."""

    def __init__(self, ip=1e-12, i0n=1e-15, n=1.3, pn=1e9):
        self.ip, self.i0n, self.n, self.pn = ip, i0n, n, pn

    def device(self, kind, w, l, corner, temp):
        if kind == "pfet":
            return Expo(self.ip, self.pn)       # pn huge: a constant current source at any vgs
        return Expo(self.i0n * w / 1000.0, self.n)


S = Sizes5TA(pg=Dev(420, 180), pd=Dev(1000, 180))
P = Point("tt", 1.8, 25)


def closed_form_output(ip, i_n, vdd):
    # ip (1 - e^{-(vdd-x)/U}) = i_n (1 - e^{-x/U}); with a = e^{-x/U}, b = e^{-vdd/U}:
    # i_n a^2 + (ip - i_n) a - ip b = 0
    b = math.exp(-vdd / U)
    # the positive root, in the form that does not cancel
    D = ip - i_n
    root = math.sqrt(D * D + 4 * i_n * ip * b)
    a = 2 * ip * b / (D + root) if D >= 0 else (root - D) / (2 * i_n)
    return -U * math.log(a)


@pytest.mark.parametrize("y", [0.0, 0.1, 0.2, 0.25, 0.3, 0.5])
def test_half_cell_against_closed_form(y):
    fits = FakeFits()
    d = halfcell.Devices(fits, S, P)
    half = halfcell.HalfCell(d, junctions.NodeJunction(0, 0, 0, 0), 1.8, 1.8)
    i_n = 1e-15 * 1.0 * math.exp(y / (1.3 * U))
    assert float(half.output([y])[0]) == pytest.approx(closed_form_output(1e-12, i_n, 1.8), abs=1e-6)


def test_trip_point_follows_the_leakage_ratio():
    # the half-cell output crosses VDD/2 where i_n equals ip: y = n U ln(ip / i0)
    fits = FakeFits(ip=1e-12, i0n=1e-15)
    d = halfcell.Devices(fits, S, P)
    half = halfcell.HalfCell(d, junctions.NodeJunction(0, 0, 0, 0), 1.8, 1.8)
    ys = np.linspace(0, 0.5, 5001)
    out = half.output(ys)
    trip = ys[np.argmin(np.abs(out - 0.9))]
    assert trip == pytest.approx(1.3 * U * math.log(1e3), abs=2e-3)


def test_hold_margin_rises_with_the_ratio():
    low = halfcell.hold(FakeFits(ip=1e-13), S, P)["snm"]
    high = halfcell.hold(FakeFits(ip=1e-11), S, P)["snm"]
    # a hundred times more pull-up moves the trip by n U ln(100)
    assert high - low == pytest.approx(1.3 * U * math.log(100), rel=0.1)
    assert halfcell.hold(FakeFits(ip=1e-12), S, P)["lobe_q0"] == pytest.approx(
        halfcell.hold(FakeFits(ip=1e-12), S, P)["lobe_q1"], abs=1e-4)


def test_lesser_lobe_of_unequal_halves_both_orders():
    weak = halfcell.HalfCell(halfcell.Devices(FakeFits(ip=1e-13), S, P), junctions.NodeJunction(0, 0, 0, 0), 1.8, 1.8)
    strong = halfcell.HalfCell(halfcell.Devices(FakeFits(ip=1e-11), S, P), junctions.NodeJunction(0, 0, 0, 0), 1.8, 1.8)
    a = halfcell.butterfly_lobes(weak, strong, 1.8)
    b = halfcell.butterfly_lobes(strong, weak, 1.8)
    assert a[0] != pytest.approx(a[1], abs=0.01)
    assert min(a) == pytest.approx(min(b), abs=2e-3)
    assert a[0] == pytest.approx(b[1], abs=2e-3) and a[1] == pytest.approx(b[0], abs=2e-3)


def test_leakage_is_the_access_device_current():
    fits = FakeFits(ip=2e-12, i0n=1e-18)
    leak = leakage.leak_5ta(fits, S, P)
    # PG2 carries ip into the '0' node; PG1 only what the off PD takes
    for v in leak.values():
        assert v == pytest.approx(2e-12, rel=0.01)


def test_no_held_state_is_an_error():
    # the pull-down leaks more than the pull-up: the '1' cannot be held
    fits = FakeFits(ip=1e-16, i0n=1e-13)
    d = halfcell.Devices(fits, S, P)
    half = halfcell.HalfCell(d, junctions.NodeJunction(0, 0, 0, 0), 1.8, 1.8)
    with pytest.raises(conditions.ModelError):
        halfcell.held_state(half, half, True)


@pytest.mark.parametrize("values,expected", [
    ({"a": 3.0, "b": 1.0}, ("b", 1.0)), ({"b": 1.0, "a": 3.0}, ("b", 1.0)),
])
def test_worst_point_either_order(values, expected):
    assert conditions.worst(values) == expected


@pytest.mark.parametrize("values,expected", [({"q0": 2e-12, "q1": 5e-12}, 5e-12), ({"q1": 5e-12, "q0": 2e-12}, 5e-12)])
def test_larger_state_either_order(values, expected):
    assert conditions.larger_state(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(conditions.ModelError):
        conditions.worst({})
    with pytest.raises(conditions.ModelError):
        conditions.larger_state({})


def test_limits_come_from_the_locked_file():
    rows = conditions.limits()
    assert rows["hold_snm"] == ("hold.snm_mv", 150, None)
    assert rows["leakage_ratio"][1] == 3.0
    assert rows["write_time"][2] == 2.0


@pytest.mark.parametrize("row,value,ok", [
    ("hold_snm", 150.0, True), ("hold_snm", 149.99, False),
    ("write_margin", 300.0, True), ("write_margin", 299.99, False),
    ("read_current", 40.0, True), ("read_current", 39.99, False),
    ("write_time", 2.0, True), ("write_time", 2.001, False),
    ("leakage_ratio", 3.0, True), ("leakage_ratio", 2.999, False),
    ("hold_snm", float("nan"), False), ("hold_snm", None, False),
])
def test_just_past_each_limit(row, value, ok):
    _, lo, hi = conditions.limits()[row]
    assert conditions.meets(value, lo, hi) is ok


def test_missing_or_garbled_specification_fails(rejects_missing_and_garbled):
    rejects_missing_and_garbled(conditions.limits, ".toml", "[[spec]\nname = ")


def test_bad_bias_fails():
    with pytest.raises(conditions.ModelError):
        Bias(grounds="floating")
    with pytest.raises(conditions.ModelError):
        Bias(wlb_offset=-0.1)


class ScaledFits(FakeFits):
    """The pfet leaks in proportion to its width, so wider PGs hold better."""

    def device(self, kind, w, l, corner, temp):
        if kind == "pfet":
            return Expo(self.ip * w / 1000.0, 1e9)
        return Expo(self.i0n * w / 1000.0, self.n)


def design(pg_w):
    return Sizes5TA(pg=Dev(pg_w, 180), pd=Dev(1000, 180))


def test_choose_takes_the_greater_worst_margin_either_order():
    fits = ScaledFits()
    pts = [P]
    a = search.Candidate(design(420), Bias(), 1e-12, 3.5, search.hold_points(fits, design(420), Bias(), pts), 5.0)
    b = search.Candidate(design(1000), Bias(), 1e-12, 3.5, search.hold_points(fits, design(1000), Bias(), pts), 6.0)
    assert b.hold_worst > a.hold_worst
    assert search.choose([a, b]) is b and search.choose([b, a]) is b
    with pytest.raises(conditions.ModelError):
        search.choose([])


def test_equal_margins_go_to_the_smaller_cell_either_order():
    h = {P: 0.1}
    small = search.Candidate(design(420), Bias(), 1e-12, 3.5, dict(h), 5.0)
    large = search.Candidate(design(1000), Bias(), 1e-12, 3.5, dict(h), 6.0)
    assert search.choose([small, large]) is small and search.choose([large, small]) is small


def test_branch_and_bound_skips_designs_whose_bound_is_below_the_best():
    fits = ScaledFits()
    cold = Point("tt", 1.8, -40)
    pts = [P, cold]
    good, poor = design(1000), design(420)
    good_worst = min(search.hold_points(fits, good, Bias(), pts).values())
    # the poor design's bound sits just under the good one's worst: it must never be run
    cands = [(good_worst - 1e-4, poor, Bias(), 1e-12),
             (halfcell.hold(fits, good, P, Bias(), held=False)["snm"], good, Bias(), 1e-12)]
    found = search.branch_and_bound(fits, 4e-12, cands, points=pts, bound=P)
    assert [c.s for c in found] == [good]
    # just above the worst, it is run as well
    cands[0] = (good_worst + 1e-4, poor, Bias(), 1e-12)
    found = search.branch_and_bound(fits, 4e-12, cands, points=pts, bound=P)
    assert {c.s for c in found} == {good, poor}


def test_the_ratio_target_keeps_designs_at_it_and_drops_those_just_below():
    fits = ScaledFits(ip=1e-12, i0n=1e-18)
    leak = conditions.larger_state(leakage.leak_5ta(fits, design(420), P))
    kept = search.bounds(fits, 3.0 * leak * 1.0001, (420, 180), [(1000, 180)], (0.0,), 3.0, bound=P)
    dropped = search.bounds(fits, 3.0 * leak * 0.999, (420, 180), [(1000, 180)], (0.0,), 3.0, bound=P)
    assert len(kept) == 1 and dropped == []


def test_required_offset_is_the_least_that_reaches_the_target():
    fits = FakeFits(ip=1e-13, pn=1.5)
    base = halfcell.hold(fits, S, P)["snm"]
    off = search.required_offset(fits, S, P, base + 0.02)
    assert off is not None and off > 0
    assert halfcell.hold(fits, S, P, Bias(wlb_offset=off))["snm"] >= base + 0.02
    assert halfcell.hold(fits, S, P, Bias(wlb_offset=off - 0.01))["snm"] < base + 0.02
    assert search.required_offset(fits, S, P, 5.0) is None


def test_writes_at_just_either_side_of_the_trip():
    fits = FakeFits(ip=1e-9, pn=1.3)
    margin, _ = write.write_margin(fits, S, P)
    assert 0 < margin < P.vdd
    assert write.writes_at(fits, S, margin - 1e-3, P)
    assert not write.writes_at(fits, S, margin + 1e-3, P)


def test_write_target_is_the_limit_and_its_margin():
    assert write.write_target() == pytest.approx(conditions.limits()["write_margin"][1] / 1000 * 1.1)


def test_choose_passes_over_a_design_that_does_not_write_either_order():
    fits = ScaledFits()
    pts = [P]
    a = search.Candidate(design(420), Bias(), 1e-12, 3.5, search.hold_points(fits, design(420), Bias(), pts), 5.0)
    b = search.Candidate(design(1000), Bias(), 1e-12, 3.5, search.hold_points(fits, design(1000), Bias(), pts), 6.0,
                         writes=False)
    assert b.hold_worst > a.hold_worst
    assert search.choose([a, b]) is a and search.choose([b, a]) is a
    with pytest.raises(conditions.ModelError):
        search.choose([b])


def test_branch_and_bound_runs_on_past_a_design_that_does_not_write():
    fits = FakeFits(ip=1e-9, pn=1.3)
    w = conditions.WRITE_MARGIN_POINT
    margin, _ = write.write_margin(fits, S, w)
    # the narrower PD loses to the same PG at a higher WLB level
    other = Sizes5TA(pg=Dev(420, 180), pd=Dev(500, 180))
    assert write.writes_at(fits, other, margin + 1e-3, w)
    cands = [(0.5, S, Bias(), 1e-12), (0.4, other, Bias(), 1e-12)]
    found = search.branch_and_bound(fits, 4e-12, cands, points=[P], bound=P, write_v=margin + 1e-3)
    assert [(c.s, c.writes) for c in found] == [(S, False), (other, True)]


def _with_hold(s, bias, snm):
    return search.Candidate(s, bias, 1e-12, 3.5, {P: snm}, 5.0)


def test_an_offset_is_taken_only_where_it_meets_the_hold_limit():
    fits = FakeFits(ip=1e-12, pn=1.3)
    off = Bias(wlb_offset=0.05)
    at_vdd = _with_hold(S, Bias(), 0.100)
    rail = search.rail_ratio(fits, _with_hold(S, off, 0.150), 4e-12)
    # at the limit, with the rail's ratio just at the target: the offset
    assert search.choose_bias(fits, _with_hold(S, off, 0.150), at_vdd, 4e-12, rail * 0.999, 0.150).bias == off
    # just under the limit: WLB at VDD, however much better the offset holds
    assert search.choose_bias(fits, _with_hold(S, off, 0.1499), at_vdd, 4e-12, rail * 0.999, 0.150) is at_vdd
    # the rail's ratio just under the target: WLB at VDD
    assert search.choose_bias(fits, _with_hold(S, off, 0.150), at_vdd, 4e-12, rail * 1.001, 0.150) is at_vdd
    # both meet the limit: no rail is needed
    assert search.choose_bias(fits, _with_hold(S, off, 0.200), _with_hold(S, Bias(), 0.150), 4e-12, 1.0,
                              0.150).bias == Bias()
    # nothing writes with WLB at VDD
    best = _with_hold(S, off, 0.1)
    assert search.choose_bias(fits, best, None, 4e-12, 1.0, 0.150) is best


def test_rail_ratio_is_below_the_ratio_at_the_offset():
    fits = FakeFits(ip=1e-12, pn=1.3)
    c = _with_hold(S, Bias(wlb_offset=0.05), 0.1)
    own = 4e-12 / conditions.larger_state(leakage.leak_5ta(fits, S, conditions.LEAK_POINT, c.bias))
    assert search.rail_ratio(fits, c, 4e-12) < own
    assert search.rail_ratio(fits, _with_hold(S, Bias(), 0.1), 4e-12) == 3.5
