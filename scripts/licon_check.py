"""Check that every licon lies on poly, diffusion or tap and inside li."""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from snetile.tech import LAYERS  # noqa: E402

OFF_BASE = "not on poly, diff or tap"
OFF_LI = "not inside li"


class LiconError(ValueError):
    """A GDS file that cannot be checked."""


def check(gds_path):
    """(licon count, error lines) of the single top cell of `gds_path`."""
    if not os.path.isfile(gds_path):
        raise LiconError(f"no GDS file at {gds_path}")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as e:
        raise LiconError(f"{gds_path} cannot be read: {str(e).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LiconError(f"{gds_path} has {len(tops)} top cells, not one")

    def region(name):
        return kdb.Region(tops[0].begin_shapes_rec(layout.layer(*LAYERS[name])))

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
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        sys.stderr.write("licon_check: error: usage: licon_check.py GDS...\n")
        return 2
    results = []
    try:
        for path in paths:
            results.append((path, *check(path)))
    except LiconError as e:
        sys.stderr.write(f"licon_check: error: {e}\n")
        return 2

    errors = [f"{path}: {line}" for path, _, lines in results for line in lines]
    for line in errors:
        print(line)
    if errors:
        return 1
    total = sum(count for _, count, _ in results)
    print(f"licon_check: {len(paths)} GDS, {total} licon, all on poly, diff or tap and inside li")
    return 0


if __name__ == "__main__":
    sys.exit(main())
