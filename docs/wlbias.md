# Standby WLB bias generator

The 5TA cell holds its '1' only by the leakage of its pfet access device (PG) against the off
driver (PD). Where the pfet is slow against the nfet, at the kit's sf section and at cold, no
fixed standby WLB level gives 150 mV of hold without raising the standby current at tt, 1.8 V,
25 C far past the leakage row (docs/sizing.md, docs/attempts/hold_snm.md). The generator lowers
the idle word-line level VWLB below VDD only where the cell needs it. This page covers the
schematic study: six designs, their offsets at the 50 hold points against the offset each
point needs, their spread over mismatch, and bench hold on the extracted cell at the chosen
design's levels. The generator is not drawn yet, the active-mode buffer and the mode pin are not
designed yet, no design is solved at -40 C, and the chosen design's loop is not stable: after
power up it oscillates at sf, 1.62 V at -40, 0 and 25 C (The cold points, and the loop in time).

The SPICE of all six designs is `cells/wlbias.spice` (ports VDD, VSS, VWLB). The figures are
in docs/wlbias_runs.md, written by `make wlbias` (scripts/wlbias_study.py).

## Design F (`wlbias`)

| device | count | W/L (um) | role |
|---|---|---|---|
| PGR | 32 | 1/0.18 pfet, gate VWLB | replica PG, source VDD, drain X |
| PDR | 32 | 1/0.18 nfet, gate VB | replica PD, drain X |
| ST0 to ST17 | 18 units of 4 fingers | 2/0.18 pfet, diode, each unit in its own well | supply divider; VB is its lowest node, VDD / 18 |
| PI | 1 | 0.42/0.5 pfet, gate X | sense, pulls Z up when X falls |
| NL | 4 | 1/0.18 nfet, gate VSS | leakage load of Z |
| PU | 1 | 0.42/0.5 pfet, gate Z | pull-up switch of VWLB |
| ND | 4 | 1/0.18 nfet, gate VSS | leakage pull-down of VWLB |
| C1 | | 2 pF | VWLB to VSS |

F is design D with two changes, both against mismatch (Mismatch, below): each divider unit is
four 2/0.18 fingers instead of one 1/0.18 device, and the replica has 32 pairs instead of 8. The
loop, the sense and the output are D's, and so are its nominal offsets within 0.7 mV at every
resolved point.

X is a replica of the cell's '1' node. The cell's half-cell is an nfet inverter loaded by PG
leakage, and its trip sits about n vT ln(I_PG / I_PD,off) above ground (docs/sizing.md, What
sets the hold margin). The hold margin follows that trip, and the margin asked for is a voltage.
So the replica PDs have their gates at a fixed voltage VB rather than at VSS, and the loop lowers
VWLB until the replica PGs carry what a PD carries at VB. That puts the replica's trip at VB at
every process and temperature. A ratio of replica widths N instead would put it at n vT ln N,
which rises with temperature while the need falls with it (designs A and B below).

VB comes from 18 equal diode-connected pfet units in series from VDD to VSS, each with its body on
its own source. Equal units carrying one current share the supply equally at any process and
temperature, so VB = VDD / 18: 90 mV at 1.62 V and 100 mV at 1.8 V.

The sense compares X with a level near VDD. While X is high, PI is off, the four NL devices hold
Z low, PU is on and VWLB sits at VDD within microvolts: that is the clamp that the leakage row
needs at tt, 25 C. When the replica PDs win, X falls, PI lifts Z, PU starves, and the four
leakage pull-downs and the idle drivers' off pull-downs lower VWLB until the replica PGs pull X
back up. The sense trips where PI's current, rising as X falls, overtakes the NL devices'
leakage, which puts the trip n vT ln(I_NL / I_PI,off) below VDD. Requiring the replica's '1' near VDD, and not only above the
half-way point, is what the cell needs at cold: there the PG's channel leaks so little that the
'1' node droops until gate-induced drain leakage holds it (docs/sizing.md), and a replica
sensed at half way (design C) would read that drooped node as held. Every current in the sense is a
leakage, so a half-way X costs picoamperes, where design C's inverter drew 66 nA.

X, Z and VWLB are all high-impedance nodes, so the loop's gain is the product of three
leakage-loaded stages, and VWLB's 2 pF with the rail is the slow pole.

### Hand analysis

