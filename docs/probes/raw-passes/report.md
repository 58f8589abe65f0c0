# Reads after many passes of writes

Made by `.venv/bin/python docs/probes/raw-passes/probe.py --jobs 7` on commit 55b300a. Bench raw's deck on the extracted sram5ta_16x1 (benches/raw.sp: rows 0 to 13 written with 1 and then 0 in each pass, row 15 holding 0 and row 14 holding 1, both read after each half pass), with more passes than the bench's two, on the netlists and timings below. A changed device is changed in the extracted netlist (W, L or m) with the drawn parasitics kept; none of the changes is drawn.

| variant | what |
|---|---|
| drawn | the extracted column as drawn |
| pulse | write pulse 1.5 ns, W0/W1 trail 0.1 ns |
| pd2_long | PD2 at 1.0/0.30 um |
| diode_x2 | M2 at 70/0.15 um |
| pg2_wide | PG2 at 2.0/0.18 um |
| pd2_diode | PD2 at 1.0/0.30 um and M2 at 70/0.15 um |
| pr1_wide | PR1 at 0.84/0.15 um |

Row 15's QB before the read after the writes of 1 of each pass, and that read's t200 (mV / ps; a t200 of about 2000 ps is the whole read pulse: RBL never fell 200 mV). The drop is the bench's qb0_drop_mv over the last two passes.

| point | variant | passes | pass 1 | pass 2 | pass 3 | pass 4 | pass 5 | pass 6 | pass 7 | pass 8 | pass 9 | pass 10 | drop (mV) | writes landed | slowest write (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf, 1.8 V, 125 C | drawn | 4 | 959 / 170 | 692 / 1422 | 658 / 2021 | 642 / 2021 |  |  |  |  |  |  | 15.4 | 112/112 | 0.713 |
| sf, 1.8 V, 125 C | pulse | 4 | 1065 / 115 | 738 / 828 | 694 / 1375 | 676 / 1735 |  |  |  |  |  |  | 17.9 | 112/112 | 0.714 |
| sf, 1.8 V, 125 C | pd2_long | 4 | 1055 / 119 | 710 / 1137 | 664 / 2021 | 644 / 2021 |  |  |  |  |  |  | 20.1 | 112/112 | 0.811 |
| sf, 1.8 V, 125 C | diode_x2 | 4 | 1180 / 85 | 770 / 597 | 680 / 1657 | 655 / 2021 |  |  |  |  |  |  | 24.9 | 112/112 | 0.841 |
| sf, 1.8 V, 125 C | pg2_wide | 4 | 1019 / 132 | 729 / 869 | 683 / 1498 | 664 / 1942 |  |  |  |  |  |  | 19.6 | 112/112 | 0.779 |
| sf, 1.8 V, 125 C | pd2_diode | 4 | 1243 / 75 | 806 / 436 | 689 / 1477 | 658 / 2021 |  |  |  |  |  |  | 30.9 | 112/112 | 0.957 |
| sf, 1.8 V, 125 C | pr1_wide | 4 | 999 / 145 | 711 / 2021 | 673 / 2021 | 656 / 2021 |  |  |  |  |  |  | 16.8 | 112/112 | 0.738 |
| tt, 1.8 V, 125 C | drawn | 8 | 1529 / 60 | 1313 / 87 | 1125 / 149 | 967 / 324 | 855 / 815 | 806 / 1415 | 789 / 1759 | 782 / 1923 |  |  | 6.8 | 224/224 | 0.634 |
| tt, 1.8 V, 125 C | pd2_diode | 8 | 1570 / 56 | 1384 / 76 | 1211 / 113 | 1052 / 202 | 916 / 468 | 831 / 1063 | 796 / 1608 | 782 / 1920 |  |  | 13.7 | 224/224 | 0.826 |
| tt, 1.8 V, 25 C | drawn | 10 | 1680 / 45 | 1567 / 52 | 1459 / 61 | 1357 / 75 | 1261 / 95 | 1172 / 127 | 1090 / 182 | 1020 / 277 | 971 / 402 | 945 / 514 | 26.4 | 280/280 | 0.741 |
| tt, 1.8 V, 25 C | pd2_diode | 10 | 1691 / 44 | 1586 / 50 | 1484 / 59 | 1386 / 70 | 1290 / 88 | 1199 / 115 | 1112 / 163 | 1035 / 249 | 978 / 380 | 946 / 509 | 32.1 | 280/280 | 0.939 |

The bench itself (two passes) at the same points, from `signoff sim signoff/sram5ta.toml raw --corner CORNER --at vdd=1.8 --at temp=TEMP --samples 0 -j 1 --out build/probe-raw-passes/sim-POINT`:

| point | t200 (ps) | qb0 (mV) | qb0_drop_mv | fall1_mv |
|---|---|---|---|---|
| sf, 1.8 V, 125 C | 1422.3 | 691.7 | 267.0 | -18.4 |
| tt, 1.8 V, 125 C | 87.4 | 1313.2 | 215.6 | -16.7 |
| tt, 1.8 V, 25 C | 51.7 | 1566.5 | 113.5 | -12.3 |
