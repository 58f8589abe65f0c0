"""Hold margins from sweep files: known lobes, the column's states, bad files."""

import numpy as np
import pytest

from snetile.char import butterfly, hold, sweep

VDD = 1.8
FORCED = np.linspace(0, VDD, 3601)      # 0.5 mV a point
COARSE = np.linspace(0, VDD, 51)        # the bench's step


def step(trip, width=0.001):
    """QB = f(Q) of a steep inverter that switches at `trip`."""
    return np.interp(FORCED, [0, trip - width / 2, trip + width / 2, VDD], [VDD, VDD, 0, 0])


def write(folder, bench, curves, suffix="", points=FORCED):
    """Both sweep files of a bench: curves is (QB(Q), Q(QB)) on `points`."""
    for stem, recorded, values in (("q_forced", hold.RECORDED[bench][0], curves[0]),
                                   ("qb_forced", hold.RECORDED[bench][1], curves[1])):
        rows = [f"{x / VDD:.9e} {x:.9e} {y:.9e}" for x, y in zip(points, values)]
        (folder / f"{stem}{suffix}.txt").write_text("\n".join([f"v-sweep {hold.FORCED} {recorded}", *rows]) + "\n")


def column(folder, zero, one, points=FORCED):
    write(folder, "column", zero, "_0", points)
    write(folder, "column", one, "_1", points)


@pytest.mark.parametrize("a, b", [(0.5, 0.8), (0.5, 1.4)])
def test_step_inverters_give_closed_form_lobes(tmp_path, a, b):
    # QB(Q) trips at a and Q(QB) at b: the lobes are min(a, VDD - b) and min(VDD - a, b)
    write(tmp_path, "cell", (step(a), step(b)))
    found = hold.margins(tmp_path, "cell", VDD)
    assert found["lobe0_mv"] == pytest.approx(min(a, VDD - b) * 1e3, abs=1)
    assert found["lobe1_mv"] == pytest.approx(min(VDD - a, b) * 1e3, abs=1)
    assert found["snm_mv"] == pytest.approx(min(a, VDD - b, VDD - a, b) * 1e3, abs=1)


def test_curves_swapped_give_the_same_lesser_lobe(tmp_path):
    write(tmp_path, "cell", (step(0.8), step(0.5)))
    found = hold.margins(tmp_path, "cell", VDD)
    assert (found["lobe0_mv"], found["lobe1_mv"]) == (pytest.approx(800, abs=1), pytest.approx(500, abs=1))
    assert found["snm_mv"] == pytest.approx(500, abs=1)


@pytest.mark.parametrize("zero_trip, one_trip, least", [(0.6, 0.7, 600), (0.7, 0.6, 600)])
def test_column_takes_each_lobe_from_its_own_state_in_both_orders(tmp_path, zero_trip, one_trip, least):
    # with the other rows at 0 only the lobe around Q low counts, at 1 only the one around Q high;
    # the other lobe of each state is made small so that using it would show
    column(tmp_path, (step(zero_trip), step(0.05)), (step(0.05), step(one_trip)))
    found = hold.margins(tmp_path, "column", VDD)
    assert found["lobe0_mv"] == pytest.approx(zero_trip * 1e3, abs=1)
    assert found["lobe1_mv"] == pytest.approx(one_trip * 1e3, abs=1)
    assert found["snm_mv"] == pytest.approx(least, abs=1)


@pytest.mark.parametrize("cell_trip, col_trip", [(0.5, 0.6), (0.6, 0.5)])
def test_both_blocks_give_the_least_of_four_lobes_in_both_orders(tmp_path, cell_trip, col_trip):
    # the cell's lobes are cell_trip and VDD - cell_trip; the column's lobe0 is col_trip and its lobe1 0.7 V
    write(tmp_path, "cell", (step(cell_trip), step(VDD - cell_trip)))
    column(tmp_path, (step(col_trip), step(0.05)), (step(0.05), step(0.7)))
    found = hold.both(tmp_path, VDD)
    assert found["snm_1x1_mv"] == pytest.approx(cell_trip * 1e3, abs=1)
    assert found["snm_col_mv"] == pytest.approx(col_trip * 1e3, abs=1)
    assert found["lobe1_col_mv"] == pytest.approx(700, abs=1)
    assert found["snm_mv"] == pytest.approx(500, abs=1)


@pytest.mark.parametrize("trip", [0.149, 0.151])
def test_lobes_either_side_of_the_limit(tmp_path, trip):
    # one steep half pins the lesser lobe at its trip, 1 mV either side of 150 mV
    write(tmp_path, "cell", (step(trip), step(0.9)))
    found = hold.margins(tmp_path, "cell", VDD)
    assert found["snm_mv"] == pytest.approx(trip * 1e3, abs=0.6)
    assert (found["snm_mv"] >= 150) == (trip > 0.15)


