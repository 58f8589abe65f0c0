holdcol: butterfly of the 5TA cell in standby, on the one-cell block and as row 15 of a 16-row column

* Standby levels of the signal table
.include levels.inc

* The '1' node is held by femtoampere leakage at -40 C: gmin must stay far below it.
* rshunt puts the same conductance from every node to ground, so that no node floats.
.param gmin_hold = 1e-20
.options gmin={gmin_hold} rshunt={1 / gmin_hold} abstol=1e-18 klu
.csparam gmin_used = {gmin_hold}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwlb wlb 0 {wlb_standby}
Vrwl rwl 0 {vdd}
Vbl bl 0 {vdd}
Vrbl rbl 0 {vdd}
Vw w 0 {w_idle}

Xcell wlb rwl bl rbl w w vdd vss sram5ta_1x1

* Row 15, farthest from the assist slice, is the column's victim.  The other rows start
* in the victim's state, others = 0 or 1, and are left free.
.param others = 0
Xcol wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb wlb rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ bl rbl w w vdd vss sram5ta_16x1
.nodeset
+ v(xcol.q_0_0)={others * vdd} v(xcol.qb_0_0)={(1 - others) * vdd}
+ v(xcol.q_1_0)={others * vdd} v(xcol.qb_1_0)={(1 - others) * vdd}
+ v(xcol.q_2_0)={others * vdd} v(xcol.qb_2_0)={(1 - others) * vdd}
+ v(xcol.q_3_0)={others * vdd} v(xcol.qb_3_0)={(1 - others) * vdd}
+ v(xcol.q_4_0)={others * vdd} v(xcol.qb_4_0)={(1 - others) * vdd}
+ v(xcol.q_5_0)={others * vdd} v(xcol.qb_5_0)={(1 - others) * vdd}
+ v(xcol.q_6_0)={others * vdd} v(xcol.qb_6_0)={(1 - others) * vdd}
+ v(xcol.q_7_0)={others * vdd} v(xcol.qb_7_0)={(1 - others) * vdd}
+ v(xcol.q_8_0)={others * vdd} v(xcol.qb_8_0)={(1 - others) * vdd}
+ v(xcol.q_9_0)={others * vdd} v(xcol.qb_9_0)={(1 - others) * vdd}
+ v(xcol.q_10_0)={others * vdd} v(xcol.qb_10_0)={(1 - others) * vdd}
+ v(xcol.q_11_0)={others * vdd} v(xcol.qb_11_0)={(1 - others) * vdd}
+ v(xcol.q_12_0)={others * vdd} v(xcol.qb_12_0)={(1 - others) * vdd}
+ v(xcol.q_13_0)={others * vdd} v(xcol.qb_13_0)={(1 - others) * vdd}
+ v(xcol.q_14_0)={others * vdd} v(xcol.qb_14_0)={(1 - others) * vdd}
+ v(xcol.q_15_0)={others * vdd} v(xcol.qb_15_0)={(1 - others) * vdd}

* Forcing: u from 0 to 1 sets the forced nodes to u * VDD.  A path is opened by
* raising its resistor to 1e24 ohm.
Vu u 0 0
Eforce force 0 u 0 {vdd}
Rq force xcell.q_0_0 1e24
Rqb force xcell.qb_0_0 1e24
Rcq force xcol.q_15_0 1e24
Rcqb force xcol.qb_15_0 1e24

.control
echo "gmin_s = $&gmin_used"
set wr_singlescale
set wr_vecnames

* Q forced, QB recorded, in both blocks
alter rq = 1m
alter rcq = 1m
dc vu 0 1 0.02
wrdata q_forced.txt v(force) v(xcell.qb_0_0)
wrdata q_forced_0.txt v(force) v(xcol.qb_15_0)

* QB forced, Q recorded
alter rq = 1e24
alter rcq = 1e24
alter rqb = 1m
alter rcqb = 1m
dc vu 0 1 0.02
wrdata qb_forced.txt v(force) v(xcell.q_0_0)
wrdata qb_forced_0.txt v(force) v(xcol.q_15_0)
alter rqb = 1e24
alter rcqb = 1e24

* the column's other rows holding 1; reset drops the alters; the cell's sweeps repeat
alterparam others = 1
reset

alter rq = 1m
alter rcq = 1m
dc vu 0 1 0.02
wrdata q_forced_1.txt v(force) v(xcol.qb_15_0)

alter rq = 1e24
alter rcq = 1e24
alter rqb = 1m
alter rcqb = 1m
dc vu 0 1 0.02
wrdata qb_forced_1.txt v(force) v(xcol.q_15_0)
alter rqb = 1e24
alter rcqb = 1e24
.endc
