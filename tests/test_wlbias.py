import random
import re

import pytest

from snetile import spice, wlbias
from snetile.model import devices


def test_offset_table_reads_back():
    need = wlbias.read_need()
    assert len(need) == 50
    assert need[("sf", 1.62, -40)] == 180
    assert need[("ss", 1.62, 0)] == 40
    assert need[("sf", 1.8, 125)] == 20
    assert need[("tt", 1.8, 25)] == 0


def copy_table(tmp_path, edit):
    lines = open(wlbias.NEED).read().splitlines()
    path = tmp_path / "need.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


def test_offset_table_missing_point_fails(tmp_path):
    path = copy_table(tmp_path, lambda lines: [l for l in lines if not l.startswith("sf 1.62 -40 ")])
    with pytest.raises(wlbias.WlbiasError, match="no offset for sf 1.62 V -40 C"):
        wlbias.read_need(path)


def test_offset_table_garbled_line_fails(tmp_path):
    path = copy_table(tmp_path, lambda lines: [l.replace("sf 1.62 0 140", "sf 1.62 0 1x0") for l in lines])
    with pytest.raises(wlbias.WlbiasError, match="expected"):
        wlbias.read_need(path)


def test_offset_table_twice_or_absent_fails(tmp_path):
    path = copy_table(tmp_path, lambda lines: lines + ["tt 1.8 25 0"])
    with pytest.raises(wlbias.WlbiasError, match="twice"):
        wlbias.read_need(path)
    with pytest.raises(wlbias.WlbiasError, match="no offset table"):
        wlbias.read_need(str(tmp_path / "none.txt"))


def test_ratio_with_standby_total():
    assert wlbias.ratio_array(12.73, 3.06, 256.0, 256) == pytest.approx(3.1355, abs=1e-4)
    assert wlbias.ratio_array(12.73, 3.06, 0.0, 256) == pytest.approx(4.160, abs=1e-3)
    with pytest.raises(wlbias.WlbiasError, match="cell count of 0"):
        wlbias.ratio_array(12.73, 3.06, 256.0, 0)
    with pytest.raises(wlbias.WlbiasError, match="not a current"):
        wlbias.ratio_array(12.73, -1.0, 256.0, 256)


def test_three_sigma_ends_in_any_order():
    samples = [10.0 + 0.5 * i for i in range(40)]
    ends = wlbias.three_sigma_ends(samples)
    shuffled = samples[:]
    random.Random(3).shuffle(shuffled)
    assert wlbias.three_sigma_ends(shuffled) == pytest.approx(ends)
    assert wlbias.three_sigma_ends(samples[::-1]) == pytest.approx(ends)
    mean, sigma, low, high = ends
    assert mean == pytest.approx(19.75)
    assert sigma == pytest.approx(5.8452, abs=1e-4)
    assert (low, high) == pytest.approx((mean - 3 * sigma, mean + 3 * sigma))


def test_three_sigma_ends_needs_forty_numbers():
    with pytest.raises(wlbias.WlbiasError, match="39 samples; 40"):
        wlbias.three_sigma_ends([1.0] * 39)
    with pytest.raises(wlbias.WlbiasError, match="not a number"):
        wlbias.three_sigma_ends([1.0] * 39 + [float("nan")])


def test_cell_current_scales_by_offset():
    assert wlbias.cell_current(3.06, 0.0, 1.67) == pytest.approx(3.06)
    assert wlbias.cell_current(3.06, 20.0, 1.67) == pytest.approx(5.110, abs=1e-3)
    assert wlbias.cell_current(3.06, -5.0, 1.67) == pytest.approx(3.06)


def test_multiplied_copy_touches_transistors_only():
    text = wlbias.subckt("wlbias")
    copy = wlbias.multiplied(text, 1000)
    fets = [l for l in text.splitlines() if "fet_01v8" in l]
    assert len(fets) == 32 + 32 + 1 + 4 + 1 + 4 + 18 * 4
    assert copy.count(" m=1000") == len(fets)
    assert "C1 VWLB VSS 2p\n" in copy
    with pytest.raises(wlbias.WlbiasError, match="no .subckt nosuch"):
        wlbias.subckt("nosuch")


def test_stack_nodes():
    nodes, k = wlbias.stack_nodes(wlbias.subckt("wlbias"))
    assert (nodes[0], nodes[-1], k) == (1, 17, 18)
    assert wlbias.stack_nodes(wlbias.subckt("wlbias_a")) == ([], 0)


SF = ("sf", 1.62, 25)
TT = ("tt", 1.8, 25)


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    # the chosen design at two points as drawn, and at one with every device x1000
    folder = tmp_path_factory.mktemp("wlbias")
    out = {}
    for point, mult in ((SF, 1), (SF, 1000), (TT, 1)):
        deck = wlbias.point_deck(point[0], ["wlbias"], 1e-22, 1e-22, mult, supplies=(point[1],), span=(25, 25))
        run = folder / f"{point[0]}{mult}"
        spice.run(deck, str(run))
        found = wlbias.read_points(str(run), point[0], ["wlbias"], mult, supplies=(point[1],), span=(25, 25))
        out[(point, mult)] = found[("wlbias", point)]
    return out


