"""Fitted hand models of nfet_01v8 and pfet_01v8; the equations are in the fit file's model section."""

import json
import math
import os

import numpy as np

K_Q = 8.617333262e-5            # Boltzmann constant over the electron charge, V/K
FORMAT = "snetile device fits 1"
KINDS = ("nfet", "pfet")
DEFAULT_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "device_fits.json")

# Allowed range of every parameter: the fit stays inside it and the loader refuses
# a record outside it.  The channel equations are monotone in vgs and vds only
# for m in (0, 1], non-negative eta, nd, theta, bsat, lam, 1 + etab vsb >= 0 and
# lamt theta vlam vds <= 1, which LAMT_BOUND keeps for vds up to 2.5 V.
CHANNEL = {
    "vth": (-0.5, 1.6), "n": (1.0, 3.0), "nd": (0.0, 1.0), "ninf": (0.5, 3.0),
    "eta": (0.0, 0.5), "vdibl": (0.05, 30.0), "etab": (-1.0, 1.2),
    "gb": (0.0, 1.0), "phi": (0.2, 3.0), "m": (0.05, 1.0), "vknee": (-1.5, 0.5), "wknee": (0.3, 5.0),
    "beta": (1e-13, 150.0), "theta": (0.0, 5.0), "ksat": (0.01, 3.0), "bsat": (0.0, 10.0), "lam": (0.0, 1.0),
    "lamt": (0.0, 3.0), "vlam": (0.005, 2.0),
}
LAMT_BOUND = 0.4
GIDL = {"ag": (0.0, 1e3), "bg": (0.01, 500.0), "eg": (-3.0, 1.5), "cg": (0.0, 1e9),
        "ai": (0.0, 1e3), "bi": (0.01, 500.0), "si": (0.01, 1.0)}
JUNCTION = {"ja": (0.0, 1e-6), "jp": (0.0, 1e-6), "nj": (0.5, 3.0)}
TEMP_RANGE = (-40.0, 125.0)


class FitError(ValueError):
    """A fit file that is missing, garbled or lacks a device asked for."""


def vt(temp_c):
    return K_Q * (temp_c + 273.15)


def _softplus(x):
    return np.logaddexp(0.0, x)


def _out(value):
    return value if np.ndim(value) else float(value)


def channel(p, vgs, vds, vsb, temp_c):
    """Channel current of one parameter set (a dict) at its own temperature, A."""
    u = vt(temp_c)
    # A forward-biased source (ich_signed can hand over vsb below -0.1 V) is
    # clipped so the square root stays real.
    root = np.sqrt(np.maximum(1 + vsb / p["phi"], 0.1))
    nb = p["ninf"] + (p["n"] - p["ninf"]) / root
    nv = nb + p["nd"] * vds / root
    body = 2 * p["phi"] * (root - 1)
    dibl = p["vdibl"] * np.log1p(vds / p["vdibl"])
    x = vgs - p["vth"] + p["eta"] * (1 + p["etab"] * vsb) * dibl - p["gb"] * body

    m = p["m"]
    strong = np.log(nv * u / m) + np.log(_softplus(m * x / (nv * u)) + 1e-300)
    knee = (1 - m) * p["wknee"] * _softplus((p["vknee"] - x) / (p["wknee"] * nb * u))
    q = np.exp(strong - knee)

    sat = p["ksat"] * q / (1 + p["bsat"] * q)
    vdsat = 2 * u + sat
    w = sat / vdsat
    r = vds / vdsat
    rc = np.minimum(r, 1.0)
    shape = (1 - w) * -np.expm1(-2 * r) + w * rc * (2 - rc)
    clm = (1 + p["lam"] * vds) * (1 + p["lamt"] * vds / (1 + q / p["vlam"]))
    return p["beta"] * q / (1 + p["theta"] * q) * vdsat * shape * clm


def gidl(g, vdg, vdb):
    """Drain-to-body current at vsb = 0: GIDL plus impact ionisation of the leakage current."""
    x = vdg - g["eg"]
    xs = np.maximum(x, 1e-9)
    cube = np.maximum(vdb, 0.0) ** 3
    bias = np.where(cube > 0, cube / (g["cg"] + cube), 0.0) if g["cg"] > 0 else np.where(cube > 0, 1.0, 0.0)
    band = np.where(x > 1e-9, g["ag"] * xs * np.exp(-g["bg"] / xs) * bias, 0.0)

    # vdb - vdg is vgs at vsb = 0; the impact term was fitted for vgs <= 0 and is
    # held at its vgs = 0 value above, where the channel model takes over.
    vb = np.maximum(vdb, 1e-9)
    gate = np.exp(np.minimum(vdb - vdg, 0.0) / g["si"])
    impact = np.where(vdb > 1e-9, g["ai"] * vb * np.exp(-g["bi"] / vb) * gate, 0.0)
    return band + impact


def subthreshold(p, temp_c):
    """(i0, n, eta, gb) of the deep-subthreshold limit at vsb = 0."""
    u = vt(temp_c)
    nu = p["n"] * u
    i0 = p["beta"] * 2 * u * (nu / p["m"]) * math.exp((-p["vth"] - (1 - p["m"]) * p["vknee"]) / nu)
    return i0, p["n"], p["eta"], p["gb"]


