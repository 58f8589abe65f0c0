# Standby WLB bias generator

The 5TA cell holds its '1' only by the leakage of its pfet access device (PG) against the off
driver (PD). Where the pfet is slow against the nfet, at the kit's sf section and at cold, no
fixed standby WLB level gives 150 mV of hold without raising the standby current at tt, 1.8 V,
25 C far past the leakage row (docs/sizing.md, docs/attempts/hold_snm.md). The generator lowers
the idle word-line level VWLB below VDD only where the cell needs it. This page covers the
schematic study: five designs, their offsets at the 50 hold points against the offset each
point needs, and bench hold on the extracted blocks at the chosen design's levels. The
generator is not drawn yet, and the active-mode buffer and the mode pin are not designed yet.

The SPICE of all five designs is `cells/wlbias.spice` (ports VDD, VSS, VWLB). The figures are
in docs/wlbias_runs.md, written by `make wlbias` (scripts/wlbias_study.py).

## Design D (`wlbias`)

| device | count | W/L (um) | role |
|---|---|---|---|
| PGR | 8 | 1/0.18 pfet, gate VWLB | replica PG, source VDD, drain X |
| PDR | 8 | 1/0.18 nfet, gate VB | replica PD, drain X |
| ST0 to ST17 | 18 | 1/0.18 pfet, diode, own well | supply divider; VB is its lowest node, VDD / 18 |
| PI | 1 | 0.42/0.5 pfet, gate X | sense, pulls Z up when X falls |
| NL | 4 | 1/0.18 nfet, gate VSS | leakage load of Z |
| PU | 1 | 0.42/0.5 pfet, gate Z | pull-up switch of VWLB |
| ND | 4 | 1/0.18 nfet, gate VSS | leakage pull-down of VWLB |
| C1 | | 2 pF | VWLB to VSS |

X is a replica of the cell's '1' node. The cell's half-cell is an nfet inverter loaded by PG
leakage, and its trip sits about n vT ln(I_PG / I_PD,off) above ground (docs/sizing.md, What
sets the hold margin). The hold margin follows that trip, and the margin asked for is a voltage.
So the replica PDs have their gates at a fixed voltage VB rather than at VSS, and the loop lowers
VWLB until the replica PGs carry what a PD carries at VB. That puts the replica's trip at VB at
every process and temperature. A ratio of replica widths N instead would put it at n vT ln N,
which rises with temperature while the need falls with it (designs A and B below).

VB comes from 18 equal diode-connected pfets in series from VDD to VSS, each with its body on
its own source. Equal devices carrying one current share the supply equally at any process and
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
settles where 8 I_PG(VDD - VWLB) = 8 I_PD(VB). `wlbias.hand_offset` solves that on the device
fits (snetile/model/data/device_fits.json): 81 mV at sf, 1.62 V, 25 C and 147 mV at sf, 1.62 V,
-40 C. The hand sum of the off-currents in the clamp, `wlbias.hand_standby`, is 6.0 pA at tt,
1.8 V, 25 C: replica PDs 1.8 pA, divider 3.1 pA, drivers 1.1 pA. tests/test_wlbias.py holds the
simulated offset at sf, 1.62 V, 25 C and the simulated standby current at tt, 1.8 V, 25 C each
within a factor of 2 of these.

## Figures

From `make wlbias` on commit 92cbe04 (docs/wlbias_runs.md gives every point and both second
solutions), with the mismatch deck's seed set by `.option seed` as the next commit does. At
tt, 1.8 V, 25 C design D gives no offset and draws 4.66 pA with its 16 idle drivers, against the hand sum of 6.0 pA. With the sizing study's schematic cell (3.06 pA at no
offset, 12.73 pA for the 6T peer, docs/sizing.md) the array's ratio is 4.14 against 3. The
ratio is not yet measured on the extracted block, because the leakage bench is not built.

Offsets at the points that need one, as drawn, against the table's need:

| point | needed (mV) | design D (mV) | bench hold at D's level (mV) | with WLB at VDD (mV) |
|---|---|---|---|---|
| sf 1.62 V 0 C | 140 | 150.2 | 156.40 | 59.1 |
| sf 1.62 V 25 C | 120 | 126.7 | 156.58 | |
| sf 1.62 V 50 C | 100 | 103.4 | 156.64 | |
| sf 1.62 V 125 C | 40 | 33.6 | 155.02 | |
| sf 1.8 V 0 C | 140 | 165.8 | 174.82 | |
| sf 1.8 V 25 C | 120 | 142.8 | 175.05 | |
| sf 1.8 V 50 C | 100 | 119.7 | 174.94 | |
| sf 1.8 V 125 C | 20 | 51.0 | 173.21 | |
| ss 1.62 V 0 C | 40 | 30.9 | 152.13 | |
| ss 1.62 V 25 C | 20 | 7.7 | 153.00 | |
| ss 1.8 V 0 C | 20 | 45.7 | 168.93 | |
| ss 1.8 V 25 C | 0 | 22.7 | 169.74 | |
| every -40 C point | 0 to 180 | not solved | | |

Bench hold runs on the extracted sram5ta_1x1 and sram5ta_16x1 of the same commit with
`--at wlb_standby=LEVEL`. Every sf and ss point of 0 to 125 C now holds at least 152.1 mV, so the
nine points of the project's mid-temperature row that missed 150 mV with WLB at VDD
(docs/hold_pvt.md) meet it at design D's levels, and so do the 125 C points of hold_snm. The
table's need is coarse (10 mV steps on the schematic cell), which is why D meets 150 mV at
ss 1.62 V 0 and 25 C and sf 1.62 V 125 C with less than it.

Over 40 mismatch samples at tt, 1.8 V, 25 C (as drawn, seed 1) the offset is 4.5 mV at the mean
with a sigma of 7.3 mV, so mean + 3 sigma is 26.5 mV. The cell's standby current rises by 1.67
times per 20 mV of offset (the sizing study's figure), so the array's ratio there is 2.10, under
3: design D misses the project's wlbias_leakage_3sigma row. The seed is an `.option seed` line in
the deck; with `set rndseed` in .spiceinit instead, two runs of the same deck drew differently
(up to 24.6 mV apart in one copy), so the study's first spreads were not repeatable. With 20 divider units (VB = VDD / 20)
the spread was 0.8 and 2.4 mV (ratio 3.39 at mean + 3 sigma, in a draw that could not be repeated), but hold then missed 150 mV by 1 to
6 mV at ss 1.62 V 0 C and along sf 1.62 V (see below). The spread at sf, 1.62 V, -40 C, which
wlbias_hold_3sigma needs, is not solved, for the reason that follows.

## The cold points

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
solver does not hold one, and which state the circuit takes from power up needs a transient
that has not been run.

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

A follows the review's six-device form. Its diode clamp leaves 11.7 mV at tt, 1.8 V, 25 C, and
its offset rises with temperature at sf, because a width ratio N sets n vT ln N. B replaces the
diode by a switch that clamps VWLB at VDD, and takes the replica's extra pull-down from the
shorter PD's lower threshold; it tracks part of sf and none of ss, because the short device's
advantage shrinks at ss, and its 32 short PDs leak 1.45 nA. C puts a voltage on the replica PDs'
gates and tracks both sections, but its sense is a plain inverter whose input sits half way in
the clamp. D keeps C's replica and senses X near VDD with leakage-only devices. E compares X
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

- hold_snm at its -40 C points, and wlbias_hold_3sigma: design D's cold operating point is not
  solved (above).
- wlbias_leakage_3sigma: the array's ratio at the offset's mean + 3 sigma is 2.10 against 3.
- leakage_ratio_array: 4.14 with the schematic cell's current; the extracted cell's current at
  the generated level needs the leakage bench.
- The active-mode buffer, the mode pin and the mode bench (power up, the change to standby, 16
  writes), the generator's layout, and the benches of the specification's rows in signoff.

## Runs and time

`make wlbias` runs 15 point decks of design D (5 sections, 3 solver settings, each walked from
25 C down to 0 C and up to 125 C at both supplies, with the 16 idle drivers), one mismatch deck
of 40 copies at tt, 1.8 V, 25 C, and bench hold at D's level at every resolved point with an
offset over 0.5 mV (12 points). On commit 92cbe04 it took about 5 to 10 minutes on 6 cores (`--jobs 6`; make passes JOBS, 2 by default). `python
scripts/wlbias_study.py --designs wlbias_a,wlbias_b,wlbias_c,wlbias,wlbias_e` solves every design.
None of this runs in CI. The idle drivers are inverters with a 1.68/0.15 pull-up whose source is
VWLB and a 0.84/0.15 pull-down that is off; the datasheet will give that size as the limit for
the drivers outside the macro.
