# Benches

The benches simulate the extracted blocks under signoff, with the models, corner and cells that it supplies. Every deck biases the cell at the standby levels of the signal table in `snetile/signals.py`. Because the '1' node of the 5TA cell is held only by leakage of femtoamperes to picoamperes, every deck sets `gmin=1e-20 abstol=1e-18 klu` and prints the gmin it used as `gmin_s`. The storage nodes are forced on their labelled nets (`xcell.q_0_0`, `xcell.qb_0_0`). In the extracted netlist the other pieces of each net hang off the labelled piece through small resistors, so forcing the labelled piece forces the whole net.

## Hold

Two benches draw the butterfly of the live cell in standby. Bench hold, `benches/hold.sp`, draws it on the one-cell block sram5ta_1x1; its figure hold.snm_mv is the lesser of the cell's two lobes, and the locked row hold_snm, the mismatch row hold_snm_mu_sigma, the project's crossing rows crossing_hold_snm_* and the fault pd_min_hold judge it. Bench holdcol, `benches/holdcol.sp`, draws it on the same block and, in the same deck, on the 16-row column sram5ta_16x1, where row 15 is the victim. It is the row farthest from the assist slice, so its GND1 and GND2 reach the switches through the longest run of wire. The column's other 15 rows start in the victim's state through nodesets and are left free, so the deck runs twice over: with the other rows holding 0, and again after `alterparam others = 1` and `reset` with them holding 1. The column's lesser lobe is the lesser of the victim's lobe around Q low with the others holding 0 and its lobe around Q high with the others holding 1. Its figure holdcol.snm_mv is the least of the cell's two lobes and these two, which the project's row hold_snm_mid judges; it also prints snm_1x1_mv and snm_col_mv, so the column's part is seen apart. Why the column has a bench of its own: The column, below.

Two forced sweeps make each butterfly, and the loop is never cut, so both curves come from the same devices and the same mismatch draw. First Q is forced from 0 to VDD and QB is recorded, then QB is forced and Q is recorded. The forcing source reaches the labelled piece of the net (`xcell.q_0_0`, `xcol.qb_15_0`) through a 1 mOhm resistor, which is raised to 1e24 ohm to release the node. The other pieces of the extracted net hang off that piece through the extraction's resistors, which carry only leakage in standby. The sweep steps VDD/50. The post script `snetile.char.hold` resamples each curve on 3601 points by monotone cubic interpolation and takes the largest square of each lobe by the 45-degree rotation (`snetile.char.butterfly`). Straight lines between the sweep points would cut the lobe's corner. Against sweeps of VDD/400 (direct ngspice runs of the deck on the extracted netlists of commit 27edc8d at tt, 1.8 V, 25 C and at sf, 1.62 V, 25 C and -40 C) the resampled lobe at VDD/50 was within 0.5 mV, where straight lines read up to 1.4 mV high.

| figure | meaning |
|---|---|
| `lobe0_mv`, `lobe1_mv` (hold) | the one cell's lobes around Q low and Q high |
| `lobe0_1x1_mv`, `lobe1_1x1_mv` (holdcol) | the same, beside the column |
| `lobe0_col_mv`, `lobe1_col_mv` | the column victim's lobes, each with the other rows in that state |
| `snm_1x1_mv`, `snm_col_mv` | the lesser lobe of each block |
| `snm_mv` | hold: the lesser lobe; holdcol: the least of the four |
| `gmin_s` | the gmin of the run, 1e-20 S |

The '1' node is held only by leakage, which is femtoamperes at -40 C, so the deck sets gmin to 1e-20 S and abstol to 1e-18 A, and rshunt puts the same 1e-20 S from every node to ground so that no node floats in the matrix. Without rshunt the column's run at ss, 1.8 V, -40 C, then a bench of its own, had not finished after 10 minutes (`make hold-pvt` on commit f6732c8); with it, it took 114 s (on commit 55107d0). Dividing gmin by 100 moved no lobe of either block by more than 0.01 mV at tt, 1.8 V, 25 C or at sf, 1.62 V, -40 C (tests/test_hold_sim.py, which runs `signoff sim signoff/sram5ta.toml hold --at gmin_hold=1e-20,1e-22` and the same of holdcol at both points; rshunt follows gmin_hold).

