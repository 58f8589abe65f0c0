#!/usr/bin/env python3
"""Write polarity of the 5TA cell under both thesis readings; writes docs/polarity.md."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from snetile import compiler, signals, sizes, spice, stimulus  # noqa: E402

BLOCK = "sram5ta_1x1"
Q, QB = "xdut.q_0_0", "xdut.qb_0_0"
GND1, GND2 = "xdut.gnd1_0", "xdut.gnd2_0"
HOLD_BEFORE = 2e-9
SETTLE_AFTER = 3e-9
STEP = 20e-12
# Backward Euler, abstol 1e-15: at 1e-18 the runs at sf, -40 C stop with 'timestep too small' on the
# branch currents that charge the 20 um switch gates (the trapezoidal rule at the thesis's sizes,
# backward Euler too at PG 0.50/0.19, PD 1.00/0.18, a size set the sizing study once chose)
METHOD = "method=gear maxord=1"
TRAPEZOIDAL = "method=trap"
GMIN = 1e-20
ABSTOL = 1e-15
WORKERS = 3
COMMAND = "python scripts/polarity_study.py"


class StudyError(RuntimeError):
    """A case that cannot be set up, run or read."""


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"

    @property
    def tag(self):
        return f"{self.corner}_{self.vdd:g}v_{self.temp:g}c".replace("-", "m").replace(".", "p")


# Landing at tt and sf, write time at ss
CONDITIONS = (Condition("tt", 1.8, 25), Condition("sf", 1.62, -40), Condition("ss", 1.62, 125))


@dataclass(frozen=True)
class Case:
    reading: str
    bit: int
    initial: int
    condition: Condition

    @property
    def tag(self):
        return f"{self.condition.tag}_{self.reading}_write{self.bit}_q{self.initial}"


@dataclass
class Result:
    case: Case
    held: tuple             # (Q, QB) just before the write
    final: tuple            # (Q, QB) at the end of the run
    landed: object          # 0, 1 or None
    write_time: object      # s from the WLB 50% edge to Q = QB, None without a crossing
    ground_peak: tuple      # (GND1, GND2) highest during the write cycle
    ground_low: float       # lowest of GND1 and GND2 during the write cycle
    sample_after: float     # s from WLB back at 50% to the final sample

    @property
    def was_held(self):
        return landed(*self.held, self.case.condition.vdd) == self.case.initial

    @property
    def intended(self):
        return self.was_held and self.landed == self.case.bit


def landed(q, qb, vdd):
    """The stored value read from Q and QB: 1 or 0 when they differ by more than VDD/2, else None."""
    for name, v in (("Q", q), ("QB", qb), ("VDD", vdd)):
        if not isinstance(v, (int, float, np.floating)) or not np.isfinite(v):
            raise StudyError(f"{name} = {v!r} is not a finite voltage")
    if not vdd > 0:
        raise StudyError(f"VDD = {vdd} is not positive")
    diff = q - qb
    if diff > vdd / 2:
        return 1
    if diff < -vdd / 2:
        return 0
    return None


def sample(data, t):
    """Q and QB at time t, linearly between the points of a (time, Q, QB, ...) table."""
    time = data[:, 0]
    if not time[0] <= t <= time[-1]:
        raise StudyError(f"no data at {t:.4g} s (run covers {time[0]:.4g} .. {time[-1]:.4g} s)")
    return float(np.interp(t, time, data[:, 1])), float(np.interp(t, time, data[:, 2]))


def crossing(data, after):
    """The first time after `after` at which Q - QB changes sign, or None."""
    time, diff = data[:, 0], data[:, 1] - data[:, 2]
    keep = time >= after
    time, diff = time[keep], diff[keep]
    if len(time) < 2:
        raise StudyError(f"no data after {after:.4g} s")
    flips = np.nonzero(np.signbit(diff[1:]) != np.signbit(diff[:-1]))[0]
    if len(flips) == 0:
        return None
    k = flips[0]
    t0, t1, d0, d1 = time[k], time[k + 1], diff[k], diff[k + 1]
    return float(t0 + (t1 - t0) * d0 / (d0 - d1))


def operations(bit):
    return [stimulus.standby(HOLD_BEFORE), stimulus.write(0, bit), stimulus.standby(SETTLE_AFTER)]


def deck(case, block_spice, stim, method=METHOD):
    c = case.condition
    vdd = f"{c.vdd:g}"
    q0, qb0 = (vdd, "0") if case.initial else ("0", vdd)
    ports = " ".join(stim.ports)
    return "\n".join([
        f"* {BLOCK}: write {case.bit} from Q={case.initial}, {case.reading} reading, {c.label}",
        spice.lib_line(c.corner),
        f".include {block_spice}",
        f".temp {c.temp:g}",
        f".option gmin={GMIN:g} abstol={ABSTOL:g} {method}",
        "",
        stim.text(),
        f"xdut {ports} {BLOCK}",
        # The state is set by .ic for the initial solution only and is free from t = 0.
        f".ic v({Q})={q0} v({QB})={qb0}",
        "",
        ".control",
        f"tran {STEP:g} {stim.end:g} 0 {STEP:g}",
        "set wr_singlescale",
        f"wrdata wave.txt v({Q}) v({QB}) v({GND1}) v({GND2})",
        ".endc",
        ".end",
        "",
    ])


def run_case(case, block_spice, root, method=METHOD):
    c = case.condition
    stim = stimulus.block_sources(operations(case.bit), 1, 1, c.vdd, reading=case.reading)
    folder = os.path.join(root, case.tag + ("" if method == METHOD else "_trap"))
    os.makedirs(folder, exist_ok=True)
    spice.run(deck(case, os.path.relpath(block_spice, folder), stim, method), folder)
    data = spice.read_table(os.path.join(folder, "wave.txt"), 5)
    mark = next(m for m in stim.marks if m.op.kind == "write")
    held = sample(data, mark.start)
    final = sample(data, stim.end)
    cycle = (data[:, 0] >= mark.start) & (data[:, 0] <= mark.end)
    if not cycle.any():
        raise StudyError(f"{case.tag}: no data in the write cycle")
    cross = crossing(data, mark.word_fall)
    write_time = None if cross is None else cross - mark.word_fall
    return Result(case, held, final, landed(*final, c.vdd), write_time,
                  (float(data[cycle, 3].max()), float(data[cycle, 4].max())),
                  float(data[cycle, 3:5].min()), stim.end - mark.word_rise)


def cases(conditions=CONDITIONS):
    return [Case(reading, bit, initial, c) for c in conditions for reading in signals.READINGS
            for bit in (0, 1) for initial in (0, 1)]


def check_cases(conditions=CONDITIONS):
    """Write 1 from Q=0 with the chosen reading where the trapezoidal rule runs, for a second method."""
    return [Case(signals.CHOSEN, 1, 0, c) for c in conditions if c.corner != "sf"]


def run_all(todo, root, workers=WORKERS, checks=()):
    """(results, [(result, its trapezoidal rerun), ...]); every check case must be one of `todo`."""
    missing = [c.tag for c in checks if c not in todo]
    if missing:
        raise StudyError(f"check cases not in the study: {', '.join(missing)}")
    paths, _ = compiler.compile_block("5ta", 1, 1, out_dir=os.path.join(root, "block"))
    jobs = [(case, METHOD) for case in todo] + [(case, TRAPEZOIDAL) for case in checks]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: run_case(job[0], paths["spice"], root, job[1]), jobs))
    results = done[:len(todo)]
    by_case = {r.case: r for r in results}
    return results, [(by_case[r.case], r) for r in done[len(todo):]]


def git_state():
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            raise StudyError(f"git {' '.join(args)}: {r.stderr.strip()}")
        return r.stdout.strip()

    commit = git("rev-parse", "--short=12", "HEAD")
    dirty = git("status", "--porcelain", "--", ".", ":!docs/polarity.md")
    return commit + (" with uncommitted changes" if dirty else "")


def ngspice_version():
    r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-(\S+)", r.stdout + r.stderr)
    if not m:
        raise StudyError("ngspice -v printed no version")
    return m.group(1)


def verdict(results):
    """Reading -> True when every one of its cases held its state and landed the named value."""
    out = {}
    for r in results:
        out[r.case.reading] = out.get(r.case.reading, True) and r.intended
    return out


# Document

CITED = {"text": "section 3.2.1", "table": "Table 3.4"}


def _level(level):
    if level == signals.W_IDLE:
        return f"idle ({_level(signals.W_IDLE_LEVEL)})"
    return {signals.VDD: "VDD", signals.GND: "0 V", signals.WLB_STANDBY: "VDD - offset",
            signals.RBL_RELEASED: "precharged to VDD, released"}[level]


def _ns(t):
    return f"{t * 1e9:.2f}"


def _value(v):
    return "none" if v is None else str(v)


def _volts(v):
    text = f"{v:.3f}"
    return "0.000" if text == "-0.000" else text


def _yes(flag):
    return "yes" if flag else "no"


def _slowest(results):
    timed = [r for r in results if r.write_time is not None]
    return max(timed, key=lambda r: r.write_time) if timed else None


def document(results, checks, commit, version):
    rows = signals.table()
    lowered = {bit: "W0" if rows[f"write{bit}"].w0 == signals.GND else "W1" for bit in (0, 1)}
    ok = verdict(results)
    chosen = signals.CHOSEN
    other = next(r for r in signals.READINGS if r != chosen)
    mine = [r for r in results if r.case.reading == chosen]
    slow_ss = _slowest([r for r in mine if r.case.condition.corner == "ss"])
    slow_all = _slowest(mine)
    dip = min(r.ground_low for r in mine)
    boost = max(r.final[0] - r.case.condition.vdd for r in mine if r.landed == 1)
    after = results[0].sample_after
    busy = signals.W_LEAD + signals.WRITE_PULSE + signals.W_TRAIL + signals.EDGE
    idle = ("VDD, so the grounds sit at VSS through M1 and M4" if signals.W_IDLE_LEVEL == signals.VDD else
            "0 V, so the grounds float on the diodes M2 and M3")

    out = [
        "<!-- Generated by scripts/polarity_study.py; do not edit. -->",
        f"<!-- Rerun from the repository root: {COMMAND} (ran on commit {commit}, ngspice {version}). -->",
        "",
        "# 5TA write polarity",
        "",
        "## Signal table",
        "",
        "Every port of a 5TA block is driven from one table, held in `snetile/signals.py`, which the "
        "netlister and the stimulus read. WLB is active low and opens both PMOS access devices of its row, "
        "and BL stays at VDD in every mode. A write lowers W0 or W1 in each column of the written row, chosen "
        "by that column's data bit. Lowering W1 switches off M1, so GND1 floats up on the diode M2 and PD1 is "
        "weakened. Both access devices then pull up, and Q, the weak side, goes high. In the table, writing 1 "
        f"(Q = 1) lowers {lowered[1]} and writing 0 lowers {lowered[0]}.",
        "",
        "| operation | WLB, selected row | WLB, other rows | RWL, selected row | RWL, other rows | RBL | BL "
        "| W0 | W1 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for op in signals.OPERATIONS:
        r = rows[op]
        out.append(f"| {op} | {_level(r.wlb_selected)} | {_level(r.wlb_unselected)} | {_level(r.rwl_selected)} "
                   f"| {_level(r.rwl_unselected)} | {_level(r.rbl)} | {_level(r.bl)} | {_level(r.w0)} "
                   f"| {_level(r.w1)} |")
    out += [
        "",
        "For example, writing the word 0b01 into row 0 of a two-column block lowers W1[0] and W0[1] and "
        "pulses WLB[0] low, while every other WLB stays at its standby level.",
        "",
        f"The standby bias is a setting of the sizing study. The standby WLB offset below VDD is "
        f"{signals.WLB_STANDBY_OFFSET:g} V, and the idle level of W0 and W1 is {idle}. Reads keep W0 and W1 at "
        f"VDD as the thesis does.",
        "",
        "In a read RBL is precharged to VDD and released, and the selected row's read transistor, whose gate is "
        "QB, pulls it toward RWL at 0 V when the cell holds 0. RBL is read by how far it has fallen at a fixed "
        "time after RWL's 50% edge, against a reference below the precharge level. The rbl_develop row asks for "
        "200 mV within 400 ps on the 16-row column. RBL never falls to 0 V while other rows of its column hold "
        "QB = 1, because their read transistors, gate high and RWL at VDD, hold it up near VDD less a threshold. "
        "At the end of a read its low level lay between 0.63 and 1.00 V over the conditions that a review probe "
        "ran on the extracted column. A full-swing inverter on RBL, the usual sense of a single-ended read port, "
        "therefore reads stored zeros as 1. In a 48-read pattern on the extracted column at sf, 1.62 V, -40 C, "
        "an inverter on RBL sampled at the end of the 2 ns read pulse got 23 reads wrong, each a stored 0 read "
        "as 1, while a sense of RBL's fall 400 ps after RWL's 50% edge against a reference 100 mV below the "
        "precharge level read all 48 right. The sense amplifier is not part of this release. The stimulus of "
        "this study holds RBL at VDD with a source.",
        "",
        "### Timing",
        "",
        "W0 and W1 move before the selected WLB falls and return after it has risen, so the weakened side "
        "stays weak for as long as the access devices conduct. Times are between 50% points.",
        "",
        "```",
        "W1 (write 1)  ‾‾‾‾\\_____________________________/‾‾‾‾",
        "WLB           ‾‾‾‾‾‾‾‾‾\\___________________/‾‾‾‾‾‾‾‾‾",
        "                  lead        pulse         trail",
        "```",
        "",
        "| constant | value (ns) | reason |",
        "|---|---|---|",
        f"| EDGE | {_ns(signals.EDGE)} | rise and fall time of every port |",
        f"| W_LEAD | {_ns(signals.W_LEAD)} | W0/W1 finish their edge before WLB starts to fall |",
        f"| WRITE_PULSE | {_ns(signals.WRITE_PULSE)} | the write_time limit, so any write that meets the limit "
        f"crosses while WLB is low |",
        f"| W_TRAIL | {_ns(signals.W_TRAIL)} | WLB is back at its standby level before the floating ground is "
        f"pulled down |",
        f"| READ_PULSE | {_ns(signals.READ_PULSE)} | RWL low time, the write pulse until the read bench sets "
        f"its own |",
        f"| CYCLE | {_ns(signals.CYCLE)} | lead, pulse, trail and edges take {_ns(busy)} ns, and the rest lets "
        f"the grounds settle before the next operation |",
        "",
    ]
    if slow_ss is not None and slow_all is not None:
        count = len({r.case.condition for r in mine})
        out += [
            f"Of the {count} conditions run, on the schematic one-cell block with ideal edges (Evidence, below), "
            f"the chosen reading's slowest write at ss, 1.62 V, 125 C crossed {_ns(slow_ss.write_time)} ns after "
            f"the falling WLB edge, and the slowest took {_ns(slow_all.write_time)} ns "
            f"({slow_all.case.condition.label}). The extracted column writes more slowly. Driven through "
            f"transistor drivers in bench raw (docs/benches.md, Read after writes), the slowest of its 56 writes "
            f"took 0.88 ns at ss, 1.62 V, 125 C and 1.31 ns at sf, 1.62 V, -40 C (`signoff sim "
            f"signoff/sram5ta.toml raw` on commit bb2f497). The 2 ns pulse meets the write_time row, but it "
            f"cannot be shortened on the strength of the schematic figures.",
            "",
        ]
    out += [
        f"Two coupling effects show in the waveforms. When W0 or W1 falls, the gate overlap of the "
        f"{sizes.CHOSEN_5TA.sw.w / 1000:g} um switch "
        f"pulls its ground below VSS (down to {dip:.3f} V), and the ground recovers only when WLB opens the "
        f"cell. When WLB rises at the end of the write, the access device's overlap lifts the new '1' node above "
        f"VDD (by up to {boost:.3f} V), and only leakage brings it down.",
        "",
        "## Evidence",
        "",
        f"Each case compiles {BLOCK} (the live cell, its frame dummies and the column's assist slice) and drives "
        f"its ports from `snetile/stimulus.py` with the reading under test. The block is the netlister's "
        f"SPICE at the sizes of snetile/sizes.py, not an extraction; its devices carry the leaf's own junction "
        f"areas. The stored state is set by `.ic` on "
        f"Q_0_0 and QB_0_0, which fixes only the initial solution, and the cell then stands by "
        f"{_ns(HOLD_BEFORE)} ns. The state is checked at the end of that standby, just before W0/W1 move. After "
        f"the write cycle the cell stands by {_ns(SETTLE_AFTER)} ns, and Q and QB are read {_ns(after)} ns after "
        f"WLB has risen. A value has landed when Q and QB differ by more than VDD/2. The write time runs from "
        f"the falling WLB edge to Q = QB, and the ground peaks are the highest GND1 and GND2 in the write cycle.",
        "",
        f"The runs use gmin = {GMIN:g} S, because the '1' node is held only by leakage, abstol = {ABSTOL:g} A, "
        f"backward Euler integration and a {STEP * 1e12:g} ps step limit. At abstol = 1e-18 A the sf, 1.62 V, "
        f"-40 C runs stopped with 'timestep too small' on the branch currents that charge the switch gates: "
        f"with the trapezoidal rule at the thesis's sizes, and with backward Euler as well at PG 0.50/0.19 and "
        f"PD 1.00/0.18 um, a size set that the sizing study once chose. "
        f"An error of {ABSTOL:g} A held for the {_ns(HOLD_BEFORE)} ns of standby moves a storage node of about "
        f"2 fF by about 1 mV.",
        "",
        "| reading | operation | initial Q | condition | state held | final Q (V) | final QB (V) "
        "| value landed | as intended | write time (ns) | GND1, GND2 peak (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        c = r.case
        wt = "no crossing" if r.write_time is None else _ns(r.write_time)
        out.append(f"| {c.reading} | write{c.bit} | {c.initial} | {c.condition.label} | {_yes(r.was_held)} "
                   f"| {_volts(r.final[0])} | {_volts(r.final[1])} | {_value(r.landed)} "
                   f"| {_yes(r.intended)} | {wt} | {_volts(r.ground_peak[0])}, {_volts(r.ground_peak[1])} |")
    if checks:
        out += [
            "",
            "Second method: the same deck with the trapezoidal rule, where it runs.",
            "",
            "| case | condition | write time, backward Euler (ns) | write time, trapezoidal (ns) "
            "| final Q, backward Euler and trapezoidal (V) |",
            "|---|---|---|---|---|",
        ]
        for euler, trap in checks:
            c = euler.case
            times = [("no crossing" if r.write_time is None else f"{r.write_time * 1e9:.3f}") for r in (euler, trap)]
            out.append(f"| {c.reading} write{c.bit} from Q={c.initial} | {c.condition.label} | {times[0]} "
                       f"| {times[1]} | {_volts(euler.final[0])}, {_volts(trap.final[0])} |")
    out += ["", "## Choice", ""]
    opposite = all(r.was_held and r.landed == 1 - r.case.bit for r in results if r.case.reading == other)
    if ok.get(chosen) and opposite:
        out.append(f"The {chosen} reading (Asymmetric High-Density Low Leakage SRAM Cells, {CITED[chosen]}) "
                   f"lands the named value in every case, from both stored states and at every condition. The "
                   f"{other} reading ({CITED[other]}) lands the opposite value in every case. The signal table therefore uses "
                   f"the {chosen} reading, and the pins W0 and W1 keep the thesis's names.")
    elif ok.get(chosen):
        out.append(f"The {chosen} reading lands the named value in every case. The {other} reading does not land "
                   f"the opposite value in every case, so the two readings are not a plain swap here.")
    else:
        out.append(f"The chosen reading ({chosen}) does not land the named value in every case above, so the "
                   f"choice in `snetile/signals.py` is not supported by this run.")
    out.append("")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "polarity"), help="run folders")
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "polarity.md"))
    ap.add_argument("--only", choices=[c.tag for c in CONDITIONS], help="one condition, to try the generator")
    args = ap.parse_args(argv)

    chosen = [c for c in CONDITIONS if args.only in (None, c.tag)]
    results, checks = run_all(cases(chosen), args.out, checks=check_cases(chosen))
    text = document(results, checks, git_state(), ngspice_version())
    with open(args.doc, "w") as f:
        f.write(text)

    for r in results:
        c = r.case
        wt = "-" if r.write_time is None else f"{r.write_time * 1e9:.3f} ns"
        print(f"{c.condition.label:20s} {c.reading:5s} write{c.bit} from Q={c.initial}: held={r.was_held} "
              f"Q={r.final[0]:.3f} QB={r.final[1]:.3f} landed={_value(r.landed)} intended={r.intended} t={wt}")
    ok = verdict(results)
    print(f"all intended: {ok}; chosen: {signals.CHOSEN}; wrote {os.path.relpath(args.doc, ROOT)}")
    return 0 if ok.get(signals.CHOSEN) else 1


if __name__ == "__main__":
    sys.exit(main())
