# Standby WLB bias generator

The 5TA cell holds its '1' only by the leakage of its pfet access device (PG) against the off
driver (PD). Where the pfet is slow against the nfet, at the kit's sf section and at cold, no
fixed standby WLB level gives 150 mV of hold without raising the standby current at tt, 1.8 V,
25 C far past the leakage row (docs/sizing.md, docs/attempts/hold_snm.md). The generator lowers
the idle word-line level VWLB below VDD only where the cell needs it. This page covers the
schematic study: three designs, their offsets at the 50 hold points against the offset each
point needs, and bench hold on the extracted blocks at the chosen design's levels. The
generator is not drawn yet, and the active-mode buffer and the mode pin are not designed yet.

The SPICE of all three designs is `cells/wlbias.spice` (ports VDD, VSS, VWLB). The figures are
in docs/wlbias_runs.md, written by `make wlbias` (scripts/wlbias_study.py).

## Design C (`wlbias`)

| device | count | W/L (um) | role |
|---|---|---|---|
| PGR | 8 | 1/0.18 pfet, gate VWLB | replica PG, source VDD, drain X |
| PDR | 8 | 1/0.18 nfet, gate VB | replica PD, drain X |
| ST0 to ST22 | 23 | 1/0.18 pfet, diode, own well | supply divider; VB is the second node from VSS |
| PI, NI | 1 each | 0.42/0.5 | inverter from X to Z |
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

VB comes from 23 equal diode-connected pfets in series from VDD to VSS, each with its body on
its own source. Equal devices carrying one current share the supply equally at any process and
temperature, so VB = 2 VDD / 23: 141 mV at 1.62 V and 157 mV at 1.8 V. The nodes are started
at their shares by nodesets, because at -40 C the stack's femtoamperes leave Newton's method
without a useful start.

While the replica holds (X above the inverter's trip), Z is low, PU is on and VWLB sits at VDD
within microvolts, which is the clamp that the leakage row needs at tt, 25 C. When the replica
does not hold, X falls, Z rises, PU starves, and the four leakage pull-downs and the idle
drivers' off pull-downs lower VWLB until the replica PGs pull X back to the inverter's trip.
X, Z and VWLB are all high-impedance nodes, so the loop's gain is the product of three
leakage-loaded stages, and VWLB's 2 pF with the rail is the slow pole.

## Offsets against the need

The need at each point is `benches/wlbias_need.txt`: the least offset, in 10 mV steps, for
150 mV of hold on the schematic cell. Design C as drawn, at gmin = abstol = 1e-20, against it,
from the study's run (docs/wlbias_runs.md gives every point and both second solutions):

| point | needed (mV) | design C (mV) |
|---|---|---|
| sf 1.62 V at 0, 25, 50, 125 C | 140, 120, 100, 40 | 144, 120, 97, 28 |
| sf 1.8 V at 0, 25, 50, 125 C | 140, 120, 100, 20 | 158, 135, 112, 45 |
| ss 1.62 V at 0, 25 C | 40, 20 | 33, 9 |
| ss 1.8 V at 0, 25 C | 20, 0 | 48, 25 |
| tt 1.62 V -40 C | 20 | 24 |
| tt 1.8 V 25 C | 0 | 0 |

The table's need is coarse and was found on the schematic cell, so the test that counts is bench
hold on the extracted blocks at the generated level. With WLB at VDD less design C's offset,
bench hold gives (each row one `signoff sim signoff/sram5ta.toml hold --corner P --at vdd=V
--at temp=T --at wlb_standby=LEVEL --samples 0 -j 1` on the blocks of commit 1dc3f82, the cell
and the 16-row column):

| point | WLB (V) | hold (mV) | with WLB at VDD (mV, docs/hold_pvt.md) |
|---|---|---|---|
| sf 1.62 V 0 C | 1.4760 | 151.74 | 59.1 |
| sf 1.62 V 25 C | 1.4999 | 151.68 | |
| sf 1.62 V 50 C | 1.5234 | 151.68 | |
| sf 1.62 V 125 C | 1.5916 | 151.44 | |
| sf 1.8 V 0 C | 1.6414 | 169.42 | |
| sf 1.8 V 25 C | 1.6649 | 169.41 | |
| sf 1.8 V 50 C | 1.6882 | 169.23 | |
| sf 1.8 V 125 C | 1.7555 | 168.78 | |
| ss 1.62 V 0 C | 1.5872 | 153.69 | |
| ss 1.62 V 25 C | 1.6110 | 154.10 | |
| tt 1.62 V -40 C | 1.5961 | 152.43 | |

Every one of these points holds 150 mV, including those where design C gives less than the
table's need (sf 1.62 V 125 C, ss 1.62 V 0 and 25 C). The levels were set from the exploration
runs of the same netlist without its drivers, which agree with the study's offsets within 1 mV.

## What is not met

Design C fails on two counts, so hold_snm and the project's generator rows stay open.

- Cold. At -40 C the study's three solutions (as drawn, gmin and abstol divided by 100, every
  device multiplied by 1000) disagree or give no offset at sf and ss, where 80 to 180 mV are
  needed, so those points are unresolved. In the exploration runs, VB there read 180 to 220 mV
  against its share of 141 or 157 mV and X sat near 0.8 V with Z low. The cause is not settled.
  The stack carries femtoamperes at -40 C, and the currents into VB from the replica PDs' gates
  (tunnelling from their drains near X) may then move it.
