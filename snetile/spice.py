"""Batch ngspice runs on the kit's models: one folder and one thread a run."""

import os
import re
import shutil
import subprocess
import warnings

import numpy as np

from . import tech

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICE = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# The kit's ngspice settings (BSIM nf handling, no model check), one thread.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Lines of an ngspice log that void a run.  Failed gmin or source stepping is only a
# warning, as is a singular matrix met on the way: ngspice falls back to a transient
# operating point and says 'Error' if that fails too.
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|no such vector|is not available|^(?!\s*warning:).*singular matrix|"
                   r"is not a valid|unknown (subckt|model|parameter)",
                   re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly, or output that cannot be read."""


def models_path():
    try:
        return tech.kit_file(MODELS, "model library")
    except tech.KitError as e:
        raise SpiceError(str(e)) from None


def lib_line(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown process section {corner!r} (known: {', '.join(CORNERS)})")
    return f".lib {models_path()} {corner}"


def run(deck, folder, name="run", timeout=900, init=""):
    """Run `deck` in `folder`; returns (log text, {name: value} of every 'name = number' line).

    `init` adds lines to the .spiceinit, such as the seed of a mismatch run.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT + init)
    cir = os.path.join(folder, f"{name}.cir")
    log = os.path.join(folder, f"{name}.log")
    with open(cir, "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        r = subprocess.run([exe, "-b", f"{name}.cir"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{cir}: ngspice did not finish in {timeout} s") from None
    text = r.stdout + "\n" + r.stderr
    with open(log, "w") as f:
        f.write(text)
    if r.returncode != 0:
        raise SpiceError(f"{cir}: ngspice exit status {r.returncode} (log {log})")
    bad = FATAL.search(text)
    if bad:
        raise SpiceError(f"{cir}: {bad.group(0).strip()!r} in the log {log}")
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            values[m.group(1)] = float(m.group(2))
    return text, values


def need(values, *names):
    """The named values of a run, in order; a missing one is an error."""
    missing = [n for n in names if n not in values]
    if missing:
        raise SpiceError(f"the run printed no value for {', '.join(missing)}")
    return [values[n] for n in names]


def read_table(path, columns):
    """A wrdata file as an array of `columns` columns; fails on a missing, empty or ragged file."""
    if not os.path.isfile(path):
        raise SpiceError(f"no data file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SpiceError(f"{path}: {e}") from None
    if data.shape[0] == 0 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: expected rows of {columns} finite numbers, got shape {data.shape}")
    return data