def test_a_single_lobe_gives_zero(tmp_path):
    # Q(QB) pulls Q low whatever QB is: no state with Q high
    write(tmp_path, "cell", (step(0.9), np.full_like(FORCED, 0.05)))
    found = hold.margins(tmp_path, "cell", VDD)
    assert found["lobe1_mv"] == 0.0
    assert found["snm_mv"] == 0.0


def test_monotone_cubic_tracks_a_smooth_inverter(tmp_path):
    # at the bench's 51 points the resampled lobe is within 0.5 mV of the one from 3601 points
    a = VDD / (1 + np.exp(12 * (FORCED - 0.8)))
    b = VDD / (1 + np.exp(9 * (FORCED - 0.95)))
    exact = min(butterfly.lobes(FORCED, a, FORCED, b))
    write(tmp_path, "cell", (np.interp(COARSE, FORCED, a), np.interp(COARSE, FORCED, b)), points=COARSE)
    assert hold.margins(tmp_path, "cell", VDD)["snm_mv"] == pytest.approx(exact * 1e3, abs=0.5)


def test_a_sweep_written_downwards_gives_the_same_figures(tmp_path):
    write(tmp_path, "cell", (step(0.5), step(0.8)))
    upwards = hold.margins(tmp_path, "cell", VDD)
    for path in tmp_path.glob("*.txt"):
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert hold.margins(tmp_path, "cell", VDD) == upwards


def test_missing_state_fails(tmp_path):
    write(tmp_path, "column", (step(0.9), step(0.9)), "_0")
    with pytest.raises(sweep.SweepError, match="q_forced_1"):
        hold.margins(tmp_path, "column", VDD)


@pytest.mark.parametrize("damage, error", [
    (lambda lines: lines[:20], hold.HoldError),                         # sweep cut short
    (lambda lines: lines[:20] + [lines[20][:25]], sweep.SweepError),    # cut inside a line
    (lambda lines: lines[:5] + ["0.1 0.18 nan"] + lines[6:], sweep.SweepError),
    (lambda lines: lines[:5] + ["0.1 0.18 x"] + lines[6:], sweep.SweepError),
    (lambda lines: [], sweep.SweepError),
    (lambda lines: [lines[0].replace("xcell.qb_0_0", "xcol.qb_15_0")] + lines[1:], sweep.SweepError),
    (lambda lines: lines[:2] + lines[1:], hold.HoldError),              # a point twice
])
def test_damaged_file_fails(tmp_path, damage, error):
    write(tmp_path, "cell", (step(0.9), step(0.9)))
    path = tmp_path / "q_forced.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(error):
        hold.margins(tmp_path, "cell", VDD)


def test_wrong_supply_fails(tmp_path):
    write(tmp_path, "cell", (step(0.9), step(0.9)))
    with pytest.raises(hold.HoldError, match="not 0 to 1.62"):
        hold.margins(tmp_path, "cell", 1.62)


def test_command_prints_every_figure_of_both_blocks(tmp_path, capsys):
    # the cell's lobes 500 and 800 mV; the column's lobe0 600 mV (others at 0), lobe1 700 mV (others at 1)
    write(tmp_path, "cell", (step(0.5), step(0.8)))
    column(tmp_path, (step(0.6), step(0.05)), (step(0.05), step(0.7)))
    assert hold.main(["both", str(tmp_path), "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    known = {"lobe0_1x1_mv": 500, "lobe1_1x1_mv": 800, "snm_1x1_mv": 500,
             "lobe0_col_mv": 600, "lobe1_col_mv": 700, "snm_col_mv": 600, "snm_mv": 500}
    assert set(printed) == set(known)
    for name, value in known.items():
        assert float(printed[name]) == pytest.approx(value, abs=1), name


def test_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    write(tmp_path, "cell", (step(0.9), step(0.9)))
    assert hold.main(["cell", str(tmp_path), "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(900, abs=1)
    assert hold.main(["column", str(tmp_path), "1.8"]) == 1       # the column's files are not there
    assert hold.main(["both", str(tmp_path), "1.8"]) == 1
    assert hold.main(["cell", str(tmp_path / "none"), "1.8"]) == 1
    assert "hold: error" in capsys.readouterr().err
    assert hold.main(["row", str(tmp_path), "1.8"]) == 2
    assert hold.main(["cell", str(tmp_path), "x"]) == 2
