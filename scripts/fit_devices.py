#!/usr/bin/env python3
"""Fit the hand device models to ngspice runs of the kit; writes snetile/model/data/device_fits.json."""

import os

# One thread a worker: numpy's BLAS would otherwise spread every fit over all cores.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor  # noqa: E402

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snetile import spice  # noqa: E402
from snetile.model import devices  # noqa: E402

OUTPUT = os.path.join(ROOT, "snetile", "model", "data", "device_fits.json")
GENERATOR = "python scripts/fit_devices.py --jobs 3 (make fits)"

WIDTHS = {
    "nfet": (0.42, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 4.5, 5.0, 6.0, 20.0),
    "pfet": (0.42, 0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0),
}
LENGTHS = {
    "nfet": (0.15, 0.18, 0.2, 0.25, 0.35, 0.5),
    "pfet": (0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.25),
}
TEMPS = (-40, 25, 125)
CHECKS = (("tt", 75), ("sf", 0))          # direct runs that test the temperature interpolation
GMIN = 1e-22
GMIN_POINTS = (("tt", 25), ("sf", -40))
GMIN_LIMIT = 0.01
GMIN_PROBE = 1e4            # gmin times this must move some off current, or the check sees nothing

VGS = np.round(np.arange(-0.4, 1.98 + 1e-9, 0.02), 4)
VDS = (0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.62, 1.8, 1.98)
VSB = (-0.1, 0.0, 0.2, 0.4, 0.8)
SWEEP = np.round(np.arange(0.0, 1.98 + 1e-9, 0.02), 4)     # drain (GIDL) and junction sweeps
GIDL_VGS = (0.0, -0.2, -0.4)

# Junction probes, W = 1 um, L = 0.5 um, drain, gate and source tied.  The
# models use permod = 1, so pd counts the gate edge: the sidewall is pd - w.
JUNCTION_W, JUNCTION_L = 1.0, 0.5
JUNCTION_PROBES = (("area", 50.0, 0.0), ("side", 0.0, 50.0), ("check", 10.0, 20.0), ("none", 0.0, 0.0))

TARGETS = {"weak_rms": 0.2, "weak_max": 0.5, "strong_rms": 0.10, "strong_max": 0.25, "gidl_ratio": 1.5}
WEAK_VGS, WEAK_VSB, STRONG_VGS, FLOOR, GIDL_FLOOR = 0.45, 0.4, 0.6, 1e-19, 1e-18
GIDL_FIT_FLOOR = 1e-20      # ten times gmin's own 1e-22 S x 2 V, which the body current also carries

FIT_NAMES = tuple(devices.CHANNEL)
START = {
    "nfet": dict(vth=0.77, n=1.37, nd=0.04, ninf=1.15, eta=0.085, vdibl=0.35, etab=0.8, gb=0.22, phi=0.5,
                 m=0.5, vknee=-0.12, wknee=1.6, beta=3.7e-4 / 2.8, theta=0.7, ksat=0.93, bsat=0.8, lam=0.1,
                 lamt=0.5, vlam=0.15),
    "pfet": dict(vth=0.78, n=1.4, nd=0.0, ninf=1.05, eta=0.05, vdibl=9.0, etab=0.5, gb=0.21, phi=0.6,
                 m=0.5, vknee=-0.57, wknee=2.0, beta=6.5e-5 / 2.33, theta=0.34, ksat=0.91, bsat=0.08, lam=0.1,
                 lamt=0.5, vlam=0.05),
}


def sign(kind):
    return 1 if kind == "nfet" else -1


def geometries(kind):
    return [(w, l) for w in WIDTHS[kind] for l in LENGTHS[kind]]


def nm(um):
    return int(round(um * 1000))


def um(value):
    return f"{value:.4g}"


# Decks

