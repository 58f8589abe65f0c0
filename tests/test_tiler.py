"""Tiling geometry: pitch, mirrors, shared shapes, strap runs."""

from types import SimpleNamespace

import klayout.db as kdb
import pytest

from snetile import compiler, sizes, tech, tiler
from snetile.layout import bit5ta

S = sizes.DEFAULT["5ta"]


@pytest.fixture(scope="module")
def t22():
    return tiler.tile("5ta", 2, 2, S)


def test_pitch_and_mirrors(t22):
    g = bit5ta.geometry(S)
    p00 = t22.place_of(0, 0)
    for r in range(2):
        for c in range(2):
            p = t22.place_of(r, c)
            assert p.leaf == "bit5ta"
            assert (p.x - p00.x, p.y - p00.y) == (c * g.W, r * g.H)
            assert (p.mx, p.my) == (r % 2 == 1, c % 2 == 1)
    # the frame follows the same parity
    assert t22.place_of(-1, -1).leaf == "corner5ta"
    assert t22.place_of(-1, -1).mx and t22.place_of(-1, -1).my
    assert t22.place_of(2, 0).leaf == "edge5ta_row" and not t22.place_of(2, 0).mx
    assert t22.place_of(0, 2).leaf == "edge5ta_col" and not t22.place_of(0, 2).my


def _placed(t, layout, cells, place, layer):
    lf = t.leaves[place.leaf]
    li = layout.layer(*tech.LAYERS[layer])
    out = set()
    for sh in cells[place.leaf].shapes(li).each():
        for poly in kdb.Region(sh.polygon).each():
            b = poly.bbox().transformed(place.trans(lf))
            out.add((b.left, b.bottom, b.right, b.top))
    return out


@pytest.fixture(scope="module")
def drawn(t22):
    layout = compiler.build_layout(t22, S)
    cells = {c.name: c for c in layout.each_cell()}
    return layout, cells


def test_shared_contacts_coincide(t22, drawn):
    layout, cells = drawn
    a, below, above, left = (t22.place_of(0, 0), t22.place_of(-1, 0), t22.place_of(1, 0), t22.place_of(0, -1))
    own = _placed(t22, layout, cells, a, "licon")
    # BL contacts (P1, P2) on the face with the mirrored row below
    assert len(own & _placed(t22, layout, cells, below, "licon")) == 2
    # RBL, GND1, GND2 contacts on the face with the mirrored row above
    assert len(own & _placed(t22, layout, cells, above, "licon")) == 3
    # a dummy column draws no WLB contact of its own: the live cell's serves both
    assert len(own & _placed(t22, layout, cells, left, "licon")) == 0
    # vias of the shared column-line stacks coincide too
    assert len(_placed(t22, layout, cells, a, "via") & _placed(t22, layout, cells, above, "via")) == 3


def test_wlb_contact_shared_by_mirrored_columns():
    t = tiler.tile("5ta", 1, 3, S)
    layout = compiler.build_layout(t, S)
    cells = {c.name: c for c in layout.each_cell()}
    a, b = t.place_of(0, 1), t.place_of(0, 2)
    assert b.x - a.x == t.leaves["bit5ta"].width and a.my and not b.my
    shared = _placed(t, layout, cells, a, "licon") & _placed(t, layout, cells, b, "licon")
    assert len(shared) == 1
    (x0, y0, x1, y1), = shared
    assert (x0 + x1) // 2 == b.x          # centred on the shared x = 0 face


def test_block_outline_is_the_grid():
    for rows, cols in ((1, 1), (2, 2), (1, 3)):
        t = tiler.tile("5ta", rows, cols, S)
        layout = compiler.build_layout(t, S)      # keep the layout alive while its cell is read
        box = layout.top_cell().bbox()
        assert (box.left, box.bottom, box.right, box.top) == (0, 0, t.width, t.height)


def test_nwell_runs_unbroken(t22, drawn):
    layout, cells = drawn
    wells = kdb.Region()
    for r in range(-1, 3):
        for b in _placed(t22, layout, cells, t22.place_of(r, 0), "nwell"):
            wells.insert(kdb.Box(*b))
    assert wells.merged().count() == 1


def test_strap_run_limits():
    h, to_face, beyond = tiler.tap_reach(S)
    lu = tech.LU_TAP_DISTANCE
    per = tiler.rows_between_straps(S)
    end = tiler.rows_above_last_strap(S)
    # two-sided run: the middle of `per` rows is within 15 um of a licon, one more row is not
    assert per * h / 2 + to_face < lu <= (per + 1) * h / 2 + to_face
    # one-sided run above the top strap, counting the open face's contact diffusion
    assert end * h + beyond + to_face < lu <= (end + 1) * h + beyond + to_face
    assert (h, to_face, beyond) == (1565, 815, 125)       # 5TA pitch, strap licon row, face contact
    assert (per, end) == (18, 8)
    assert tiler.segments(per, per) == [per]
    assert tiler.segments(per + 1, per) == [per, 1]
    assert tiler.segments(3, per) == [3]


def _strap_count(rows):
    return len(tiler.tile("5ta", rows, 1, S, probes=False).strap_rows)