def test_drawn_and_multiplied_agree(solved):
    drawn, copy = solved[(SF, 1)][0], solved[(SF, 1000)][0]
    assert 100 < drawn < 160
    assert abs(drawn - copy) < 2.0


def test_offset_against_the_hand_analysis(solved):
    hand = wlbias.hand_offset(devices.Fits.load(), SF, wlbias.subckt("wlbias"))
    assert 60 < hand < 120
    assert hand / 2 < solved[(SF, 1)][0] < hand * 2


def test_standby_against_the_device_fits(solved):
    hand = wlbias.hand_standby(devices.Fits.load(), TT, wlbias.subckt("wlbias"))
    offset, simulated = solved[(TT, 1)]
    assert abs(offset) < 0.5
    assert 2e-12 < hand < 20e-12
    assert hand / 2 < simulated < hand * 2


def write_tables(folder, temps_cold, temps_hot, rail=1.5, current=-2e-12):
    folder.mkdir()
    for half, temps in (("cold", temps_cold), ("hot", temps_hot)):
        rows = [f"{t} {rail} {current}" for t in temps]
        (folder / f"{half}_162.txt").write_text("\n".join(rows) + "\n")
    return str(folder)


def test_point_tables_read_back(tmp_path):
    cold = [25 - k for k in range(66)]
    hot = list(range(25, 130, 5))
    folder = write_tables(tmp_path / "ok", cold, hot)
    found = wlbias.read_points(folder, "sf", ["wlbias"], supplies=(1.62,))
    assert len(found) == 5
    assert found[("wlbias", ("sf", 1.62, -40))] == pytest.approx((120.0, 2e-12))


def test_point_tables_missing_temperature_or_file_fail(tmp_path):
    folder = write_tables(tmp_path / "short", [25 - k for k in range(30)], list(range(25, 130, 5)))
    with pytest.raises(wlbias.WlbiasError, match="no solution of wlbias at sf 1.62 V -40 C"):
        wlbias.read_points(folder, "sf", ["wlbias"], supplies=(1.62,))
    with pytest.raises(spice.SpiceError, match="no data file"):
        wlbias.read_points(str(tmp_path / "none"), "sf", ["wlbias"], supplies=(1.62,))


def test_samples_must_reach_their_temperature(tmp_path):
    row = " ".join(["1.5"] * 40)
    (tmp_path / "samples.txt").write_text(f"25 {row}\n24 {row}\n")
    with pytest.raises(wlbias.WlbiasError, match="stopped at 24"):
        wlbias.read_samples(str(tmp_path), ("sf", 1.62, -40), 40)
    (tmp_path / "samples.txt").write_text(f"25 {row}\n")
    assert wlbias.read_samples(str(tmp_path), ("tt", 1.8, 25), 40) == pytest.approx([300.0] * 40)


def test_sample_deck_is_one_draw_with_its_seed():
    decks = [wlbias.sample_deck(("tt", 1.8, 25), "wlbias", seed, 1e-20, 1e-20) for seed in (3, 4)]
    for seed, deck in zip((3, 4), decks):
        assert f".option seed={seed}\n" in deck and ".param MC_MM_SWITCH=1" in deck
        assert len(re.findall(r"^X0 VDD VSS rail wlbias$", deck, re.MULTILINE)) == 1
        assert " m=" not in deck
    assert decks[0].replace("seed=3", "seed=4").replace("sample 3", "sample 4") == decks[1]


def test_hand_standby_sums_the_divider_fingers():
    fits = devices.Fits.load()
    d, f = (wlbias.hand_standby(fits, TT, wlbias.subckt(name)) for name in ("wlbias_d", "wlbias"))
    # F: four 2/0.18 fingers a divider unit against one 1/0.18, four times the replica PDs
    assert 2 < f / d < 3
    text = wlbias.subckt("wlbias")
    for broken in (text.replace("XST0_", "XSTX_"), text.replace("XST0_1 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=2 ",
                                                                 "XST0_1 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=1 ")):
        assert broken != text
        with pytest.raises(wlbias.WlbiasError):
            wlbias.hand_standby(fits, TT, broken)


def test_sample_deck_takes_a_netlist_given_to_it():
    text = wlbias.subckt("wlbias_d").replace(".subckt wlbias_d ", ".subckt gen ").replace(".ends wlbias_d", ".ends gen")
    deck = wlbias.sample_deck(("tt", 1.8, 25), "gen", 5, 1e-20, 1e-20, text)
    assert text in deck and "X0 VDD VSS rail gen\n" in deck
    assert deck.replace(text, "") == wlbias.sample_deck(("tt", 1.8, 25), "wlbias_d", 5, 1e-20, 1e-20).replace(
        wlbias.subckt("wlbias_d"), "").replace("rail wlbias_d", "rail gen")
