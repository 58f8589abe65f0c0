"""Leaf geometry at every size set of tests/cases/size_sets.toml: pitches, spacings and the drawn shapes."""

import os
from dataclasses import replace

import klayout.db as kdb
import pytest

from snetile import compiler, sizes, tech, tiler
from snetile.layout import assist, bit5ta, strap
from snetile.layout.route import Canvas, new_layout

from loader import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
START = sizes.START_5TA
HC = tech.LICON // 2




PROBE = load("docs/probes/sizes/probe.py")
SETS = PROBE.load_sets(os.path.join(CASES, "size_sets.toml"))
ALL = dict({name: s for name, (_, s) in SETS.items()}, start=START)


# Single-layer rules checked on the drawn block

# layer -> (width rule, spacing rule, area rule in nm2 or None)
RULES = {
    "diff": (tech.DIFF_W, tech.DIFF_S, None),
    "poly": (tech.POLY_W, tech.POLY_S, None),
    "licon": (tech.LICON, tech.LICON_S, None),
    "npc": (tech.NPC_W, tech.NPC_S, None),
    "li": (tech.LI_W, tech.LI_S, tech.LI_AREA),
    "met1": (tech.M1_W, tech.M1_S, tech.M1_AREA),
    "met2": (tech.M2_W, tech.M2_S, tech.M2_AREA),
}


def rule_errors(layout, cell):
    """Rule names broken on the flattened cell, each with its count of markers."""
    errors = {}
    for layer, (width, space, area) in RULES.items():
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
        found = {width.rule: region.width_check(int(width)).count(),
                 space.rule: region.space_check(int(space)).count()}
        if area is not None:
            found[f"{layer} area"] = region.with_area(0, area, False).count()
        errors.update({rule: n for rule, n in found.items() if n})
    return errors


def block_layout(s, rows=2, cols=2):
    t = tiler.tile("5ta", rows, cols, s)
    layout = compiler.build_layout(t, s)
    return t, layout, layout.cell(t.name)


def test_rule_errors_bite():
    for gap, broken in ((tech.LI_S - tech.GRID, True), (tech.LI_S, False)):
        cv = Canvas()
        cv.rect("li", 0, 0, 400, 400)
        cv.rect("li", 400 + gap, 0, 800 + gap, 400)
        layout = new_layout()
        cell = layout.create_cell("t")
        cv.write(layout, cell)
        assert ("li.3" in rule_errors(layout, cell)) == broken, gap
    for side, broken in ((285, True), (290, False)):        # m1.6: 83000 nm2 lies between the two squares
        cv = Canvas()
        cv.rect("met1", 0, 0, side, side)
        layout = new_layout()
        cell = layout.create_cell("t")
        cv.write(layout, cell)
        assert ("met1 area" in rule_errors(layout, cell)) == broken, side


@pytest.mark.parametrize("name", sorted(ALL))
def test_drawn_block_keeps_the_single_layer_rules(name):
    _, layout, top = block_layout(ALL[name])
    assert rule_errors(layout, top) == {}


# The bitcell

@pytest.mark.parametrize("name", sorted(ALL))
def test_bitcell_stripes_keep_their_spacings(name):
    s = ALL[name]
    g = bit5ta.geometry(s)
    T = tech
    edge = T.POLY_EXT_DIFF + T.POLY_S // 2
    assert (g.n1[1] - g.n1[0], g.n2[1] - g.n2[0], g.n3[1] - g.n3[0]) == (s.pr.w, s.pd.w, s.pd.w)
    assert (g.p1[1] - g.p1[0], g.p2[1] - g.p2[0]) == (s.pg.w, s.pg.w)
    gaps = [(g.n1[0], edge), (g.n2[0] - g.n1[1], T.DIFF_S), (g.nw[0] - g.n2[1], T.NDIFF_NWELL_S),
            (g.p1[0] - g.nw[0], T.NWELL_ENC_PDIFF), (g.p2[0] - g.p1[1], T.DIFF_S),
            (g.nw[1] - g.p2[1], T.NWELL_ENC_PDIFF), (g.n3[0] - g.nw[1], T.NDIFF_NWELL_S),
            (g.W - g.n3[1], edge)]
    assert all(gap >= rule for gap, rule in gaps), gaps


