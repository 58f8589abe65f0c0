"""GDS, SPICE and the pin map of a framed block."""

import json
import os
import re

import klayout.db as kdb

from . import __version__, netlist, sizes, tech, tiler
from .layout import assist, bit5ta, strap
from .layout.route import Canvas, new_layout


class CompileError(ValueError):
    """Input that no block can be compiled from."""


def _draw_leaf(name, s):
    cv = Canvas()
    modes = {v: k for k, v in bit5ta.LEAF_NAMES.items()}
    if name in modes:
        bit5ta.draw(cv, bit5ta.geometry(s), modes[name])
    elif name in strap.VARIANTS:
        tie, foot = strap.VARIANTS[name]
        strap.draw(cv, s, tie_columns=tie, foot=foot)
    elif name == "assist5ta":
        assist.draw(cv, s)
    else:
        raise CompileError(f"no drawing for leaf {name}")
    return cv


def build_layout(t, s):
    """The block's layout: one cell per leaf, the top cell with instances, metal lines and labels."""
    layout = new_layout()
    top = layout.create_cell(t.name)
    cells = {}
    for p in t.places:
        if p.leaf not in cells:
            cell = layout.create_cell(p.leaf)
            _draw_leaf(p.leaf, s).write(layout, cell)
            cells[p.leaf] = cell
    for p in t.places:
        top.insert(kdb.CellInstArray(cells[p.leaf].cell_index(), p.trans(t.leaves[p.leaf])))
    for layer, box in t.lines:
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(kdb.Box(*box))
    for pin in t.pins:
        cx = (pin.box[0] + pin.box[2]) // 2 // tech.GRID * tech.GRID
        cy = (pin.box[1] + pin.box[3]) // 2 // tech.GRID * tech.GRID
        if pin.kind == "port":
            li = layout.layer(*tech.PIN[pin.layer])
            top.shapes(li).insert(kdb.Box(*pin.box))
        else:
            li = layout.layer(*tech.TEXT[pin.layer])
        top.shapes(li).insert(kdb.Text(pin.name, kdb.Trans(cx, cy)))
    return layout


def pin_map(t):
    return {
        "block": t.name,
        "generator": f"snetile {__version__}, python -m snetile compile",
        "width_um": tech.um(t.width),
        "height_um": tech.um(t.height),
        "ports": t.ports,
        "pins": [{"name": p.name, "kind": p.kind, "layer": p.layer,
                  "box_um": [round(tech.um(v), 3) for v in p.box]} for p in t.pins],
        "strap_rows_um": [[round(tech.um(a), 3), round(tech.um(b), 3)] for a, b in t.strap_rows],
    }


def compile_block(kind, rows, cols, out_dir="build", overrides="", name=None, kit=tech.KIT):
    """Compile one block; returns the paths written.  Raises CompileError on bad input."""
    if kit != tech.KIT:
        raise CompileError(f"unknown process kit {kit!r}: the leaves are drawn for {tech.KIT} only")
    if kind not in sizes.DEFAULT:
        raise CompileError(f"unknown leaf kind {kind!r} (known: {', '.join(sorted(sizes.DEFAULT))})")
    try:
        s = sizes.check(sizes.parse_override(sizes.DEFAULT[kind], overrides))
        t = tiler.tile(kind, rows, cols, s)
    except (sizes.SizeError, tiler.TilingError) as e:
        raise CompileError(str(e)) from None
    if name is not None:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise CompileError(f"block name {name!r} is not a SPICE and GDS name (letters, digits, _)")
        t.name = name
    layout = build_layout(t, s)
    spice = netlist.block_spice(t)
    pins = json.dumps(pin_map(t), indent=1, sort_keys=True) + "\n"

    os.makedirs(out_dir, exist_ok=True)
    paths = {ext: os.path.join(out_dir, f"{t.name}.{ext}") for ext in ("gds", "spice", "pins.json")}
    # each file goes through a temporary name, so a failure leaves nothing half written
    tmp = {ext: p + ".tmp" for ext, p in paths.items()}
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    try:
        layout.write(tmp["gds"], opts)
        with open(tmp["spice"], "w") as f:
            f.write(spice)
        with open(tmp["pins.json"], "w") as f:
            f.write(pins)
        for ext in paths:
            os.replace(tmp[ext], paths[ext])
    finally:
        for p in tmp.values():
            if os.path.exists(p):
                os.remove(p)
    return paths, t