- Standby current. At tt, 1.8 V, 25 C design C draws 66.5 nA as drawn (a single operating point,
  `cells/wlbias.spice` with the kit's tt section and the generator alone), nearly all of it
  through the inverter's pfet: X sits at 0.96 V, half way, so both inverter devices conduct.
  The budget on VWLB is about 40 pA (12.73 / (3.06 + 256 / 256) = 3.14 with 256 pA), so the
  array's ratio falls to about 0.05. The next design starves the inverter and PU (series
  leakage limiters) so that a half-way X costs picoamperes.

## Designs tried

| design | offset at tt 1.8 V 25 C | tracks sf | tracks ss | -40 C | standby at tt 1.8 V 25 C |
|---|---|---|---|---|---|
| A: 1 replica PG against 20 replica PDs at VSS, diode clamp (the review's probe) | 11.7 mV | too much at 125 C (114 against 40) | 44 at 0 C, 39 at 25 C | unresolved | see docs/wlbias_runs.md |
| B: 8 replica PGs against 32 replica PDs of 1/0.15 at VSS, switched clamp | 0 | 128, 104, 80, 21 at 1.62 V, 0 to 125 C (short) | 0 (short) | unresolved | see docs/wlbias_runs.md |
| C: replica PDs at VB = 2 VDD / 23, switched clamp | 0 | yes, hold 151.4 to 169.4 mV | yes, hold 153.7 and 154.1 mV | unresolved | 66.5 nA |

A follows the review's six-device form. Its diode clamp leaves 11.7 mV at tt, 1.8 V, 25 C, and
its offset rises with temperature at sf. B replaces the diode by a switch that clamps VWLB at
VDD exactly, and takes the replica's extra pull-down from the shorter PD's lower threshold; it
tracks part of sf and none of ss, because the short device's advantage shrinks at ss. C
puts a voltage on the replica PDs' gates and tracks both sections within the table's steps.
Mismatch: docs/wlbias_runs.md gives the 40-sample spread of each design at tt, 1.8 V, 25 C and
sf, 1.62 V, -40 C, as drawn; the sf points are unresolved at nominal, so their spread is not a
figure of the design.

## Runs and time

`make wlbias` runs 15 point decks (5 sections, 3 solver settings, all three designs with their
16 idle drivers in each deck) and 6 mismatch decks of 40 copies, in about 5 minutes on 4 cores,
and then bench hold at design C's levels at every resolved point with an offset, about 40 to
150 s a point. None of this runs in CI. The idle drivers are inverters with a 1.68/0.15 pull-up
whose source is VWLB and a 0.84/0.15 pull-down that is off; the datasheet will give that size as
the limit for the drivers outside the macro.
