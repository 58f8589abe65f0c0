"""Drain and source junctions of the leaves' devices, in the records, the SPICE and against the drawn diffusion."""

import os
import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from snetile import compiler, netlist, sizes, spice, tech, tiler
from snetile.layout import assist, bit5ta
from snetile.leaf import Device

S = sizes.START_5TA
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "test-runs")


def by_name(devices):
    return {d.name: d for d in devices}


def test_live_devices_by_hand():
    g = bit5ta.geometry(S)
    assert (g.H, g.y_qb, g.gw) == (1565, 905, (140, 320))
    devs = by_name(bit5ta.devices(S))

    # PD1, 0.80/0.15: Q below the gate is licon.5a + licon + licon.11 = 40 + 170 + 55 = 265 nm long,
    # a whole rectangle.  GND1 runs from the gate's top (905 + 75 = 980) to the tile edge at 1565,
    # 585 nm, and the tile edge is not part of its perimeter.
    pd1 = devs["PD1"]
    assert (pd1.drain_area, pd1.drain_perimeter) == (800 * 265, 2 * (800 + 265))
    assert (pd1.source_area, pd1.source_perimeter) == (800 * 585, 800 + 2 * 585)

    # PG1, 0.45/0.18: BL from the tile edge y = 0 to the WLB gate at 140 nm.
    pg1 = devs["PG1"]
    assert (pg1.source_area, pg1.source_perimeter) == (450 * 140, 450 + 2 * 140)

    # every dummy mode draws the same diffusion
    for mode in bit5ta.MODES:
        for d in bit5ta.devices(S, mode):
            live = devs[d.name]
            assert (d.drain_area, d.drain_perimeter, d.source_area, d.source_perimeter) == \
                   (live.drain_area, live.drain_perimeter, live.source_area, live.source_perimeter)


def test_assist_device_by_hand():
    m1 = by_name(assist.devices(S))["M1"]
    assert (m1.nf, m1.w) == (5, 20000)
    # Fingers of 4.0/0.15 at a contact pitch of 150 + 2 * 55 + 170 = 430 nm: an inner column
    # between two gates is 280 nm long, 140 nm for each finger; the end column at the top of
    # the row is 40 + 170 + 55 = 265 nm and belongs to M1's top finger alone.
    # GND1: five halves.  VSS: four halves and the end.
    half = (4000 * 140, 4000 + 2 * 140)
    end = (4000 * 265, 2 * (4000 + 265))
    assert (m1.drain_area, m1.drain_perimeter) == (5 * half[0], 5 * half[1])
    assert (m1.source_area, m1.source_perimeter) == (4 * half[0] + end[0], 4 * half[1] + end[1])
    assert (m1.source_area, m1.source_perimeter) == (3300000, 25650)


def sd_region(t):
    """The drawn source and drain diffusion of the block (diff not under poly), flat, in nm."""
    layout = compiler.build_layout(t, S)
    top = layout.cell(t.name)
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    return diff - poly


def tiles(t, leaves):
    region = kdb.Region()
    for p in t.places:
        if p.leaf in leaves:
            lf = t.leaves[p.leaf]
            region.insert(kdb.Box(p.x, p.y, p.x + lf.width, p.y + lf.height))
    return region.merged()


