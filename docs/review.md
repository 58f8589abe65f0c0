# Review table

How each finding of the design review of the plan (R1 to R21, over its three
turns) and each case of the second review is answered: the test or run that
answers it, or 'open' with the step of the order of work (architecture section
10) that will. A figure names the run that made it.

## Design review

| finding | answer | status |
|---|---|---|
| R1 writes disturb the unselected cells of the written columns | the sizing study's hand transient of 15 writes into the other rows of a 16-row column, at the 20 points of the hold row, gives the chosen cell a least victim margin of 472.7 mV (sf, 1.8 V, 125 C, writes of 0), no flip (`make sizing`, run on commit 460b967, docs/sizing.md); an ngspice run of one write beside one victim shows that the hand model overstates the victim's dip about twofold (the victim's '1' node rides up on its on PD's gate-to-channel capacitance), so that figure is pessimistic (tests/test_sizing_sim.py, the comparison kept as a listed miss); the disturb bench on the extracted 16-row column (order of work, step 4) is still to come, row plan:stretch:column_disturb on signoff/pending; the second review's case 2 below adds that the bench must run until the victim's level settles | predicted; bench open |
| read after writes: repeated writes into a column leave a stored 0 read as 1 at sf, 125 C | bench raw (two passes), three rows; six size and timing changes leave QB under the read's need (docs/probes/raw-passes/report.md) | unmet |
| R2 hold SNM and the leakage ratio pull on the same device | the joint sizing study (scripts/sizing_study.py, docs/sizing.md; `make sizing`, run on commit 460b967): with the leakage ratio at 3.3 or more and every design writing at 330 mV, the best worst-case hold margin at one fixed standby bias is 103.2 mV on the locked row and 59.8 mV on the project's mid-temperature row with WLB at VDD (the chosen cell: PG 1.00/0.18, PD 1.00/0.18, PR1 0.42/0.15, ratio 4.23), and 118.4 and 70.0 mV with WLB 25 mV below VDD; five attempts in docs/attempts/hold_snm.md; a standby WLB level that follows process and temperature (up to 180 mV below VDD at sf, 1.62 V, -40 C, none at tt, 25 C) would meet both rows, but its generator is not designed; the hold benches on the extracted cell and column (docs/benches.md) confirm the study: 102.2 mV at sf, 1.62 V, -40 C on the locked row and 59.1 mV at sf, 1.62 V, 0 C on the mid-temperature row (`make hold-pvt`, docs/hold_pvt.md); rows sram5ta:spec:hold_snm, sram5ta:spec:hold_snm_mid and sram5ta:spec:crossing_* stay on signoff/pending, unmet | measured; rows unmet |
| R3 three named faults may not bite | predicted by the sizing study at the chosen cell (docs/sizing.md, Planted faults): PD at 0.42 um lowers the worst hold margin by 8.1 mV (103.2 to 95.1 mV), but the clean cell already misses hold_snm, so that row fails with or without the patch; PR1 alone carries the read current, so pd_min cannot move read.icell_ua (100.8 uA either way) and pd_min_read is predicted not to bite; M1 at 1 um (from one 5 um finger) moves the write time by +1 ps (0.51 ns against 2 ns) and the write margin by -2.5 mV (385.1 against 300 mV), because in a write of 0 M1 carries one cell's current and the diode M2 clamps GND1 in any case, so m1_cut is predicted not to bite on either row; each is added with its bench and a fault that does not bite stays in as the listed miss sram5ta:faults:NAME. pd_min_hold is added (tests/faults/pd_min_hold.patch, fails = "spec:hold_snm") and run by `signoff run signoff/sram5ta.toml --only faults`: the worst point falls from 102.2 to 94.1 mV, 8.1 mV as predicted, while tt and ss at -40 C rise (143.0 to 159.2 mV and 130.0 to 168.1 mV at 1.62 V), because the narrower PD leaks less and the '1' node that PD leakage pulls down sits higher; the row fails with or without the patch, so the fault is the listed miss sram5ta:faults:pd_min_hold. PD width does set the hold margin at the chosen sizes, in both directions by corner, so the fault would bite once the standby bias meets the row; pd_min_read and m1_cut come with their benches, rows plan:fault:pd_min_read and plan:fault:m1_cut on signoff/pending | pd_min_hold added, a listed miss; two faults open |
| R4 faults crash instead of failing; a pattern run may compare nothing | Q, QB, GND1 and GND2 of every live cell of sram5ta_1x1, sram5ta_2x2 and sram5ta_16x1 are labelled in the top cell (tests/test_tiler.py::test_ports_and_probes, tests/test_netlist.py::test_column_probes; the extracted netlist keeps the names, see below); gnd_short was first run alone with `signoff run signoff/sram5ta.toml --only faults`; the pattern parts come with the pattern bench (step 4) | partly answered; pattern part open |
| R5 the leakage bench counts the frame | the leak bench with the frame's own current removed (step 5) | open |
| R6 CI does not build what signoff checks; faults rebuild nothing | `make blocks` recompiles every block on every call (a phony target, so a patched source can never leave an old GDS): sram5ta_1x1, sram5ta_2x2, sram5ta_16x1, sram5ta_16x16 and sram5ta_25x2, each a [[cell]] of signoff/sram5ta.toml; `make test` depends on it, and every fault (gnd_short, flip_drc, flip_lvs, strap_removed) has build = "make blocks"; `signoff run signoff/sram5ta.toml --only drc,lvs,pex,faults` (2026-12-25, the commit that adds the 16-row blocks) passed drc, lvs and pex on all five blocks and caught all four faults: gnd_short and flip_lvs by lvs on sram5ta_16x1, flip_drc by drc (KLayout nsdm.1, 12 places) on sram5ta_16x1 | answered |
| R7 a removed strap may go uncaught | straps as sparse as LU.2/LU.3 allow, measured from the strap's tap licons: at most 18 grid rows between two straps (licon rows 29.8 um apart, the midway face contacts 14.900 um from either) and at most 8 above the last strap, where the top row's open face carries 125 nm of contact diffusion (snetile/tiler.py rows_between_straps, rows_above_last_strap); so a strap closes the top only where the top run needs one, which drops the top strap of sram5ta_1x1 and sram5ta_2x2 (both were drawn with one before, which LU.2/LU.3 did not need); tests/test_tiler.py checks both limits one row past, the strap count at 6/7 and 24/25 rows, and the worst distance against a measurement on the drawn layout; the earlier probe docs/probes/latch-up/probe.py (`signoff run build/probe-latch-up/lu.toml --only drc`, 2026-12-25) passed a run of 18 rows and failed 19 and 22 on Magic's LU.2 and LU.3; the fault strap_removed (the top strap left out) is caught by Magic's LU.2 on sram5ta_16x16 (756 places; LU.3 fails there too) with fails = "drc:sram5ta_16x16/LU.2"; the patched build fails nothing else in drc (a run of `signoff run signoff/sram5ta.toml --only drc` on a patched copy, 2026-12-25: LU.2 and LU.3 on both 16-row blocks, LU.3 alone at the 9 open rows of sram5ta_25x2, where the top row shows its BL face, so 9 rows is one past the limit of 8 as computed); no own tap-distance check. A one-off DRC of a 25-row block found that a strap between runs met a bitcell row's face pads within m1.2 through the VSS stub that only the lowest strap needs; the stub is now drawn only in the foot strap, and sram5ta_25x2 signs off the strap between runs in CI | answered |
| R8 the Liberty check has no budget | the views work (step 10) | open |
| R9 issues too large and out of order | work follows the re-cut order; this first part is step 1 (leaf, frame, assist, tiler and netlister for sram5ta_1x1 and sram5ta_2x2, fault gnd_short) | answered by the order of work |
| R10 characterisation has no count and erases its results | `make characterise` in chunks with their own output folders (step 8) | open |
| R11 sixteen cycles cannot hold a full-array pattern | the pattern bench (step 4) | open |