### Cold points

At seven of the 120 crossings, all at -20 or -40 C (one at sf, six at tt or ss; `make hold-pvt` on commit 6ca438a), an operating point of a sweep converges only through ngspice's transient fallback, which signoff notes and docs/hold_pvt.md marks with an asterisk. There the recorded node sits at currents of 1e-17 A and less, near the rounding of the extracted netlist: the voltages on either side of an extraction resistor are known to about 2e-16 of their value, so at 1.6 V the current through R ohms is known only to about 4e-16 A / R, and the netlist's resistors run from 0.4 ohm up. docs/probes/hold-tolerance/report.md reruns the deck, which then held the cell alone, at seven points with reltol 1e-3 and 1e-4 and abstol 1e-18 and 1e-16 (run on commit 55107d0):

- the lesser lobe, which every row reads, moved by at most 0.53 mV (tt, 1.62 V, -40 C: 142.47 to 143.34 mV), and at sf, 1.62 V, -40, -20 and 0 C, the least points of hold_snm, crossing_hold_snm_temp_sf and hold_snm_mid, by at most 0.02 mV;
- the other lobe moved by up to 10.7 mV (ss, 1.7 V, -40 C: lobe0 from 144.53 to 155.26 mV), at the points where the fallback ran;
- the '1' level that the bench reads at ss, 1.7 V, -40 C, 1.228 V, is not the node's balance: with Q held at 0, the current into QB is lost in rounding from 1.07 to 1.64 V on the extracted netlist, and on a copy with every extraction resistor raised to 100 kOhm it crosses zero once, at 1.693 V. At sf, 1.62 V, -40 C the same copy gives 0.626 V against the bench's 0.615 V and the settling run's 0.631 V;
- solved in one deck with the column (commit 6ca438a), the one cell's lesser lobe read 145.65 mV at tt, 1.62 V, -40 C against 143.00 mV alone (commit 55107d0), and 1.0 mV more at tt, 1.7 V, -40 C. The other 118 crossings moved by 0.3 mV or less, and no sf point by more than 0.1 mV (docs/hold_pvt.md of both commits).

- other solver settings move the same point too: with vntol, ngspice's absolute voltage tolerance, at 10 uV instead of 1 uV, with source stepping left out, or with itl2 at 100, the deck with the column gives 142.995 to 145.980 mV at tt, 1.62 V, -40 C against 145.626 mV at the defaults, and the lesser lobe moves from the column's state with Q high to the cell's with Q low, while at ss, 1.8 V, -40 C every lobe stays within 0.004 mV (the decks of `signoff sim` runs of bench hold on commit 7133ea1, rerun by `ngspice -b` alone; docs/performance.md, Cold points).

So the cold figures of tt and ss carry up to about 3 mV of numerical doubt in the lesser lobe. The figures of sf, which hold every row's least point, carry less than 0.1 mV. The '1' level of the butterfly at ss, -40 C is not a measurement of the stored level.

### The column

The second review found 96.0 mV in a 16-row column against 124.9 mV for one cell, with floating grounds at the start sizes. In the chosen signal table W0 and W1 are at VDD in standby, so M1 and M4 hold both grounds at VSS and the other rows' leakage lifts them by microvolts. On the extracted blocks the column's lesser lobe less the one cell's lies between -0.081 mV (tt, 1.7 V, -40 C) and +0.056 mV (tt, 1.8 V, 25 C) at all 120 points of docs/hold_pvt.md (`make hold-pvt` on commit 6ca438a), so hold.snm_mv is the cell's figure or within 0.081 mV of it. When the column had a deck of its own (commit 55107d0) the gap reached +4.35 mV at ss, 1.62 V, -20 C, where the transient fallback ran. There one sweep point in the steep part of the curve, Q forced to 97 mV, read QB at 1.06 V in the column against 0.62 V in the cell. Solved in one deck, the two blocks pass through the same operating points and agree.

