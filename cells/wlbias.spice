* Standby WLB bias generators (schematic), ports VDD VSS VWLB; docs/wlbias.md

.subckt wlbias_a VDD VSS VWLB
* one replica PG against 20 replica PDs
XPGR X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR8 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR9 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR10 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR11 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR12 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR13 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR14 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR15 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR16 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR17 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR18 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR19 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense
XP1 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1L0 VSS VSS Y Y sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1L1 VSS VSS Y Y sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1L2 VSS VSS Y Y sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1L3 VSS VSS Y Y sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, diode clamp
XN2 VWLB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP20 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP21 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP22 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP23 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP24 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP25 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP26 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP27 VWLB VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 VWLB VSS 2p
.ends wlbias_a

.subckt wlbias_b VDD VSS VWLB
* replica PGs against replica PDs
XPGR0 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR1 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR2 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR3 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR4 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR5 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR6 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR7 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR8 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR9 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR10 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR11 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR12 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR13 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR14 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR15 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR16 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR17 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR18 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR19 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR20 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR21 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR22 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR23 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR24 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR25 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR26 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR27 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR28 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR29 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR30 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR31 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter
XPI Z X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI Z X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: pull-up switch, leakage pull-down
XPU VWLB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 VWLB VSS 2p
.ends wlbias_b

.subckt wlbias_c VDD VSS VWLB
* replica PGs against replica PDs
XPGR0 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR1 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR2 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR3 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR4 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR5 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR6 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR7 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter
XPI Z X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI Z X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: pull-up switch, leakage pull-down
XPU VWLB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* supply divider: 23 diode pfets, each in its own well; node Si sits at i VDD / 23
XST0_ VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1_ S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2_ S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3_ S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4_ S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST5_ S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST6_ S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST7_ S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST8_ S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST9_ S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST10_ S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST11_ S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST12_ S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST13_ S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST14_ S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST15_ S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST16_ S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST17_ S17 S17 S18 S18 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST18_ S18 S18 S19 S19 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST19_ S19 S19 S20 S20 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST20_ S20 S20 S21 S21 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST21_ S21 S21 S22 S22 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST22_ S22 S22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 VWLB VSS 2p
.ends wlbias_c

.subckt wlbias_d VDD VSS VWLB
* replica PGs against replica PDs
XPGR0 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR1 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR2 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR3 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR4 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR5 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR6 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR7 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense: Z rises when X falls below VDD less the leak ratio of PI and NL
XPI Z X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL0 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: pull-up switch, leakage pull-down
XPU VWLB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* supply divider: 18 diode pfets, each in its own well; node Si sits at i VDD / 18
XST0_ VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1_ S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2_ S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3_ S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4_ S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST5_ S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST6_ S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST7_ S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST8_ S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST9_ S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST10_ S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST11_ S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST12_ S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST13_ S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST14_ S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST15_ S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST16_ S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST17_ S17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 VWLB VSS 2p
.ends wlbias_d

.subckt wlbias_e VDD VSS VWLB
* replica PGs against replica PDs
XPGR0 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR1 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR2 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR3 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR4 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR5 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR6 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR7 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator: X against S18 through matched pfets and an nfet mirror
XPR M S18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM1 M M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM2 Z M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI Z X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: pull-up switch, leakage pull-down
XPU VWLB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* supply divider: 20 diode pfets, each in its own well; node Si sits at i VDD / 20
XST0_ VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1_ S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2_ S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3_ S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4_ S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST5_ S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST6_ S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST7_ S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST8_ S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST9_ S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST10_ S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST11_ S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST12_ S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST13_ S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST14_ S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST15_ S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST16_ S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST17_ S17 S17 S18 S18 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST18_ S18 S18 S19 S19 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST19_ S19 S19 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 VWLB VSS 2p
.ends wlbias_e

.subckt wlbias VDD VSS VWLB
* replica PGs against replica PDs
XPGR0 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR1 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR2 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR3 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR4 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR5 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR6 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR7 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR8 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR9 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR10 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR11 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR12 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR13 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR14 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR15 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR16 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR17 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR18 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR19 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR20 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR21 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR22 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR23 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR24 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR25 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR26 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR27 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR28 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR29 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR30 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGR31 X VWLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR0 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR1 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR2 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR3 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR4 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR5 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR6 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR7 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR8 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR9 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR10 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR11 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR12 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR13 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR14 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR15 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR16 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR17 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR18 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR19 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR20 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR21 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR22 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR23 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR24 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR25 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR26 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR27 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR28 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR29 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR30 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR31 X S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense: Z rises when X falls below VDD less the leak ratio of PI and NL
XPI Z X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL0 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3 Z VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: pull-up switch, leakage pull-down
XPU VWLB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 VWLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* supply divider: 18 units of four 2/0.18 diode pfet fingers, each unit in its own well; node Si sits at i VDD / 18
XST0_0 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST0_1 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST0_2 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST0_3 VSS VSS S1 S1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1_0 S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1_1 S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1_2 S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1_3 S1 S1 S2 S2 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2_0 S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2_1 S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2_2 S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2_3 S2 S2 S3 S3 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3_0 S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3_1 S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3_2 S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3_3 S3 S3 S4 S4 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4_0 S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4_1 S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4_2 S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4_3 S4 S4 S5 S5 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5_0 S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5_1 S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5_2 S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5_3 S5 S5 S6 S6 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST6_0 S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST6_1 S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST6_2 S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST6_3 S6 S6 S7 S7 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST7_0 S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST7_1 S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST7_2 S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST7_3 S7 S7 S8 S8 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST8_0 S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST8_1 S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST8_2 S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST8_3 S8 S8 S9 S9 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST9_0 S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST9_1 S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST9_2 S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST9_3 S9 S9 S10 S10 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST10_0 S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST10_1 S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST10_2 S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST10_3 S10 S10 S11 S11 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST11_0 S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST11_1 S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST11_2 S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST11_3 S11 S11 S12 S12 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST12_0 S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST12_1 S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST12_2 S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST12_3 S12 S12 S13 S13 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST13_0 S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST13_1 S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST13_2 S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST13_3 S13 S13 S14 S14 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST14_0 S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST14_1 S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST14_2 S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST14_3 S14 S14 S15 S15 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST15_0 S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST15_1 S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST15_2 S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST15_3 S15 S15 S16 S16 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST16_0 S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST16_1 S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST16_2 S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST16_3 S16 S16 S17 S17 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST17_0 S17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST17_1 S17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST17_2 S17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST17_3 S17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
C1 VWLB VSS 2p
.ends wlbias

