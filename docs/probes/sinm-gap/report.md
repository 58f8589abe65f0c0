# SINM of the extracted cell against the schematic's

Made by `.venv/bin/python docs/probes/sinm-gap/probe.py` on commit beeb948, after `make paths`: the deck of bench ncurve at tt, 1.8 V, 25 C rerun on six netlists of sram5ta_1x1, each read by `snetile.char.ncurve`. The lumped netlist puts, in series with the schematic's devices, pg1_q 612.6 ohm, pg2_qb 612.6 ohm, pg_bl 677.8 ohm, pd1_q 326.0 ohm, pd1_g 462.3 ohm, pd2_qb 357.7 ohm, pd2_g 349.0 ohm (pd1_g and pd2_g include the VSS piece); lumped_2licon takes half of one licon off each (185 ohm on n-diffusion, 585 ohm on p-diffusion): pg1_q 320.1 ohm, pg2_qb 320.1 ohm, pg_bl 385.3 ohm, pd1_q 233.5 ohm, pd1_g 369.8 ohm, pd2_qb 265.2 ohm, pd2_g 256.5 ohm.

| netlist | what | svnm_mv | sinm_ua | wtv_mv | wti_ua | va_mv | vb_mv | vc_mv |
|---|---|---|---|---|---|---|---|---|
| extracted | the bench's netlist | 219.7 | 51.58 | 1579 | 2.044e-06 | 7.92e-06 | 219.7 | 1798 |
| shorted | every resistor of sram5ta_1x1 at 0.1 ohm | 219.7 | 79.89 | 1578 | 2.044e-06 | 4.285e-06 | 219.7 | 1798 |
| shorted_pd1 | only Q, GND1 and VSS at 0.1 ohm | 219.7 | 80.19 | 1578 | 2.043e-06 | 4.284e-06 | 219.7 | 1798 |
| schematic | the compiled netlist | 219.7 | 80.21 | 1579 | 2.044e-06 | 4.282e-06 | 219.7 | 1798 |
| lumped | the schematic with the pieces of docs/path_resistance.md | 219.7 | 51.36 | 1579 | 2.044e-06 | 6.683e-06 | 219.7 | 1798 |
| lumped_2licon | the same with two licons a diffusion contact (an estimate) | 219.7 | 55.9 | 1579 | 2.044e-06 | 6.119e-06 | 219.7 | 1798 |

PR1 of the schematic alone at ss, 1.62 V, 125 C (the read_current point), gate and drain at VDD, source at 0 V, with the RBL piece in series with its drain and the RWL piece with its source:

| series pieces of | RBL (ohm) | RWL (ohm) | current (uA) | against none |
|---|---|---|---|---|
| none | 0.0 | 0.0 | 100.01 | +0.0% |
| sram5ta_1x1, row 0 | 370.3 | 239.9 | 95.46 | -4.5% |
| sram5ta_16x1, row 15 | 380.8 | 239.9 | 95.45 | -4.6% |