The column costs more to simulate than the cell. It has 16 times the devices and 15 free neighbours whose nodes hold femtoamperes. In the run on commit 6ca438a, with 8 runs sharing 8 cores, a point of bench hold took 21 s at the median and up to 158 s, 3268 s in all for 120 points. The cell alone took 121 s for the 120 points on commit 55107d0. tests/test_hold_sim.py fails when the column's lobes differ from the cell's by more than 1 mV at tt, 1.8 V, 25 C or at sf, 1.62 V, -40 C.

Until commit 5211629 one bench drew both blocks at every point of every hold row and for the 40 mismatch samples, and CI ran past its 60 minutes on two cores (4371 s in the landing run of that commit). So bench hold now draws the one cell alone for the locked row, its mismatch samples and the crossing rows, and bench holdcol keeps the column at the 30 points of hold_snm_mid, where the least margin of the 120 crossings lies. Over all 120 points, `signoff sim signoff/sram5ta.toml holdcell --corner tt,ss,ff,sf,fs --at vdd=1.62,1.7,1.8 --at temp=-40,-20,0,25,50,75,100,125 --samples 0 -j 5` (holdcell was the name of today's bench hold, on the blocks of commit 5211629; 85 s on 5 cores with the extraction) lies within 0.27 mV of docs/hold_pvt.md's table, the least of both blocks, at every point but two (largest: ss, 1.7 V, -40 C, 144.53 against 144.8 mV), and within 0.05 mV at every sf point, where every row's least point lies. It reads lower by 2.60 mV at tt, 1.62 V, -40 C and by 1.00 mV at tt, 1.7 V, -40 C, the two points of numerical doubt above: at the first, a point of hold_snm, the row now reads 143.0 mV where it read 145.6 mV; both miss 150 mV, and the row's least point, 102.2 mV at sf, 1.62 V, -40 C, is the same in both benches. At tt, 1.8 V, 25 C one point with the column ran 22.4 s in ngspice and the cell alone 2.6 s. tests/test_hold_sim.py holds each lobe of bench hold within 0.1 mV of the one cell's in holdcol at tt, 1.8 V, 25 C and at sf, 1.62 V, -40 C, and the column within 1 mV of the cell there.

### One answer at sf, 1.62 V, -40 C

The second review's probes disagreed at this point. An operating point from nodesets found no held state, the butterfly showed lobes, and a transient aborted. The extracted cell repeats the first finding for a plain reason. From nodesets at either state the operating point converges to Q = QB = 0.163 V, the butterfly's metastable crossing, because Newton's method finds any equilibrium, stable or not.

The second method is `benches/settle.sp`, which no row uses. It releases four copies of sram5ta_1x1 in standby, two in the stored states and two started near the trip point (Q = 0.25 V and QB = 0.10 V, and the reverse), and follows them for 10000 s with backward differentiation. It runs at abstol = 1e-15 A, because a lower abstol stops the run on the supply branches. Every copy settled in the state it started nearest. At sf, 1.62 V, -40 C the '1' node read 0.627 V after 1000 s and 0.631 V after 10000 s, with the '0' node at 5 nV. At tt, 1.62 V, -40 C the '1' node read 1.622 V. The cell therefore holds both states there, and the butterfly's lesser lobe is its margin: 102.2 mV. The butterfly's own '1' level at that point (QB with Q forced to 0) is 0.615 V, within the transient's error at its abstol. The run was `signoff sim signoff/sram5ta.toml settle --corner sf,tt --at vdd=1.62 --at temp=-40 --out build/sim-settle` on commit 27edc8d with the benches not yet committed.

### Figures

Every crossing of the five processes, 1.62, 1.7 and 1.8 V and eight temperatures from -40 to 125 C is in docs/hold_pvt.md, written by `make hold-pvt` on commit 6ca438a, which made the figures below. The least margin is 59.1 mV at sf, 1.62 V, 0 C, which the mid-temperature row samples. No crossing is lower than the least point of hold_snm and hold_snm_mid together. Of the crossings that neither hold_snm nor hold_snm_mid samples, those below 150 mV are every one at sf, and those at ss at -20 C or at 1.7 V from -40 to 25 C. They are the project's rows crossing_hold_snm_temp_sf, crossing_hold_snm_temp_ss, crossing_hold_snm_vdd_sf and crossing_hold_snm_vdd_ss, so CI measures them.

| row | points | least (mV) | where |
|---|---|---|---|
| hold_snm | 20 | 102.2 | sf, 1.62 V, -40 C |
| hold_snm_mid | 30 | 59.1 | sf, 1.62 V, 0 C |
| crossing_hold_snm_temp_sf | 9 | 74.8 | sf, 1.62 V, -20 C |
| crossing_hold_snm_temp_ss | 3 | 118.4 | ss, 1.62 V, -20 C |
| crossing_hold_snm_vdd_sf | 5 | 67.2 | sf, 1.7 V, 0 C |
| crossing_hold_snm_vdd_ss | 3 | 131.1 | ss, 1.7 V, 0 C |

The sizing study's hand model predicted 103.2 mV at sf, 1.62 V, -40 C and 59.8 mV at sf, 1.62 V, 0 C (docs/sizing.md). At tt, 1.8 V, 25 C the one cell gives 190.3 mV against the model's 192.3 mV. The comparison is a pytest case (tests/test_hold_sim.py), held to 20% at tt and to a factor of 2 at the worst point. Over 40 mismatch samples at tt, 1.8 V, 25 C the CI run prints sigma over mean for hold_snm_mu_sigma (0.0742 in the CI run on commit 6725f1f, with the column; the one cell alone has the larger ratio of the two, 0.085 over the 1000 samples below). `make mc1000` runs 1000 samples at the same point into docs/mc.md. On commit 6ca438a the mean is 170.14 mV and sigma 12.87 mV, so mu over sigma is 13.22 (sigma over mean 0.0757, within the row's 1/6), and the worst sample is 117.59 mV (seed 922, the column's victim). Apart, the one cell gives 178.75 mV and 15.24 mV over the same 1000 samples, as it did alone on commits f6732c8 and bbc9cfe, and the column's victim 178.71 mV and 14.98 mV. Each block's mean lies 11.6 mV under the nominal cell's 190.35 mV, because its figure is the lesser of two lobes that mismatch moves apart: for two independent lobes of sigma 19 mV the lesser sits sigma over the square root of pi, 10.7 mV, under their mean. The least of the two blocks, each with its own draw, lies lower again. Mu - 6 sigma is 92.89 mV, under hold_snm's 150 mV: the ratio is met, but a six-sigma cell at tt, 1.8 V, 25 C would not meet the hold row on its own.

## Read after writes

`benches/raw.sp` runs passes of writes on the extracted 16-row column sram5ta_16x1 and reads two cells of it after each half pass: row 15, the row farthest from the assist slice, which holds 0, and row 14, which holds 1. Every cell starts as just written (Q and QB at 0 V and VDD) through `.ic` on the labelled nodes: row 14 holding 1 and the others 0. In each pass rows 0 to 13 are written with 1, one write per 5 ns cycle, rows 15 and 14 are read, rows 0 to 13 are written with 0, and rows 15 and 14 are read again. The bench runs two passes (PASSES in `scripts/bench_sequence.py`), 56 writes and 8 reads.

A write of 1 lowers W1, so M1 turns off and GND1 floats up on the diode M2. Every half-selected cell that holds 0 has its Q tied to GND1 through its on PD1, so Q rides up with GND1 and PD2, whose gate is Q, pulls QB down. QB is the gate of the read transistor PR1, so a cell that still holds its 0 can be read as 1. Only PG2's leakage restores QB, and over a cycle it gives back a small part of what one write takes, so the loss adds up from write to write and from pass to pass. It slows as QB falls, because PD1, whose gate is QB, lets Q follow GND1 less far. A write of 0 floats GND2 instead, which cuts PD2 off in the cells that hold 0 and drains the '1' node Q of the cells that hold 1, a node that no read uses; their QB stays at GND2.

The ports are driven by the signal table's timing (`snetile/signals.py`) through transistor drivers, not by ideal sources: each WLB by an inverter of a 1.68/0.15 pfet and a 0.84/0.15 nfet pulled up to the standby level, the idle-driver size of docs/wlbias.md; each RWL by an inverter of eight 0.65/0.15 nfet and eight 1.00/0.15 pfet_01v8_hvt fingers, and W0 and W1 by four of each, the sizes of the kit's inv_8 and inv_4. The ideal sources sit at the drivers' inputs with 100 ps edges, and `scripts/bench_sequence.py` writes them into `benches/raw_drive.inc` (`make levels`). BL is held at VDD. RBL is precharged by a 1.00/0.15 pfet that releases it 0.2 ns before RWL starts to fall and takes it back 0.2 ns after RWL has risen, and it drives the gate of an inverter of the inv_1 size as its load. The run covers 322 ns with a 20 ps step limit, ngspice's trapezoidal integration, gmin at 1e-20 S and abstol at 1e-15 A. The post script `snetile.char.raw` reads the wave file.

| figure | meaning |
|---|---|
| `t200_ps` | the slowest of row 15's four reads: time from RWL's 50% fall until RBL is 200 mV below its level at release, or the whole read pulse where it never gets there |
| `fall0_mv`, `q0_mv`, `qb0_mv` | RBL's fall 400 ps after RWL's 50% edge in that read, and row 15's Q and QB at the start of its cycle, just before RBL is released |
| `qb0_drop_mv` | how far row 15's QB still falls over the last pass: the larger of its falls between the reads after the same half of the last two passes, negative where it rose |
| `fall1_mv`, `q1_mv`, `qb1_mv` | the greatest fall of RBL 400 ps after RWL's edge among row 14's four reads, and row 14's Q and QB before that read |
| `passes`, `writes`, `writes_landed` | the passes run, the writes into rows 0 to 13, and those whose cell holds the written value at the next read of row 15 |
| `write_ns` | the slowest of those writes, from WLB's 50% fall until Q and QB cross, or the whole pulse where they never cross |

The project's row read_after_writes holds `t200_ps` to the 400 ps of rbl_develop at rbl_develop's 20 points. A sense that compares RBL 400 ps after RWL's edge with a reference 100 mV below the precharge level reads a 0 that meets that row, so the row read_after_writes_1 holds `fall1_mv` under 100 mV at the same points. Two passes show whether the loss has stopped, not where it stops, so the row read_after_writes_settle holds `qb0_drop_mv` to 5 mV: a QB that still falls more than that from one pass to the next is not yet at the level from which any later read starts. When RBL is released the precharge pfet's gate overlap lifts it above VDD (by 40 mV at sf, 1.62 V, 125 C), and a stored 1 leaves it there, so `fall1_mv` is negative; it and `qb0_drop_mv` are listed in as_printed. The falls are measured from RBL's level just before release, which is VDD.

On commit f928b28, bench raw's runs in `signoff run signoff/sram5ta.toml` give, from the slowest read up (the first pass's reads from the same wave files, through `snetile.char.raw.read`):