def channel_deck(kind, corner, temp):
    s = sign(kind)
    model = spice.DEVICE[kind]
    lines = [f"* snetile device fits: {kind} channel, GIDL and junctions at {corner}, {temp} C",
             spice.lib_line(corner),
             f".option gmin={GMIN:g} abstol=1e-22 reltol=1e-6",
             f".temp {temp}",
             "vg g 0 0", "vs s 0 0", "vb b 0 0", "vd dd 0 0", "vj j 0 0"]
    for k, (w, l) in enumerate(geometries(kind)):
        lines += [f"vd{k} dd d{k} 0", f"vs{k} s{k} s 0", f"vb{k} b{k} b 0",
                  f"x{k} d{k} g s{k} b{k} {model} w={um(w)} l={um(l)} ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6"]
    for name, area, side in JUNCTION_PROBES:
        ad = area if area else 1e-6
        pd = JUNCTION_W + side if side else 1e-6
        lines += [f"vbj{name} bj{name} b 0",
                  f"xj{name} j j j bj{name} {model} w={um(JUNCTION_W)} l={um(JUNCTION_L)} "
                  f"ad={ad:g} as=1e-6 pd={pd:g} ps=1e-6"]

    count = len(geometries(kind))
    sources = " ".join(f"i(vs{k})" for k in range(count))
    bodies = " ".join(f"i(vb{k})" for k in range(count))
    probes = " ".join(f"i(vbj{name})" for name, *_ in JUNCTION_PROBES)
    step = 0.02 * s
    control = [".control", "set wr_singlescale", "set numdgt=10", "set appendwrite"]
    for vsb in VSB:
        for vds in VDS:
            control += [f"alter vb dc = {-s * vsb:g}", f"alter vd dc = {s * vds:g}",
                        f"dc vg {s * VGS[0]:g} {s * VGS[-1]:g} {step:g}",
                        f"wrdata channel.dat {sources}", "destroy all"]
    control += ["alter vb dc = 0"]
    for vgs in GIDL_VGS:
        control += [f"alter vg dc = {s * vgs:g}", f"dc vd 0 {s * SWEEP[-1]:g} {step:g}",
                    f"wrdata gidl.dat {bodies}", "destroy all"]
    control += ["alter vg dc = 0", "alter vd dc = 0", f"dc vj 0 {s * SWEEP[-1]:g} {step:g}",
                f"wrdata junction.dat {probes}", "destroy all", ".endc", ".end", ""]
    return "\n".join(lines + control)


def gmin_deck(kind, corner, temp, gmin):
    s = sign(kind)
    lines = [f"* snetile device fits: {kind} off current at {corner}, {temp} C, gmin {gmin:g}",
             spice.lib_line(corner),
             f".option gmin={gmin:g} abstol=1e-22 reltol=1e-6",
             f".temp {temp}",
             "vg g 0 0", "vs s 0 0", "vb b 0 0", f"vd dd 0 {s * 1.8:g}"]
    for k, (w, l) in enumerate(geometries(kind)):
        lines += [f"vd{k} dd d{k} 0", f"vs{k} s{k} s 0",
                  f"x{k} d{k} g s{k} b {spice.DEVICE[kind]} w={um(w)} l={um(l)} ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6"]
    count = len(geometries(kind))
    vectors = " ".join(f"i(vd{k}) i(vs{k})" for k in range(count))
    return "\n".join(lines + [".control", "set wr_singlescale", "set numdgt=10", "op",
                              f"wrdata offcurrent.dat {vectors}", ".endc", ".end", ""])


def run(job):
    deck, folder, files = job
    os.makedirs(folder, exist_ok=True)
    for name in files:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    started = time.time()
    spice.run(deck, folder, "fit")
    return folder, time.time() - started


# Reading the runs

def read_channel(kind, folder):
    s = sign(kind)
    count = len(geometries(kind))
    table = spice.read_table(os.path.join(folder, "channel.dat"), count + 1)
    if table.shape[0] != len(VSB) * len(VDS) * len(VGS):
        raise spice.SpiceError(f"{folder}/channel.dat: {table.shape[0]} rows, expected "
                               f"{len(VSB) * len(VDS) * len(VGS)}")
    table = table.reshape(len(VSB), len(VDS), len(VGS), count + 1)
    if not np.allclose(s * table[..., 0], VGS, atol=1e-6):
        raise spice.SpiceError(f"{folder}/channel.dat: the gate sweep is not the expected one")
    channel = s * table[..., 1:]

    table = spice.read_table(os.path.join(folder, "gidl.dat"), count + 1)
    if table.shape[0] != len(GIDL_VGS) * len(SWEEP):
        raise spice.SpiceError(f"{folder}/gidl.dat: {table.shape[0]} rows, expected {len(GIDL_VGS) * len(SWEEP)}")
    table = table.reshape(len(GIDL_VGS), len(SWEEP), count + 1)
    if not np.allclose(s * table[..., 0], SWEEP, atol=1e-6):
        raise spice.SpiceError(f"{folder}/gidl.dat: the drain sweep is not the expected one")
    body = s * table[..., 1:]

    table = spice.read_table(os.path.join(folder, "junction.dat"), len(JUNCTION_PROBES) + 1)
    if table.shape[0] != len(SWEEP) or not np.allclose(s * table[:, 0], SWEEP, atol=1e-6):
        raise spice.SpiceError(f"{folder}/junction.dat: the junction sweep is not the expected one")
    junction = s * table[:, 1:]
    return channel, body, junction


