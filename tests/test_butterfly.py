"""Butterfly margins against inverters whose lobes are known in closed form."""

import numpy as np
import pytest

from snetile.char import butterfly

VDD = 1.8
X = np.linspace(0, VDD, 1801)


def step(trip, high=VDD, low=0.0, width=1e-4):
    """A steep inverter: high below trip, low above, a linear edge of `width`."""
    return np.interp(X, [0, trip - width / 2, trip + width / 2, VDD], [high, high, low, low])


def linear(vil, vih):
    """A piecewise-linear inverter: VDD up to vil, 0 from vih."""
    return np.interp(X, [0, vil, vih, VDD], [VDD, VDD, 0, 0])


@pytest.mark.parametrize("trip", [0.9, 0.5, 0.4, 1.3])
def test_step_inverters(trip):
    # both halves alike: each lobe is min(trip, VDD - trip)
    q0, q1 = butterfly.lobes(X, step(trip), X, step(trip))
    assert q0 == pytest.approx(min(trip, VDD - trip), abs=2e-3)
    assert q1 == pytest.approx(min(trip, VDD - trip), abs=2e-3)


def test_unequal_halves_both_orders():
    # QB(Q) trips at a and Q(QB) at b: around Q low the square fits in Q < a, QB > b;
    # around Q high in Q > a, QB < b
    a, b = 0.5, 0.8
    q0, q1 = butterfly.lobes(X, step(a), X, step(b))
    assert q0 == pytest.approx(min(a, VDD - b), abs=2e-3)
    assert q1 == pytest.approx(min(VDD - a, b), abs=2e-3)
    assert butterfly.snm(X, step(a), X, step(b)) == pytest.approx(0.5, abs=2e-3)
    r0, r1 = butterfly.lobes(X, step(b), X, step(a))
    assert (r0, r1) == (pytest.approx(0.8, abs=2e-3), pytest.approx(0.5, abs=2e-3))
    assert butterfly.snm(X, step(b), X, step(a)) == pytest.approx(0.5, abs=2e-3)


def brute_force_lobe_q0(curve_a, curve_b):
    """Largest square with its top-right corner under QB = A(Q) and bottom-left right of Q = B(QB)."""
    best = 0.0
    sides = np.linspace(0, VDD, 901)
    for x0 in np.linspace(0, VDD / 2, 181):
        for y0 in np.linspace(VDD / 4, VDD, 151):
            if x0 < np.interp(y0, X, curve_b) - 1e-9:
                continue
            fits = y0 + sides <= np.interp(x0 + sides, X, curve_a) + 1e-9
            fits &= x0 + sides <= VDD
            fits &= y0 + sides <= VDD
            if fits[0]:
                best = max(best, sides[np.argmin(fits)] if not fits.all() else sides[-1])
    return best


def test_piecewise_linear_against_brute_force():
    curve = linear(0.6, 1.0)
    q0, q1 = butterfly.lobes(X, curve, X, curve)
    assert q0 == pytest.approx(q1, abs=1e-3)
    assert q0 == pytest.approx(brute_force_lobe_q0(curve, curve), abs=0.01)
    # a gentler edge gives a smaller lobe
    assert butterfly.snm(X, linear(0.3, 1.3), X, linear(0.3, 1.3)) < q0 - 0.1


def test_monostable_gives_zero_lobe():
    # QB(Q) always high, Q(QB) always low: only Q low, QB high survives
    hi = np.full_like(X, VDD)
    lo = np.zeros_like(X)
    q0, q1 = butterfly.lobes(X, hi - X * 1e-3, X, lo + (VDD - X) * 1e-3)
    assert q1 == 0.0
    assert butterfly.snm(X, hi - X * 1e-3, X, lo + (VDD - X) * 1e-3) == 0.0


@pytest.mark.parametrize("bad", [
    (X[:2], step(0.9)[:2]),                       # too short
    (X, np.where(X > 1, np.nan, VDD)),            # not finite
    (X, X),                                       # rises: not a transfer curve
    (X, step(0.9)[:-1]),                          # ragged
])
def test_garbled_curves_fail(bad):
    with pytest.raises(butterfly.CurveError):
        butterfly.lobes(bad[0], bad[1], X, step(0.9))
