"""N-curve margins against piecewise-linear curves whose crossings are known."""

import numpy as np
import pytest

from snetile.char import ncurve, sweep

VDD = 1.8
GRID = np.linspace(0, VDD, 1001)

# A at 0.05 V, B just under 0.5 V, C at 1.75 V; the hump peaks at 60 uA, the valley at -2 pA
KNOTS = [0, 0.1, 0.2, 0.3, 0.5, 1.0, 1.7, 1.8]
AMPS = [-1e-6, 1e-6, 60e-6, 1e-6, -2e-12, -1e-12, -1e-13, 1e-13]
A = 0.05
B = 0.3 + 0.2 * 1e-6 / (1e-6 + 2e-12)
C = 1.75


def curve(knots=KNOTS, amps=AMPS):
    """Samples on the bench's grid, with every knot added so that each segment stays straight."""
    volts = np.union1d(GRID, knots)
    return volts, np.interp(volts, knots, amps)


def write(path, volts, amps):
    rows = [" v-sweep v(force) iq qb"]
    rows += [f" {v / VDD:.10e} {v:.10e} {i:.10e} 0.0" for v, i in zip(volts, amps)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_figures():
    found = ncurve.margins(*curve(), VDD)
    assert found["a"] == pytest.approx(A, rel=0.01)
    assert found["b"] == pytest.approx(B, rel=0.01)
    assert found["c"] == pytest.approx(C, rel=0.01)
    assert found["svnm"] == pytest.approx(B - A, rel=0.01)
    assert found["sinm"] == pytest.approx(60e-6, rel=0.01)
    assert found["wtv"] == pytest.approx(C - B, rel=0.01)
    assert found["wti"] == pytest.approx(2e-12, rel=0.01)


def test_reversed_points_give_the_same_figures():
    # the points are taken in order of the forced voltage, so a sweep written downwards is accepted
    volts, amps = curve()
    assert ncurve.margins(volts[::-1], amps[::-1], VDD) == ncurve.margins(volts, amps, VDD)


def test_crossing_on_a_sample():
    volts = np.union1d(GRID, [0.9])
    amps = np.interp(volts, [0, 0.45, 0.9, 1.35, VDD], [-1e-6, 1e-6, 0, -1e-12, 1e-12])
    assert amps[volts == 0.9][0] == 0
    assert ncurve.margins(volts, amps, VDD)["b"] == pytest.approx(0.9)


def test_zero_current_at_0_v_is_a():
    found = ncurve.margins(*curve(amps=[0] + AMPS[1:]), VDD)
    assert found["a"] == 0
    assert found["svnm"] == pytest.approx(B, rel=0.01)


@pytest.mark.parametrize("first, second", [(40e-6, 60e-6), (60e-6, 40e-6)])
def test_sinm_is_the_higher_peak_in_either_order(first, second):
    knots = [0, 0.1, 0.2, 0.25, 0.3, 0.5, 1.0, 1.7, 1.8]
    amps = [-1e-6, 1e-6, first, 10e-6, second, -2e-12, -1e-12, -1e-13, 1e-13]
    assert ncurve.margins(*curve(knots, amps), VDD)["sinm"] == pytest.approx(60e-6, rel=0.01)


@pytest.mark.parametrize("first, second", [(-2e-12, -3e-12), (-3e-12, -2e-12)])
def test_wti_is_the_deeper_dip_in_either_order(first, second):
    knots = [0, 0.1, 0.2, 0.3, 0.5, 0.8, 1.1, 1.7, 1.8]
    amps = [-1e-6, 1e-6, 60e-6, 1e-6, first, -1e-12, second, -1e-13, 1e-13]
    assert ncurve.margins(*curve(knots, amps), VDD)["wti"] == pytest.approx(3e-12, rel=0.01)


def test_c_just_reached_and_just_missed():
    # the '1' side ends 1 fA above zero: three crossings; 1 fA below: two, no bistable cell
    assert ncurve.margins(*curve(amps=AMPS[:-1] + [1e-15]), VDD)["c"] > 1.7
    with pytest.raises(ncurve.NcurveError, match="2 zero crossing"):
        ncurve.margins(*curve(amps=AMPS[:-1] + [-1e-15]), VDD)


def test_one_crossing_fails():
    with pytest.raises(ncurve.NcurveError, match="1 zero crossing"):
        ncurve.margins(GRID, (GRID - 0.9) * 1e-6, VDD)


def test_five_crossings_fail():
    knots = [0, 0.2, 0.4, 0.6, 0.8, 1.0, VDD]
    with pytest.raises(ncurve.NcurveError, match="5 zero crossings"):
        ncurve.margins(*curve(knots, [-1, 1, -1, 1, -1, 1, 1]), VDD)


def test_current_of_the_wrong_sign_fails():
    volts, amps = curve()
    with pytest.raises(ncurve.NcurveError, match="falls through zero at A"):
        ncurve.margins(volts, -amps, VDD)


def test_partial_range_and_repeated_voltage_fail():
    volts, amps = curve()
    with pytest.raises(ncurve.NcurveError, match="not 0 to"):
        ncurve.margins(volts[:-1], amps[:-1], VDD)
    with pytest.raises(ncurve.NcurveError, match="repeats"):
        ncurve.margins(np.append(volts, 0.9), np.append(amps, 0.0), VDD)


def test_file_gives_every_printed_figure(tmp_path, capsys):
    # each figure that the bench prints against the curve's known crossings and peaks
    write(tmp_path / ncurve.FILE, *curve())
    assert ncurve.main([str(tmp_path), str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    known = {"svnm_mv": (B - A) * 1e3, "sinm_ua": 60.0, "wtv_mv": (C - B) * 1e3, "wti_ua": 2e-6,
             "va_mv": A * 1e3, "vb_mv": B * 1e3, "vc_mv": C * 1e3}
    assert set(printed) == set(known)
    for name, value in known.items():
        assert float(printed[name]) == pytest.approx(value, rel=0.01), name


def good_text(tmp_path):
    return write(tmp_path / "good.txt", *curve()).read_text()


@pytest.mark.parametrize("damage", ["missing", "empty", "cut_in_a_line", "cut_at_a_line", "garbled", "no_current"])
def test_bad_file_fails_with_one_line(tmp_path, capsys, damage):
    text = good_text(tmp_path)
    lines = text.splitlines()
    damaged = {
        "empty": "",
        "cut_in_a_line": "\n".join(lines[:500] + [" ".join(lines[500].split()[:2])]) + "\n",
        "cut_at_a_line": "\n".join(lines[: len(lines) // 2]) + "\n",
        "garbled": text.replace(lines[300].split()[2], "1.2.3e-6", 1),
        "no_current": text.replace(" iq ", " i2 "),
    }
    if damage != "missing":
        (tmp_path / ncurve.FILE).write_text(damaged[damage])
    with pytest.raises((ncurve.NcurveError, sweep.SweepError)):
        ncurve.figures(tmp_path, VDD)
    assert ncurve.main([str(tmp_path), str(VDD)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("ncurve: error:")
