"""Check that every licon lies on poly, diffusion or tap and inside li."""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from snetile import gdscheck  # noqa: E402
from snetile.tech import LAYERS  # noqa: E402

OFF_BASE = "not on poly, diff or tap"
OFF_LI = "not inside li"


class LiconError(ValueError):
    """A GDS file that cannot be checked."""


def check(gds_path):
    """(licon count, error lines) of the single top cell of `gds_path`."""
    layout, top = gdscheck.top_cell(gds_path, LiconError)

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    # Every square is judged alone, because merged abutting squares could hide one on field.
    licon = region("licon")
    licon.merged_semantics = False
    if licon.is_empty():
        raise LiconError(f"{gds_path} has no licon")

    # Overlapping needs shared area, so a square that only abuts diffusion is still on field.
    base = region("poly") + region("diff") + region("tap")
    reasons = {}
    for reason, bad in ((OFF_BASE, licon.not_overlapping(base)), (OFF_LI, licon.not_inside(region("li")))):
        for polygon in bad.each():
            reasons.setdefault(polygon.bbox(), []).append(reason)

    lines = []
    for box in sorted(reasons, key=lambda b: (b.bottom, b.left, b.top, b.right)):
        lines.append(f"licon {box.to_dtype(layout.dbu)} um {' and '.join(reasons[box])}")
    return licon.count(), lines


def licon_errors(gds_path):
    return check(gds_path)[1]


def main(argv=None):
    return gdscheck.main("licon_check", check, LiconError,
                         lambda files, total: f"{files} GDS, {total} licon, all on poly, diff or tap and inside li",
                         argv)


if __name__ == "__main__":
    sys.exit(main())