def read_gmin(kind, folder):
    s = sign(kind)
    count = len(geometries(kind))
    table = spice.read_table(os.path.join(folder, "offcurrent.dat"), 2 * count + 1)
    if table.shape[0] != 1:
        raise spice.SpiceError(f"{folder}/offcurrent.dat: expected one operating point")
    values = s * table[0, 1:].reshape(count, 2)
    return values[:, 0], values[:, 1]


def gmin_change(base, divided):
    """Largest relative change of the drain or channel off current between two gmin runs, and its device."""
    with np.errstate(divide="ignore", invalid="ignore"):
        change = np.maximum(np.abs(divided[0] / base[0] - 1), np.abs(divided[1] / base[1] - 1))
    change = np.where(np.isfinite(change), change, np.inf)
    k = int(np.argmax(change))
    return float(change[k]), k


def require_gmin(check):
    if not check["largest_change"] <= GMIN_LIMIT:
        raise SystemExit(f"fit_devices: an off current moves by {check['largest_change']:.3g} (relative) when gmin "
                         f"is divided by 100, more than {GMIN_LIMIT:g}; no fit file written")
    # A run that ignored gmin would pass the line above, so gmin times 1e4 must show.
    if not check["probe_change"] > 0:
        raise SystemExit(f"fit_devices: no off current moves when gmin is multiplied by {GMIN_PROBE:g}; "
                         "the gmin check sees nothing")


# Channel fit

GRID = np.meshgrid(np.array(VSB), np.array(VDS), VGS, indexing="ij")     # vsb, vds, vgs

# The fit reads every other gate step (40 mV).  That is five times faster than
# the full grid and moved no figure by more than 0.01 on the geometries where
# both were tried; the figures always use the full grid.
EVERY_OTHER_GATE = np.zeros(GRID[0].shape, bool)
EVERY_OTHER_GATE[..., ::2] = True


def regions(current):
    vsb, vds, vgs = GRID
    valid = current >= FLOOR
    weak = valid & (vgs <= WEAK_VGS) & (vsb <= WEAK_VSB)
    strong = valid & (vgs >= STRONG_VGS)
    return valid, weak, strong


def quality(params, current, temp):
    vsb, vds, vgs = GRID
    valid, weak, strong = regions(current)
    model = devices.channel(params, vgs, vds, vsb, temp)
    return figures(model, current, weak, strong)


def figures(model, current, weak, strong):
    with np.errstate(divide="ignore", invalid="ignore"):
        ln_error = np.abs(np.log(model[weak] / current[weak]))
        rel_error = np.abs(model[strong] / current[strong] - 1)
    return {"weak_rms": float(np.sqrt(np.mean(ln_error ** 2))), "weak_max": float(ln_error.max()),
            "strong_rms": float(np.sqrt(np.mean(rel_error ** 2))), "strong_max": float(rel_error.max()),
            "weak_points": int(weak.sum()), "strong_points": int(strong.sum())}


def meets(figs):
    return all(figs[k] <= TARGETS[k] for k in ("weak_rms", "weak_max", "strong_rms", "strong_max"))


def to_vector(params):
    return np.array([math.log(params[k]) if k == "beta" else params[k] for k in FIT_NAMES])


def to_params(vector):
    params = {k: (math.exp(v) if k == "beta" else float(v)) for k, v in zip(FIT_NAMES, vector)}
    # vlam is clipped where lamt theta vlam would pass the bound that keeps ich monotone.
    ceiling = devices.LAMT_BOUND / max(params["lamt"] * params["theta"], 1e-30)
    params["vlam"] = max(min(params["vlam"], ceiling), devices.CHANNEL["vlam"][0])
    return params


BOUNDS = (np.array([math.log(devices.CHANNEL[k][0]) if k == "beta" else devices.CHANNEL[k][0] for k in FIT_NAMES]),
          np.array([math.log(devices.CHANNEL[k][1]) if k == "beta" else devices.CHANNEL[k][1] for k in FIT_NAMES]))


def fit_channel(current, temp, start, weight=None):
    vsb, vds, vgs = GRID
    valid = (current >= FLOOR) & EVERY_OTHER_GATE
    g, d, b, target = vgs[valid], vds[valid], vsb[valid], np.log(current[valid])
    w = 1.0 if weight is None else weight[valid]

    def residual(vector):
        return w * (np.log(devices.channel(to_params(vector), g, d, b, temp)) - target)

    x0 = np.clip(to_vector(start), BOUNDS[0] + 1e-9, BOUNDS[1] - 1e-9)
    result = least_squares(residual, x0, bounds=BOUNDS, x_scale="jac", max_nfev=400)
    return to_params(result.x), float(result.cost)


def badness(figs):
    return max(figs[k] / TARGETS[k] for k in ("weak_rms", "weak_max", "strong_rms", "strong_max"))


def polish(params, current, temp, rounds=3):
    """Reweighted refits that trade rms for the worst point, for a fit that misses a target."""
    vsb, vds, vgs = GRID
    valid, weak, strong = regions(current)
    best = (badness(quality(params, current, temp)), params)
    for _ in range(rounds):
        with np.errstate(divide="ignore", invalid="ignore"):
            error = np.abs(np.log(devices.channel(params, vgs, vds, vsb, temp) / current))
        weight = np.ones_like(current)
        weight = np.where(strong, np.maximum(1.0, error / 0.15), weight)
        weight = np.where(weak, np.maximum(1.0, error / 0.3), weight)
        params, _ = fit_channel(current, temp, params, np.where(np.isfinite(weight), weight, 1.0))
        score = badness(quality(params, current, temp))
        if score < best[0]:
            best = (score, params)
    return best[1]


def start_for(kind, w, l):
    params = dict(START[kind])
    reference = 0.42 / (0.15 if kind == "nfet" else 0.18)
    params["beta"] *= (w / l) / reference
    return params


GIDL_STARTS = (
    dict(ag=1e-7, bg=13.0, eg=0.1, cg=300.0, ai=1e-12, bi=5.0, si=0.05),
    dict(ag=1e-11, bg=20.0, eg=-0.1, cg=1.0, ai=1e-16, bi=2.0, si=0.03),
    dict(ag=1e-9, bg=15.0, eg=0.5, cg=100.0, ai=1e-10, bi=10.0, si=0.1),
)
GIDL_LOG = ("ag", "cg", "ai")


def fit_gidl(body, start=None):
    """Body-current parameters, the worst ratio at vgs = 0 and the worst at negative vgs (points >= 1e-18 A).

    All three gate biases are fitted, the vgs = 0 sweep weighing most.  Wide
    pfets at 125 C and every nfet carry more impact ionisation of the leakage
    current than GIDL at vgs = 0, which is why the form has both terms.
    """
    vdg = np.concatenate([SWEEP - g for g in GIDL_VGS])
    vdb = np.concatenate([SWEEP for _ in GIDL_VGS])
    current = np.concatenate(list(body))
    weight = np.concatenate([np.full(len(SWEEP), 1.0 if g == 0 else 0.5) for g in GIDL_VGS])
    keep = current >= GIDL_FIT_FLOOR
    if keep.sum() < 4:
        return dict(ag=0.0, bg=1.0, eg=1.5, cg=0.0, ai=0.0, bi=1.0, si=0.1), None, None
    vdg, vdb, target, weight = vdg[keep], vdb[keep], np.log(current[keep]), weight[keep]
    names = tuple(devices.GIDL)
    low = np.array([math.log(1e-40) if k in GIDL_LOG else devices.GIDL[k][0] for k in names])
    high = np.array([math.log(devices.GIDL[k][1]) if k in GIDL_LOG else devices.GIDL[k][1] for k in names])
    high[names.index("eg")] = min(high[names.index("eg")], float(vdg.min()) - 1e-3)

    def unpack(x):
        return {k: (math.exp(v) if k in GIDL_LOG else float(v)) for k, v in zip(names, x)}

    def pack(params):
        return np.array([math.log(max(params[k], 1e-40)) if k in GIDL_LOG else params[k] for k in names])

    def residual(x):
        return weight * (np.log(np.maximum(devices.gidl(unpack(x), vdg, vdb), 1e-300)) - target)

    best = None
    for guess in ([start] if start else []) + list(GIDL_STARTS):
        x0 = np.clip(pack(guess), low + 1e-9, high - 1e-9)
        result = least_squares(residual, x0, bounds=(low, high), max_nfev=1000)
        params = unpack(result.x)
        ratios = [gidl_ratio(params, SWEEP - g, SWEEP, body[i]) for i, g in enumerate(GIDL_VGS)]
        if best is None or result.cost < best[0]:
            best = (result.cost, params, ratios)
        if ratios[0] is None or ratios[0] <= 1.2:
            break
    _, params, ratios = best
    negative = [r for r in ratios[1:] if r is not None]
    return params, ratios[0], max(negative) if negative else None


def gidl_ratio(params, vdg, vdb, current):
    keep = current >= GIDL_FLOOR
    if not keep.any():
        return None
    model = devices.gidl(params, vdg[keep], vdb[keep])
    with np.errstate(divide="ignore"):
        return float(np.exp(np.abs(np.log(model / current[keep])).max()))


