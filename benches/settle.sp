settle: released 5TA cells in standby, followed for 10000 s

* A second method for the hold bench: no node is forced, and each cell settles on its own.

* Standby levels of the signal table
.include levels.inc

* abstol below 1e-15 stops the run with 'timestep too small' on the supply branches.
.options gmin=1e-20 abstol=1e-15 klu method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwlb wlb 0 {wlb_standby}
Vrwl rwl 0 {vdd}
Vbl bl 0 {vdd}
Vrbl rbl 0 {vdd}
Vw w 0 {w_idle}

* Four copies of the one-cell block: each stored state, and a start close to the trip point on each side
Xone wlb rwl bl rbl w w vdd vss sram5ta_1x1
Xzero wlb rwl bl rbl w w vdd vss sram5ta_1x1
Xnear_one wlb rwl bl rbl w w vdd vss sram5ta_1x1
Xnear_zero wlb rwl bl rbl w w vdd vss sram5ta_1x1
.ic v(xone.q_0_0)={vdd} v(xone.qb_0_0)=0 v(xzero.q_0_0)=0 v(xzero.qb_0_0)={vdd}
.ic v(xnear_one.q_0_0)=0.25 v(xnear_one.qb_0_0)=0.10 v(xnear_zero.q_0_0)=0.10 v(xnear_zero.qb_0_0)=0.25

.control
tran 1n 10000 0 10
meas tran one_q_1000s find v(xone.q_0_0) at=1000
meas tran one_q_v find v(xone.q_0_0) at=10000
meas tran one_qb_v find v(xone.qb_0_0) at=10000
meas tran zero_q_v find v(xzero.q_0_0) at=10000
meas tran zero_qb_v find v(xzero.qb_0_0) at=10000
meas tran zero_qb_1000s find v(xzero.qb_0_0) at=1000
meas tran near_one_q_v find v(xnear_one.q_0_0) at=10000
meas tran near_one_qb_v find v(xnear_one.qb_0_0) at=10000
meas tran near_zero_q_v find v(xnear_zero.q_0_0) at=10000
meas tran near_zero_qb_v find v(xnear_zero.qb_0_0) at=10000
.endc