| point | QB before the slowest read (mV) | t200 (ps) | qb0_drop_mv | t200 at the first pass (ps) |
|---|---|---|---|---|
| sf, 1.8 V, 125 C | 691.7 | 1421.2 | 267.1 | 170.2 |
| sf, 1.62 V, 125 C | 708.1 | 1062.3 | 304.1 | 135.4 |
| sf, 1.8 V, -40 C | 1010.5 | 151.0 | 321.9 | 57.4 |
| tt, 1.8 V, 125 C | 1313.6 | 87.3 | 215.4 | 59.8 |
| the other 16 points | 1219.1 or more | 86.0 or less | 0.1 to 233.9 | 76.8 or less |

read_after_writes is missed at sf, 125 C, at both supplies, by the second pass's read; every first-pass read meets it. read_after_writes_settle is missed at 17 of the 20 points: QB still falls by 5.7 to 321.9 mV from the first pass to the second everywhere but fs at -40 C (0.1 and 1.0 mV) and ss, 1.62 V, -40 C (1.2 mV). The loss is not a hot-corner effect alone: at sf, 1.8 V, -40 C QB falls 321.9 mV from the first pass to the second, more than at 125 C. read_after_writes_1 is met (`fall1_mv` from -20.4 to -0.7 mV): row 14's QB stays within 0.4 mV of 0 V, while its Q falls as far as 678.3 mV (sf, 1.8 V, 125 C). All 1120 writes landed. The slowest write is 1.307 ns at sf, 1.62 V, -40 C and 0.878 ns at ss, 1.62 V, 125 C, the write_time row's point.

