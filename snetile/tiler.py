"""Placement of the leaves on the block grid: frame, straps, mirroring and block pins."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .layout import assist, bit5ta, strap


class TilingError(ValueError):
    """Rows, columns or a kind that no block can be built of."""


@dataclass(frozen=True)
class Place:
    name: str           # instance name in GDS and SPICE
    leaf: str           # name of a Leaf in Tiling.leaves
    x: int              # lower-left corner of the placed tile, nm
    y: int
    mx: bool            # mirrored about the x axis (odd row)
    my: bool            # mirrored about the y axis (odd column)
    nets: tuple         # ((leaf port, block net), ...)
    row: int
    col: int

    def trans(self, leaf):
        """The klayout.db transformation that puts `leaf` (0,0 .. width,height) here."""
        dx = self.x + (leaf.width if self.my else 0)
        dy = self.y + (leaf.height if self.mx else 0)
        if self.mx and self.my:
            rot = kdb.Trans.R180
        elif self.mx:
            rot = kdb.Trans.M0
        elif self.my:
            rot = kdb.Trans.M90
        else:
            rot = kdb.Trans.R0
        return kdb.Trans(dx, dy) * rot

    def net(self, port):
        return dict(self.nets)[port]


@dataclass(frozen=True)
class BlockPin:
    name: str           # net name, e.g. WLB[3], VDD or Q_0_1
    kind: str           # "port" (a pin of the block) or "probe" (a named inner net)
    layer: str
    box: tuple          # block coordinates, nm


@dataclass
class Tiling:
    name: str
    kind: str
    rows: int
    cols: int
    width: int
    height: int
    leaves: dict                    # leaf name -> Leaf
    places: list
    pins: list                      # BlockPin, ports first in port order
    lines: list = field(default_factory=list)     # (layer, box) drawn in the top cell
    strap_rows: list = field(default_factory=list)  # (y0, y1) of each strap row
    rows_top: int = 0                               # top face of the top frame row
    ports: list = field(default_factory=list)      # subcircuit port order

    def place_of(self, row, col, leaf=None):
        for p in self.places:
            if p.row == row and p.col == col and (leaf is None or p.leaf == leaf):
                return p
        raise KeyError(f"nothing placed at row {row}, column {col}")


KINDS = ("5ta",)


def bus(name, i):
    return f"{name}[{i}]"


def port_order(rows, cols):
    """Block ports, bus by bus with ascending index, then the supplies."""
    out = [bus("WLB", i) for i in range(rows)] + [bus("RWL", i) for i in range(rows)]
    for name in ("BL", "RBL", "W0", "W1"):
        out += [bus(name, j) for j in range(cols)]
    return out + ["VDD", "VSS"]


def tap_reach(s):
    """(row pitch, strap tap licon to strap face, diffusion beyond a row's face), nm.

    LU.2/LU.3 measure from the contacted tap, so from the strap's licon row.
    """
    g, hs = strap.geometry(s)
    return g.H, hs - (strap.TAP_LICON_Y + tech.LICON // 2), bit5ta.FACE_DIFF


def rows_between_straps(s):
    """The most grid rows between two straps under LU.2/LU.3 (< 15 um).

    The farthest diffusion of a run of n rows lies n/2 row pitches from either
    strap face, where two rows share their face contacts.
    """
    h, to_face, _ = tap_reach(s)
    n = (2 * (tech.LU_TAP_DISTANCE - to_face) - 1) // h
    if n < 1:
        raise TilingError("a single bitcell row is farther from a tap than LU.2/LU.3 allow")
    return int(n)


def rows_above_last_strap(s):
    """The most grid rows above the top strap with no strap over them.

    The open face of the top row carries its face contacts' diffusion beyond the tile.
    """
    h, to_face, beyond = tap_reach(s)
    return int(max(0, (tech.LU_TAP_DISTANCE - to_face - beyond - 1) // h))


def segments(grid_rows, per):
    """Split grid_rows rows into runs of at most `per` between straps, full runs first."""
    out = []
    left = grid_rows
    while left > 0:
        out.append(min(per, left))
        left -= out[-1]
    return out


def tile(kind, rows, cols, sizes, probes=None):
    """Place a framed block of `rows` x `cols` live cells of leaf kind `kind`."""
    if kind not in KINDS:
        raise TilingError(f"unknown leaf kind {kind!r} (known: {', '.join(KINDS)})")
    for what, v in (("rows", rows), ("columns", cols)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise TilingError(f"{what} must be a whole number of at least 1, not {v!r}")
    if probes is None:
        probes = rows * cols <= 16
    name = f"sram{kind}_{rows}x{cols}"

    leaves = {}
    for mode in bit5ta.MODES:
        lf = bit5ta.leaf(sizes, mode)
        leaves[lf.name] = lf
    for tie, foot in strap.VARIANTS.values():
        lf = strap.leaf(sizes, tie_columns=tie, foot=foot)
        leaves[lf.name] = lf
    lf = assist.leaf(sizes)
    leaves[lf.name] = lf
    W = leaves["bit5ta"].width
    H = leaves["bit5ta"].height
    hs = leaves["strap5ta"].height
    ha = leaves["assist5ta"].height

    # Grid rows -1 and R and columns -1 and C are the frame.  Odd rows are
    # mirrored about x and odd columns about y, so neighbours share their faces.
    places = []
    frame_cols = (-1, cols)
    all_cols = range(-1, cols + 1)

    def x_of(c):
        return (c + 1) * W

    def col_nets(c):
        if c in frame_cols:
            return {"BL": "VSS", "RBL": "VSS", "GND1": "VSS", "GND2": "VSS"}
        return {"BL": bus("BL", c), "RBL": bus("RBL", c), "GND1": f"GND1_{c}", "GND2": f"GND2_{c}"}

    def add(leafname, x, y, mx, my, nets, row, col, tag):
        lf = leaves[leafname]
        missing = [p for p in lf.ports if p not in nets]
        if missing:
            raise AssertionError(f"{leafname} at {row},{col}: no net for {missing}")
        nets = tuple((p, nets[p]) for p in lf.ports)
        places.append(Place(f"{tag}_{row}_{col}".replace("-", "m"), leafname, x, y, mx, my, nets, row, col))

    # Assist slices under the live columns.
    y = 0
    for c in range(cols):
        nets = dict(col_nets(c), W0=bus("W0", c), W1=bus("W1", c), VSS="VSS")
        add("assist5ta", x_of(c), y, False, c % 2 == 1, nets, "a", c, "xa")
    y += ha

    strap_rows = []

    def add_strap(y, mirrored, k):
        for c in all_cols:
            tie = c in frame_cols
            nets = dict(col_nets(c), VDD="VDD", VSS="VSS")
            add(strap.leaf_name(tie, k == 0), x_of(c), y, mirrored, c % 2 == 1, nets, f"s{k}", c, "xs")
        strap_rows.append((y, y + hs))

    per = rows_between_straps(sizes)
    runs = segments(rows + 2, per)
    top_strap = runs[-1] > rows_above_last_strap(sizes)
    add_strap(y, False, 0)
    y += hs
    r = -1
    for k, n in enumerate(runs):
        for _ in range(n):
            for c in all_cols:
                frame_row = r in (-1, rows)
                frame_col = c in frame_cols
                nets = dict(col_nets(c), VDD="VDD", VSS="VSS")
                if frame_row:
                    leafname = "corner5ta" if frame_col else "edge5ta_row"
                else:
                    nets.update(WLB=bus("WLB", r), RWL=bus("RWL", r))
                    if frame_col:
                        leafname = "edge5ta_col"
                    else:
                        leafname = "bit5ta"
                        nets.update(Q=f"Q_{r}_{c}", QB=f"QB_{r}_{c}")
                add(leafname, x_of(c), y, r % 2 == 1, c % 2 == 1, nets, r, c, "xb")
            y += H
            r += 1
        rows_top = y
        last = k == len(runs) - 1
        if not last or top_strap:
            add_strap(y, last, k + 1)
            y += hs
    # with no strap above, the top row's face shapes stand out of its tile
    height = y if top_strap else y + bit5ta.FACE_REACH
    width = x_of(cols + 1)

    tiling = Tiling(name, kind, rows, cols, width, height, leaves, places, [], strap_rows=strap_rows,
                    rows_top=rows_top, ports=port_order(rows, cols))
    tiling.pins = _pins(tiling, probes)
    tiling.lines = _vdd_lines(tiling)
    return tiling


def placed_box(tiling, place, pin_name):
    lf = tiling.leaves[place.leaf]
    b = kdb.Box(*lf.pin(pin_name).box).transformed(place.trans(lf))
    return (b.left, b.bottom, b.right, b.top)


def _pins(t, probes):
    """Block ports (in port order) and probe labels, each on a leaf pin's metal."""
    pins = []
    for i in range(t.rows):
        p = t.place_of(i, -1)
        for name in ("WLB", "RWL"):
            pins.append(BlockPin(bus(name, i), "port", "met1", placed_box(t, p, name)))
    for j in range(t.cols):
        a = t.place_of("a", j)
        for name in ("BL", "RBL", "W0", "W1"):
            pins.append(BlockPin(bus(name, j), "port", "met2", placed_box(t, a, name)))
    s = t.place_of("s0", -1)
    for name in ("VDD", "VSS"):
        pins.append(BlockPin(name, "port", "met1", placed_box(t, s, name)))
    order = {n: k for k, n in enumerate(t.ports)}
    pins.sort(key=lambda p: order[p.name])
    if probes:
        for j in range(t.cols):
            p = t.place_of(0, j, "bit5ta")
            for name in ("GND1", "GND2"):
                pins.append(BlockPin(f"{name}_{j}", "probe", "met2", placed_box(t, p, name)))
        for i in range(t.rows):
            for j in range(t.cols):
                p = t.place_of(i, j, "bit5ta")
                for name in ("Q", "QB"):
                    pins.append(BlockPin(f"{name}_{i}_{j}", "probe", "li", placed_box(t, p, name)))
    return pins


def _vdd_lines(t):
    """met3 lines over each frame column from the lowest strap's VDD stack to the block's top."""
    lines = []
    for c in (-1, t.cols):
        boxes = [placed_box(t, p, "VDD3") for p in t.places if p.col == c and p.leaf.endswith("_tie")]
        lines.append(("met3", (min(b[0] for b in boxes), min(b[1] for b in boxes),
                               max(b[2] for b in boxes), t.height)))
    return lines


def worst_tap_distance(t, s):
    """The farthest a row's diffusion can lie from a strap's tap licon, nm.

    Half the gap between the licon rows of two straps (their runs meet in
    shared face contacts midway), or, above the top strap, the top row's open
    face plus its contacts' diffusion.
    """
    _, to_face, beyond = tap_reach(s)
    licons = [(y0 + to_face, y1 - to_face) for y0, y1 in t.strap_rows]
    worst = max(((b[0] - a[1]) / 2 for a, b in zip(licons, licons[1:])), default=0)
    if t.strap_rows[-1][1] < t.rows_top:
        worst = max(worst, t.rows_top + beyond - licons[-1][1])
    return worst
