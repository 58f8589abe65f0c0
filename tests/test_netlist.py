"""The netlister's SPICE equals the leaf records and the placement."""

import re

import pytest

from snetile import compiler, netlist, sizes, tech, tiler
from snetile.layout import assist, bit5ta

S = sizes.DEFAULT["5ta"]


def parse(text):
    """Subcircuits of a SPICE text: name -> (ports, [element words])."""
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0] == ".subckt":
            cur = w[1]
            subs[cur] = (w[2:], [])
        elif w[0] == ".ends":
            cur = None
        else:
            assert cur is not None, line
            subs[cur][1].append(w)
    return subs


def flatten(subs, top, nets=None, path=""):
    ports, elems = subs[top]
    nets = nets or {p: p for p in ports}
    out = []
    for w in elems:
        model = w[-1] if "=" not in w[-1] else None
        if model in subs:
            sub_ports = subs[model][0]
            inner = {sp: nets.get(n, f"{path}{n}") for sp, n in zip(sub_ports, w[1:-1])}
            out += flatten(subs, model, inner, f"{path}{w[0]}/")
        else:
            params = dict(p.split("=") for p in w[6:])
            d, g, s, b = (nets.get(n, f"{path}{n}") for n in w[1:5])
            out.append((f"{path}{w[0]}", w[5], d, g, s, b, params["w"], params["l"]))
    return out


@pytest.mark.parametrize("rows,cols", [(1, 1), (2, 2)])
def test_devices_equal_leaf_records(rows, cols):
    t = tiler.tile("5ta", rows, cols, S)
    subs = parse(netlist.block_spice(t))
    got = sorted(flatten(subs, t.name))
    # a device of nf fingers is written as nf devices of w/nf
    want = sorted((f"X{inst}/X{d.name}" + (f"_{k}" if d.nf > 1 else ""), netlist.MODEL[d.kind],
                   d.d, d.g, d.s, d.b, netlist._um(d.w // d.nf), netlist._um(d.l))
                  for inst, d in netlist.flat_devices(t) for k in range(d.nf))
    assert got == want
    live = [x for x in got if "/Xxb_" in x[0] or x[0].startswith("Xxb_")]
    n_frame = (rows + 2) * (cols + 2) - rows * cols
    assert len(live) == 5 * (rows * cols + n_frame)
    nf = assist.geometry(S).nf
    assert max(nf.values()) > 1
    assert len(got) == len(live) + sum(nf.values()) * cols     # one assist slice (M1 to M4) per column
    kinds = {x[1] for x in got}
    assert kinds == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def test_live_cell_terminals():
    t = tiler.tile("5ta", 2, 2, S)
    devs = {(inst, d.name): d for inst, d in netlist.flat_devices(t)}
    pg1 = devs[("xb_1_1", "PG1")]
    assert (pg1.d, pg1.g, pg1.s, pg1.b, pg1.w, pg1.l) == ("Q_1_1", "WLB[1]", "BL[1]", "VDD", S.pg.w, S.pg.l)
    pr1 = devs[("xb_0_1", "PR1")]
    assert (pr1.d, pr1.g, pr1.s) == ("RBL[1]", "QB_0_1", "RWL[0]")
    pd2 = devs[("xb_1_0", "PD2")]
    assert (pd2.d, pd2.g, pd2.s, pd2.w) == ("QB_1_0", "Q_1_0", "GND2_0", S.pd.w)
    m1 = devs[("xa_a_1", "M1")]
    assert (m1.d, m1.g, m1.s, m1.w, m1.l) == ("GND1_1", "W1[1]", "VSS", S.sw.w, S.sw.l)


def test_port_order():
    t = tiler.tile("5ta", 2, 3, S)
    subs = parse(netlist.block_spice(t))
    assert subs[t.name][0] == tiler.port_order(2, 3)
    assert subs["bit5ta"][0] == bit5ta.leaf(S).ports


def test_frame_dummies_tied_off():
    t = tiler.tile("5ta", 1, 1, S)
    for inst, d in netlist.flat_devices(t):
        if inst.startswith("xb_") and inst != "xb_0_0":
            # every dummy device is shorted, or its gate sits at its source, or an nfet's gate at VSS
            off = d.d == d.s or d.g == d.s or (d.kind == "nfet" and d.g == "VSS")
            assert off, (inst, d)


def _labels(layout):
    """Top-cell labels as name -> ("pin" or "text", the metal they are on)."""
    top = layout.top_cell()
    out = {}
    for purpose, table in (("pin", tech.PIN), ("text", tech.TEXT)):
        for metal, ld in table.items():
            li = layout.find_layer(*ld)
            if li is None:
                continue
            for sh in top.shapes(li).each():
                if sh.is_text():
                    assert sh.text_string not in out, sh.text_string
                    out[sh.text_string] = (purpose, metal)
    return out


def test_macro_pins():
    t = tiler.tile("5ta", 16, 16, S)
    ports = parse(netlist.block_spice(t))[t.name][0]
    assert len(ports) == 98
    want = []
    for name in ("WLB", "RWL", "BL", "RBL", "W0", "W1"):
        want += [f"{name}[{i}]" for i in range(16)]
    assert ports == want + ["VDD", "VSS"] == t.ports
    labels = _labels(compiler.build_layout(t, S))
    assert sorted(labels) == sorted(ports)               # every port, no probe in the macro
    for name, (purpose, metal) in labels.items():
        assert purpose == "pin"
        assert metal == ("met1" if name[:3] in ("WLB", "RWL", "VDD", "VSS") else "met2"), name


def test_column_probes():
    t = tiler.tile("5ta", 16, 1, S)
    labels = _labels(compiler.build_layout(t, S))
    probes = {n for n, (purpose, _) in labels.items() if purpose == "text"}
    want = {f"{q}_{r}_0" for q in ("Q", "QB") for r in range(16)} | {"GND1_0", "GND2_0"}
    assert probes == want
    assert len(labels) - len(probes) == 38
