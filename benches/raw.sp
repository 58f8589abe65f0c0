raw: rows 15 (holding 0) and 14 (holding 1) of the 16-row column read after each half pass of writes into rows 0 to 13

* Standby levels and the driver inputs of the sequence, both from the signal table
.include levels.inc
.include raw_drive.inc

.options gmin=1e-20 rshunt=1e20 abstol=1e-15 klu

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwlb wlbrail 0 {wlb_standby}
Vbl bl 0 {vdd}

* Drivers.  WLB: the idle-driver size of the standby bias study, pulled up to the standby
* level, its nwell at VDD.  RWL, W0 and W1: the sizes of the kit's inv_8 and inv_4.
.subckt inv in out vp vn wn=0.65 wp=1.0 fingers=1
Xn out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={fingers}
Xp out in vp vp sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 m={fingers}
.ends inv
.subckt wlbdrv in out vp vn vwell
Xn out in vn vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xp out in vp vwell sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends wlbdrv

Xdw0 in_wlb0 wlb0 wlbrail vss vdd wlbdrv
Xdw1 in_wlb1 wlb1 wlbrail vss vdd wlbdrv
Xdw2 in_wlb2 wlb2 wlbrail vss vdd wlbdrv
Xdw3 in_wlb3 wlb3 wlbrail vss vdd wlbdrv
Xdw4 in_wlb4 wlb4 wlbrail vss vdd wlbdrv
Xdw5 in_wlb5 wlb5 wlbrail vss vdd wlbdrv
Xdw6 in_wlb6 wlb6 wlbrail vss vdd wlbdrv
Xdw7 in_wlb7 wlb7 wlbrail vss vdd wlbdrv
Xdw8 in_wlb8 wlb8 wlbrail vss vdd wlbdrv
Xdw9 in_wlb9 wlb9 wlbrail vss vdd wlbdrv
Xdw10 in_wlb10 wlb10 wlbrail vss vdd wlbdrv
Xdw11 in_wlb11 wlb11 wlbrail vss vdd wlbdrv
Xdw12 in_wlb12 wlb12 wlbrail vss vdd wlbdrv
Xdw13 in_wlb13 wlb13 wlbrail vss vdd wlbdrv
Xdw14 in_wlb14 wlb14 wlbrail vss vdd wlbdrv
Xdw15 in_wlb15 wlb15 wlbrail vss vdd wlbdrv
Xdr0 in_rwl0 rwl0 vdd vss inv fingers=8
Xdr1 in_rwl1 rwl1 vdd vss inv fingers=8
Xdr2 in_rwl2 rwl2 vdd vss inv fingers=8
Xdr3 in_rwl3 rwl3 vdd vss inv fingers=8
Xdr4 in_rwl4 rwl4 vdd vss inv fingers=8
Xdr5 in_rwl5 rwl5 vdd vss inv fingers=8
Xdr6 in_rwl6 rwl6 vdd vss inv fingers=8
Xdr7 in_rwl7 rwl7 vdd vss inv fingers=8
Xdr8 in_rwl8 rwl8 vdd vss inv fingers=8
Xdr9 in_rwl9 rwl9 vdd vss inv fingers=8
Xdr10 in_rwl10 rwl10 vdd vss inv fingers=8
Xdr11 in_rwl11 rwl11 vdd vss inv fingers=8
Xdr12 in_rwl12 rwl12 vdd vss inv fingers=8
Xdr13 in_rwl13 rwl13 vdd vss inv fingers=8
Xdr14 in_rwl14 rwl14 vdd vss inv fingers=8
Xdr15 in_rwl15 rwl15 vdd vss inv fingers=8
Xd0 in_w0 w0 vdd vss inv fingers=4
Xd1 in_w1 w1 vdd vss inv fingers=4

* RBL precharge (released for each read) and a sense inverter's load
Xpch rbl pch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xload rbl rbl_out vdd vss inv

Xcol wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bl rbl w0 w1 vdd vss sram5ta_16x1

* Every cell starts as just written: row 14 holding 1, the others 0
.ic
+ v(xcol.q_0_0)=0 v(xcol.qb_0_0)={vdd} v(xcol.q_1_0)=0 v(xcol.qb_1_0)={vdd}
+ v(xcol.q_2_0)=0 v(xcol.qb_2_0)={vdd} v(xcol.q_3_0)=0 v(xcol.qb_3_0)={vdd}
+ v(xcol.q_4_0)=0 v(xcol.qb_4_0)={vdd} v(xcol.q_5_0)=0 v(xcol.qb_5_0)={vdd}
+ v(xcol.q_6_0)=0 v(xcol.qb_6_0)={vdd} v(xcol.q_7_0)=0 v(xcol.qb_7_0)={vdd}
+ v(xcol.q_8_0)=0 v(xcol.qb_8_0)={vdd} v(xcol.q_9_0)=0 v(xcol.qb_9_0)={vdd}
+ v(xcol.q_10_0)=0 v(xcol.qb_10_0)={vdd} v(xcol.q_11_0)=0 v(xcol.qb_11_0)={vdd}
+ v(xcol.q_12_0)=0 v(xcol.qb_12_0)={vdd} v(xcol.q_13_0)=0 v(xcol.qb_13_0)={vdd}
+ v(xcol.q_14_0)={vdd} v(xcol.qb_14_0)=0 v(xcol.q_15_0)=0 v(xcol.qb_15_0)={vdd}

.csparam step = 20p
.csparam stop = {t_stop}
.control
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
linearize
wrdata raw.txt v(rwl15) v(rwl14) v(rbl) v(wlb0) v(wlb1) v(wlb2) v(wlb3) v(wlb4) v(wlb5) v(wlb6) v(wlb7) v(wlb8) v(wlb9) v(wlb10) v(wlb11) v(wlb12) v(wlb13) v(xcol.q_15_0) v(xcol.qb_15_0) v(xcol.q_14_0) v(xcol.qb_14_0) v(xcol.q_0_0) v(xcol.qb_0_0) v(xcol.q_1_0) v(xcol.qb_1_0) v(xcol.q_2_0) v(xcol.qb_2_0) v(xcol.q_3_0) v(xcol.qb_3_0) v(xcol.q_4_0) v(xcol.qb_4_0) v(xcol.q_5_0) v(xcol.qb_5_0) v(xcol.q_6_0) v(xcol.qb_6_0) v(xcol.q_7_0) v(xcol.qb_7_0) v(xcol.q_8_0) v(xcol.qb_8_0) v(xcol.q_9_0) v(xcol.qb_9_0) v(xcol.q_10_0) v(xcol.qb_10_0) v(xcol.q_11_0) v(xcol.qb_11_0) v(xcol.q_12_0) v(xcol.qb_12_0) v(xcol.q_13_0) v(xcol.qb_13_0)
.endc
