"""Data retention voltage of the one-cell block by bisection on its hold butterfly; the command of bench retention."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .. import signals
from . import butterfly, hold, sweep

LOW_VDD = 0.1
STEPS = 10
LEAST_LOBE = 0.010
GMIN = 1e-20
SWEEP_STEP = 0.01
RUN_SECONDS = 600

class RetentionError(ValueError):
    """A supply range, simulation or sweep that cannot give a retention voltage."""


def bisect(margin, low, high, steps, least):
    """The lowest supply in (low, high] at which margin(vdd) >= least, to within (high - low) / 2**steps.

    margin is called exactly steps + 1 times: once at `high`, which must pass, and once at the
    middle of the bracket in each step. `low` is taken as failing and never evaluated, so a
    margin that passes at every middle is an error: the answer would lie at or below `low`.
    Errors raised by margin pass through.
    """
    if not 0 < low < high or steps < 1:
        raise RetentionError(f"bounds {low:g} to {high:g} V in {steps} steps do not make a bracket")
    top = margin(high)
    if not top >= least:
        raise RetentionError(f"the margin at the top bound {high:g} V is {top:g}, below {least:g}")

    failing, passing = low, high
    for _ in range(steps):
        middle = 0.5 * (failing + passing)
        if margin(middle) >= least:
            passing = middle
        else:
            failing = middle
    if failing == low:
        raise RetentionError(f"the margin passes down to {passing:g} V: the retention voltage lies below {low:g} V")
    return passing


def deck(vdd, header, netlist):
    """A deck of the two forced sweeps of the hold bench, on the one-cell block at `vdd`."""
    standby = signals.table()["standby"]
    level = {signal: f"{signals.volts(standby.level(signal), vdd):.9g}" for signal in signals.SIGNALS[:6]}
    return f"""retention: hold butterfly of sram5ta_1x1 at {vdd:.9g} V
.include {header}
.include {netlist}

* The supply follows the bisection, not the corner.
.param vdd = {vdd:.9g}

* The '1' node is held by leakage of femtoamperes to picoamperes: gmin must stay far below it.
.options gmin={GMIN:g} abstol=1e-18 klu

Vdd vdd 0 {vdd:.9g}
Vss vss 0 0
Vwlb wlb 0 {level["WLB"]}
Vrwl rwl 0 {level["RWL"]}
Vbl bl 0 {level["BL"]}
Vrbl rbl 0 {level["RBL"]}
Vw0 w0 0 {level["W0"]}
Vw1 w1 0 {level["W1"]}
Xcell wlb rwl bl rbl w0 w1 vdd vss sram5ta_1x1

Vu u 0 0
Eforce force 0 u 0 {vdd:.9g}
Rq force xcell.q_0_0 1e24
Rqb force xcell.qb_0_0 1e24

.control
echo "gmin_s = {GMIN:g}"
set wr_singlescale
set wr_vecnames

alter rq = 1m
dc vu 0 1 {SWEEP_STEP}
wrdata q_forced.txt v(force) v(xcell.qb_0_0)

alter rq = 1e24
alter rqb = 1m
dc vu 0 1 {SWEEP_STEP}
wrdata qb_forced.txt v(force) v(xcell.q_0_0)
.endc
"""


def lobes(folder, vdd):
    """(lobe_q0, lobe_q1) in V from the two sweep files in `folder`, which are those of bench hold."""
    return hold.lobes(folder, "cell", vdd)


def simulate(vdd, folder, header, netlist, index):
    """Runs one step's deck in its own folder under `folder` and returns its lobes."""
    work = Path(folder) / f"step{index:02d}"
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.txt"):
        old.unlink()
    (work / "retention.sp").write_text(deck(vdd, header, netlist))
    try:
        run = subprocess.run(["ngspice", "-b", "retention.sp"], cwd=work, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise RetentionError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise RetentionError(f"{work.name}: ngspice ran past {RUN_SECONDS} s at {vdd:.9g} V") from None
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RetentionError(f"{work.name}: ngspice exited with {run.returncode} at {vdd:.9g} V")
    if errors := [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*error\b", line, re.I)]:
        raise RetentionError(f"{work.name}: ngspice at {vdd:.9g} V: {errors[0].strip()}")
    return lobes(work, vdd)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        top = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.stderr.write(f"retention: error: {missing.args[0]} is not set\n")
        return 2
    except ValueError:
        sys.stderr.write(f"retention: error: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number\n")
        return 2

    calls = []

    def margin(vdd):
        lobe_q0, lobe_q1 = simulate(vdd, folder, header, netlist, len(calls))
        calls.append((vdd, lobe_q0, lobe_q1))
        return min(lobe_q0, lobe_q1)

    try:
        drv = bisect(margin, LOW_VDD, top, STEPS, LEAST_LOBE)
    except (RetentionError, hold.HoldError, butterfly.CurveError, sweep.SweepError, signals.SignalError) as error:
        sys.stderr.write(f"retention: error: {error}\n")
        return 1

    for index, (vdd, lobe_q0, lobe_q1) in enumerate(calls):
        verdict = "holds" if min(lobe_q0, lobe_q1) >= LEAST_LOBE else "fails"
        print(f"step {index}: {vdd * 1e3:.2f} mV, lobes {lobe_q0 * 1e3:.2f} and {lobe_q1 * 1e3:.2f} mV, {verdict}")
    print(f"gmin_s = {GMIN:g}")
    print(f"steps = {STEPS}")
    print(f"resolution_mv = {(top - LOW_VDD) / 2 ** STEPS * 1e3:.4f}")
    print(f"drv_mv = {drv * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
