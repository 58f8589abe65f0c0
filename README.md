# Snetile

A Python library of SKY130 1.8 V SRAM layout primitives and an array compiler
around the asymmetric five-transistor (5TA) cell of "Asymmetric High-Density
Low Leakage SRAM Cells" (section 3.2), with a conventional 6T cell as its peer.
Leaf cells are drawn in klayout.db code under the kit's ordinary logic rules;
our own tiler and netlister compile them into framed blocks; benches measure
the extracted cell over corners and mismatch; planted faults show that the
checks bite.  The specification is `signoff/sram5ta.limits.toml`, an
unchanged copy of the locked file; `docs/review.md` says how each finding of
the design review is answered.

## Set-up on a fresh machine

    make        # creates .venv (klayout, numpy, scipy, pytest, pytest-xdist), then builds every block into build/
    make test   # builds every block, runs pytest, then `signoff run signoff/sram5ta.toml` whole,
                # then prints signoff/pending

Needed on the machine: Python 3.11 with venv, GNU make, and the sign-off
command `signoff` with the tools it runs (Magic, netgen, KLayout, ngspice) and
the sky130A kit under `$PDK_ROOT`.  `signoff` is the project's sign-off: a
block is signed off only when the last line of `signoff run` is
`SIGNOFF PASS`.  `SIGNOFF OPEN` means every failing item is on the open list
`signoff/pending`, which CI prints; it is not a sign-off.  No release while
that list holds a row.

Python packages (requirements.txt): klayout, numpy, scipy, pytest and pytest-xdist
(with execnet, which it imports), all served by PyPI at the pinned versions; nothing
else is imported. `make test` runs pytest in two workers, one test file each.

## Compiler

    python -m snetile compile --kind 5ta --rows R --cols C [--out build] [--name NAME] [--size pd.w=0.42,...]