### Where the loss stops

`docs/probes/raw-passes/probe.py` runs the bench's deck with more passes (docs/probes/raw-passes/report.md). On the drawn column row 15's QB before the read after the writes of 1 falls, pass by pass, to 642 mV after four passes at sf, 1.8 V, 125 C, still 15 mV a pass, and from the third pass on RBL never falls 200 mV within the read; to 782 mV after eight at tt, 1.8 V, 125 C (t200 1923 ps; 7 mV over the last pass); and to 945 mV after ten at tt, 1.8 V, 25 C, where the ninth pass's read takes 402 ps and the tenth's 514 ps, 26 mV a pass still. So at the typical process the read of a stored 0 misses the RBL limit after 70 writes of 1 into its column at 125 C (the fifth pass: 815 ps) and after 126 at 25 C.

The probe also reruns the deck with the design changed in the extracted netlist, each device's parasitics as drawn: a shorter write (pulse 1.5 ns, W0/W1 back 0.1 ns after WLB), PD2 at L = 0.30 um, the GND1 diode M2 twice as wide, PG2 twice as wide, PD2 long and M2 wide together, and PR1 twice as wide. Each makes the first pass drain less, PD2 longer with the wider diode most, but none stops the loss: the report gives each pass, and with PD2 longer and the wider diode the read at tt, 1.8 V misses the limit after 70 writes of 1 at 125 C and 140 at 25 C. The reason is in the balance. A write of 1 drains QB through PD2 for as long as the victim's Q stands near the floating ground, and the only current that restores QB is PG2's leakage at the standby WLB level: at sf, 1.8 V, 125 C the 14 writes of 1 of the second pass take 267 mV from a QB of 959 mV, and the 14 writes of 0 after them give back 2.6 mV. The loss slows only where QB is so low that PD1 no longer lets Q follow the ground up, and there (642 mV at sf, 1.8 V, 125 C, 782 mV at tt, 1.8 V, 125 C) PR1 no longer pulls RBL down in time. At sf, 1.8 V, 125 C the changes cut the first pass's loss by at most a third (841 mV as drawn, 557 mV with PD2 longer and the wider diode), none reads within 400 ps at the second pass (436 ps at best, with those two), and after four passes QB lies within 34 mV of the drawn column's 642 mV in every one. PR1 twice as wide reads more slowly at the second pass from a higher QB (711 against 692 mV): RWL's fall couples QB down through PR1's gate, by 181 mV there against 141 mV as drawn (QB 0.3 ns before and 0.1 ns after RWL's 50% edge, in the probe's runs). A restore about a hundred times larger, to set the 2.6 mV against the 267 mV, would need PG leakage that the leakage row does not allow: the cell's standby current rises 1.67 times per 20 mV of WLB offset (docs/wlbias.md), so a hundredfold takes about 180 mV, where the sizing study's ratio of 4.23 against the row's 3 leaves about 13 mV at tt, 1.8 V, 25 C. The rows stay on signoff/pending.