class Device:
    """One geometry at one process section and any temperature in the fitted range.

    Voltages are in the device's own polarity (for a pfet vgs = Vs - Vg,
    vds = Vs - Vd, vsb = Vb - Vs, vdg = Vg - Vd), so one set of equations serves both kinds.

    Between two fitted temperatures every current is interpolated as ln I linear
    in 1/T (kelvin), from the two fitted models each evaluated at its own
    temperature.  i0, n, eta and gb are those of the interpolated
    deep-subthreshold exponent, vth is linear in the same weight.
    """

    def __init__(self, kind, w, l, corner, temp_c, sets, junction):
        self.kind, self.w, self.l, self.corner, self.temp = kind, w, l, corner, float(temp_c)
        self.sets = sets            # [(weight, fitted temp, channel params, gidl params)]
        self.junction = junction    # [(weight, fitted temp, junction params)]

    def __repr__(self):
        return f"Device({self.kind} {self.w}/{self.l} nm, {self.corner}, {self.temp:g} C)"

    def _blend(self, parts):
        out = 0.0
        for weight, value in parts:
            out = out + weight * np.log(np.maximum(value, 1e-300))
        return np.where(np.all([v > 0 for _, v in parts], axis=0), np.exp(out), 0.0)

    def ich(self, vgs, vds, vsb=0.0):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        if np.any(vds < 0):
            raise ValueError("ich needs vds >= 0 (use ich_signed for a swapped device)")
        parts = [(weight, channel(p, vgs, vds, vsb, temp)) for weight, temp, p, _ in self.sets]
        return _out(self._blend(parts))

    def ich_signed(self, vgs, vds, vsb=0.0):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        forward = vds >= 0
        current = self.ich(np.where(forward, vgs, vgs - vds), np.abs(vds), np.where(forward, vsb, vsb + vds))
        return _out(np.where(forward, current, -current))

    def igidl(self, vdg, vdb=None):
        """Drain-to-body leakage at vsb = 0; vdb defaults to vdg (gate at the body's potential)."""
        vdg = np.asarray(vdg, dtype=float)
        vdb = vdg if vdb is None else np.asarray(vdb, dtype=float)
        parts = [(weight, gidl(g, vdg, vdb)) for weight, _, _, g in self.sets]
        return _out(self._blend(parts))

    def ijunc(self, vr, area_um2, perim_um):
        """Reverse current of a diffusion junction; perim_um excludes the edge under the gate."""
        vr = np.asarray(vr, dtype=float)
        parts = [(weight, (j["ja"] * area_um2 + j["jp"] * perim_um) * -np.expm1(-vr / (j["nj"] * vt(temp))))
                 for weight, temp, j in self.junction]
        if np.any(vr < 0):
            return _out(sum(weight * value for weight, value in parts))
        return _out(self._blend(parts))

    def _exponent(self):
        inverse = sum(weight / (subthreshold(p, temp)[1] * vt(temp)) for weight, temp, p, _ in self.sets)
        n = 1 / (inverse * vt(self.temp))
        return n, inverse

    @property
    def i0(self):
        return math.exp(sum(weight * math.log(subthreshold(p, temp)[0]) for weight, temp, p, _ in self.sets))

    @property
    def n(self):
        return self._exponent()[0]

    @property
    def eta(self):
        n, inverse = self._exponent()
        return sum(weight * p["eta"] / (p["n"] * vt(temp)) for weight, temp, p, _ in self.sets) / inverse

    @property
    def gb(self):
        n, inverse = self._exponent()
        return sum(weight * p["gb"] / (p["n"] * vt(temp)) for weight, temp, p, _ in self.sets) / inverse

    @property
    def vth(self):
        return sum(weight * p["vth"] for weight, _, p, _ in self.sets)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _params(record, key, limits, where):
    try:
        raw = record[key]
    except (KeyError, TypeError):
        raise FitError(f"{where}: no {key!r}") from None
    if not isinstance(raw, dict):
        raise FitError(f"{where}: {key!r} is not a table")
    out = {}
    for name, (low, high) in limits.items():
        if name not in raw:
            raise FitError(f"{where}: no parameter {name!r}")
        value = _number(raw[name], f"{where} {name}")
        if not low <= value <= high:
            raise FitError(f"{where}: {name} = {value:g} is outside {low:g} to {high:g}")
        out[name] = value
    return out