## Second and third turns

The findings that the design review added when it read the next work items
(second turn, R12 to R16) and the standby bias plan (third turn, R17 to R21).

| finding | answer | status |
|---|---|---|
| R12 the frame's leakage removed with a twin block whose live cell is a row dummy turns the difference negative | the leak bench takes the cell's current as the 2x1 block's minus the 1x1 block's, both live cells in the same state (step 5, the 6T peer and the leakage and area benches); row sram5ta:spec:leakage_ratio on signoff/pending | open |
| R13 the hold figure is the least of the cell and the column, but only a one-cell schematic was compared | on the extracted blocks the column less the cell lies within -0.081..+0.056 mV at all 120 crossings (`make hold-pvt` on commit 6ca438a, docs/hold_pvt.md); to keep CI within its 60 minutes, bench hold now draws the one cell alone for hold_snm, its mismatch samples and the crossing rows, and bench holdcol draws the cell beside the column, printing snm_1x1_mv and snm_col_mv beside snm_mv, for hold_snm_mid's 30 points (docs/benches.md, The column); tests/test_hold_sim.py holds the one cell's figure to the hand model within 20% at tt, 1.8 V, 25 C and within a factor of 2 at sf, 1.62 V, -40 C, the column within 1 mV of the cell beside it and the cell alone within 0.1 mV of the cell beside the column at both points | answered; the column is judged at the mid-temperature points only |
| R14 the example crossings were points of the locked rows | `make hold-pvt` runs every crossing of 5 processes x 1.62/1.7/1.8 V x 8 temperatures (docs/hold_pvt.md, commit 6ca438a); the crossings under 150 mV that no other row samples are the project's rows crossing_hold_snm_temp_sf, _temp_ss, _vdd_sf and _vdd_ss in signoff/sram5ta.toml, unmet and listed as sram5ta:spec:crossing_* on signoff/pending | answered; rows unmet |
| R15 a disturb margin taken after the burst prints 1800 mV for a cell that flipped | the disturb bench's margin is signed against the expected value and taken as the least at any time (step 4, the pattern and disturb benches); row plan:stretch:column_disturb on signoff/pending | open |
| R16 the disturb item wrote one row 32 times against the locked definition | disturb.margin_mv follows the locked definition (one write into each of the 15 other rows, least over the cells) and the long burst prints as disturb.burst_margin_mv (step 4); row plan:stretch:column_disturb on signoff/pending | open |
| R17 rbl with the '1' set near VDD by an initial condition passes where the held '1' is 0.628 V | hold and retention are DC butterflies under the standby levels of benches/levels.inc, with no initial condition on the cell (docs/benches.md, Hold); they print no QB level, since no figure of theirs starts from one; read and rbl start from the standby operating point and print QB (step 7, the write and read benches); rows sram5ta:spec:read_current and sram5ta:spec:rbl_develop on signoff/pending. The finding holds on the extracted column: at sf, -40 C a cell holding 0 whose QB has drooped to its held level (0.628 V at 1.62 V, 0.792 V at 1.8 V, docs/sizing.md) lets RBL fall 5.9 mV in 400 ps and never 200 mV within 3 ns at 1.62 V, and 200 mV only after 1538 ps at 1.8 V, so it reads as 1 (a review probe on the blocks before the assist slice was redrawn, whose read path was the same: RBL precharged and released, RWL through its driver, the other rows holding 0); rbl_develop is unmet by the same cause as hold_snm | hold and retention answered; read and rbl open |
| R18 the leakage row with the generator counted only the generator | leakage_ratio_array counts everything on VWLB and the mode pin in standby, with 16 idle drivers loading VWLB (step 6b, the standby WLB bias generator); the schematic study (docs/wlbias.md, `make wlbias`) loads each design with 16 idle drivers (1.68/0.15 pull-up from VWLB, 0.84/0.15 pull-down off) and measures its supply current with them: design F, the chosen one, draws 11.75 pA at tt, 1.8 V, 25 C (D: 4.66 pA); the buffer and the mode pin are not designed yet, and rows leakage_ratio_array and plan:block:wlbias stay on signoff/pending | open |
| R19 the generator's cold nodes are limited by abstol, not gmin | gmin and abstol both divided by 100 on the generator as drawn, a multiplied copy as the second simulation (step 6b); scripts/wlbias_study.py solves every point of 0 C and up three ways and calls it resolved only where they agree within 2 mV; at -40 C the operating point found from nodesets is a transient fallback far from the solution, and temperature walks to -40 C land on different solutions with different solver steps (docs/wlbias.md, The cold points, and the loop in time), so the -40 C points are not solved; powered up in time, the chosen design F oscillates at sf, 1.62 V at -40, 0 and 25 C (docs/probes/wlbias-cold/powerup.md); for bench hold the tolerance probe (docs/probes/hold-tolerance/report.md, commit 55107d0) reran seven cold points at abstol 1e-18 and 1e-16 (docs/benches.md, Cold points) | open for the generator |
| R20 the mode bench drove WLB from ideal sources | every WLB of the mode bench driven by a transistor driver from the buffered rail, with the row's extracted load (step 6b) | open |
| R21 one generator biases all 256 cells, so its offset is one draw an array | each design judged at nominal and at the ends of its 40-sample spread, the project's rows wlbias_hold_3sigma and wlbias_leakage_3sigma, and the 1000-sample hold run drawing the generator with the cell (step 6b); the study draws 40 samples of the generator at tt, 1.8 V, 25 C, a deck each (design F: 1.0 mV mean, 2.2 mV sigma, so a ratio of 3.38 at mean + 3 sigma with the schematic cell; D: 1.68), and the spread at sf, 1.62 V, -40 C is not solved | open |

