hold: butterfly of the 5TA cell in standby, on the one-cell block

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

* Forcing: u from 0 to 1 sets the forced node to u * VDD.  A path is opened by
* raising its resistor to 1e24 ohm.
Vu u 0 0
Eforce force 0 u 0 {vdd}
Rq force xcell.q_0_0 1e24
Rqb force xcell.qb_0_0 1e24

.control
echo "gmin_s = $&gmin_used"
set wr_singlescale
set wr_vecnames

* Q forced, QB recorded
alter rq = 1m
dc vu 0 1 0.02
wrdata q_forced.txt v(force) v(xcell.qb_0_0)

* QB forced, Q recorded
alter rq = 1e24
alter rqb = 1m
dc vu 0 1 0.02
wrdata qb_forced.txt v(force) v(xcell.q_0_0)
alter rqb = 1e24
.endc