def fit_geometry(task):
    """All conditions of one geometry: channel and GIDL fits with their figures."""
    kind, w, l, data = task
    order = [("tt", 25)] + [(c, 25) for c in spice.CORNERS if c != "tt"]
    order += [(c, t) for c in spice.CORNERS for t in TEMPS if t != 25]
    default = start_for(kind, w, l)
    done = {}
    for corner, temp in order:
        current, body = data[(corner, temp)]
        first = done[(corner, 25)][0] if temp != 25 else done.get(("tt", 25), (default,))[0]
        starts = [first, default, done.get(("tt", temp), (None,))[0]]
        tried = []
        for index, start in enumerate(starts):
            if start is None or any(start is other for other in starts[:index]):
                continue
            params, cost = fit_channel(current, temp, start)
            figs = quality(params, current, temp)
            tried.append((cost, params, figs))
            if meets(figs):
                break
        cost, params, figs = min(tried, key=lambda t: t[0])
        if not meets(figs):
            params = polish(params, current, temp)
            figs = quality(params, current, temp)
        warm = done[(corner, 25)][1] if temp != 25 and (corner, 25) in done else None
        gidl, ratio, negative = fit_gidl(body, warm if warm and warm["ag"] > 0 else None)
        figs["gidl_max_ratio"] = ratio
        figs["gidl_ratio_negative_vgs"] = negative
        figs["starts"] = len(tried)
        done[(corner, temp)] = (params, gidl, figs)
    return kind, w, l, done


# Junctions

def fit_junction(junction, temp):
    reference = junction[:, 3]
    area = (junction[:, 0] - reference) / JUNCTION_PROBES[0][1]
    side = (junction[:, 1] - reference) / JUNCTION_PROBES[1][2]
    u = devices.vt(temp)
    vr = SWEEP[1:]
    a, p = area[1:], side[1:]

    def model(x, v):
        return -np.expm1(-v / (x[2] * u))

    def rate(x, values):
        shape = model(x, vr)
        keep = values > 0
        return float(np.sum(values[keep] * shape[keep]) / max(np.sum(shape[keep] ** 2), 1e-300)) if keep.any() else 0.0

    best = None
    for nj in np.arange(0.8, 2.6, 0.01):
        x = [0.0, 0.0, nj]
        x[0], x[1] = rate(x, a), rate(x, p)
        shape = model(x, vr)
        error = np.sum((a - x[0] * shape) ** 2) / max(np.sum(a ** 2), 1e-300)
        error += np.sum((p - x[1] * shape) ** 2) / max(np.sum(p ** 2), 1e-300)
        if best is None or error < best[0]:
            best = (error, x)
    ja, jp, nj = best[1]
    params = {"ja": max(ja, 0.0), "jp": max(jp, 0.0), "nj": float(nj)}

    check = junction[:, 2] - reference
    predicted = (params["ja"] * JUNCTION_PROBES[2][1] + params["jp"] * JUNCTION_PROBES[2][2]) * -np.expm1(
        -SWEEP / (params["nj"] * u))
    keep = check >= GIDL_FLOOR
    ratio = float(np.exp(np.abs(np.log(predicted[keep] / check[keep])).max())) if keep.any() else None
    return params, {"check_max_ratio": ratio, "check_current_at_1v8": float(check[np.argmin(abs(SWEEP - 1.8))])}


