"""Device sizes of the leaf cells, integers in nm."""

from dataclasses import dataclass, fields, replace

from . import tech


class SizeError(ValueError):
    """A size that the rules or the grid do not allow."""


@dataclass(frozen=True)
class Dev:
    w: int
    l: int


@dataclass(frozen=True)
class Sizes5TA:
    """5TA bitcell and its column's ground-switch slice."""

    pg: Dev = Dev(450, 180)      # PG1, PG2: pfet, BL to Q/QB, gate WLB
    pd: Dev = Dev(800, 150)      # PD1, PD2: nfet, Q/QB to GND1/GND2
    pr: Dev = Dev(700, 150)      # PR1: nfet, RBL to RWL, gate QB
    sw: Dev = Dev(20000, 150)    # M1, M4 of the assist slice: the ground switches, each in total
    dio: Dev = Dev(20000, 150)   # M2, M3: the diodes a ground floats on in a write, each in total

    def devices(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


@dataclass(frozen=True)
class Sizes6T:
    """The 6T peer: PG nfet (gate WL), PD nfet, PU pfet."""

    pg: Dev = Dev(600, 150)
    pd: Dev = Dev(900, 150)
    pu: Dev = Dev(450, 150)

    def devices(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


# Thesis sizes at 130 nm (Asymmetric High-Density Low Leakage SRAM Cells, Table 3.5)
START_5TA = Sizes5TA()
START_6T = Sizes6T()

# Chosen by the sizing study (scripts/sizing_study.py, docs/sizing.md), but for the assist slice, whose
# switches and diodes are set by the read after writes of the extracted column (docs/benches.md)
CHOSEN_5TA = Sizes5TA(pg=Dev(1000, 180), pd=Dev(1000, 180), pr=Dev(420, 150), sw=Dev(5000, 150),
                      dio=Dev(35000, 150))
PEER_6T = Sizes6T(pg=Dev(420, 150), pd=Dev(550, 150), pu=Dev(420, 150))

DEFAULT = {"5ta": CHOSEN_5TA}


def check(sizes):
    """Raise SizeError for a size below the rules or off the grid."""
    for name, dev in sizes.devices().items():
        for what, v in (("width", dev.w), ("length", dev.l)):
            if not isinstance(v, int) or isinstance(v, bool):
                raise SizeError(f"{name} {what} {v!r} is not a whole number of nm")
            if v <= 0:
                raise SizeError(f"{name} {what} {v} nm is not positive")
            if v % tech.GRID:
                raise SizeError(f"{name} {what} {v} nm is off the {tech.GRID} nm grid")
        if dev.w < tech.MOS_W_MIN:
            raise SizeError(f"{name} width {dev.w} nm is below {tech.MOS_W_MIN.rule} ({int(tech.MOS_W_MIN)} nm)")
        if dev.l < tech.MOS_L_MIN_N:
            raise SizeError(f"{name} length {dev.l} nm is below {tech.MOS_L_MIN_N.rule} ({int(tech.MOS_L_MIN_N)} nm)")
    return sizes


def parse_override(sizes, text):
    """Apply 'pd.w=0.42' style overrides (micrometres) to a Sizes record."""
    devs = sizes.devices()
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        try:
            key, val = item.split("=")
            dev, attr = key.strip().split(".")
            value_um = float(val)
        except ValueError:
            raise SizeError(f"size override {item!r} is not DEV.w=UM or DEV.l=UM")
        if dev not in devs or attr not in ("w", "l"):
            raise SizeError(f"size override {item!r} names no device size")
        nm = value_um * 1000.0
        if abs(nm - round(nm)) > 1e-6:
            raise SizeError(f"size override {item!r} is off the {tech.GRID} nm grid")
        devs[dev] = replace(devs[dev], **{attr: int(round(nm))})
    return replace(sizes, **devs)