class Fits:
    """The fit file: parameters for each kind, W, L, process section and fitted temperature."""

    def __init__(self, data, path="<data>"):
        self.path = path
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise FitError(f"{path}: not a fit file of format {FORMAT!r}")
        for key in ("generator", "note", "corners", "temps", "devices", "junctions"):
            if key not in data:
                raise FitError(f"{path}: no {key!r}")
        self.meta = {k: v for k, v in data.items() if k not in ("devices", "junctions")}
        try:
            self.corners = tuple(str(c) for c in data["corners"])
            self.temps = sorted(_number(t, f"{path}: temps") for t in data["temps"])
        except TypeError:
            raise FitError(f"{path}: corners or temps are not lists") from None
        if len(self.temps) < 2 or self.temps[0] > TEMP_RANGE[0] or self.temps[-1] < TEMP_RANGE[1]:
            raise FitError(f"{path}: the fitted temperatures {self.temps} do not span -40 to 125 C")

        self.table = {}
        for index, rec in enumerate(data["devices"] if isinstance(data["devices"], list) else [None]):
            where = f"{path}: device record {index}"
            if not isinstance(rec, dict):
                raise FitError(f"{where} is not a table")
            try:
                key = (rec["kind"], rec["w_nm"], rec["l_nm"], rec["corner"], _number(rec["temp"], where))
            except KeyError as e:
                raise FitError(f"{where}: no {e.args[0]!r}") from None
            self._check_key(key, where)
            if key in self.table:
                raise FitError(f"{where}: a second record for {key}")
            channel_params = _params(rec, "channel", CHANNEL, where)
            product = channel_params["lamt"] * channel_params["theta"] * channel_params["vlam"]
            if product > LAMT_BOUND * (1 + 1e-6):
                raise FitError(f"{where}: lamt theta vlam = {product:g} is above {LAMT_BOUND:g}")
            self.table[key] = (channel_params, _params(rec, "gidl", GIDL, where))

        self.junction = {}
        for index, rec in enumerate(data["junctions"] if isinstance(data["junctions"], list) else [None]):
            where = f"{path}: junction record {index}"
            if not isinstance(rec, dict):
                raise FitError(f"{where} is not a table")
            try:
                key = (rec["kind"], rec["corner"], _number(rec["temp"], where))
            except KeyError as e:
                raise FitError(f"{where}: no {e.args[0]!r}") from None
            if key[0] not in KINDS or key[1] not in self.corners or key[2] not in self.temps:
                raise FitError(f"{where}: unknown kind, section or temperature {key}")
            self.junction[key] = _params(rec, "params", JUNCTION, where)
        self._check_complete()

    def _check_key(self, key, where):
        kind, w, l, corner, temp = key
        if kind not in KINDS:
            raise FitError(f"{where}: unknown kind {kind!r}")
        for name, v in (("w_nm", w), ("l_nm", l)):
            if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
                raise FitError(f"{where}: {name} {v!r} is not a positive whole number of nm")
        if corner not in self.corners:
            raise FitError(f"{where}: section {corner!r} is not listed in corners")
        if temp not in self.temps:
            raise FitError(f"{where}: temperature {temp} is not listed in temps")

    def _check_complete(self):
        if not self.table:
            raise FitError(f"{self.path}: no device records")
        for kind in KINDS:
            for w, l in self.sizes(kind):
                for corner in self.corners:
                    for temp in self.temps:
                        if (kind, w, l, corner, temp) not in self.table:
                            raise FitError(f"{self.path}: no fit for {kind} {w}/{l} nm at {corner}, {temp:g} C")
            if self.sizes(kind):
                for corner in self.corners:
                    for temp in self.temps:
                        if (kind, corner, temp) not in self.junction:
                            raise FitError(f"{self.path}: no junction fit for {kind} at {corner}, {temp:g} C")

    @classmethod
    def load(cls, path=DEFAULT_PATH):
        try:
            with open(path) as f:
                data = json.load(f)
        except OSError as e:
            raise FitError(f"cannot read the fit file {path}: {e.strerror}") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise FitError(f"{path}: not JSON ({e})") from None
        return cls(data, path)

    def sizes(self, kind):
        if kind not in KINDS:
            raise FitError(f"unknown device kind {kind!r}")
        return sorted({(k[1], k[2]) for k in self.table if k[0] == kind})

    def device(self, kind, w_nm, l_nm, corner, temp_c):
        if kind not in KINDS:
            raise FitError(f"unknown device kind {kind!r}")
        if corner not in self.corners:
            raise FitError(f"{self.path}: no process section {corner!r}")
        t = float(temp_c)
        if not (math.isfinite(t) and self.temps[0] <= t <= self.temps[-1]):
            raise FitError(f"{self.path}: {temp_c} C is outside the fitted {self.temps[0]:g} to {self.temps[-1]:g} C")
        key = (kind, w_nm, l_nm, corner)
        if (*key, self.temps[0]) not in self.table:
            raise FitError(f"{self.path}: no fit for {kind} W={w_nm} nm L={l_nm} nm")

        if t in self.temps:
            weights = [(1.0, t)]
        else:
            hi = next(x for x in self.temps if x > t)
            lo = max(x for x in self.temps if x < t)
            inv = [1 / (x + 273.15) for x in (lo, t, hi)]
            x = (inv[0] - inv[1]) / (inv[0] - inv[2])
            weights = [(1 - x, lo), (x, hi)]
        sets = [(weight, temp, *self.table[(*key, temp)]) for weight, temp in weights]
        junction = [(weight, temp, self.junction[(kind, corner, temp)]) for weight, temp in weights]
        return Device(kind, w_nm, l_nm, corner, t, sets, junction)
