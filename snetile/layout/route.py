"""Shapes, contacts and via stacks, collected per layer."""

import klayout.db as kdb

from .. import tech


class Canvas:
    """Rectangles per layer, merged when written so that overlapping pieces of a net become one polygon."""

    def __init__(self):
        self.regions = {}

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        xa, xb = sorted((int(x0), int(x1)))
        ya, yb = sorted((int(y0), int(y1)))
        if xa == xb or ya == yb:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        for v in (xa, xb, ya, yb):
            if v % tech.GRID:
                raise ValueError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) is off the {tech.GRID} nm grid")
        self.regions.setdefault(layer, kdb.Region()).insert(kdb.Box(xa, ya, xb, yb))
        return (xa, ya, xb, yb)

    def box(self, layer, box):
        return self.rect(layer, *box)

    def write(self, layout, cell):
        for name in sorted(self.regions):
            layer, dt = tech.LAYERS[name]
            li = layout.layer(layer, dt)
            region = self.regions[name].merged()
            cell.shapes(li).insert(region)

    # -- cuts with their enclosures ----------------------------------------

    def licon(self, cx, cy):
        h = tech.LICON // 2
        return self.rect("licon", cx - h, cy - h, cx + h, cy + h)

    def diff_contact(self, cx, cy, li_vertical=True):
        """A licon on diffusion with its li pad (li.5: 80 nm on two opposite sides)."""
        c = self.licon(cx, cy)
        self.li_pad(c, li_vertical)
        return c

    def li_pad(self, cut, vertical=True):
        x0, y0, x1, y1 = cut
        e = tech.LI_ENC_LICON_2
        if vertical:
            return self.rect("li", x0, y0 - e, x1, y1 + e)
        return self.rect("li", x0 - e, y0, x1 + e, y1)

    def poly_contact(self, cx, cy, long_x=True, li_vertical=True):
        """A licon on poly: poly pad (licon.8, licon.8a), npc (licon.15), li pad (li.5)."""
        c = self.licon(cx, cy)
        x0, y0, x1, y1 = c
        e1, e2 = tech.POLY_ENC_LICON, tech.POLY_ENC_LICON_2
        if long_x:
            pad = self.rect("poly", x0 - e2, y0 - e1, x1 + e2, y1 + e1)
        else:
            pad = self.rect("poly", x0 - e1, y0 - e2, x1 + e1, y1 + e2)
        n = tech.NPC_ENC_LICON
        self.rect("npc", x0 - n, y0 - n, x1 + n, y1 + n)
        self.li_pad(c, li_vertical)
        return pad

    def mcon(self, cx, cy, m1_long_x=True):
        """An mcon with its met1 pad (m1.4, m1.5); the li under it is the caller's."""
        h = tech.MCON // 2
        c = self.rect("mcon", cx - h, cy - h, cx + h, cy + h)
        e1, e2 = tech.M1_ENC_MCON, tech.M1_ENC_MCON_2
        if m1_long_x:
            self.rect("met1", c[0] - e2, c[1] - e1, c[2] + e2, c[3] + e1)
        else:
            self.rect("met1", c[0] - e1, c[1] - e2, c[2] + e1, c[3] + e2)
        return c

    def via1(self, cx, cy, m1_long_x=True, m2_long_x=False):
        """A via with met1 (via.4a, via.5a) and met2 (m2.4, m2.5) pads."""
        h = tech.VIA // 2
        c = self.rect("via", cx - h, cy - h, cx + h, cy + h)
        for layer, (e1, e2), long_x in (("met1", (tech.M1_ENC_VIA, tech.M1_ENC_VIA_2), m1_long_x),
                                        ("met2", (tech.M2_ENC_VIA, tech.M2_ENC_VIA_2), m2_long_x)):
            if long_x:
                self.rect(layer, c[0] - e2, c[1] - e1, c[2] + e2, c[3] + e1)
            else:
                self.rect(layer, c[0] - e1, c[1] - e2, c[2] + e1, c[3] + e2)
        return c

    def via2(self, cx, cy):
        """A via2 with met2 (via2.4, via2.4a: 85 nm along x) and met3 (via2.5) pads."""
        h = tech.VIA2 // 2
        c = self.rect("via2", cx - h, cy - h, cx + h, cy + h)
        self.rect("met2", c[0] - tech.M2_ENC_VIA2_2, c[1] - tech.M2_ENC_VIA2,
                  c[2] + tech.M2_ENC_VIA2_2, c[3] + tech.M2_ENC_VIA2)
        e = tech.M3_ENC_VIA2
        return self.rect("met3", c[0] - e, c[1] - e, c[2] + e, c[3] + e)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout
