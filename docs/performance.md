# CI's time by part

The compiler's own time is in docs/compile_speed.md (`make speed`).

## One CI run on two cores

`.ci/run` on a clean clone of commit 598481d with an empty HOME, pinned to two
cores (`taskset -c 0,1 bash .ci/run`) of an 8-core machine with nothing else
running, each line of its output time-stamped. It passed in 3207 s (53.5 min).
Beside it, the same run on commit 7133ea1, before this change, with other
simulations on the machine's other six cores: 3095 s. The closing run of stop 21
on commit 7133ea1 took 2541 s on another machine of the same kind, so the
same run differs by a fifth or more between machines. The times of the parts
are those that the log prints (pytest and signoff give their own), and a bench's
runs are timed from the file times of each run folder under
build/signoff/sram5ta/spec, from its deck to its post.log; signoff runs two at a
time, so the runs of a bench add up to about twice the wall time that they take.

| part | what runs | 598481d, alone (s) | 7133ea1, beside other jobs (s) |
|---|---|---|---|
| set-up | .venv and pip | 15 | 14 |
| make blocks | five blocks | 1 | 1 |
| pytest | 539 tests and 2 listed misses (7133ea1: 501) | 304 | 317 |
| drc, lvs | five blocks each, side by side | 10 | 10 |
| pex | five blocks | 50 | 54 |
| spec | 112 runs | 1752 | 1684 |
| faults | five, side by side | 1134 | 1078 |
| the open list | cat signoff/pending | 0 | 0 |
| whole | | 3207 | 3095 |

Inside spec (598481d):

| bench | runs | run time, summed (s) | longest run (s) |
|---|---|---|---|
| hold | 110: hold_snm 20, hold_snm_mid 30, the crossing rows 20, 40 mismatch samples at tt | 3403 | 154 (ss, 1.8 V, -40 C) |
| of which at -40 and -20 C | 18 | 1163 | 154 |
| of which mismatch samples | 40 | 1059 | 32 |
| of which the other points | 52 | 1181 | 43 |
| ncurve | 1 | 8 | 8 |
| retention | 1 command of 11 ngspice steps | 14 | 14 |

The faults (598481d), which signoff runs side by side:

| fault | what runs | time (s) |
|---|---|---|
| pd_min_hold | make blocks on the patched copy, extraction, and hold at the 20 points of hold_snm | 1133 |
| flip_drc | make blocks and drc | 10 |
| strap_removed | make blocks and drc | 9 |
| gnd_short | make blocks and lvs | 7 |
| flip_lvs | make blocks and lvs | 6 |

The points of hold_snm at -40 C, patched against clean (seconds of one run, 598481d):

| process | 1.62 V, pd_min_hold | 1.62 V, spec | 1.8 V, pd_min_hold | 1.8 V, spec |
|---|---|---|---|---|
| ss | 471 | 122 | 470 | 154 |
| sf | 178 | 64 | 178 | 63 |
| ff | 148 | 25 | 148 | 27 |
| tt | 114 | 153 | 115 | 43 |
| fs | 41 | 25 | 42 | 24 |

Its points at 125 C take about 33 s each, against 15 to 19 s in spec.

So bench hold is nearly all of CI's simulation: about 28 of spec's 29 minutes and
all of the faults' 19. Its 18 runs at -40 and -20 C cost as much as its 52
warmer ones, and its 40 mismatch samples as much again. Against the plan's
budgets (the plan, section 9, Budgets), pytest is at its 5 minutes, spec (29 min)
over its 25, the faults (19 min) over their 10 and the whole sign-off (49 min)
over its 45, and the whole run leaves 6.5 of its 60 minutes. The pattern test
(about 5 minutes on one core for each of three conditions, by the same table),
the write and read benches, the 6T peer and the bias generator are still to come
inside CI, so they do not fit until bench hold costs less or runs fewer points.

The tables above are from before commit 63bad8e. Since then bench hold draws the one
cell alone for hold_snm, its 40 mismatch samples, the crossing rows and the fault
pd_min_hold, and bench holdcol draws the cell beside the column for hold_snm_mid's 30
points only (docs/benches.md, The column): one point of the cell alone took 2.6 s in
ngspice at tt, 1.8 V, 25 C against 22.4 s beside the column. pytest runs in two workers,
a test file each.

Bench raw (docs/benches.md, Read after writes) adds 20 runs to spec, one for each
point of read_after_writes; read_after_writes_1 and read_after_writes_settle read the
same runs. A run covers 322 ns of the extracted 16-row column, two passes of 28 writes
and 4 reads, at a 20 ps step limit. In `signoff sim signoff/sram5ta.toml raw --samples 0
-j 5` on commit bb2f497, on an 8-core machine beside two other simulations, a run took
176 to 233 s, 4098 s in all. The one-pass bench before it covered 167 ns, and its runs
took 100 to 165 s.

`.ci/run` on a clean clone of commit 2465b45, the first with the two-pass bench, with an
empty HOME and pinned to two cores (`taskset -c 0,1`) of the same machine with nothing else
running, passed in 2859 s (47.7 min): pytest 300 s, drc, lvs and pex 18 s, spec 2436 s, the
faults 98 s. In spec a run of bench raw took 167 to 240 s. The same run on commit a5a09fe,
with the one-pass bench, took 2409 s.

## Cold points

The cold runs of bench hold are slow because nearly every point of every sweep
fails ngspice's direct Newton iteration and is solved by gmin stepping, and the
first point of each sweep fails gmin and source stepping both and is solved by
the transient fallback (docs/benches.md, Cold points). The deck of the CI run's
slowest kind of point, ss, 1.8 V, -40 C (from `signoff sim signoff/sram5ta.toml
hold --corner ss --at vdd=1.8 --at temp=-40 --samples 0 -j 1` on commit
7133ea1), was run again by `ngspice -b` alone with each setting below, six at a
time, each pinned to a core of its own:

| setting | time (s) | against the default | snm_mv (mV) |
|---|---|---|---|
| the default | 149.6 | | 162.331 |
| vntol=1e-5 | 120.5 | -19% | 162.331 |
| optran 1 1 0 100n 10u 0 (no source stepping) | 139.5 | -7% | 162.331 |
| itl2=100 | 140.2 | -6% | 162.332 |
| gminfactor=100 | 164.2 | +10% | 162.330 |
| gminfactor=3 | 217.8 | +46% | 162.335 |

Earlier runs of the same deck, three or four at a time and not pinned, so
slower in all:

| setting | time (s) | against the default run beside it | snm_mv (mV) |
|---|---|---|---|
| itl2=200, itl1=500 | 309.7 | +95% (159.2) | |
| itl2=1000, itl1=1000 | stopped after 11 minutes | | |
| itl2=10 | stopped: its first sweep took 66.8 s against 50.7 s | | |
| itl2=5 | stopped with itl2=10 | | |
| optran 1 0 0 100n 10u 0 (no gmin or source stepping) | 432.7 | +187% (151.0, without source stepping) | |
| optran 0 0 0 100n 10u 0 (the transient fallback at every point) | 138.2 | -8% (151.0, without source stepping) | 123.307 |
| vntol=1e-4 | 116.2 | -22% (149.2) | 162.331 |

The transient fallback at every point moves the figure by 39 mV, since its 10 us
of transient do not settle nodes held by femtoamperes. Every other setting keeps
each lobe at ss, 1.8 V, -40 C within 0.004 mV.

The settings that save time were then run at tt, 1.62 V, -40 C, the CI run's
slowest point, on the deck of the same kind of run there, five at a time, each
on a core of its own:

| setting | time (s) | snm_mv (mV) | lesser lobe |
|---|---|---|---|
| the default | 139.9 | 145.626 | the column's, Q high |
| optran 1 1 0 (no source stepping) | 131.3 | 142.995 | the cell's, Q low |
| itl2=100 | 135.2 | 145.980 | the cell's, Q low |
| no source stepping and itl2=100 | 122.8 | 142.995 | the cell's, Q low |
| vntol=1e-5 (run earlier, beside the default at 144.3 s) | 130.6 | 142.996 | the cell's, Q low |

At ss, 1.8 V, -40 C no source stepping and itl2=100 together took 132.0 s and
gave 162.332 mV.

No setting was found that keeps every figure within 0.1 mV. Each one that saves
time moves tt, 1.62 V, -40 C by 0.35 to 2.63 mV and changes which lobe is the
lesser there: the figure at that point depends on the path that the solver takes
by about the 3 mV of numerical doubt that docs/benches.md (Cold points) gives the
cold points of tt and ss, so no change of the solver's path can hold it within
0.1 mV. Since no setting passed at that one point, `make hold-pvt` was not run
with any of them, and the bench keeps ngspice's defaults. The savings on offer
were 6 to 19% of a cold run. Larger cuts would change what the bench solves
(fewer sweep points, or the column's cells not left free), which moves figures by
design; none was tried.
