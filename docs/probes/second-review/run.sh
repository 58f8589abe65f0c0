#!/bin/sh
# Runs the second-review probes one at a time (one ngspice thread each). The decks
# are copied to build/probe-second-review/ at the top of the repository and run there;
# logs and data land in its out/ (never committed). Needs ngspice on PATH and $PDK_ROOT.
# usage: docs/probes/second-review/run.sh [case1|case2|case2long|all]   (default all)
# A deck whose log shows an aborted analysis or an error is reported as PROBE FAILED.
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../../build/probe-second-review"
: "${PDK_ROOT:?set PDK_ROOT to the folder holding sky130A}"
mkdir -p "$work/out"
python3 "$here/gen_decks.py"
python3 "$here/snm.py" --selftest
cp "$here"/*.cir "$here/bit5ta.inc" "$work/"
cd "$work"
what="${1:-all}"
run() {  # run DECK: ngspice batch, log to out/DECK.log, wall time appended
    d="$1"; log="out/${d%.cir}.log"
    echo "ngspice -b $d > $log"
    start=$(date +%s)
    rc=0; ngspice -b "$d" > "$log" 2>&1 || rc=$?
    echo "wall_s = $(( $(date +%s) - start ))" >> "$log"
    [ "$rc" = 0 ] || echo "ngspice exit status $rc" >> "$log"
    grep -E '^(===|col |[0-9]+ [0-9]+ |wall_s)' "$log" || true
    if grep -q -E 'Timestep too small|simulation\(s\) aborted|^Error|^ngspice exit status' "$log"; then
        echo "PROBE FAILED: $d did not run to its end (see $log); its figures are void"
    fi
}
if [ "$what" = case1 ] || [ "$what" = all ]; then
    for c in tt_25c tt_125c sf_m40c; do
        run "case1_$c.cir"
        python3 "$here/snm.py" out/case1_${c}_bfly*_gmin*.txt | tee "out/case1_${c}_snm.txt"
    done
    for c in tt_25c sf_m40c; do
        run "case1_hold_tran_$c.cir"
    done
fi
if [ "$what" = case2 ] || [ "$what" = all ]; then
    for c in tt_25c_q0 sf_m40c_q0 sf_m40c_q1 ss_125c_q0; do
        run "case2_$c.cir"
    done
fi
if [ "$what" = case2long ] || [ "$what" = all ]; then
    run case2_tt_25c_q0_long.cir
fi
