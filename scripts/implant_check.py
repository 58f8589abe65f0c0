"""Check that nsdm and psdm enclose each diffusion and tap by 0.125 um, butting edges apart."""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from snetile import gdscheck  # noqa: E402
from snetile.tech import IMP_ENC_DIFF, IMP_ENC_TAP, LAYERS  # noqa: E402

# (rule, shape layer, implant, least enclosure in nm)
RULES = (
    ("nsd.5a", "diff", "nsdm", IMP_ENC_DIFF),
    ("psd.5a", "diff", "psdm", IMP_ENC_DIFF),
    ("nsd.5b", "tap", "nsdm", IMP_ENC_TAP),
    ("psd.5b", "tap", "psdm", IMP_ENC_TAP),
)
UNCOVERED = "psd.9"


class ImplantError(ValueError):
    """A GDS file that cannot be checked."""


def check(gds_path):
    """(diff and tap shape count, error lines) of the single top cell of `gds_path`."""
    layout, top = gdscheck.top_cell(gds_path, ImplantError)

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    shapes = {name: region(name) for name in ("diff", "tap", "nsdm", "psdm")}
    if (shapes["diff"] + shapes["tap"]).is_empty():
        raise ImplantError(f"{gds_path} has no diffusion or tap")
    # where diffusion and tap butt, the implant edge may lie on the butting edge
    butting = shapes["diff"].edges() & shapes["tap"].edges()

    found = []
    for rule, what, implant, least in RULES:
        inside = shapes[what] & shapes[implant]
        for pair in shapes[implant].enclosing_check(inside, least).each():
            edge = pair.second
            if (kdb.Edges([edge]) - butting).is_empty():
                continue
            if (edge.p2.x, edge.p2.y) < (edge.p1.x, edge.p1.y):
                edge = edge.swapped_points()
            found.append((edge.bbox(), f"{rule} {what} edge {edge.to_dtype(layout.dbu)} um enclosed by "
                                        f"{implant} by {pair.distance() * layout.dbu:.3f} um, "
                                        f"under {least * layout.dbu:.3f} um"))
    for what in ("diff", "tap"):
        bare = shapes[what] - shapes["nsdm"] - shapes["psdm"]
        for polygon in bare.each():
            found.append((polygon.bbox(), f"{UNCOVERED} {what} {polygon.bbox().to_dtype(layout.dbu)} um "
                                          f"in neither nsdm nor psdm"))
    found.sort(key=lambda f: (f[0].bottom, f[0].left, f[0].top, f[0].right, f[1]))
    count = shapes["diff"].count() + shapes["tap"].count()
    return count, [line for _, line in found]


def implant_errors(gds_path):
    return check(gds_path)[1]


def main(argv=None):
    return gdscheck.main("implant_check", check, ImplantError,
                         lambda files, total: f"{files} GDS, {total} diffusion and tap shapes, each enclosed by its "
                                              f"implant by at least 0.125 um", argv)


if __name__ == "__main__":
    sys.exit(main())