@pytest.mark.parametrize("rows,straps", [
    (1, 1), (6, 1),          # 3 .. 8 grid rows: the foot strap reaches the top row
    (7, 2),                  # 9 grid rows: exactly one extra strap, at the top
    (16, 2), (24, 2),        # 18 rows between two straps; 18 + 8 with no top strap
    (25, 3), (34, 3), (35, 3), (42, 3), (43, 4),
])
def test_strap_count(rows, straps):
    assert _strap_count(rows) == straps


def test_strap_positions():
    g = bit5ta.geometry(S)
    for rows in (1, 7, 16, 25, 43):
        t = tiler.tile("5ta", rows, 2, S, probes=False)
        hs = t.leaves["strap5ta"].height
        y = t.leaves["assist5ta"].height
        runs = tiler.segments(rows + 2, tiler.rows_between_straps(S))
        want = []
        for k in range(len(t.strap_rows)):
            want.append((y, y + hs))
            y += hs + (runs[k] * g.H if k < len(runs) else 0)
        assert t.strap_rows == want, rows
        # every strap row spans all columns, the foot row with the stub variants
        for k in range(len(want)):
            placed = sorted((p.col, p.leaf, p.mx) for p in t.places if p.row == f"s{k}")
            foot = "_foot" if k == 0 else ""
            top = k == len(want) - 1 and k == len(runs)
            assert placed == [(c, f"strap5ta{foot}" + ("_tie" if c in (-1, 2) else ""), top)
                              for c in range(-1, 3)]
        assert tiler.worst_tap_distance(t, S) < tech.LU_TAP_DISTANCE


@pytest.mark.parametrize("rows,cols", [(1, 1), (1, 4), (5, 1), (16, 1), (16, 16), (25, 2)])
def test_mirror_pattern(rows, cols):
    t = tiler.tile("5ta", rows, cols, S, probes=False)
    W = t.leaves["bit5ta"].width
    grid = [p for p in t.places if isinstance(p.row, int)]
    assert len(grid) == (rows + 2) * (cols + 2)
    for p in grid:
        assert (p.mx, p.my) == (p.row % 2 == 1, p.col % 2 == 1), p.name
        assert p.x == (p.col + 1) * W
    for p in t.places:
        assert p.my == (p.col % 2 == 1), p.name
    rows_y = sorted({p.y for p in grid})
    assert len(rows_y) == rows + 2
    assert t.width == (cols + 2) * W


@pytest.mark.parametrize("gaps", [(20000, 12000), (12000, 20000)])
def test_worst_tap_distance_takes_the_larger(gaps):
    _, to_face, beyond = tiler.tap_reach(S)
    hs = tiler.tile("5ta", 1, 1, S).leaves["strap5ta"].height
    rows, y = [], 0
    for gap in gaps + (0,):
        rows.append((y, y + hs))
        y += hs + gap
    closed = SimpleNamespace(strap_rows=rows, rows_top=rows[-1][0])
    assert tiler.worst_tap_distance(closed, S) == (max(gaps) + 2 * to_face) / 2
    # with the top strap gone, the open run above the middle strap counts from its licons
    for top in (5000, 15000):
        open_top = SimpleNamespace(strap_rows=rows[:-1], rows_top=rows[-2][1] + top)
        expect = max((gaps[0] + 2 * to_face) / 2, top + beyond + to_face)
        assert tiler.worst_tap_distance(open_top, S) == expect


def _worst_measured(t, layout):
    """Least d (5 nm steps) for which squares of half-side d round every tap licon cover all row diffusion."""
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))

    above = kdb.Region(kdb.Box(0, t.strap_rows[0][1], t.width, t.height + 1000))
    diff = region("diff") & above
    taps = region("licon") & region("tap")
    lo, hi = 0, 40000
    while hi - lo > 5:
        mid = (lo + hi) // 2
        if (diff - taps.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


@pytest.mark.parametrize("rows", [1, 16, 25])
def test_worst_tap_distance_against_layout(rows):
    t = tiler.tile("5ta", rows, 1, S, probes=False)
    layout = compiler.build_layout(t, S)
    hand = tiler.worst_tap_distance(t, S)
    assert abs(_worst_measured(t, layout) - hand) <= 10, (rows, hand)


def test_ports_and_probes(t22):
    names = [p.name for p in t22.pins if p.kind == "port"]
    assert names == t22.ports
    assert t22.ports[:4] == ["WLB[0]", "WLB[1]", "RWL[0]", "RWL[1]"]
    assert t22.ports[-2:] == ["VDD", "VSS"]
    probes = {p.name for p in t22.pins if p.kind == "probe"}
    assert {"Q_0_0", "QB_1_1", "GND1_0", "GND2_1"} <= probes
    assert not [p for p in tiler.tile("5ta", 16, 16, S).pins if p.kind == "probe"]


@pytest.mark.parametrize("rows,cols", [(0, 1), (1, 0), (-1, 2)])
def test_bad_sizes(rows, cols):
    with pytest.raises(tiler.TilingError):
        tiler.tile("5ta", rows, cols, S)
