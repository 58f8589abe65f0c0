# Attempts on hold_snm: standby WLB bias generators

Attempts 7 to 12 of docs/attempts/hold_snm.md, whose attempts 1 to 6 the sizing study writes.

Six generators, designs A to F of docs/wlbias.md, each a circuit of nfet_01v8 and pfet_01v8 that lowers the standby WLB level below VDD by the offset of attempt 6 where the cell needs it. Their netlists are in cells/wlbias.spice and their runs in docs/wlbias_runs.md (`make wlbias`). Each is loaded by 16 idle word-line drivers. The leakage ratio below is the array's, 12.73 pA of the 6T peer over the schematic cell's current at the generated level (3.06 pA at no offset, 1.67 times per 20 mV) plus the generator's current over 256 cells, both from the sizing study's schematic cell, since the leakage bench of the extracted cells is not built. No design is solved at -40 C (docs/wlbias.md, The cold points), so no design is shown to meet hold_snm, and none is judged at sf, 1.62 V, -40 C for wlbias_hold_3sigma.

| attempt | design | offset at tt 1.8 V 25 C (mV) | standby with drivers (pA) | array ratio | 40 samples at tt 1.8 V 25 C: mean, sigma (mV) | ratio at mean + 3 sigma | warm hold points (sf, ss; 0 to 125 C) |
|---|---|---|---|---|---|---|---|
| 7 | A: one replica PG against 20 replica PDs at VSS, diode clamp | 11.7 | 8.0 | 3.06 (cell 4.13 pA) | 14.6, 6.9 | 1.68 | meets every warm need; 114 mV of offset at sf 1.62 V 125 C against 40 |
| 8 | B: 8 replica PGs against 32 short replica PDs, switched clamp | 0 | 1454 | 1.46 | 0, 0 | 1.46 | short at every sf and ss point that needs an offset |
| 9 | C: replica PDs at VB = 2 VDD / 23 from a divider, inverter sense | 0 | 66480 | 0.05 | 1.0, 3.0 | 0.05 | bench hold 151.4 to 169.4 mV at its levels at 11 points |
| 10 | D: replica PDs at VB = VDD / 18, leakage-loaded sense | 0 | 4.66 | 4.14 | 5.4, 9.9 | 1.68 | bench hold with the column 152.13 to 175.05 mV at its levels at all 12 points with an offset (commit 92cbe04) |
| 11 | E: as D, with a matched-pfet comparator against a divider tap | 0 | 15.9 | 4.08 | 1.6, 4.1 | 2.87 | short at ss 1.62 V 0 and 25 C and sf 1.62 V 125 C |
| 12 | F: as D, with divider units of four 2/0.18 fingers and 32 replica pairs (chosen) | 0 | 11.75 | 4.10 | 1.0, 2.2 | 3.38 | bench hold on the one-cell block 152.29 to 184.50 mV at its DC levels at all 13 points with an offset; after power up the rail oscillates around them at sf 1.62 V 0 and 25 C |

A, B, C and E's figures are from the runs named in docs/wlbias.md, Designs tried; the spreads of A, B, C and E were drawn with the seed in .spiceinit, which two runs of one deck did not repeat, so each is a draw that cannot be rerun; D's and F's offsets, currents and spreads from `make wlbias` as docs/wlbias_runs.md gives it (one deck a sample, seeds 1 to 40), and D's hold from the run on commit 92cbe04. D with a 20-unit divider (VB = VDD / 20) gave 0.8 and 2.4 mV at tt but missed 150 mV by 1 to 6 mV at ss 1.62 V 0 C and along sf 1.62 V.

Design F meets the array's leakage ratio at the mean + 3 sigma end of its 40 samples at tt, 1.8 V, 25 C, with the schematic cell's current, and every warm hold point at its DC levels. What keeps it from meeting the rows is its loop: at -40 C no temperature walk solves it, and powered up in time (docs/probes/wlbias-cold/powerup.md) it oscillates at sf, 1.62 V at -40, 0 and 25 C, between about VDD and 200 to 320 mV below it, and settles only at sf, 1.8 V, 25 C and sf, 1.62 V, 125 C of the points run. At -40 C the offset climbs at 27 mV/s to 300 to 415 mV and snaps back every 15 s, because the sense and replica nodes answer in seconds at femtoamperes while the rail integrates its drivers' leakage. The loop as drawn is an oscillator there, not a regulator. hold_snm, hold_snm_mid and the crossing rows stay on signoff/pending with the best figure at one fixed level (above), and the generator's rows stay open.