### Checks

On the extracted netlist of commit bb2f497, the same deck at sf, 1.8 V, 125 C with a 10 ps step limit gave t200 1432.9 ps, QB 691.1 mV and `qb0_drop_mv` 263.6 mV against 1422.3 ps, 691.7 mV and 267.0 mV at 20 ps; at 30 ps 1408.9 ps, 692.8 mV and 274.4 mV, and at 40 ps row 14's Q read 983 mV against 678 mV (runs of the bench's deck by `ngspice -b` on the same netlist). The filed case of the issue that found the fault, a deck of its own with 15 rows written on the blocks as drawn before commit f928b28, gave row 15's QB 0.906 V after 15 writes of 1 and 0.666 V after 30 at sf, 1.8 V, 125 C, so a fall of 240 mV over the second pass; the bench gives 958.87 mV after 14 and 691.72 mV after 28, a fall of 267.15 mV (f928b28). tests/test_raw.py checks the post script on made-up waves whose figures follow in closed form: a linear RBL fall gives t200 either side of 400 ps wherever the slowest read lies, the greatest fall of the stored 1 and the larger drop of QB are picked out whichever half holds them, a drop either side of 5 mV, and read counts that do not make whole passes fail.

A run takes 176 to 233 s on one core, five at a time on an 8-core machine (docs/performance.md).

