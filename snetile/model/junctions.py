"""Junctions and capacitances of the cell's nodes, from the leaves' own diffusions."""

import json
import os
from dataclasses import dataclass

from ..layout import assist, bit5ta
from ..sizes import Dev
from .conditions import ModelError


EXT_UM = 0.29       # a diffusion's length from gate edge to its end: licon plus licon.11 and licon.5a
CAPS_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "caps.json")


def peer_diffusion(w_nm):
    """A 6T device's drain or source while no 6T leaf is drawn: EXT_UM past the gate, as a leaf
    device gives it (area nm2, perimeter nm with the gate edge)."""
    ext = int(round(EXT_UM * 1000))
    return w_nm * ext, 2 * (w_nm + ext)


def peer_junction(w_nm):
    # um2 and um, the perimeter without the gate edge, as the junction model takes them
    area, perim = peer_diffusion(w_nm)
    return area * 1e-6, (perim - w_nm) * 1e-3


@dataclass(frozen=True)
class NodeJunction:
    """Diffusion area (um2) and perimeter (um) on a storage node, n and p sides."""

    n_area: float
    n_perim: float
    p_area: float
    p_perim: float


def node_junction(s):
    """The storage node's diffusions as the 5TA leaf draws them: PD's drain and PG's drain.

    Perimeters leave out the edge under the gate, as the junction model takes them."""
    devs = {d.name: d for d in bit5ta.devices(s, "live")}
    pd, pg = devs["PD1"], devs["PG1"]
    return NodeJunction(pd.drain_area * 1e-6, (pd.drain_perimeter - pd.w) * 1e-3,
                        pg.drain_area * 1e-6, (pg.drain_perimeter - pg.w) * 1e-3)


def read_junctions(s):
    """PR1's drain (RBL) and source (RWL) diffusions, (um2, um without the gate edge) each."""
    pr = {d.name: d for d in bit5ta.devices(s, "live")}["PR1"]
    return ((pr.drain_area * 1e-6, (pr.drain_perimeter - pr.w) * 1e-3),
            (pr.source_area * 1e-6, (pr.source_perimeter - pr.w) * 1e-3))


def load_caps(path=CAPS_PATH):
    try:
        with open(path) as f:
            data = json.load(f)
        kinds = data["kinds"]
        keys = ("gate_on_fF_um2", "gate_off_fF_um2", "overlap_fF_um", "junction_area_fF_um2",
                "junction_perim_fF_um")
        return {k: {name: float(kinds[k][name]) for name in keys} for k in ("nfet", "pfet")}
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise ModelError(f"cannot read the capacitance file {path}: {e}") from None


def _gate(caps, kind, dev):
    c = caps[kind]
    return 0.5 * (c["gate_on_fF_um2"] + c["gate_off_fF_um2"]) * dev.w * dev.l * 1e-6 * 1e-15


def _junction_cap(caps, kind, area_nm2, perim_nm, w_nm):
    """A diffusion's capacitance (F); its perimeter includes the gate edge, which the sidewall leaves out."""
    c = caps[kind]
    return (c["junction_area_fF_um2"] * area_nm2 * 1e-6 + c["junction_perim_fF_um"] * (perim_nm - w_nm) * 1e-3 +
            c["overlap_fF_um"] * w_nm * 1e-3) * 1e-15


def node_caps(s, caps, rows=16):
    """Capacitance (F) of Q, QB and one column ground (rows cells on it, with its switch and diode)."""
    devs = {d.name: d for d in bit5ta.devices(s, "live")}
    pd, pg = devs["PD1"], devs["PG1"]
    q = (_junction_cap(caps, "nfet", pd.drain_area, pd.drain_perimeter, pd.w) +
         _junction_cap(caps, "pfet", pg.drain_area, pg.drain_perimeter, pg.w) + _gate(caps, "nfet", s.pd))
    qb = q + _gate(caps, "nfet", s.pr)
    slice_devs = {d.name: d for d in assist.devices(s)}
    gnd = rows * _junction_cap(caps, "nfet", pd.source_area, pd.source_perimeter, pd.w)
    for name in ("M1", "M2"):
        m = slice_devs[name]
        gnd += _junction_cap(caps, "nfet", m.drain_area, m.drain_perimeter, m.w)
    gnd += _gate(caps, "nfet", Dev(s.dio.w, s.dio.l))          # M2's gate is its drain
    return {"q": q, "qb": qb, "gnd": gnd}
