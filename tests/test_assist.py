"""The ground-switch slice assist5ta: device list, pins, pitch, and drawing over the size range."""

from dataclasses import replace

import pytest

from snetile import sizes, tech
from snetile.layout import assist, bit5ta, mos
from snetile.layout.route import Canvas, new_layout

S = sizes.DEFAULT["5ta"]


def _with_sw(w, l=None):
    """Switches and diodes at one size, as the thesis draws them."""
    dev = sizes.Dev(w, S.sw.l if l is None else l)
    return replace(S, sw=dev, dio=dev)


def test_devices_match_sizes():
    lf = assist.leaf(S)
    assert [d.name for d in lf.devices] == ["M1", "M2", "M3", "M4"]
    nets = {d.name: (d.d, d.g, d.s, d.b) for d in lf.devices}
    assert nets == {
        "M1": ("GND1", "W1", "VSS", "VSS"),
        "M2": ("GND1", "GND1", "VSS", "VSS"),
        "M3": ("GND2", "GND2", "VSS", "VSS"),
        "M4": ("GND2", "W0", "VSS", "VSS"),
    }
    for d in lf.devices:
        size = S.dio if d.name in ("M2", "M3") else S.sw
        assert d.kind == "nfet"
        assert d.w == size.w and d.l == size.l
        assert d.nf >= 1 and (d.w // d.nf) % tech.GRID == 0
    assert "width" not in lf.notes


def test_diodes_in_the_switches_fingers():
    g = assist.geometry(S)
    assert g.nf["M2"] * g.fw == S.dio.w and g.nf["M1"] * g.fw == S.sw.w
    assert (g.nf["M1"], g.nf["M2"], g.nf["M3"], g.nf["M4"]) == (1, 7, 7, 1)
    # each device's gates lie together, in the order M4, M3, M2, M1 up the column
    owners = [assist._device_of(g, i) for i in range(len(g.row.gates))]
    assert owners == [dev for dev in assist.ORDER for _ in range(g.nf[dev])]
    assert [g.row.gates[i] for i in range(len(owners))] == [assist.GATE[dev] for dev in owners]


@pytest.mark.parametrize("dio", [sizes.Dev(37500, 150), sizes.Dev(30000, 150), sizes.Dev(35000, 180)])
def test_diodes_off_the_switches_fingers_fail(dio):
    # not a count of 5 um fingers; 6 fingers against the switch's 1; another length
    with pytest.raises(sizes.SizeError):
        assist.geometry(replace(S, dio=dio))


def test_pins_and_ports():
    lf = assist.leaf(S)
    assert lf.name == "assist5ta"
    assert lf.ports == ["BL", "RBL", "GND1", "GND2", "W0", "W1", "VSS"]
    assert sorted(p.name for p in lf.pins) == sorted(lf.ports)
    for name in ("BL", "RBL", "GND1", "GND2", "W0", "W1"):
        p = lf.pin(name)
        assert (p.role, p.layer) == ("col", "met2")
    vss = lf.pin("VSS")
    assert (vss.role, vss.layer) == ("global", "met1")
    assert vss.box[0] == 0 and vss.box[2] == lf.width
    # BL and RBL pass through; GND1 and GND2 come in at the top; W0 and W1 leave at the bottom.
    for name in ("BL", "RBL"):
        assert lf.pin(name).box[1] == 0 and lf.pin(name).box[3] == lf.height
    for name in ("GND1", "GND2"):
        assert lf.pin(name).box[3] == lf.height
    for name in ("W0", "W1"):
        assert lf.pin(name).box[1] == 0


def test_column_lines_on_the_bitcell_pitch():
    g5 = bit5ta.geometry(S)
    lf = assist.leaf(S)
    assert lf.width == g5.W
    for name in bit5ta.COLUMN_PINS:
        x0, _, x1, _ = lf.pin(name).box
        assert (x0 + x1) // 2 == g5.x[bit5ta.COLUMN_X[name]]
    # every pair of met2 lines keeps m2.2
    boxes = sorted(p.box for p in lf.pins if p.layer == "met2")
    for a, b in zip(boxes, boxes[1:]):
        assert b[0] - a[2] >= tech.M2_S


@pytest.mark.parametrize("w", [1000, 4065, 20000, 40000])
def test_draw_over_the_width_range(w):
    s = _with_sw(w)
    layout = new_layout()
    cell = layout.create_cell("assist5ta")
    cv = Canvas()
    g = assist.draw(cv, s)
    cv.write(layout, cell)
    assert g.H % tech.GRID == 0 and g.W == bit5ta.geometry(s).W
    lf = assist.leaf(s)
    assert all(d.w == g.total[d.name] and d.nf == g.nf[d.name] for d in lf.devices)
    assert (g.total["M1"] == w) == ("width" not in lf.notes)


def test_draw_longer_gates():
    assist.draw(Canvas(), _with_sw(20000, 500))


def test_draw_in_the_narrowest_column():
    s = sizes.check(sizes.parse_override(S, "pd.w=0.42,pr.w=0.42,pg.w=0.42"))
    g = assist.draw(Canvas(), s)
    assert g.W == bit5ta.geometry(s).W and g.total["M1"] == s.sw.w and g.total["M2"] == s.dio.w


def test_split():
    assert mos.split(20000, 4060) == (5, 4000)
    assert mos.split(1000, 4060) == (1, 1000)
    assert mos.split(40000, 4060) == (10, 4000)
    nf, w = mos.split(12345, 4060)             # 5 x 3 x 823: no equal split fits
    assert w <= 4060 and w % tech.GRID == 0 and nf * w < 12345