# Output

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.7g}") if math.isfinite(value) else None
    if isinstance(value, dict):
        return {k: rounded(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(v) for v in value]
    return value


def write(data, path):
    body = {k: v for k, v in data.items() if k not in ("devices", "junctions")}
    text = json.dumps(rounded(body), indent=1)[:-2]
    for key in ("junctions", "devices"):
        rows = ",\n  ".join(json.dumps(rounded(r), separators=(",", ":")) for r in data[key])
        text += f',\n "{key}": [\n  {rows}\n ]'
    text += "\n}\n"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


MODEL_TEXT = {
    "polarity": "Voltages are in the device's own polarity: for a pfet vgs = Vs - Vg, vds = Vs - Vd, "
                "vsb = Vb - Vs, vdg = Vg - Vd, vdb = Vb - Vd, so every figure is positive where an nfet's would be.",
    "channel": [
        "B = 2 phi (sqrt(1 + vsb/phi) - 1), D = vdibl ln(1 + vds/vdibl)",
        "nb = ninf + (n - ninf)/sqrt(1 + vsb/phi), nv = nb + nd vds/sqrt(1 + vsb/phi)",
        "x = vgs - vth + eta (1 + etab vsb) D - gb B",
        "q = (nv vT/m) ln(1 + exp(m x/(nv vT))) exp(-(1 - m) wknee ln(1 + exp((vknee - x)/(wknee nb vT))))",
        "vdsat = 2 vT + ksat q/(1 + bsat q), w = (vdsat - 2 vT)/vdsat, r = vds/vdsat",
        "S = (1 - w)(1 - exp(-2 r)) + w min(r, 1)(2 - min(r, 1))",
        "ich = beta q/(1 + theta q) vdsat S (1 + lam vds)(1 + lamt vds/(1 + q/vlam))",
    ],
    "regions": "Below vknee the current is the subthreshold exponential i0 exp((vgs + eta vds - gb vsb)/(n vT)) "
               "(1 - exp(-vds/vT)) to first order in vds and vsb; between vknee and vth its slope falls to m/(n vT) "
               "(moderate inversion); above vth q approaches x and the current takes the strong-inversion form "
               "with mobility degradation theta, saturation voltage vdsat and channel-length modulation lam. "
               "The weak and strong pieces share x and q, so they join without a seam; the equations are "
               "non-decreasing in vgs and vds for the parameter ranges in 'limits'.",
    "subthreshold": "i0 = beta 2 vT (n vT/m) exp((-vth - (1 - m) vknee)/(n vT)) is the deep-subthreshold current "
                    "at vgs = 0, vsb = 0 without DIBL or the drain factor; n, eta and gb are the slope factor, "
                    "DIBL coefficient and body coefficient at vds = 0 and vsb = 0. vth is the model's threshold "
                    "(x = 0 at vds = 0, vsb = 0).",
    "gidl": "igidl = ag (vdg - eg) exp(-bg/(vdg - eg)) vdb^3/(cg + vdb^3) (for vdg > eg) "
            "+ ai vdb exp(-bi/vdb) exp(min(vdb - vdg, 0)/si), drain to body at vsb = 0, where vdb - vdg is vgs. "
            "The first term is GIDL, the second impact ionisation of the leakage current, which falls as the gate "
            "goes below the source. Fitted to the body current at vgs = 0, -0.2 and -0.4 V (vgs = 0 weighted 1, "
            "the others 0.5) on points of 1e-20 A and above; igidl(vdg) alone means vdb = vdg (vgs = 0).",
    "junction": "ijunc = (ja area + jp perimeter)(1 - exp(-vr/(nj vT))), area in um2 and perimeter in um of "
                "sidewall, the edge under the gate excluded (the kit's permod = 1 counts pd - w). "
                "Fitted per kind, section and temperature from probes with W = 1 um, L = 0.5 um.",
    "temperature": "Between fitted temperatures every current is interpolated as ln I linear in 1/T (kelvin), "
                   "each fitted model evaluated at its own temperature. i0 is interpolated in ln, 1/(n vT) "
                   "linearly, eta and gb so that eta/(n vT) and gb/(n vT) interpolate linearly, and vth linearly, "
                   "all with the same 1/T weight.",
    "measurement": "Every device has its own drain, source and body ammeter on shared gate, source, body and "
                   "drain supplies. The channel current is the source current with ad = as = pd = ps = 1e-6, "
                   "which leaves no junction current; GIDL is the body current.",
}

PARAMETERS = {
    "vth": "threshold voltage, V", "n": "subthreshold slope factor", "nd": "rise of the slope factor per volt of vds",
    "ninf": "slope factor limit at large vsb", "eta": "DIBL coefficient", "vdibl": "DIBL saturation voltage, V",
    "etab": "rise of DIBL per volt of vsb, 1/V", "gb": "body coefficient dVth/dvsb at vsb = 0",
    "phi": "body-effect potential, V", "m": "moderate-inversion slope ratio", "vknee": "overdrive where "
    "weak inversion turns moderate, V", "wknee": "width of that knee in units of n vT", "beta": "current factor, A/V2",
    "theta": "mobility degradation, 1/V", "ksat": "saturation voltage per volt of overdrive",
    "bsat": "velocity-saturation bend of vdsat, 1/V", "lam": "channel-length modulation, 1/V",
    "ag": "GIDL factor, A/V", "bg": "GIDL field constant, V", "eg": "GIDL onset, V",
    "cg": "GIDL drain-body constant, V3", "ai": "impact-ionisation factor, A/V",
    "bi": "impact-ionisation field constant, V", "si": "gate slope of the impact term, V", "ja": "junction current per area, A/um2",
    "jp": "junction current per um of sidewall, A/um", "nj": "junction emission coefficient",
}


def summarise(records):
    out = {}
    for kind in devices.KINDS:
        rows = [r for r in records if r["kind"] == kind]
        entry = {}
        for key in ("weak_rms", "weak_max", "strong_rms", "strong_max", "gidl_max_ratio"):
            values = [(r["fit"][key], r) for r in rows if r["fit"][key] is not None]
            if not values:
                entry[key] = None
                continue
            value, worst = max(values, key=lambda t: t[0])
            entry[key] = {"worst": value, "at": f"{worst['w_nm']}/{worst['l_nm']} nm {worst['corner']} "
                                                 f"{worst['temp']:g} C"}
        entry["records"] = len(rows)
        entry["missing_channel_targets"] = [
            f"{r['w_nm']}/{r['l_nm']} nm {r['corner']} {r['temp']:g} C" for r in rows if not meets(r["fit"])]
        entry["missing_gidl_target"] = [
            f"{r['w_nm']}/{r['l_nm']} nm {r['corner']} {r['temp']:g} C" for r in rows
            if r["fit"]["gidl_max_ratio"] is not None and r["fit"]["gidl_max_ratio"] > TARGETS["gidl_ratio"]]
        out[kind] = entry
    return out


def check_interpolation(fits, kind, corner, temp, channel, body, junction):
    """Interpolated model against a direct run at a temperature between the fitted ones."""
    worst = {}
    vsb, vds, vgs = GRID
    for k, (w, l) in enumerate(geometries(kind)):
        device = fits.device(kind, nm(w), nm(l), corner, temp)
        current = channel[..., k]
        valid, weak, strong = regions(current)
        figs = figures(device.ich(vgs, vds, vsb), current, weak, strong)
        keep = body[0, :, k] >= GIDL_FLOOR
        if keep.any():
            figs["gidl_max_ratio"] = float(np.exp(np.abs(np.log(device.igidl(SWEEP[keep]) / body[0, keep, k])).max()))
        for key, value in figs.items():
            if key.endswith("points"):
                continue
            if key not in worst or value > worst[key]["worst"]:
                worst[key] = {"worst": value, "at": f"{nm(w)}/{nm(l)} nm"}
    device = fits.device(kind, nm(geometries(kind)[0][0]), nm(geometries(kind)[0][1]), corner, temp)
    check = junction[:, 2] - junction[:, 3]
    keep = check >= GIDL_FLOOR
    if keep.any():
        predicted = device.ijunc(SWEEP[keep], JUNCTION_PROBES[2][1], JUNCTION_PROBES[2][2])
        worst["junction_max_ratio"] = {"worst": float(np.exp(np.abs(np.log(predicted / check[keep])).max())),
                                       "at": "junction check probe"}
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs and fit workers (at most 3)")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "fits"), help="run folders")
    parser.add_argument("--out", default=OUTPUT, help="fit file to write")
    parser.add_argument("--reuse", action="store_true",
                        help="read the tables of an earlier run in --build instead of running ngspice")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 3))
    started = time.time()

    # Simulations
    conditions = [(c, t) for c in spice.CORNERS for t in TEMPS]
    runs, folders = [], {}
    for kind in devices.KINDS:
        for corner, temp in conditions + list(CHECKS):
            folder = os.path.join(args.build, f"{kind}_{corner}_{temp}")
            folders[(kind, corner, temp)] = folder
            runs.append((channel_deck(kind, corner, temp), folder, ("channel.dat", "gidl.dat", "junction.dat")))
        for corner, temp in GMIN_POINTS:
            for gmin in (GMIN, GMIN / 100, GMIN * GMIN_PROBE):
                folder = os.path.join(args.build, f"{kind}_{corner}_{temp}_gmin{gmin:g}")
                folders[(kind, corner, temp, gmin)] = folder
                runs.append((gmin_deck(kind, corner, temp, gmin), folder, ("offcurrent.dat",)))
    if args.reuse:
        runs = [r for r in runs if not all(os.path.exists(os.path.join(r[1], name)) for name in r[2])]
    if runs:
        runs.sort(key=lambda r: "gmin" in r[1])
        with ThreadPoolExecutor(jobs) as pool:
            for folder, seconds in pool.map(run, runs):
                print(f"  {os.path.relpath(folder, ROOT)}: {seconds:.0f} s", flush=True)
    print(f"simulations done after {time.time() - started:.0f} s", flush=True)

    # gmin check
    gmin_check = {"gmin": GMIN, "gmin_divided": GMIN / 100, "limit": GMIN_LIMIT, "gmin_probe": GMIN * GMIN_PROBE,
                  "points": []}
    for kind in devices.KINDS:
        for corner, temp in GMIN_POINTS:
            base = read_gmin(kind, folders[(kind, corner, temp, GMIN)])
            divided = read_gmin(kind, folders[(kind, corner, temp, GMIN / 100)])
            probe = read_gmin(kind, folders[(kind, corner, temp, GMIN * GMIN_PROBE)])
            change, k = gmin_change(base, divided)
            w, l = geometries(kind)[k]
            gmin_check["points"].append({"kind": kind, "corner": corner, "temp": temp, "largest_change": change,
                                         "at": f"{nm(w)}/{nm(l)} nm", "probe_change": gmin_change(base, probe)[0],
                                         "least_channel_current": float(base[1].min())})
    gmin_check["largest_change"] = max(p["largest_change"] for p in gmin_check["points"])
    gmin_check["probe_change"] = max(p["probe_change"] for p in gmin_check["points"])
    print(f"gmin check: largest relative change {gmin_check['largest_change']:.2e}", flush=True)
    require_gmin(gmin_check)

    # Fits
    tasks, junctions = [], []
    raw = {}
    for kind in devices.KINDS:
        for corner, temp in conditions + list(CHECKS):
            raw[(kind, corner, temp)] = read_channel(kind, folders[(kind, corner, temp)])
        for k, (w, l) in enumerate(geometries(kind)):
            data = {(c, t): (raw[(kind, c, t)][0][..., k], raw[(kind, c, t)][1][..., k]) for c, t in conditions}
            tasks.append((kind, w, l, data))
        for corner, temp in conditions:
            params, figs = fit_junction(raw[(kind, corner, temp)][2], temp)
            junctions.append({"kind": kind, "corner": corner, "temp": temp, "params": params, "fit": figs})

    records = []
    with ProcessPoolExecutor(jobs) as pool:
        for kind, w, l, done in pool.map(fit_geometry, tasks):
            for (corner, temp), (params, gidl, figs) in sorted(done.items()):
                records.append({"kind": kind, "w_nm": nm(w), "l_nm": nm(l), "corner": corner, "temp": temp,
                                "channel": params, "gidl": gidl, "fit": figs})
            print(f"  fitted {kind} {nm(w)}/{nm(l)} nm after {time.time() - started:.0f} s", flush=True)
    order = {(kind, nm(w), nm(l)): i for i, (kind, w, l, _) in enumerate(tasks)}
    records.sort(key=lambda r: (order[(r["kind"], r["w_nm"], r["l_nm"])], spice.CORNERS.index(r["corner"]), r["temp"]))

    data = {
        "note": "Generated by scripts/fit_devices.py from ngspice runs of the kit's models; do not edit, "
                "run `make fits` again.",
        "generator": GENERATOR,
        "format": devices.FORMAT,
        "kit": {"models": f"$PDK_ROOT/{spice.MODELS}", "devices": dict(spice.DEVICE)},
        "corners": list(spice.CORNERS),
        "temps": list(TEMPS),
        "gmin": GMIN,
        "gmin_check": gmin_check,
        "grid": {"vgs": [float(VGS[0]), float(VGS[-1]), 0.02], "vds": list(VDS), "vsb": list(VSB),
                 "gidl_vgs": list(GIDL_VGS), "sweep": [0.0, float(SWEEP[-1]), 0.02]},
        "model": MODEL_TEXT,
        "parameters": PARAMETERS,
        "limits": {"channel": devices.CHANNEL, "gidl": devices.GIDL, "junction": devices.JUNCTION},
        "targets": {**TARGETS, "weak_region": f"I >= {FLOOR:g} A, vgs <= {WEAK_VGS} V, vsb <= {WEAK_VSB} V, "
                                              "error |ln(model/ngspice)|",
                    "strong_region": f"vgs >= {STRONG_VGS} V, error |model/ngspice - 1|",
                    "gidl_region": f"body current >= {GIDL_FLOOR:g} A, error max(model/ngspice, ngspice/model)"},
        "quality": summarise(records),
        "junctions": junctions,
        "devices": records,
    }

    # Interpolation check against direct runs, from the records just made
    fits = devices.Fits({**data, "devices": rounded(records), "junctions": rounded(junctions)}, "<new fits>")
    data["temp_check"] = {}
    for kind in devices.KINDS:
        for corner, temp in CHECKS:
            channel, body, junction = raw[(kind, corner, temp)]
            data["temp_check"][f"{kind} {corner} {temp} C"] = check_interpolation(
                fits, kind, corner, temp, channel, body, junction)
    data = {k: data[k] for k in ["note", "generator", "format", "kit", "corners", "temps", "gmin", "gmin_check",
                                 "grid", "model", "parameters", "limits", "targets", "quality", "temp_check",
                                 "junctions", "devices"]}
    write(data, args.out)
    print(json.dumps(rounded({"quality": data["quality"], "temp_check": data["temp_check"]}), indent=1))
    print(f"wrote {os.path.relpath(args.out, ROOT)} after {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
