"""Read-after-writes figures from made-up waves: t200 at the limit, the sampled nodes, bad files."""

import numpy as np
import pytest

from snetile import signals
from snetile.char import raw, sweep

VDD = 1.8
STEP = 5e-12
READS = (20e-9, 40e-9)                 # 50% of RWL's falls
PULSE = 2e-9


def ramp(time, t50, v0, v1, edge=signals.EDGE):
    return v0 + (v1 - v0) * np.clip((time - (t50 - edge / 2)) / edge, 0, 1)


def wave(slopes=(0.5, 0.0), victim=((0.0, VDD), (VDD, 0.0)), missed=(), times=None):
    """{column: values}: RBL falls from each RWL edge at slopes[k] V/ns; victim is (Q, QB) at each read.

    Row r < 15 is written with 1 at 2 + r ns and with 0 at 22 + r ns, each WLB pulse 0.5 ns long, and
    crosses times[r] after its WLB edge; a missed row never moves from 0.
    """
    times = [0.3e-9] * raw.VICTIM if times is None else times
    time = np.arange(0, 50e-9 + STEP / 2, STEP)
    rwl = np.full_like(time, VDD)
    rbl = np.full_like(time, VDD)
    for k, t50 in enumerate(READS):
        rwl = np.minimum(rwl, VDD - ramp(time, t50, 0, VDD) + ramp(time, t50 + PULSE, 0, VDD))
        inside = (time >= t50) & (time <= t50 + PULSE)
        rbl[inside] = VDD - slopes[k] * (time[inside] - t50) * 1e9
    table = {"time": time, raw.RWL: rwl, raw.RBL: rbl}

    # the victim takes its value for the second read 5 ns before it
    for name, index in (("q", 0), ("qb", 1)):
        out = np.full_like(time, victim[0][index])
        out[time >= READS[1] - 5e-9] = victim[1][index]
        table[raw.node(name, raw.VICTIM)] = out
    for row in range(raw.VICTIM):
        wlb = np.full_like(time, VDD)
        q = np.zeros_like(time)
        for start, value in ((2e-9 + row * 1e-9, 1), (22e-9 + row * 1e-9, 0)):
            wlb = np.minimum(wlb, VDD - ramp(time, start, 0, VDD) + ramp(time, start + 0.5e-9, 0, VDD))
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


def test_figures_of_a_fast_read_and_a_held_one(tmp_path):
    save(tmp_path, wave(slopes=(0.5, 0.0)))
    found = raw.figures(tmp_path, VDD)
    assert found["t200_ps"] == pytest.approx(400, abs=1)       # 0.2 V at 0.5 V/ns
    assert found["fall0_mv"] == pytest.approx(200, abs=1)
    assert found["fall1_mv"] == pytest.approx(0, abs=1e-6)
    assert (found["q0_mv"], found["qb0_mv"]) == (pytest.approx(0), pytest.approx(VDD * 1e3))
    assert (found["q1_mv"], found["qb1_mv"]) == (pytest.approx(VDD * 1e3), pytest.approx(0))
    assert found["writes_landed"] == 30
    assert found["write_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("slope, t200", [(0.2 / 0.39, 390), (0.2 / 0.41, 410)])
def test_t200_either_side_of_the_limit(tmp_path, slope, t200):
    save(tmp_path, wave(slopes=(slope, 0.0)))
    assert raw.figures(tmp_path, VDD)["t200_ps"] == pytest.approx(t200, abs=1)


def test_a_read_that_never_falls_200_mv_gives_the_whole_read(tmp_path):
    save(tmp_path, wave(slopes=(0.05, 0.0)))
    found = raw.figures(tmp_path, VDD)
    assert found["t200_ps"] == pytest.approx(PULSE * 1e12, abs=5)
    assert found["fall0_mv"] == pytest.approx(20, abs=1)


def test_the_stored_one_read_is_taken_from_the_second_edge(tmp_path):
    # a stored 1 that pulls RBL down shows in fall1, never in t200
    save(tmp_path, wave(slopes=(0.5, 0.3)))
    found = raw.figures(tmp_path, VDD)
    assert found["fall1_mv"] == pytest.approx(120, abs=1)
    assert found["t200_ps"] == pytest.approx(400, abs=1)


def test_victim_levels_are_taken_before_each_read(tmp_path):
    save(tmp_path, wave(victim=((0.01, 0.7), (0.66, 0.02))))
    found = raw.figures(tmp_path, VDD)
    assert (found["q0_mv"], found["qb0_mv"]) == (pytest.approx(10), pytest.approx(700))
    assert (found["q1_mv"], found["qb1_mv"]) == (pytest.approx(660), pytest.approx(20))


@pytest.mark.parametrize("missed, landed", [((3,), 29), ((0, 14), 28)])
def test_writes_that_do_not_land_are_not_counted(tmp_path, missed, landed):
    # a missed row holds 0 throughout: wrong at the first read, right at the second
    save(tmp_path, wave(missed=missed))
    found = raw.figures(tmp_path, VDD)
    assert found["writes_landed"] == landed
    assert found["write_ns"] == pytest.approx(0.5, abs=1e-3)      # the whole WLB pulse


@pytest.mark.parametrize("slow", [0, 14])
def test_the_slowest_write_is_taken_wherever_it_is(tmp_path, slow):
    times = [0.2e-9 + 0.01e-9 * row for row in range(raw.VICTIM)]
    times[slow] = 0.45e-9
    save(tmp_path, wave(times=times))
    assert raw.figures(tmp_path, VDD)["write_ns"] == pytest.approx(0.45, abs=1e-3)


def test_one_read_edge_fails(tmp_path):
    table = wave()
    table[raw.RWL] = np.where(table["time"] > 30e-9, VDD, table[raw.RWL])
    save(tmp_path, table)
    with pytest.raises(raw.ReadError, match="falls 1 times"):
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