## Second review

The cases of the second review of the plan, each checked by the shortest
simulation that shows it: docs/probes/second-review/report.md, made by
`sh docs/probes/second-review/run.sh case1`, `... case2` and `... case2long`
(2026-12-25). Both probes use a schematic netlist of the cell and slice at the
start sizes, not the extracted blocks.

| case | what held | answer | status |
|---|---|---|---|
| 1 hold measured on one cell, but 16 rows of equal data lower the margin | held in sign, smaller than estimated: at tt, 1.8 V, 25 C the 16-row column holding Q=0 gave 96.0 mV against 124.9 mV for one cell on its own slice (125 C: 136.5 against 205.5 mV); grounds held at VSS in standby gave 138.8 mV; no picture reaches 150 mV at the start sizes; sf, 1.62 V, -40 C gave no trusted figure (the methods disagree) | the hold bench runs on the one-cell block and on the 16-row column with the other rows holding the victim's value, both values, lesser reported; the standby bias is a variable of the sizing study, which keeps both grounds at VSS in standby (idle W0 = W1 = VDD): with floating grounds its hand model gives the chosen cell 16.0 mV in a 16-row column of equal data at sf, 1.62 V, -40 C, against 103.2 mV (docs/attempts/hold_snm.md, attempt 5); written into row sram5ta:spec:hold_snm of signoff/pending | built: bench hold on the cell and the column (docs/benches.md); one bench on both blocks, hold.snm_mv the least of the four lesser lobes: on the extracted blocks the column less the cell lies within -0.081..+0.056 mV at all 120 points of docs/hold_pvt.md, because the grounds are held at VSS in standby; sf, 1.62 V, -40 C settled by a 10000 s transient of released cells (both states held, margin 102.2 mV) | measured; row unmet |
| 2 repeated writes to one row drain the other rows, and the bench stops at 15 writes | held in part: no victim flipped (1000 writes at tt, 25 C; 200 at ss, 125 C and sf, -40 C), but the loss is front-loaded and never restored between writes: the victim's '1' node, the gate of its read transistor, fell from 1.797 V to 0.418 V after 1000 writes at tt, 25 C, and the other rows' '1' nodes to 0.41-0.49 V | the disturb bench writes one row until the level settles, by a stated count, reports both values and reads the victim after the burst; the write polarity is settled (docs/polarity.md), and the chosen signal table holds both grounds at VSS between writes; the sizing study's 15-write hand transient at the chosen sizes gives a least victim margin of 472.7 mV, which the ngspice comparison shows to be pessimistic (R1 above); written into row plan:stretch:column_disturb of signoff/pending | not built yet; listed |