## N-curve

`benches/ncurve.sp` holds the one-cell block `sram5ta_1x1` in standby and forces Q from 0 to VDD in steps of 1.8 mV (0.001 of VDD) with QB free. The current that the source pushes into Q is written with wrdata, and the post script `snetile.char.ncurve` finds the three zero crossings of the curve by linear interpolation between sweep points: A (stable 0), B (trip) and C (stable 1). We use the definitions of Grossar et al., "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer Technologies": SVNM = V(B) - V(A), SINM is the largest current between A and B, WTV = V(C) - V(B), and WTI is the magnitude of the most negative current between B and C. A curve without exactly three crossings (rising, falling, rising) is an error and gives no figure. Between B and C only the leakage of the access device opposes the source, so WTI is in picoamperes and is printed with six significant digits.

| figure | tt, 1.8 V, 25 C |
| --- | --- |
| `ncurve.svnm_mv` | 219.69 mV (A at 0.00 mV, B at 219.69 mV) |
| `ncurve.sinm_ua` | 51.58 uA (at Q = 115 mV) |
| `ncurve.wtv_mv` | 1578.68 mV (C at 1798.37 mV) |
| `ncurve.wti_ua` | 2.044e-6 uA, that is 2.04 pA (at Q = 238 mV) |

### SINM against the schematic

The extracted block's SINM is a third below the schematic's, 51.58 uA against 80.21 uA at tt, 1.8 V, 25 C, while SVNM, WTV and WTI agree to 0.1% (the runs of `make paths` on commit beeb948, `signoff sim ... holdcol ncurve` and the same with `--schematic`). SINM is the only figure of the curve that a current carries: the forced current runs from Q's label through PD1 to GND1, the switch M1 and VSS, so every resistor on that path takes voltage from PD1. The cause is that path's extracted series resistance, as a second simulation shows (docs/probes/sinm-gap/report.md, made by `.venv/bin/python docs/probes/sinm-gap/probe.py` after `make paths`):

| netlist of sram5ta_1x1 | SINM (uA) |
|---|---|
| extracted, as the bench runs it | 51.58 |
| extracted, every resistor at 0.1 ohm | 79.89 |
| extracted, only the resistors of Q, GND1 and VSS at 0.1 ohm | 80.19 |
| schematic | 80.21 |
| schematic with the path pieces below in series with PG1, PG2, PD1 and PD2 | 51.36 |

SVNM, WTV, WTI and the crossings B and C do not move in any of the five, to 0.1%, and A stays within 0.00001 mV of 0.

`make paths` (scripts/path_resistance.py) writes the series resistance of each current path of the live cell, piece by piece, from the extracted netlists of the one-cell block and of rows 0 and 15 of the column into docs/path_resistance.md. Each piece is the resistance between its two ends through the extracted resistors of one net. In the one-cell block:

| path | pieces (ohm) | total (ohm) |
|---|---|---|
| BL through PG1 to Q | BL pin to PG1 677.8, PG1 to Q's label 612.6 | 1290.3 |
| BL through PG2 to QB | BL pin to PG2 677.8, PG2 to QB's label 612.6 | 1290.3 |
| Q through PD1 to GND1, M1 and VSS | Q's label to PD1 326.0, PD1 to M1 on GND1 292.3, M1 to the VSS pin 170.0 | 788.3 |
| QB through PD2 to GND2, M4 and VSS | QB's label to PD2 357.7, PD2 to M4 on GND2 245.2, M4 to the VSS pin 103.8 | 706.6 |
| RBL through PR1 to RWL | RBL pin to PR1 370.3, PR1 to the RWL pin 239.9 | 610.2 |