@pytest.mark.parametrize("name", sorted(ALL))
def test_bitcell_contacts_clear_the_gates(name):
    s = ALL[name]
    g = bit5ta.geometry(s)
    T = tech
    # P stripes: BL contact centred on y = 0, internal contact above the WLB gate
    assert g.gw[1] - g.gw[0] == s.pg.l
    assert g.gw[0] - HC >= T.LICON_GATE_S and g.p_int - g.gw[1] >= T.LICON_GATE_S
    # N stripes: low contact below the gate, shared top contact on y = H
    for name_, dev, yc in (("N1", s.pr, g.y_qb), ("N2", s.pd, g.y_qb), ("N3", s.pd, g.y_q)):
        gate0 = yc - (dev.l // 2) // T.GRID * T.GRID
        assert gate0 - (g.n_low[name_] + T.LICON) == T.LICON_GATE_S
        assert g.H - HC - (gate0 + dev.l) >= T.LICON_GATE_S
        assert g.n_bot[name_] - g.gw[1] >= T.POLY_DIFF_S
    # N1 and N2 above the WLB licon (licon.14), their low li pads above a dummy row's WLB tie (li.3)
    for name_ in ("N1", "N2"):
        assert g.n_bot[name_] - (g.wlb_licon + T.LICON) >= T.POLY_LICON_DIFF_S
        assert (g.n_low[name_] - T.LI_ENC_LICON_2) - (g.wlb_licon + T.LICON) >= T.LI_S
    # the Q line passes over the QB pad
    assert (g.y_q - T.POLY_W // 2) - (g.y_qb + HC + T.POLY_ENC_LICON) >= T.POLY_S
    # the RWL mcon lies on the RWL line
    assert g.m1_rwl[0] <= g.rwl_mcon - HC - T.M1_ENC_MCON and g.rwl_mcon + HC + T.M1_ENC_MCON <= g.m1_rwl[1]


@pytest.mark.parametrize("name", sorted(SETS))
def test_x_pitch_follows_the_widths(name):
    s = ALL[name]
    grown = (s.pr.w - START.pr.w) + 2 * (s.pd.w - START.pd.w) + 2 * (s.pg.w - START.pg.w)
    assert bit5ta.geometry(s).W - bit5ta.geometry(START).W == grown
    # one grid step wider: PR adds one step, PD and PG two (two stripes each); y is untouched
    g = bit5ta.geometry(s)
    for dev, steps in (("pr", 1), ("pd", 2), ("pg", 2)):
        wider = replace(s, **{dev: sizes.Dev(getattr(s, dev).w + tech.GRID, getattr(s, dev).l)})
        g2 = bit5ta.geometry(wider)
        assert (g2.W - g.W, g2.H) == (steps * tech.GRID, g.H), dev


@pytest.mark.parametrize("name", sorted(SETS))
def test_y_pitch_never_shrinks_with_a_longer_gate(name):
    s = ALL[name]
    g = bit5ta.geometry(s)
    for dev in ("pg", "pd", "pr"):
        d = getattr(s, dev)
        for step in (tech.GRID, 10 * tech.GRID):
            g2 = bit5ta.geometry(replace(s, **{dev: sizes.Dev(d.w, d.l + step)}))
            assert g2.H >= g.H and g2.W == g.W, (dev, step)


# Strap and assist slice

@pytest.mark.parametrize("name", sorted(ALL))
def test_strap_and_slice_fit_the_column(name):
    s = ALL[name]
    g = bit5ta.geometry(s)
    assert strap.leaf(s).width == g.W
    assert tiler.rows_between_straps(s) >= 1
    ga = assist.geometry(s)
    assert ga.W == g.W and ga.H % tech.GRID == 0
    assert ga.fw <= ga.fw_max and ga.total["M1"] == s.sw.w and ga.total["M2"] == s.dio.w, (ga.nf, ga.fw, ga.fw_max)
    assert ga.diff_top + tech.NDIFF_NWELL_S <= ga.H
    # W0 and W1 lie between the bitcell's column lines, m2.2 from each
    lines = sorted((ga.x[n] - bit5ta.M2_HALF, ga.x[n] + bit5ta.M2_HALF) for n in ga.x)
    assert lines[0][0] >= 0 and lines[-1][1] <= g.W
    assert all(b[0] - a[1] >= tech.M2_S for a, b in zip(lines, lines[1:])), lines


@pytest.mark.parametrize("name", sorted(ALL))
def test_slice_top_strip_met1_keeps_its_area(name):
    ga = assist.geometry(ALL[name])
    left, right, right_x0 = assist.top_strip_mcons(ga)
    strip_h = 2 * (HC + tech.M1_ENC_MCON)
    assert left and left[-1] + HC + tech.M1_ENC_MCON_2 <= ga.w1_cut[0]
    if right:
        assert right_x0 >= ga.w1_cut[1]
        assert (right[-1] + HC + tech.M1_ENC_MCON_2 - right_x0) * strip_h >= tech.M1_AREA


def test_slice_top_strip_right_piece_at_its_limits():
    # longpg's top strip has mcons up to 2930 nm and its met1 ends at 3075 nm: the one
    # mcon right of the via needs its met1 from 2710 nm to meet m1.6
    ga = assist.geometry(ALL["longpg"])
    assert ga.row.mcon_v()[-2:] == [2565, 2930]
    for cut, right, x0 in ((2445, [2930], 2710), (2710, [2930], 2710), (2715, [], None), (2790, [], None)):
        _, r, start = assist.top_strip_mcons(replace(ga, w1_cut=(ga.w1_cut[0], cut)))
        assert (r, start) == (right, x0), cut


# Junctions against the drawn diffusion

@pytest.mark.parametrize("name", sorted(ALL))
def test_spice_junctions_cover_the_drawn_diffusion(name):
    s = ALL[name]
    t, layout, top = block_layout(s)
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    sd = diff - poly
    claimed = kdb.Region()
    total = 0
    for p in t.places:
        lf = t.leaves[p.leaf]
        if lf.devices:
            claimed.insert(kdb.Box(p.x, p.y, p.x + lf.width, p.y + lf.height))
            total += sum(d.drain_area + d.source_area for d in lf.devices)
    assert total == (sd & claimed.merged()).area()
    live = sum(d.drain_area + d.source_area for d in bit5ta.devices(s))
    assert live == (sd & kdb.Region(kdb.Box(0, 0, t.leaves["bit5ta"].width, t.leaves["bit5ta"].height))
                    .transformed(t.place_of(0, 0).trans(t.leaves["bit5ta"]))).area()


# The size-set file

def test_start_sizes_keep_their_pitch():
    g = bit5ta.geometry(START)
    assert (g.W, g.H) == (5250, 1565)


BAD_SETS = {
    "no sets": "# nothing\n",
    "garbled size": '[[set]]\nname = "bad"\nsizes = "pg.w"\n',
    "below the rules": '[[set]]\nname = "bad"\nsizes = "pd.w=0.415"\n',
    "no sizes": '[[set]]\nname = "bad"\n',
    "twice": '[[set]]\nname = "a"\nsizes = "pd.w=0.5"\n[[set]]\nname = "a"\nsizes = "pd.w=0.6"\n',
    "not toml": "[[set]\n",
}


@pytest.mark.parametrize("case", sorted(BAD_SETS))
def test_bad_size_sets_fail(tmp_path, case):
    path = tmp_path / "sets.toml"
    path.write_text(BAD_SETS[case])
    with pytest.raises(ValueError):
        PROBE.load_sets(str(path))


def test_missing_size_sets_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        PROBE.load_sets(str(tmp_path / "none.toml"))


def test_chosen_sizes_are_a_size_set():
    assert SETS["chosen"][1] == sizes.CHOSEN_5TA
