"""SKY130 layers and the logic design rules that the leaves use, in nm."""

import os

KIT = "sky130"          # the process kit (sky130A under $PDK_ROOT) whose layers and rules these are
DBU_UM = 0.001          # one database unit in micrometres
GRID = 5                # manufacturing grid, nm


class KitError(FileNotFoundError):
    """A file of the kit that is not under $PDK_ROOT."""


def kit_file(relative, what):
    """The path of `relative` under $PDK_ROOT; raises KitError naming `what` where there is none."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: the kit's {what} cannot be found")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise KitError(f"no {what} at {path}")
    return path

# GDS (layer, datatype) of the layers drawn.  TEXT is the label purpose, PIN
# the pin purpose that Magic reads as a port.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}


class Rule(int):
    """An integer length (nm) that also knows its rule name."""

    def __new__(cls, value, name):
        obj = int.__new__(cls, value)
        obj.rule = name
        return obj


# Wells and diffusion
NWELL_W = Rule(840, "nwell.1")
NWELL_S = Rule(1270, "nwell.2a")
DIFF_W = Rule(150, "difftap.1")
MOS_W_MIN = Rule(420, "difftap.2")          # smallest drawn channel width (Magic diff/tap.2, smallest model bin)
DIFF_S = Rule(270, "difftap.3")
NWELL_ENC_PDIFF = Rule(180, "difftap.8")
NDIFF_NWELL_S = Rule(340, "difftap.9")
NWELL_ENC_NTAP = Rule(180, "difftap.10")
PTAP_NWELL_S = Rule(130, "difftap.11")
TAP_BUTT = Rule(290, "difftap.4")           # butting tap length (not used: taps stand apart)

# Poly
POLY_W = Rule(150, "poly.1a")
POLY_S = Rule(210, "poly.2")
POLY_DIFF_S = Rule(75, "poly.4")
DIFF_EXT_POLY = Rule(250, "poly.7")
POLY_EXT_DIFF = Rule(130, "poly.8")
MOS_L_MIN_N = Rule(150, "poly.1a")          # nfet_01v8 smallest length
MOS_L_MIN_P = Rule(150, "poly.1a")          # pfet_01v8 smallest length

# Local interconnect contact
LICON = Rule(170, "licon.1")
LICON_S = Rule(170, "licon.2")
DIFF_ENC_LICON = Rule(40, "licon.5a")
DIFF_ENC_LICON_2 = Rule(60, "licon.5c")     # on one of two adjacent sides
LICON_GATE_S = Rule(55, "licon.11")
POLY_ENC_LICON = Rule(50, "licon.8")
POLY_ENC_LICON_2 = Rule(80, "licon.8a")     # on one of two adjacent sides
POLY_LICON_DIFF_S = Rule(190, "licon.14")
POLY_LICON_PDIFF_S = Rule(235, "licon.9")  # poly licon to P diffusion: licon.9 + psdm.5a in Magic's deck
NPC_ENC_LICON = Rule(100, "licon.15")
TAP_ENC_LICON = Rule(120, "licon.7")        # tap enclosure of licon, along the tap
NPC_W = Rule(270, "npc.1")
NPC_S = Rule(270, "npc.2")
LICON_NPC_S = Rule(90, "licon.4")          # licon on diff to npc

# Implants
IMP_W = Rule(380, "nsd.1")                  # nsdm/psdm width (psd.1 the same)
IMP_S = Rule(380, "nsd.2")
IMP_ENC_DIFF = Rule(125, "nsd.5a")          # psd.5a the same
IMP_ENC_TAP = Rule(125, "psd.5b")           # implant enclosure of a tap (nsd.5b the same)

# li1
LI_W = Rule(170, "li.1")
LI_S = Rule(170, "li.3")
LI_ENC_LICON_2 = Rule(80, "li.5")           # on two opposite sides
LI_AREA = 56100                             # nm^2, li.6

# mcon and met1
MCON = Rule(170, "ct.1")
MCON_S = Rule(190, "ct.2")
M1_W = Rule(140, "m1.1")
M1_S = Rule(140, "m1.2")
M1_ENC_MCON = Rule(30, "m1.4")
M1_ENC_MCON_2 = Rule(60, "m1.5")
M1_AREA = 83000                             # nm^2, m1.6

# via and met2
VIA = Rule(150, "via.1a")
VIA_S = Rule(170, "via.2")
M1_ENC_VIA = Rule(55, "via.4a")
M1_ENC_VIA_2 = Rule(85, "via.5a")
M2_W = Rule(140, "m2.1")
M2_S = Rule(140, "m2.2")
M2_ENC_VIA = Rule(55, "m2.4")
M2_ENC_VIA_2 = Rule(85, "m2.5")
M2_AREA = 67600                             # nm^2, m2.6

# via2 and met3 (the VDD lines over the frame columns)
VIA2 = Rule(200, "via2.1a")
VIA2_S = Rule(200, "via2.2")
M2_ENC_VIA2 = Rule(40, "via2.4")
M2_ENC_VIA2_2 = Rule(85, "via2.4a")
M3_ENC_VIA2 = Rule(65, "via2.5")
M3_W = Rule(300, "met3.1")
M3_S = Rule(300, "met3.2")

# Latch-up: every diffusion within this distance of a tap contact of its well
LU_TAP_DISTANCE = Rule(15000, "LU.2/LU.3")

RULES = {v.rule + ":" + k: int(v) for k, v in list(globals().items()) if isinstance(v, Rule)}


def snap(v):
    """Round a length up to the manufacturing grid."""
    return -(-int(v) // GRID) * GRID


def um(v):
    """Micrometres of a length in nm."""
    return v * DBU_UM

