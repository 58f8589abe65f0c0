"""Read-after-writes figures from made-up waves: the worst read of each victim, the settling of QB, bad files."""

import numpy as np
import pytest

from snetile import signals
from snetile.char import raw, sweep

VDD = 1.8
STEP = 10e-12
HALF = 25e-9                          # one half pass: 14 writes, then a read of row 15 and one of row 14
READ0, READ1 = 16e-9, 20e-9           # 50% of RWL's falls within a half pass
PULSE = 2e-9
WLB = 0.5e-9


def ramp(time, t50, v0, v1, edge=signals.EDGE):
    return v0 + (v1 - v0) * np.clip((time - (t50 - edge / 2)) / edge, 0, 1)


def pulse(time, t50, width=PULSE):
    """A wave at VDD that dips to 0 from t50 for `width`."""
    return VDD - ramp(time, t50, 0, VDD) + ramp(time, t50 + width, 0, VDD)


def wave(halves=4, slopes0=None, slopes1=None, qb0=None, q1=None, missed=(), times=None):
    """{column: values} of `halves` half passes.

    RBL falls from each read's RWL edge at slopes0[k] (row 15) or slopes1[k] (row 14) V/ns.
    Row 15's QB is qb0[k] and row 14's Q is q1[k] through half pass k. Row r < 14 is written
    with 1 in even half passes and 0 in odd ones, 1 + r ns into it, and crosses times[r] after
    its WLB edge; a missed row never moves from 0.
    """
    slopes0 = [0.5] * halves if slopes0 is None else slopes0
    slopes1 = [0.0] * halves if slopes1 is None else slopes1
    qb0 = [VDD] * halves if qb0 is None else qb0
    q1 = [VDD] * halves if q1 is None else q1
    times = [0.3e-9] * len(raw.WRITTEN) if times is None else times
    time = np.arange(0, halves * HALF + STEP / 2, STEP)
    half = np.minimum((time // HALF).astype(int), halves - 1)
    table = {"time": time, raw.RBL: np.full_like(time, VDD)}
    for row, offset, slopes in ((raw.ZERO, READ0, slopes0), (raw.ONE, READ1, slopes1)):
        rwl = np.full_like(time, VDD)
        for k in range(halves):
            t50 = k * HALF + offset
            rwl = np.minimum(rwl, pulse(time, t50))
            inside = (time >= t50) & (time <= t50 + PULSE)
            table[raw.RBL][inside] = VDD - slopes[k] * (time[inside] - t50) * 1e9
        table[raw.readline(row)] = rwl
    table[raw.node("q", raw.ZERO)] = np.zeros_like(time)
    table[raw.node("qb", raw.ZERO)] = np.asarray(qb0)[half]
    table[raw.node("q", raw.ONE)] = np.asarray(q1)[half]
    table[raw.node("qb", raw.ONE)] = np.zeros_like(time)
    for row in raw.WRITTEN:
        wlb = np.full_like(time, VDD)
        q = np.zeros_like(time)
        for k in range(halves):
            start, value = k * HALF + 1e-9 + row * 1e-9, 1 - k % 2
            wlb = np.minimum(wlb, pulse(time, start, WLB))
            if row not in missed:
                q = np.where(time >= start + times[row] - 5e-12, ramp(time, start + times[row], 1 - value, value, 10e-12) * VDD, q)
        table[raw.wordline(row)] = wlb
        table[raw.node("q", row)] = q
        table[raw.node("qb", row)] = VDD - q
    return table


def save(folder, table):
    names = ["time", *raw.COLUMNS]
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "raw.txt", rows, header=" ".join(names), comments="")


def test_figures_of_fast_reads_and_held_ones(tmp_path):
    save(tmp_path, wave())
    found = raw.figures(tmp_path, VDD)
    assert found["t200_ps"] == pytest.approx(400, abs=1)       # 0.2 V at 0.5 V/ns
    assert found["fall0_mv"] == pytest.approx(200, abs=1)
    assert found["fall1_mv"] == pytest.approx(0, abs=1e-6)
    assert (found["q0_mv"], found["qb0_mv"]) == (pytest.approx(0), pytest.approx(VDD * 1e3))
    assert (found["q1_mv"], found["qb1_mv"]) == (pytest.approx(VDD * 1e3), pytest.approx(0))
    assert found["qb0_drop_mv"] == pytest.approx(0, abs=1e-6)
    assert (found["passes"], found["writes"], found["writes_landed"]) == (2, 56, 56)
    assert found["write_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("slope, t200", [(0.2 / 0.39, 390), (0.2 / 0.41, 410)])
@pytest.mark.parametrize("slow", [0, 3])
def test_the_slowest_read_of_the_zero_either_side_of_the_limit(tmp_path, slope, t200, slow):
    slopes = [1.0] * 4
    slopes[slow] = slope
    qb0 = [1.5, 1.6, 1.4, 1.45]
    save(tmp_path, wave(slopes0=slopes, qb0=qb0))
    found = raw.figures(tmp_path, VDD)
    assert found["t200_ps"] == pytest.approx(t200, abs=1)
    assert found["qb0_mv"] == pytest.approx(qb0[slow] * 1e3)     # taken before that read


def test_a_read_that_never_falls_200_mv_gives_the_whole_read(tmp_path):
    save(tmp_path, wave(slopes0=[0.5, 0.5, 0.05, 0.5]))
    found = raw.figures(tmp_path, VDD)
    assert found["t200_ps"] == pytest.approx(PULSE * 1e12, abs=5)
    assert found["fall0_mv"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("worst", [0, 3])
def test_the_greatest_fall_of_the_one_is_taken_wherever_it_is(tmp_path, worst):
    # a stored 1 that pulls RBL down shows in fall1, never in t200
    slopes1 = [0.1] * 4
    slopes1[worst] = 0.3
    q1 = [1.7, 1.6, 1.5, 1.4]
    save(tmp_path, wave(slopes1=slopes1, q1=q1))
    found = raw.figures(tmp_path, VDD)
    assert found["fall1_mv"] == pytest.approx(120, abs=1)
    assert found["q1_mv"] == pytest.approx(q1[worst] * 1e3)
    assert found["t200_ps"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("qb0, drop", [
    ([1.2, 1.3, 1.0, 1.25], 200),          # the first half falls more
    ([1.2, 1.3, 1.15, 1.0], 300),          # the second half falls more
    ([1.0, 1.1, 1.02, 1.11], -10),         # risen: settled
    ([1.0, 1.1, 0.9951, 1.1], 4.9),        # either side of 5 mV
    ([1.0, 1.1, 0.9949, 1.1], 5.1),
])
def test_qb_drop_is_the_larger_fall_over_the_last_pass(tmp_path, qb0, drop):
    save(tmp_path, wave(qb0=qb0))
    assert raw.figures(tmp_path, VDD)["qb0_drop_mv"] == pytest.approx(drop, abs=1e-3)


def test_the_drop_compares_the_last_two_passes(tmp_path):
    # three passes: the first pass's fall is past
    save(tmp_path, wave(halves=6, qb0=[1.8, 1.8, 1.0, 1.0, 0.99, 1.0]))
    found = raw.figures(tmp_path, VDD)
    assert found["qb0_drop_mv"] == pytest.approx(10, abs=1e-3)
    assert (found["passes"], found["writes"]) == (3, 84)


@pytest.mark.parametrize("missed, landed", [((3,), 54), ((0, 13), 52)])
def test_writes_that_do_not_land_are_not_counted(tmp_path, missed, landed):
    # a missed row holds 0 throughout: wrong after each writes of 1, right after each of 0
    save(tmp_path, wave(missed=missed))
    found = raw.figures(tmp_path, VDD)
    assert found["writes_landed"] == landed
    assert found["write_ns"] == pytest.approx(WLB * 1e9, abs=1e-3)   # the whole WLB pulse


@pytest.mark.parametrize("slow", [0, 13])
def test_the_slowest_write_is_taken_wherever_it_is(tmp_path, slow):
    times = [0.2e-9 + 0.01e-9 * row for row in raw.WRITTEN]
    times[slow] = 0.45e-9
    save(tmp_path, wave(times=times))
    assert raw.figures(tmp_path, VDD)["write_ns"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("cut0, cut1, message", [
    (None, 90e-9, "falls 4 times on row 15 and 3"),     # the last read of row 14 missing
    (68e-9, 68e-9, "falls 3 times on row 15 and 2"),    # an odd count
    (48e-9, 48e-9, "falls 2 times on row 15 and 2"),    # one pass only
])
def test_read_counts_that_do_not_make_whole_passes_fail(tmp_path, cut0, cut1, message):
    table = wave()
    for row, cut in ((raw.ZERO, cut0), (raw.ONE, cut1)):
        if cut is not None:
            table[raw.readline(row)] = np.where(table["time"] > cut, VDD, table[raw.readline(row)])
    save(tmp_path, table)
    with pytest.raises(raw.ReadError, match=message):
        raw.figures(tmp_path, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(sweep.SweepError):
        raw.figures(tmp_path, VDD)
    save(tmp_path, wave())
    text = (tmp_path / "raw.txt").read_text().splitlines()
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "raw.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        raw.figures(tmp_path, VDD)


def test_a_missing_column_fails(tmp_path):
    table = wave()
    names = ["time", *raw.COLUMNS[:-1]]
    np.savetxt(tmp_path / "raw.txt", np.column_stack([table[n] for n in names]), header=" ".join(names), comments="")
    with pytest.raises(sweep.SweepError, match="no column"):
        raw.figures(tmp_path, VDD)


def test_post_script_prints_figures_and_fails_on_a_bad_folder(tmp_path, capsys):
    save(tmp_path, wave())
    assert raw.main([str(tmp_path), str(VDD)]) == 0
    assert "t200_ps = 400" in capsys.readouterr().out
    assert raw.main([str(tmp_path / "none"), str(VDD)]) == 1
    assert raw.main([]) == 2
