ncurve: N-curve of the 5TA cell in standby, Q forced with the loop closed

* Standby levels of the signal table
.include levels.inc

* The '1' node is held by leakage of femtoamperes to picoamperes: gmin must stay far below it.
* rshunt puts the same conductance from every node to ground, so that no node floats.
.param gmin_ncurve = 1e-20
.options gmin={gmin_ncurve} rshunt={1 / gmin_ncurve} abstol=1e-18 klu
.csparam gmin_used = {gmin_ncurve}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwlb wlb 0 {wlb_standby}
Vrwl rwl 0 {vdd}
Vbl bl 0 {vdd}
Vrbl rbl 0 {vdd}
Vw w 0 {w_idle}

Xcell wlb rwl bl rbl w w vdd vss sram5ta_1x1

* Q is forced at u * VDD. The ammeter sits on the labelled piece of the net, which
* carries the other pieces through the extracted resistors; i(vsense) is the current
* pushed into Q.
Vu u 0 0
Eforce force 0 u 0 {vdd}
Vsense force xcell.q_0_0 0

.control
echo "gmin_s = $&gmin_used"
set wr_singlescale
set wr_vecnames

dc vu 0 1 0.001
let iq = i(vsense)
let qb = v(xcell.qb_0_0)
wrdata ncurve.txt v(force) iq qb
.endc