With X at half the supply, both replicas are past a few vT of drain voltage, and the loop
settles where 32 I_PG(VDD - VWLB) = 32 I_PD(VB). `wlbias.hand_offset` solves that on the device
fits (snetile/model/data/device_fits.json): 81 mV at sf, 1.62 V, 25 C and 147 mV at sf, 1.62 V,
-40 C, the same for D and F, whose replica ratio is one. The hand sum of the off-currents in the
clamp, `wlbias.hand_standby`, is 13.7 pA for F at tt, 1.8 V, 25 C (replica PDs, the divider's
four 2/0.18 fingers, the four leakage pull-downs and the drivers) and 6.0 pA for D.
tests/test_wlbias.py holds F's simulated offset at sf, 1.62 V, 25 C (126.7 mV) and its simulated
standby current at tt, 1.8 V, 25 C (11.75 pA) each within a factor of 2 of these. In this kit a
2/0.18 pfet leaks less than a 1/0.18 one at the same bias (the device fits give 1.36 against
3.06 pA at 100 mV of gate and drain, tt, 25 C), so F's divider of four 2/0.18 fingers a unit
draws 5.4 pA by the fits, not eight times D's 3.1 pA.

## Figures

From `scripts/wlbias_study.py --designs wlbias_d,wlbias --hold` on commit a06661b
(docs/wlbias_runs.md gives every point, D's and F's, and both second solutions); its point and
sample decks were solved on the same netlists just before that commit and read again with
`--reuse`, which takes a run only where its deck is unchanged, and bench hold ran again. At tt, 1.8 V, 25 C design F gives no
offset and draws 11.75 pA with its 16 idle drivers, against the hand sum of 13.7 pA. With the
sizing study's schematic cell (3.06 pA at no offset, 12.73 pA for the 6T peer, docs/sizing.md)
the array's ratio is 4.10 against 3. The ratio is not yet measured on the extracted block,
because the leakage bench is not built.