def spice_areas(t):
    """Sum of ad + as (nm2) in the block's SPICE, by leaf, over every instance of the leaf."""
    text = netlist.block_spice(t)
    per_leaf, leaf, count = {}, None, {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            leaf = words[1]
            per_leaf[leaf] = 0
        elif words[0] == ".ends":
            leaf = None
        elif leaf in per_leaf and leaf != t.name:
            params = dict(w.split("=") for w in words if "=" in w)
            per_leaf[leaf] += round((float(params["ad"]) + float(params["as"])) * 1e6)
        else:
            count[words[-1]] = count.get(words[-1], 0) + 1
    return {name: per_leaf[name] * count.get(name, 0) for name in per_leaf if name != t.name}


def test_block_sums_equal_the_drawn_diffusion():
    t = tiler.tile("5ta", 2, 2, S)
    sd = sd_region(t)
    areas = spice_areas(t)

    # live cells: every diffusion inside their tiles, and nothing else, is claimed by them
    assert areas["bit5ta"] == (sd & tiles(t, {"bit5ta"})).area()
    assert areas["bit5ta"] == 4 * sum(d.drain_area + d.source_area for d in bit5ta.devices(S))

    # The whole block: the device tiles hold their own diffusion.  The rest is the 125 nm that
    # a row's edge contacts reach into a strap (licon/2 + licon.5a); no device claims it.  Both
    # dummy rows show their RBL, GND1, GND2 face to a strap: 4 + 4 tiles of 0.70 + 0.80 + 0.80 um.
    device_leaves = {name for name, lf in t.leaves.items() if lf.devices}
    assert sum(areas.values()) == (sd & tiles(t, device_leaves)).area()
    assert sd.area() - sum(areas.values()) == 8 * (700 + 800 + 800) * 125


def test_spice_lines_carry_junctions():
    text = netlist.block_spice(tiler.tile("5ta", 1, 1, S))
    lines = [w for w in re.sub(r"\n\+", " ", text).splitlines() if w.startswith("X") and "_01v8" in w]
    assert lines
    for line in lines:
        params = dict(w.split("=") for w in line.split() if "=" in w)
        assert sorted(params) == ["ad", "as", "l", "pd", "ps", "w"], line
        assert float(params["ps"]) >= float(params["w"]) and float(params["pd"]) >= float(params["w"])


def test_finger_split_adds_up():
    m1 = by_name(assist.devices(S))["M1"]
    odd = replace(m1, drain_area=7, source_perimeter=25651)
    lines = netlist.device_line(odd).splitlines()
    assert [line.split()[0] for line in lines] == [f"XM1_{k}" for k in range(5)]
    params = [dict(w.split("=") for w in line.split() if "=" in w) for line in lines]
    assert {p["w"] for p in params} == {"4"}
    assert sum(round(float(p["ad"]) * 1e6) for p in params) == 7
    assert sum(round(float(p["ps"]) * 1e3) for p in params) == 25651


BAD = {
    "no junctions": dict(drain_area=None),
    "negative area": dict(source_area=-1),
    "area not a whole number": dict(drain_perimeter=1430.5),
    "fingers do not divide w": dict(nf=4),          # 450 nm
    "no fingers": dict(nf=0),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_device_without_good_junctions_fails(case):
    pg1 = by_name(bit5ta.devices(S))["PG1"]
    with pytest.raises(ValueError):
        netlist.device_line(replace(pg1, **BAD[case]))


def test_a_device_record_without_junctions_fails():
    with pytest.raises(ValueError, match="areas"):
        netlist.device_line(Device("X", "nfet", "d", "g", "s", "b", 420, 150))


def test_fingers_as_written_carry_the_current_of_separate_fingers():
    """M1 as the netlister writes it, against five hand-written 4.0/0.15 fingers with Magic's shares
    and against one line of w = 20, nf = 5; on and off at sf, -40 C."""
    m1 = by_name(assist.devices(S))["M1"]
    half, end = "0.56", "1.06"
    groups = []
    for bias, gate in (("on", "1.8"), ("off", "0")):
        written = netlist.device_line(replace(m1, name=f"M1{bias}", d=f"dw_{bias}", g=f"g_{bias}", s="0", b="0"))
        fingers = "\n".join(
            f"xf{k}_{bias} df_{bias} g_{bias} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={half} pd=4.28 "
            + (f"as={end} ps=8.53" if k == 4 else f"as={half} ps=4.28") for k in range(5))
        single = (f"xn_{bias} dn_{bias} g_{bias} 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 "
                  "ad=2.8 as=3.3 pd=21.4 ps=25.65")
        groups.append(f"vg_{bias} g_{bias} 0 {gate}\n" + "\n".join(
            f"vd{kind}_{bias} d{kind}_{bias} 0 1.8" for kind in "wfn") + f"\n{written}\n{fingers}\n{single}")
    prints = "\n".join(f'let i{kind}_{bias} = -i(vd{kind}_{bias})\necho "i{kind}_{bias} = $&i{kind}_{bias}"'
                       for bias in ("on", "off") for kind in "wfn")
    deck = (f"* assist fingers as written against separate fingers\n{spice.lib_line('sf')}\n.temp -40\n"
            ".option gmin=1e-18\n" + "\n".join(groups) + f"\n.control\nop\n{prints}\n.endc\n.end\n")
    _, values = spice.run(deck, os.path.join(RUNS, "fingers_sf_m40"))
    for bias in ("on", "off"):
        written, fingers, single = spice.need(values, f"iw_{bias}", f"if_{bias}", f"in_{bias}")
        assert written > 0 and fingers > 0
        assert abs(written / fingers - 1) < 1e-3, (bias, written, fingers)
        print(f"{bias}: written {written:.6g} A, fingers {fingers:.6g} A, one line with nf {single:.6g} A")
    # the reason fingers are written out: one line with nf leaks clearly less at this corner
    _, fingers, single = spice.need(values, "iw_off", "if_off", "in_off")
    assert single / fingers < 0.95