## Mutation draw

A review after the 16-row column and the 16x16 macro drew 20 random edits
with a fixed seed (10 in the layout code, 10 in other sources) and ran the
tests and sign-off on each. The draw caught 16. Three of the four that got
through change nothing electrical. The figures here are the review's own; the
draw was not run again in this project, and as a random draw it is a score,
never a gate of CI.

| edit | caught by | answer |
|---|---|---|
| the strap's licon row pitch | pytest only | nothing to mend |
| the strap count at one block size | pytest only | nothing to mend |
| the strap's contact count | pytest only | nothing to mend |
| the Q-gate poly and its pad removed from the corner dummy (corner5ta) of sram5ta_16x1, leaving four licon squares on field | neither pytest nor `signoff run --only drc,lvs` | the kit's KLayout deck checks only licon-to-npc spacing under licon.4, Magic did not flag it, and LVS drops the dummy because every terminal of it is at VSS; `scripts/licon_check.py` now checks every block that `make blocks` builds in pytest (`tests/test_licon.py`: every licon overlaps poly, diffusion or tap and lies inside li), and row plan:tool:licon_on_field of signoff/pending stays until sign-off reports such a contact |

No other edit escaped both pytest and sign-off.

## Implant enclosure

The SKY130 periphery rules ask nsdm and psdm to enclose each diffusion
(nsd.5a, psd.5a) and each tap (nsd.5b, psd.5b) by 0.125 um, but at a butting
edge. The kit's KLayout deck that signoff runs has no such rule, and Magic's
rules do not flag it, so `scripts/implant_check.py` checks them, and that no
diffusion or tap lies outside both implants (psd.9), on every block that
`make blocks` builds, in pytest (`tests/test_implant.py`); the row
plan:tool:implant_enclosure of signoff/pending stays until sign-off reports
such an enclosure. The psdm of the straps and assist slices runs to the
leaf's side edge, so the block's left and right edges end it; every P tap of
those leaves stops 135 nm, half of difftap.3, short of the side edge (the
taps of two neighbours stand difftap.3 apart), which leaves 0.135 um of psdm
round each tap at the block's edge. On commit f928b28 the check finds no
place in any block (pytest), and `signoff run signoff/sram5ta.toml` passes
drc, lvs and pex on all five blocks. In the extracted sram5ta_16x1 (`signoff
extract`) every device and the resistors of every net but VSS are as before,
and no net's capacitance moves by more than 0.01 fF; bench raw's slowest read
moves by about 1 ps (docs/benches.md, Read after writes), and bench hold at
sf, 1.62 V, -40 C stays at 102.16 mV.
