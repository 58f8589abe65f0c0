# Leaf generators over the sizing study's range

The 5TA leaf, its frame dummies, the strap and the assist slice are drawn
from the sizes in `snetile/sizing.py`, and until now they had been signed off
at the start sizes only (PG 0.45/0.18, PD 0.80/0.15, PR 0.70/0.15, M1 to M4
20/0.15). The sizing study is likely to choose sizes elsewhere in this range:

| device | width (um) | length (um) |
|---|---|---|
| PG | 0.42 to 2.0 | 0.17 to 0.25 |
| PD | 0.42 to 1.5 | 0.15 to 0.50 |
| PR | 0.42 to 1.0 | 0.15 |
| M1 to M4 (each, in total) | 8 to 20 | 0.15 |

The probe `probe.py` compiles sram5ta_1x1 and sram5ta_2x2 at every set of
`tests/cases/size_sets.toml` into build/probe-sizes/ and writes a signoff
configuration for them. `tests/test_sizes_geometry.py` checks the
generators' own invariants over the same sets in pytest, with no signoff.

## Results

Every set was compiled twice, as `SET_1x1` and `SET_2x2`, and both blocks of a
set gave the same result at every check. "Before" is the generator of the
commit this work started from. The pitches are those of bit5ta after the fixes.

| set | sizes (W/L, um; others at start) | before: drc | drc | lvs | pex | x pitch (um) | y pitch (um) |
|---|---|---|---|---|---|---|---|
| longpg | PG 0.60/0.19, PD 0.42/0.18 | FAIL m1.6 | PASS | PASS | PASS | 4.790 | 1.575 |
| widepg | PG 2.00/0.18, PD 0.42/0.18 | PASS | PASS | PASS | PASS | 7.590 | 1.565 |
| widepd | PG 0.42/0.20, PD 1.00/0.18 | PASS | PASS | PASS | PASS | 5.590 | 1.585 |
| longpd | PG 1.00/0.25, PD 0.42/0.50 | FAIL li.3 | PASS | PASS | PASS | 5.590 | 1.860 |
| least | PG, PD, PR 0.42/0.15 | PASS | PASS | PASS | PASS | 4.150 | 1.535 |
| widepr | PG 1.50/0.17, PD 0.60/0.20, PR 1.00/0.15 | FAIL li.3 | PASS | PASS | PASS | 7.250 | 1.560 |
| sw8 | PG 0.60/0.19, PD 0.42/0.18, sw 8 | PASS | PASS | PASS | PASS | 4.790 | 1.575 |
| sw12 | PG 0.60/0.19, PD 0.42/0.18, sw 12 | PASS | PASS | PASS | PASS | 4.790 | 1.575 |
| mixed | PG 0.80/0.20, PD 0.50/0.25, PR 0.55/0.15 | PASS | PASS | PASS | PASS | 5.200 | 1.610 |
| longest | PG 0.42/0.25, PD 1.50/0.50, PR 1.00/0.15 | FAIL li.3 | PASS | PASS | PASS | 6.890 | 1.860 |
| widest | PG 2.00/0.17, PD 1.50/0.15, PR 1.00/0.15, sw 8 | PASS | PASS | PASS | PASS | 10.050 | 1.555 |
| shortpg | PG 0.42/0.17, PD 0.42/0.50, PR 0.42/0.15 | FAIL li.3 | PASS | PASS | PASS | 4.150 | 1.860 |

The last three sets are corners of the range that the first nine leave out.
Before the fixes, LVS passed on all 24 blocks; PEX was not run on them. The
lvs figure area_um2 of each block is in build/signoff/sizes/report.json
after a run. The start sizes keep bit5ta at 5.250 x 1.565 um.

The probe's `--sweep` grid adds 303 blocks: PG length 0.15 to 0.25 um in
10 nm steps against ten PD lengths from 0.15 to 0.5 um at the least widths,
84 width combinations (PG, PD, PR) at PG 0.20 and PD 0.25 um lengths with the
switch stepping from 8 to 20 um, and the switch alone from 8 to 20 um in
0.5 um steps. All 303 pass drc and lvs after the fixes; pex was not run on
them.

## What broke and how it was fixed

**li.3 in the frame's dummy rows.** A dummy row (edge5ta_row, corner5ta)
ties its WLB poly to BL in li, running at the height of the WLB licon (155 to
325 nm) under N1 and N2. The low contacts of N1 and N2 sit licon.11 below the
QB gate, and their li pads reach 80 nm below the licon (li.5). The generator
kept N1 and N2 only licon.14 above the WLB licon, so when the QB line sat low
the pads came within 150 to 165 nm of the tie. This happens when PD is long
for its PG (longpd, longest, shortpg) or PG is short (widepr). N1 and N2 now
start no lower than 535 nm, which keeps li.3 to the tie as well as licon.14.
Where this raises the QB line, the y pitch grows by up to 20 nm (longpd,
longest and shortpg from 1.840 to 1.860 um, widepr from 1.555 to 1.560 um).

**m1.6 in the assist slice.** The top source strip's met1 is cut around the
W1 via. At longpg only one mcon lies right of the cut, and its met1 piece was
290 x 230 nm (0.067 um2, below m1.6). The right piece now grows left towards
the via's m1.2 keep-out until it meets m1.6. Where even that is too small,
the right mcons are left out and the strip's li alone joins them to the rest
of the strip.

Both fixes leave the start sizes' GDS, SPICE and pin map byte-identical to
those of the starting commit (compared with `cmp` for sram5ta_1x1 and
sram5ta_2x2). The junction areas follow the geometry, and the pytest checks
them against the drawn diffusion at every set.

## Caveats

- PR was probed at 0.15 um length only, and the sweep varies the lengths and
  the widths separately.
- The switch's finger split takes the fewest equal fingers on the grid, so the
  slice height is not monotonic in the switch width. At the least widths
  15.5 um is drawn as 10 fingers of 1.55 um (an 18.44 um slice) and 16 um as
  8 fingers of 2.0 um (15.0 um).
- The pex check only shows that extraction ran and gave a wiring figure. No
  bench has been run on the extracted cells at these sizes.