writes `NAME.gds`, `NAME.spice` (hierarchical, from the leaves' device lists
and the tiler's placement) and `NAME.pins.json` (the pin map) under the output
folder.  Every device line carries its drain and source junctions (ad, as, pd,
ps), computed from the leaf's own geometry.  A diffusion shared with the
mirrored neighbour row is split at the tile edge, and one shared by two fingers
halfway between their gates.  Each share's perimeter counts its gate edge
(the kit's models use permod = 1) but not the cut, which is how Magic counts
them, so the live cell's figures equal the extracted ones.  The 125 nm that a
row's edge contacts reach into a strap belongs to no device.  A device of nf
fingers is written as nf devices of w/nf, because the kit's subcircuit scales
its corner threshold shift with the w it is given, and one line with nf would
shift every finger as if it were as wide as the whole device.

The compiler takes about half a second up to 128 x 128 cells, mostly
Python's start; `make speed` times it into `docs/compile_speed.md`.

Bad input (0 rows or columns, a negative or off-grid size, an unknown
kind or kit, a size below the rules) gives one error line and exit status 2
and writes nothing.  The same input gives the same bytes.

Block ports, in this order: `WLB[0..R-1]`, `RWL[0..R-1]`, `BL[0..C-1]`,
`RBL[0..C-1]`, `W0[0..C-1]`, `W1[0..C-1]`, `VDD`, `VSS`, each labelled on
metal in the top cell (WLB and RWL on met1 at the left frame column; BL, RBL,
W0 and W1 on met2 at the bottom, in the assist slices; VDD and VSS on the
lowest strap's met1 rails).  Blocks of up to 16 cells also label, as named
inner nets, `Q_r_c` and `QB_r_c` on li and `GND1_c`, `GND2_c` on met2, so
benches can probe them in the extracted netlist.

## Leaves (sizes chosen by the sizing study, `snetile/sizes.py`; drawings in docs/cells.md)

| leaf | what | x pitch x y pitch (um) |
|---|---|---|
| bit5ta | the 5TA cell (PG 1.00/0.18, PD 1.00/0.18, PR 0.42/0.15; at the thesis's sizes, 5.250 x 1.565) | 6.470 x 1.565 |
| edge5ta_col, edge5ta_row, corner5ta | dummy cells of the frame, devices tied off | 6.470 x 1.565 |
| strap5ta, strap5ta_tie, strap5ta_foot, strap5ta_foot_tie | N tap to VDD, P taps to VSS; the _tie variants in a frame column tie its column lines to VSS and lift VDD to met3; the _foot variants, in the lowest strap row, add the VSS stub that meets the assist slice | 6.470 x 1.800 |
| assist5ta | M1 and M4, the column's ground switches, one 5.0/0.15 finger each; M2 and M3, its diodes, 7 fingers each | 6.470 x 8.120 |

## Blocks (`make blocks`)

| block | what | width x height (um) | area (um2, signoff's lvs figure) | strap rows (y0 .. y1, um) | worst diffusion to tap (um) |
|---|---|---|---|---|---|
| sram5ta_1x1 | one live 5TA cell, its frame and its column's assist slice | 19.410 x 14.920 | 289.60 | 8.120 .. 9.920 | 5.635 |
| sram5ta_2x2 | four live cells, rows and columns mirrored | 25.880 x 16.485 | 426.63 | 8.120 .. 9.920 | 7.200 |
| sram5ta_16x1 | a 16-row column: RBL, write-time, column-disturb and read-after-writes benches | 19.410 x 39.890 | 774.26 | 8.120 .. 9.920, 38.090 .. 39.890 | 14.900 |
| sram5ta_16x16 | the macro: 16 x 16 live cells, 16 assist slices, frame | 116.460 x 39.890 | 4645.60 | 8.120 .. 9.920, 38.090 .. 39.890 | 14.900 |
| sram5ta_25x2 | 25 rows in two runs: the one block with a strap row between runs | 25.880 x 55.775 | 1443.50 | 8.120 .. 9.920, 38.090 .. 39.890, 53.975 .. 55.775 | 14.900 |

The areas are the figures CELL.area_um2 of `signoff run signoff/sram5ta.toml`
(run of 2026-12-25 on the commit that adds the 16-row blocks; the slice drawn
since as one switch finger and seven diode fingers on each side has the same
16 fingers and outline); the strap rows and distances are
`tiler.tile(...).strap_rows` and `tiler.worst_tap_distance`.  The assist slice
is 8.120 um tall in every block.

docs/cells.md explains each leaf and the block outline to a newcomer, with
pictures (`make pictures`), the rules that set each pitch and the strap
spacing.  Straps are as sparse as the kit's latch-up rules LU.2/LU.3 allow:
at most 18 grid rows (`tiler.rows_between_straps`) between two straps and 8
(`tiler.rows_above_last_strap`) above the last, so no strap of a block can be
removed without breaking LU.2/LU.3 (the fault strap_removed).
`tests/test_tiler.py` compares the distances with a measurement on the drawn
layout.

## Device fits

The sizing study works from hand models of nfet_01v8 and pfet_01v8 in
`snetile/model/devices.py`.  Their parameters are in `snetile/model/data/device_fits.json`,
which `make fits` regenerates (`scripts/fit_devices.py`, about 20 minutes on 3
cores, not run in CI).  The generator runs ngspice on every W and L of the
size search at tt, ss, ff, sf and fs and at -40, 25 and 125 C, fits each
geometry on its own because the kit's models are binned, and checks that the
off currents do not move when gmin is divided by 100.  Other temperatures are
interpolated as ln I linear in 1/T.  The equations are in the file's `model`
section, and the achieved errors in its `quality` and `temp_check` sections.

    from snetile.model import devices
    fits = devices.Fits.load()
    pg = fits.device("pfet", 450, 180, "sf", -40)
    pg.ich(0.0, 1.8), pg.igidl(1.8), pg.i0, pg.n

## Signal table and sizing

`snetile/signals.py` holds the one signal table of the 5TA block (standby,
read, write 0, write 1; the standby bias and the write timing), which the
netlister's standby sources and the PWL stimulus of `snetile/stimulus.py`
read.  `make polarity` (`scripts/polarity_study.py`, about a minute) simulates
both readings of the thesis's write polarity and writes `docs/polarity.md`.

RBL is precharged to VDD and released for a read, and is read by how far it
has fallen at a fixed time after RWL's 50% edge, against a reference below the
precharge level (the rbl_develop row: 200 mV within 400 ps on the 16-row
column).  It never falls to 0 V while other rows of the column hold QB = 1,
because their read transistors, gate high with RWL at VDD, hold it near VDD
less a threshold.  A full-swing inverter on RBL therefore reads stored zeros
as 1; docs/polarity.md gives the figures.  The sense amplifier is not part of
this release, so a user supplies one.

`make sizing` (`scripts/sizing_study.py`, about 30 minutes on 3 cores, not in
CI) runs the hand analysis of `snetile/model/` over every fitted size and
standby bias and writes `docs/sizing.md` (chosen sizes, every predicted figure
against its limit, the planted faults' predicted effects, the ngspice second
simulation) and `docs/attempts/hold_snm.md`.  The chosen sizes are
`sizes.CHOSEN_5TA` and `sizes.PEER_6T`; `tests/test_sizing_sim.py` repeats
the second simulation in pytest, and `tests/test_model_figures.py` compares the
hand model's figures for the chosen design with those stored in
`tests/cases/model_figures.json` (`scripts/model_figures.py`).

## Benches

Each bench is a `[[bench]]` of signoff/sram5ta.toml, run by `signoff run` on the
extracted blocks at every point of the rows that name its figures, and by
`signoff sim signoff/sram5ta.toml BENCH` while working.  docs/benches.md gives
each method and its figures.

| bench | blocks | figures | rows |
|---|---|---|---|
| hold | sram5ta_1x1 | snm_mv (the cell's lesser lobe) and each lobe | hold_snm, crossing_hold_snm_*, hold_snm_mu_sigma |
| holdcol | sram5ta_1x1 and sram5ta_16x1 | snm_mv (the least lobe of the cell and of row 15 of the column, the other rows holding each value in turn), snm_1x1_mv, snm_col_mv and each lobe | hold_snm_mid |
| ncurve | sram5ta_1x1 | svnm_mv, sinm_ua, wtv_mv, wti_ua | ncurve_svnm, ncurve_sinm |
| retention | sram5ta_1x1 | drv_mv, steps | retention_voltage |
| settle | sram5ta_1x1 | the '1' and '0' levels of released cells after 10000 s | none (the second method for hold) |
| raw | sram5ta_16x1 | t200_ps and fall0_mv (the slowest read of row 15, holding 0), fall1_mv (the greatest fall reading row 14, holding 1), both read after each half pass of writes of 1 and then 0 into rows 0 to 13; the victims' Q and QB before those reads, qb0_drop_mv (how far row 15's QB fell over the last pass), passes, writes, writes_landed, write_ns | read_after_writes, read_after_writes_1, read_after_writes_settle |

Outside CI, `make hold-pvt JOBS=N` runs holdcol at all 120 crossings of five
processes, three supplies and eight temperatures into docs/hold_pvt.md, and
`make mc1000 JOBS=N` runs 1000 mismatch samples at tt into docs/mc.md.
`make paths` writes the series resistance of each current path of the live
cell, from the extracted one-cell block and column, into docs/path_resistance.md.
`make wlbias` solves the standby WLB bias generators of cells/wlbias.spice at
every hold point and runs bench hold at the chosen design's levels into
docs/wlbias_runs.md (the design is in docs/wlbias.md).
A make target whose generator fails or writes nothing fails.  docs/performance.md
gives CI's time by part on two cores.

## Layout

```
snetile/tech.py      layers and the logic rules used, each with its rule name
snetile/sizes.py     device sizes (one place), all that the compiler reads of the study
snetile/signals.py   the signal table; snetile/stimulus.py, PWL sources from it
snetile/layout/      route.py (shapes, contacts), bit5ta.py (cell and dummies), strap.py, assist.py, mos.py
snetile/tiler.py     placement, mirroring, frame, straps, block pins
snetile/netlist.py   SPICE from the leaves' device lists and the placement
snetile/compiler.py  GDS, SPICE and pin map; CLI in snetile/__main__.py
snetile/model/       the hand analysis: devices.py (fitted nfet_01v8 and pfet_01v8, data/device_fits.json),
                     conditions, junctions, halfcell (hold), leakage, write, transient, peer6t, search
snetile/spice.py     batch ngspice runs; snetile/crosscheck.py, the sizing study's second simulations
snetile/char/        butterfly.py (largest square of each lobe), sweep.py (wrdata tables, post-script driver), and the
                     post scripts and commands of the benches: hold.py, ncurve.py, raw.py, retention.py
benches/            ngspice decks that signoff runs on the extracted blocks: hold.sp, holdcol.sp, ncurve.sp, settle.sp, raw.sp;
                     levels.inc, the signal table's standby levels, and raw_drive.inc, the driver inputs of raw.sp
                     (`make levels`, scripts/bench_levels.py and scripts/bench_sequence.py);
                     wlbias_need.txt, the standby WLB offset each hold point needs
cells/wlbias.spice   the standby WLB bias generators (schematic); snetile/wlbias.py and scripts/wlbias_study.py study them
scripts/             fit_devices.py and fit_caps.py (`make fits`), polarity_study.py, sizing_study.py and sizing_doc.py,
                     bench_levels.py, hold_report.py (`make hold-pvt`, `make mc1000`), path_resistance.py (`make paths`),
                     pictures.py (`make pictures`), compile_speed.py (`make speed`), model_figures.py (the hand
                     model's stored figures), licon_check.py (every licon on poly, diff or tap and inside li, run by pytest),
                     implant_check.py (nsdm and psdm enclose every diffusion and tap by 0.125 um, nsd.5a/5b and
                     psd.5a/5b, and none is bare, psd.9; run by pytest)
signoff/             sram5ta.toml, the locked sram5ta.limits.toml, pending
tests/               pytest; cases/ (inputs the project writes), fixtures/ (taken from elsewhere), faults/ (planted faults)
docs/cells.md        the leaves and the block outline, with pictures/ (made by `make pictures`)
docs/review.md       how each design-review finding and second-review case is answered
docs/polarity.md     the write polarity and signal table; docs/sizing.md and docs/attempts/, the sizing study
docs/probes/         probes behind review answers: latch-up/ (strap run length), second-review/ (hold in a column, repeated writes; report.md),
                     sizes/ (the leaves at the sizing study's candidate sizes; report.md),
                     hold-tolerance/ (the hold figures of the cold points against ngspice's tolerances; report.md),
                     sinm-gap/ (the N-curve's SINM on the extracted and shorted netlists and the schematic; report.md),
                     wlbias-cold/ (the bias generator walked to -40 C four ways, report.md;
                     powered up at -40 C and warmer points, powerup.md),
                     wlbias-mismatch/ (where the generator's offset spread comes from; report.md),
                     raw-passes/ (the read after many passes of writes, on the drawn column and six changes to it; report.md)
docs/wlbias.md       the standby WLB bias generator's design and figures; docs/wlbias_runs.md, every point (`make wlbias`)
docs/performance.md  CI's time by part on two cores; docs/compile_speed.md, the compiler's time (`make speed`)
```
