# Review table

How each finding of the design review of the plan (R1 to R11) and each case
of the second review is answered: the test or run that answers it, or 'open'
with the part of the plan (architecture section 10, order of work) that will.
A figure names the run that made it.

## Design review

| finding | answer | status |
|---|---|---|
| R1 writes disturb the unselected cells of the written columns | the disturb bench on the extracted 16-row column (order of work, step 4); row brief:stretch:column_disturb on signoff/pending; the second review's case 2 below adds that the bench must run until the victim's level settles | open |
| R2 hold SNM and the leakage ratio pull on the same device | the joint sizing study (architecture 2.6; order of work, step 2); rows sram5ta:spec:hold_snm, sram5ta:spec:leakage_ratio and brief:study:sizing on signoff/pending | open |
| R3 three named faults may not bite | each of pd_min_hold, pd_min_read and m1_cut is added with its bench (order of work, steps 6 and 7), its effect predicted by the sizing study; rows brief:fault:* on signoff/pending | open |
| R4 faults crash instead of failing; a pattern run may compare nothing | Q, QB, GND1 and GND2 of every live cell of sram5ta_1x1 and sram5ta_2x2 are labelled in the top cell (tests/test_tiler.py::test_ports_and_probes; the extracted netlist keeps the names, see below); gnd_short was first run alone with `signoff run signoff/sram5ta.toml --only faults`; the pattern parts come with the pattern bench (step 4) | partly answered; pattern part open |
| R5 the leakage bench counts the frame | the leak bench with the frame's own current removed (step 5) | open |
| R6 CI does not build what signoff checks; faults rebuild nothing | `make blocks` recompiles every block on every call (a phony target, so a patched source can never leave an old GDS), `make test` depends on it, and the fault gnd_short has build = "make blocks" and is caught by lvs in `signoff run` | answered |
| R7 a removed strap may go uncaught | straps as sparse as LU.2/LU.3 allow: snetile/tiler.py rows_between_straps (18 grid rows at the start sizes), tests/test_tiler.py::test_strap_runs; the probe docs/probes/latch-up/probe.py with `signoff run build/probe-latch-up/lu.toml --only drc` (2026-12-25) passed a run of 18 rows and failed runs of 19 and 22 rows on Magic's LU.2 and LU.3, so the run sits at the limit and no strap can go; the fault strap_removed comes with the 16-row blocks (step 3) | partly answered; fault open |
| R8 the Liberty check has no budget | the views work (step 10) | open |
| R9 issues too large and out of order | work follows the re-cut order; this first part is step 1 (leaf, frame, assist, tiler and netlister for sram5ta_1x1 and sram5ta_2x2, fault gnd_short) | answered by the order of work |
| R10 characterisation has no count and erases its results | `make characterise` in chunks with their own output folders (step 8) | open |
| R11 sixteen cycles cannot hold a full-array pattern | the pattern bench (step 4) | open |

## Second review

The cases of the second review of the plan, each checked by the shortest
simulation that shows it: docs/probes/second-review/report.md, made by
`sh docs/probes/second-review/run.sh case1`, `... case2` and `... case2long`
(2026-12-25). Both probes use a schematic netlist of the cell and slice at the
start sizes, not the extracted blocks.

| case | what held | answer | status |
|---|---|---|---|
| 1 hold measured on one cell, but 16 rows of equal data lower the margin | held in sign, smaller than estimated: at tt, 1.8 V, 25 C the 16-row column holding Q=0 gave 96.0 mV against 124.9 mV for one cell on its own slice (125 C: 136.5 against 205.5 mV); grounds held at VSS in standby gave 138.8 mV; no picture reaches 150 mV at the start sizes; sf, 1.62 V, -40 C gave no trusted figure (the methods disagree) | the hold bench runs on the one-cell block and on the 16-row column with the other rows holding the victim's value, both values, lesser reported; the standby bias is a variable of the sizing study; written into row sram5ta:spec:hold_snm of signoff/pending | not built yet; listed |
| 2 repeated writes to one row drain the other rows, and the bench stops at 15 writes | held in part: no victim flipped (1000 writes at tt, 25 C; 200 at ss, 125 C and sf, -40 C), but the loss is front-loaded and never restored between writes: the victim's '1' node, the gate of its read transistor, fell from 1.797 V to 0.418 V after 1000 writes at tt, 25 C, and the other rows' '1' nodes to 0.41-0.49 V | the disturb bench writes one row until the level settles, by a stated count, reports both values and reads the victim after the burst; the write scheme, assist and standby bias that set the loss belong to the polarity and sizing study; written into row brief:stretch:column_disturb of signoff/pending | not built yet; listed |
