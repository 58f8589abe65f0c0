"""The blocks that make builds, and small layouts written for the layout checks' tests."""

import os
import re

import klayout.db as kdb

from snetile.tech import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")


def makefile_blocks():
    with open(os.path.join(ROOT, "Makefile")) as f:
        m = re.search(r"^BLOCKS\s*:=(.*)$", f.read(), re.M)
    return [item.split(":")[0] for item in m.group(1).split()] if m else []


BLOCKS = makefile_blocks()


def write_layout(path, shapes, tops=("top",)):
    """A layout of `tops`, each holding `shapes` as {layer name: [(l, b, r, t) in nm]}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for cell in [layout.create_cell(name) for name in tops]:
        for name, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*box))
    layout.write(str(path))
    return str(path)


def edited_block(tmp_path, name, edit):
    """A copy of the built block `name`, changed by edit(layout, top) and written to tmp_path."""
    layout = kdb.Layout()
    layout.read(os.path.join(BUILD, f"{name}.gds"))
    edit(layout, layout.top_cell())
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def garbled(path):
    path.write_text("not a layout\n")
    return str(path)
