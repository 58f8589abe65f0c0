#!/usr/bin/env python3
"""The joint sizing study: writes docs/sizing.md and docs/attempts/hold_snm.md from the hand analysis."""

import argparse
import os
import pickle
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from snetile import crosscheck, sizes  # noqa: E402
from snetile.model import conditions, devices, halfcell, leakage, peer6t, search, transient, write  # noqa: E402
from snetile.model.conditions import Bias, Point  # noqa: E402
from snetile.sizes import Dev  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sizing_doc import dev, render_attempts, render_study  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSETS = (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2)
PEER_WIDTHS = {"pg": (420, 500, 550, 600, 700), "pd": (420, 500, 550, 600, 700, 800, 900, 1000, 1200),
               "pu": (420, 450, 500, 600)}
PR_WIDTHS = (420, 500, 550, 600, 700, 800, 900, 1000)
READ_MARGIN = 1.5           # PR is the narrowest that gives this many times the read_current limit
TARGET_HOLD = 0.150


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + (" plus uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def log(msg):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _bounds(args):
    peer_leak, pg, pd_sizes, target = args
    return search.bounds(devices.Fits.load(), peer_leak, pg, pd_sizes, OFFSETS, target, sw=sizes.CHOSEN_5TA.sw,
                         dio=sizes.CHOSEN_5TA.dio)


def search_grid(fits, quick):
    pg = list(fits.sizes("pfet"))
    pd = [sz for sz in fits.sizes("nfet") if sz[0] <= 1500 and sz[1] <= 500]
    if quick:
        pg = [sz for sz in pg if sz[0] in (420, 600, 800) and sz[1] in (170, 180, 190)]
        pd = [sz for sz in pd if sz[0] in (420, 1000) and sz[1] in (180, 250)]
    return pg, pd


def choose_pr(fits, s, bias):
    """The narrowest PR1 that reads READ_MARGIN times the limit, at QB = VDD and at QB's held level."""
    limit = conditions.limits()["read_current"][1] * 1e-6
    held = halfcell.hold(fits, s, conditions.READ_POINT, bias)["q_high"]
    for w in PR_WIDTHS:
        t = replace(s, pr=Dev(w, 150))
        if min(halfcell.read_current(fits, t), halfcell.read_current(fits, t, qb=held)) >= READ_MARGIN * limit:
            return t
    raise conditions.ModelError("no PR width in the grid reads enough current")


def _evaluate(args):
    s, bias, peer, m1_w = args
    return search.evaluate(devices.Fits.load(), s, bias, peer, m1_w=m1_w)


def _disturb(args):
    s, bias, point, op = args
    return (point, op), transient.column_disturb(devices.Fits.load(), s, point, op, bias)


def _offset(args):
    s, point = args
    return point, search.required_offset(devices.Fits.load(), s, point, TARGET_HOLD)


JOBS = [3]


def pool_map(fn, jobs):
    with ProcessPoolExecutor(JOBS[0]) as ex:
        return list(ex.map(fn, jobs))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--quick", action="store_true", help="a small grid and few disturb points, to try the generator")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "sizing.md"))
    ap.add_argument("--attempts", default=os.path.join(ROOT, "docs", "attempts", "hold_snm.md"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "sizing"))
    ap.add_argument("--docs-only", action="store_true", help="rewrite the documents from the last run's state")
    ap.add_argument("--reuse-search", action="store_true", help="take the screened designs of the last run")
    ap.add_argument("--resume", action="store_true", help="redo the second simulation and the documents from "
                    "the last run's state")
    ap.add_argument("--jobs", type=int, default=3, help="worker processes")
    a = ap.parse_args(argv)
    JOBS[0] = a.jobs
    os.makedirs(a.work, exist_ok=True)
    saved = os.path.join(a.work, "state.pickle")
    if a.docs_only or a.resume:
        with open(saved, "rb") as f:
            state = pickle.load(f)
        if a.resume:
            state["elapsed_before"] = state["elapsed_s"]
            finish(state, devices.Fits.load(), a, saved, time.time())
        else:
            write_docs(state, a.out, a.attempts)
        return
    started = time.time()
    run_commit = commit()
    fits = devices.Fits.load()
    lim = conditions.limits()

    log("6T peer by cell ratio and pull-up ratio")
    peer = peer6t.size_peer(fits, PEER_WIDTHS["pg"], PEER_WIDTHS["pd"], PEER_WIDTHS["pu"])
    peer_leak = leakage.leak_6t(fits, peer)
    peer_read, peer_write = peer6t.peer_margins(fits, peer)
    log(f"6T peer PG {dev(peer.pg)} PD {dev(peer.pd)} PU {dev(peer.pu)}: {peer_leak * 1e12:.2f} pA")

    pg_sizes, pd_sizes = search_grid(fits, a.quick)
    target = lim["leakage_ratio"][1] * (1 + search.RATIO_MARGIN)
    log(f"search over {len(pg_sizes)} PG x {len(pd_sizes)} PD x {len(OFFSETS)} standby WLB offsets, "
        f"leakage ratio at least {target:.2f}")
    searched = os.path.join(a.work, "search.pickle")
    if a.reuse_search:
        with open(searched, "rb") as f:
            candidates = pickle.load(f)
    else:
        parts = pool_map(_bounds, [(peer_leak, pg, pd_sizes, target) for pg in pg_sizes])
        candidates = [c for part in parts for c in part]
        with open(searched, "wb") as f:
            pickle.dump(candidates, f)
    log(f"{len(candidates)} designs meet the leakage ratio")
    write_v = write.write_target()
    log(f"a design must write with WLB at {write_v * 1000:.0f} mV")
    found = search.branch_and_bound(fits, peer_leak, candidates, log=log, write_v=write_v)
    best_any = search.choose(found)
    log("the same, standby WLB at VDD")
    found_vdd = search.branch_and_bound(fits, peer_leak, [c for c in candidates if c[2].wlb_offset == 0], log=log,
                                       write_v=write_v)
    best_vdd = search.choose(found_vdd) if found_vdd else None
    best = search.choose_bias(fits, best_any, best_vdd, peer_leak, target, lim["hold_snm"][1] / 1000)
    rail = search.rail_ratio(fits, best_any, peer_leak)
    log(f"best over all offsets: ratio {rail:.2f} with its rail {search.RAIL_ERROR * 1000:.0f} mV off")
    chosen = choose_pr(fits, best.s, best.bias)
    log(f"chosen PG {dev(chosen.pg)} PD {dev(chosen.pd)} PR {dev(chosen.pr)}, offset {best.bias.wlb_offset} V")

    # the offset each hold point would need, for the chosen cell
    tracking = pool_map(_offset, [(chosen, pt) for pt in conditions.HOLD_POINTS + conditions.HOLD_MID])
    offset_all = max((o for _, o in tracking if o is not None), default=None)

    # the attempts and the faults, each evaluated in full
    start = sizes.START_5TA
    offset_design = replace(best_any.s, pr=chosen.pr)
    designs = [(start, Bias(), peer, None), (chosen, best.bias, peer, None),
               (offset_design, best_any.bias, peer, None),
               (chosen, Bias(wlb_offset=offset_all or 0.0), peer, None), (chosen, Bias(grounds="diode"), peer, None),
               (replace(chosen, pd=Dev(420, chosen.pd.l)), best.bias, peer, None), (chosen, best.bias, peer, 1000)]
    log("evaluating the attempts and the faults")
    ev = pool_map(_evaluate, designs)
    points = conditions.HOLD_POINTS[:2] if a.quick else conditions.HOLD_POINTS
    few = (Point("tt", 1.8, 25), Point("sf", 1.62, -40))
    jobs = [(chosen, best.bias, pt, op) for pt in points for op in ("write1", "write0")]
    others = (0, 2, 3, 4)
    for k in others:
        jobs += [(designs[k][0], designs[k][1], pt, op) for pt in few for op in ("write1", "write0")]
    log(f"{len(jobs)} column-disturb transients")
    results = pool_map(_disturb, jobs)
    n = 2 * len(points)
    parts = [(1, results[:n])] + [(k, results[n + 4 * i:n + 4 * i + 4]) for i, k in enumerate(others)]
    for k, part in parts:
        ev[k]["column_disturb_all"] = dict(part)
        ev[k]["column_disturb"] = transient.worst_disturb(dict(part))

    state = {"fits": fits.meta.get("generator"), "commit": run_commit, "elapsed_s": round(time.time() - started),
             "peer": peer, "peer_leak": peer_leak, "peer_read": peer_read, "peer_write": peer_write,
             "found": found, "found_vdd": found_vdd, "best_any": best_any, "best_vdd": best_vdd, "rail": rail,
             "candidates": candidates, "target": target, "best": best, "chosen": chosen,
             "tracking": tracking, "offset_all": offset_all, "ev": ev, "lim": lim,
             "quick": a.quick, "grid": (len(pg_sizes), len(pd_sizes), len(OFFSETS)), "write_v": write_v}
    with open(saved, "wb") as f:
        pickle.dump(state, f)
    finish(state, fits, a, saved, started)


def finish(state, fits, a, saved, started):
    log("ngspice second simulation")
    state["sim"], state["model"] = second_simulation(fits, state["chosen"], state["best"].bias, state["peer"],
                                                     state["ev"][1], a.work)
    state["elapsed_s"] = round(time.time() - started) + state.get("elapsed_before", 0)
    with open(saved, "wb") as f:
        pickle.dump(state, f)
    write_docs(state, a.out, a.attempts)
    log(f"wrote {a.out} and {a.attempts}")


def second_simulation(fits, chosen, bias, peer, e, work):
    tt, sf = Point("tt", 1.8, 25), Point("sf", 1.62, -40)
    sim = {
        "hold_tt": min(crosscheck.hold(chosen, tt, os.path.join(work, "x_hold_tt"), bias)) * 1000,
        "hold_sf": min(crosscheck.hold(chosen, sf, os.path.join(work, "x_hold_sf"), bias)) * 1000,
        "leak5": max(crosscheck.leak_5ta(chosen, conditions.LEAK_POINT, os.path.join(work, f"x_leak_{q}"), q, bias)
                     for q in (False, True)) * 1e12,
        "leak6": crosscheck.leak_6t(peer, conditions.LEAK_POINT, os.path.join(work, "x_leak6")) * 1e12,
        "trip": min(crosscheck.write_trip(chosen, conditions.WRITE_MARGIN_POINT, os.path.join(work, f"x_trip_{op}"), op)
                    for op in ("write0", "write1")) * 1000,
        "read": crosscheck.read_current(chosen, conditions.READ_POINT, os.path.join(work, "x_read")) * 1e6,
    }
    # one write beside one victim, in ns and in mV of the victim's dip
    wt = conditions.WRITE_TIME_POINT
    model_writes = {}
    for op in ("write0", "write1"):
        v = crosscheck.write_time(chosen, wt, os.path.join(work, f"x_write_{op}"), op, bias=bias)
        h = transient.column_transient(fits, chosen, wt, writes=1, op=op, rows=2, bias=bias)
        sim[f"time_{op}"], model_writes[f"time_{op}"] = v["time"] * 1e9, h["time"] * 1e9
        sim[f"dip_{op}"] = (wt.vdd - v["victim_margin"]) * 1000
        model_writes[f"dip_{op}"] = (wt.vdd - h["victim_margin"]) * 1000
    hold_tt = e["hold"].get(tt) or halfcell.hold(fits, chosen, tt, bias)
    model = {"hold_tt": hold_tt["snm"] * 1000, "hold_sf": e["hold"][sf]["snm"] * 1000,
             "leak5": e["leak_5ta_pa"], "leak6": e["leak_6t_pa"], "trip": e["write_margin"], "read": e["read_current"]}
    model.update(model_writes)
    return sim, model


def write_docs(st, out, attempts):
    os.makedirs(os.path.dirname(attempts), exist_ok=True)
    with open(out, "w") as f:
        f.write(render_study(st))
    with open(attempts, "w") as f:
        f.write(render_attempts(st))


if __name__ == "__main__":
    main()