Offsets at the points that need one, as drawn, against the table's need, and bench hold on the
extracted one-cell block at F's levels (`signoff sim signoff/sram5ta.toml hold --at
wlb_standby=LEVEL`):

| point | needed (mV) | design F (mV) | hold at F's level (mV) | with WLB at VDD (mV) |
|---|---|---|---|---|
| sf 1.62 V 0 C | 140 | 150.9 | 156.90 | 59.1 |
| sf 1.62 V 25 C | 120 | 126.7 | 156.58 | 67.1 |
| sf 1.62 V 50 C | 100 | 103.4 | 156.64 | 82.6 |
| sf 1.62 V 125 C | 40 | 33.6 | 155.02 | 132.3 |
| sf 1.8 V 0 C | 140 | 166.4 | 175.26 | |
| sf 1.8 V 25 C | 120 | 142.8 | 175.05 | |
| sf 1.8 V 50 C | 100 | 119.7 | 174.94 | |
| sf 1.8 V 125 C | 20 | 51.0 | 173.21 | |
| ss 1.62 V 0 C | 40 | 31.1 | 152.29 | 128.6 |
| ss 1.62 V 25 C | 20 | 7.8 | 153.08 | 146.6 |
| ss 1.8 V 0 C | 20 | 45.6 | 168.85 | |
| ss 1.8 V 25 C | 0 | 22.7 | 169.74 | |
| tt 1.8 V 0 C | 0 | 15.5 | 184.50 | |
| every -40 C point | 0 to 180 | not solved | | |

Every sf and ss point of 0 to 125 C holds at least 152.2 mV at F's levels, so the nine points of
the project's mid-temperature row that missed 150 mV with WLB at VDD (docs/hold_pvt.md) meet it
at F's levels, and so do the 125 C points of hold_snm. These levels are the loop's DC balance;
at sf, 1.62 V, 0 and 25 C the rail does not stay there after power up but oscillates around it
(The cold points, and the loop in time), so they show what the level would give, not that F
gives it. The table's need is coarse (10 mV steps on
the schematic cell), which is why F meets 150 mV at ss 1.62 V 0 and 25 C and sf 1.62 V 125 C
with less than it. Design D's levels, within 0.7 mV of F's, gave 152.13 to 175.05 mV on bench
hold with the column on commit 92cbe04.

### Mismatch

One generator biases the whole array, so its spread counts as one draw for every cell. Each
sample is a deck of its own with one copy of the generator and `.option seed` set to 1 to 40
(the 40-copy deck of the last study took 11 minutes for D and did not finish in 15 for larger
dividers). The samples are drawn without the drivers.

| design | mean (mV) | sigma (mV) | mean + 3 sigma (mV) | array ratio there |
|---|---|---|---|---|
| D | 5.4 | 9.9 | 35.2 | 1.68 |
| F | 1.0 | 2.2 | 7.6 | 3.38 |

The cell's standby current rises 1.67 times per 20 mV of offset (the sizing study's figure), so
F's array ratio at mean + 3 sigma is 3.38 against the project's 3 (wlbias_leakage_3sigma), with
the schematic cell; D's is 1.68. The spread is one-sided at tt, since the clamp holds VWLB at VDD
for every sample whose loop would ask for less than no offset.

Where D's spread comes from (docs/probes/wlbias-mismatch/report.md): VB is the first divider
unit's share, so its error is that unit's threshold error less the mean of all 18, about the
threshold sigma of one 1/0.18 pfet, 11.8 mV; the replica adds the sigma of the mean of 8 pfets
and of 8 nfets (11.8 and 17.7 mV for one device). 32 replica pairs alone left the spread as it
was, because the divider dominates; divider units of 8 um cut it by half, and with 32 pairs by
three quarters. Four 2/0.18 fingers a unit give the same area as one 8/0.18 and can be summed from
the device fits, which hold pfets up to 2 um wide.

The spread at sf, 1.62 V, -40 C, which wlbias_hold_3sigma needs, is not solved, for the reason
that follows.

## The cold points, and the loop in time

At -40 C the replica and the divider carry femtoamperes. An operating point found from nodesets
alone failed there: ngspice's gmin and source stepping gave up, and its fallback, a transient
operating point, stopped far from the solution (the divider's lowest node at 0.20 V against its
0.090 V share, and the replica PDs' current a hundred times the replica PGs' at the same node).
So every point deck solves 25 C first and walks in temperature, 1 C a step down and 5 C a step
up, each point starting from the last (`itl2=5000`). The study solves each deck three ways, as
drawn at gmin = abstol = 1e-20, as drawn at 1e-22, and with every transistor multiplied by 1000
(m=1000, which leaves the voltages and scales every current, and which the kit's mismatch would
divide by the square root of the multiplier, so it serves the nominal only). A point is
resolved where the three agree within 2 mV.

The walks below 0 C did not finish within ngspice's 15 minutes in the study, so `make wlbias`
walks to 0 C only and prints every -40 C point as not solved. docs/probes/wlbias-cold walks the
same netlist to -40 C at sf, 1.62 V, where 180 mV is needed, one degree a step, as drawn and
multiplied, with and without the extra steps `itl1=5000 gminsteps=1000 srcsteps=1000 noopiter`.
The four walks agree within 0.1 mV down to 0 C and end at 28.8, -1.1, 222.5 and -1.0 mV. Earlier
exploration runs of the same netlist, outside the repository, ended at 182.0 to 182.7 mV there
with the extra steps in all three forms, and at ss, 1.62 V, -40 C at 940 to 951 mV with them
and -0.9 mV without. So at -40 C design D either has more than one operating point or the
solver does not hold one. (docs/probes/wlbias-cold/probe.py now names D as `wlbias_d`.)

docs/probes/wlbias-cold/powerup.py powers the designs up from 0 V with their drivers and follows
them in time (docs/probes/wlbias-cold/powerup.md, commit c673e5a): D and F at sf, 1.62 V,
-40 C for 60 s, and F at sf, 1.62 V, 0, 25 and 125 C and at sf, 1.8 V, 25 C. All six run to
their end without a solver stop (with VSS as the ground node itself; in the probe's first form,
commit 63bad8e, a VSS source stopped the runs on its branch current after 20.7 s for D and 28 ms
for F).

| design | point | DC offset (mV) | offset over the last quarter of the run (mV) | |
|---|---|---|---|---|
| D | sf 1.62 V -40 C | not solved | 0.4 to 291.5 | oscillates |
| F | sf 1.62 V -40 C | not solved | 19.3 to 322.3 | oscillates |
| F | sf 1.62 V 0 C | 150.9 | -3.7 to 252.1 | oscillates |
| F | sf 1.62 V 25 C | 126.7 | -6.0 to 205.1 | oscillates |
| F | sf 1.8 V 25 C | 142.8 | 143.2 | settled, after ringing for about 20 s |
| F | sf 1.62 V 125 C | 33.6 | 34.0 | settled |

So F's loop is not stable. Where it settles, it settles within 0.4 mV of the study's DC offset;
at sf, 1.62 V it oscillates at 0 and 25 C as at -40 C, between about VDD and 200 to 320 mV below
it, around the DC level, which is therefore an unstable balance there and not the rail's level.
The hold figures at F's levels in Figures above are DC figures at that balance. At -40 C the
oscillation is a relaxation: the offset climbs at 27 mV/s from a few millivolts to 300 to 415 mV,
well past the 180 mV needed, and snaps back within a second, every 15 s (D at 18.4, 33.6 and
48.6 s; F at 19.4, 34.8 and 49.5 s: the report's form at commit 2945954 lists these times, from
the same decks). At 0 and 25 C the rail falls 30 and 220 times as fast, and in the runs'
waveforms (build/probe-wlbias-powerup) the swings come every few tenths of a second.

The mechanism is the loop's speed, not the solver. At -40 C the rail's only pull-down is
leakage (its four pull-downs and the drivers' off nfets), so VWLB falls at 27 mV/s. In the runs'
waveforms (build/probe-wlbias-powerup) X answers through the replica's femtoampere currents and
Z through the sense's leakage, each in seconds: by the time Z has fallen far enough to turn PU on, the rail has passed the level the replica
asks for, and PU, a strong device once on, pulls it back to VDD at once. VB moved with the
swing (from 0 to 0.305 V against its 0.090 V share), pushed through the replica PDs' gate
capacitance by X's swing, since it too is held by femtoamperes. A regulator here needs the rail
to be the slowest node by far, or the sense and replica nodes to carry more current at cold, a
weak pull-up instead of a switch, and VB held by a capacitor; none of that is drawn yet. What the
cell sees is a standby WLB swinging between VDD and 400 mV below it; whether it holds through
that is not measured.

Three changes to F were powered up the same way in exploration runs outside the repository (the
probe's deck with F's netlist edited, 60 s each). A weak pull-up (PU 0.42/4 instead of 0.42/0.5)
still oscillated, with a period of 27 s (snaps at 29.2 and 56.5 s) instead of 15 s. A faster
sense (32 NL devices and PI 3.36/0.5, eight times the leakage on both sides of Z) never turned PU
back on: the offset ran to 966 mV by 60 s, with the weak pull-up too (792 mV). Adding 1 pF on VB
stopped the solver after 4.3 s. None is a design; they show that a change of speed alone moves the
period but not the behaviour. A hand estimate says why: the rail integrates, and at the 54 fA
its leakage draws (27 mV/s into 2 pF) PU's subthreshold transconductance is about 2 pS
(I / n vT), so with the gains of X and Z in front of it the loop's crossover lies far above the
poles of X and Z, which answer in seconds. A loop of this kind needs its gain cut by orders of
magnitude or a rail far slower than its sense.

## Designs tried

Every design is in `cells/wlbias.spice`. Designs A, B, C and E, and D with a 20-unit divider,
were solved point by point from nodesets in the run of `make wlbias` on commit d6d6e81
(docs/wlbias_runs.md at commit e09c7bf), before the temperature walk: their cold points are
unresolved or wrong there, so their figures below are for 0 C and up. Their 40-sample spreads were drawn with the seed in .spiceinit, which two runs of the same deck did not repeat, so each is one draw that cannot be rerun.

| design | offset at tt 1.8 V 25 C | standby at tt 1.8 V 25 C | 40 samples at tt 1.8 V 25 C: mean, sigma | warm points |
|---|---|---|---|---|
| A: one replica PG against 20 replica PDs at VSS, diode clamp (the review's probe) | 11.7 mV | 8.0 pA | 14.6, 6.9 mV | meets every warm need; 114 mV at sf 1.62 V 125 C against 40 |
| B: 8 replica PGs against 32 replica PDs of 1/0.15 at VSS, switched clamp | 0 | 1454 pA | 0, 0 | short at every sf point (128, 104, 80, 21 mV at 1.62 V) and at ss |
| C: replica PDs at VB = 2 VDD / 23, inverter sense, switched clamp | 0 | 66480 pA | 1.0, 3.0 mV | bench hold 151.4 to 169.4 mV at its levels (below) |
| D, 20 units: replica PDs at VB = VDD / 20, leakage-loaded sense | 0 | 3.5 pA | 0.8, 2.4 mV | bench hold 144.5 mV at ss 1.62 V 0 C and 147.6 to 149.0 mV at sf 1.62 V |
| E: as D with a matched-pfet comparator against VDD less 2 VDD / 20 | 0 | 15.9 pA | 1.6, 4.1 mV | short at ss 1.62 V 0 and 25 C and sf 1.62 V 125 C |
| D: replica PDs at VB = VDD / 18, leakage-loaded sense (the chosen design of the last study) | 0 | 4.66 pA | 5.4, 9.9 mV (one deck a sample, seeds 1 to 40) | bench hold with the column 152.13 to 175.05 mV at its levels (commit 92cbe04) |

A follows the review's six-device form. Its diode clamp leaves 11.7 mV at tt, 1.8 V, 25 C, and
its offset rises with temperature at sf, because a width ratio N sets n vT ln N. B replaces the
diode by a switch that clamps VWLB at VDD, and takes the replica's extra pull-down from the
shorter PD's lower threshold; it tracks part of sf and none of ss, because the short device's
advantage shrinks at ss, and its 32 short PDs leak 1.45 nA. C puts a voltage on the replica PDs'
gates and tracks both sections, but its sense is a plain inverter whose input sits half way in
the clamp. D keeps C's replica and senses X near VDD with leakage-only devices; its divider's
mismatch put the array's ratio at mean + 3 sigma at 1.68, which F mends. E compares X
with a divider tap through matched pfets, so that the sense level does not depend on the ratio
of pfet to nfet leakage, and costs 16 pA.

Bench hold at design C's levels, from the exploration runs of the same netlist without its
drivers, which agree with the study's offsets within 1 mV (each row one `signoff sim
signoff/sram5ta.toml hold --corner P --at vdd=V --at temp=T --at wlb_standby=LEVEL --samples 0
-j 1` on the blocks of commit 1dc3f82, the cell and the 16-row column):

| point | WLB (V) | hold (mV) |
|---|---|---|
| sf 1.62 V 0 C | 1.4760 | 151.74 |
| sf 1.62 V 25 C | 1.4999 | 151.68 |
| sf 1.62 V 50 C | 1.5234 | 151.68 |
| sf 1.62 V 125 C | 1.5916 | 151.44 |
| sf 1.8 V 0 C | 1.6414 | 169.42 |
| sf 1.8 V 25 C | 1.6649 | 169.41 |
| sf 1.8 V 50 C | 1.6882 | 169.23 |
| sf 1.8 V 125 C | 1.7555 | 168.78 |
| ss 1.62 V 0 C | 1.5872 | 153.69 |
| ss 1.62 V 25 C | 1.6110 | 154.10 |
| tt 1.62 V -40 C | 1.5961 | 152.43 |

With WLB at VDD the same bench gives 59.1 mV at sf, 1.62 V, 0 C (docs/hold_pvt.md). These runs
show that the replica with a voltage on its PDs' gates tracks what the extracted cell needs: C
meets 150 mV even where it gives less than the offset table's need (sf 1.62 V 125 C, ss 1.62 V
0 and 25 C), since the table was found on the schematic in 10 mV steps. D with a 20-unit divider
gave 5 to 12 mV less than C at those points and missed by 1 to 6 mV, which is why D now divides
by 18.

## What stays open

- The loop's stability: after power up F oscillates at sf, 1.62 V at -40, 0 and 25 C and
  settles only at sf, 1.8 V, 25 C and sf, 1.62 V, 125 C of the points run (above); no other
  point is run in time.
- hold_snm at its -40 C points, and wlbias_hold_3sigma: F's cold operating point is not solved,
  and it does not settle there.
- wlbias_leakage_3sigma: 3.38 at F's mean + 3 sigma with the schematic cell, met there; it is
  not measured with the extracted cell, because the leakage bench is not built.
- leakage_ratio_array: 4.10 with the schematic cell's current; the extracted cell's current at
  the generated level needs the leakage bench.
- The active-mode buffer, the mode pin and the mode bench (power up, the change to standby, 16
  writes), the generator's layout, and the benches of the specification's rows in signoff.

## Runs and time

`make wlbias` runs 15 point decks of design F (5 sections, 3 solver settings, each walked from
25 C down to 0 C and up to 125 C at both supplies, with the 16 idle drivers), 40 mismatch decks
of one copy at tt, 1.8 V, 25 C, and bench hold on the one-cell block at F's level at every
resolved point with an offset over 0.5 mV (13 points). `python scripts/wlbias_study.py --designs
wlbias_d,wlbias --hold --jobs 4` solved D and F in 16 minutes on 4 cores. `--designs
wlbias_a,wlbias_b,wlbias_c,wlbias_d,wlbias_e,wlbias` solves every design. None of this runs in CI. The idle drivers are inverters with a 1.68/0.15 pull-up whose source is
VWLB and a 0.84/0.15 pull-down that is off; the datasheet will give that size as the limit for
the drivers outside the macro.