Row 15 of the column, the farthest from the assist slice, adds 10 to 12 ohm to each path (docs/path_resistance.md), since the column lines are met2.

The pieces are mostly contacts. Every diffusion contact of the cell is one licon, and the kit's typical extraction style gives a licon 185 ohm on n-diffusion and 585 ohm on p-diffusion, diffusion 120 and 197 ohm a square, and li 12.8 ohm a square. One path is worked by hand in tests/test_path_resistance.py from the drawn layout: Q's label sits on PG1's internal contact, one licon on p-diffusion whose middle is 0.14 um from the gate edge of the 1 um wide device, so 585 + 197 x 0.14 / 1.0 = 612.6 ohm, which is the extracted piece. On the PD1 path the two n-diffusion licons give 370 of the 788 ohm. Q's label to PD1 has the most routing: about 9 squares of 0.17 um li (1.5 um long) carry about 115 of its 326 ohm. The switch's piece to the VSS pin is 170.0 ohm for M1 and 103.8 ohm for M4, where four fingers a switch gave about 10 ohm. Each switch is now one finger, whose source is the slice's top or bottom strip. The top strip's met1 is cut for the W1 via and the bottom strip's lane carries W0, so part of each source reaches VSS through li. Three layout changes would recover part of the gap; none is drawn or tried:

- two licons in each 1 um wide diffusion contact of PG and PD, which the stripe's width holds: the schematic with the same pieces less half of each contact gives SINM 55.90 uA (docs/probes/sinm-gap/report.md), 4.3 uA more;
- Q's li run at twice its width: about 58 ohm off the 788 ohm path, under 10% of it;
- the switches' source strips joined to the VSS spine in met1 on both sides of the W0 and W1 routes.

SINM has no limit. The hold margins are voltages at picoampere currents, which the resistors do not move: the probe's six netlists give the same SVNM to 0.1%, and a review's schematic butterfly lay within 3% of docs/hold_pvt.md at the 50 points that both have (that comparison is the review's and was not rerun here). The same kind of resistance sits in the read path, in series with PR1: 370 ohm on its RBL side and 240 ohm on its RWL side. PR1 is 0.42 um wide, so its contacts hold one licon each. In the probe, the schematic PR1 alone at the read_current point (ss, 1.62 V, 125 C, gate and drain at VDD) carries 100.01 uA with no series resistance, 95.46 uA with the one cell's pieces and 95.45 uA with those of row 15 of the column, 4.5% less. So the read bench on the extracted cell will read about 4.5% below a schematic figure, and the RBL bench's t200 on the extracted column, which scales as the inverse of PR1's current, about 5% longer, before the held QB level of review R17 is counted. The sizing study's 100.8 uA against the 40 uA limit leaves room for it.

## Retention

The command bench `snetile.char.retention` finds the lowest supply at which the hold butterfly of `sram5ta_1x1` still has both lobes of at least 10 mV. Each step writes its own deck in the run folder, which includes the signoff header and netlist, sets the supply and the standby levels that follow it, and runs the two forced sweeps of the hold bench (0.01 of VDD a point) in `ngspice -b`. The lobes are computed as in the hold bench, by monotone cubic resampling and the 45-degree rotation. The search is a bisection between 0.1 V and the corner's VDD with 10 steps, one run at the top bound first, so the answer is the lowest passing supply found, within (1.8 - 0.1) / 1024 = 1.66 mV above the true one. A failed run, a bad sweep file, a top bound that fails or a margin that passes at every step ends the bench with one error line and a non-zero exit. At tt the lobes fall from 190.8 mV at 1.8 V to 10.7 mV at 169.7 mV, and are 9.4 mV at 168.1 mV.

| figure | tt, 1.8 V, 25 C |
| --- | --- |
| `retention.drv_mv` | 169.73 mV |
| `retention.steps` | 10 |

The N-curve table is the extracted run of bench ncurve in `make paths` on commit beeb948. The retention table was measured by `signoff sim signoff/sram5ta.toml ncurve retention --corner tt -j 2 --out build/sim-ncurve-retention` on commit 460b967, which gave the same 169.73 mV as on commit 8ddd7fd.
