* hand-built one-cell block for scripts/path_resistance.py: every piece is a sum of series and parallel resistors
.subckt sram5ta_1x1 WLB[0] RWL[0] BL[0] RBL[0] W0[0] W1[0] VDD VSS
X1 q_0_0__t0 WLB[0]__g BL[0]__a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
X2 BL[0]__b WLB[0]__g qb_0_0__t0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
X3 gnd1_0__t qb_0_0__g q_0_0__t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
X4 qb_0_0__t1 q_0_0__g gnd2_0__t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
X5 RBL[0]__t qb_0_0__g RWL[0]__t VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 gnd1_0__f1 W1[0] VSS__s1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 gnd1_0__f2 W1[0] VSS__s2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 VSS__s3 W0[0] gnd2_0__f1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 gnd1_0 gnd1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X10 BL[0] BL[0] gnd1_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
R1 BL[0] BL[0]__a 100
R2 BL[0]__a BL[0]__b 50
R3 q_0_0 q_0_0__t0 600
R4 q_0_0 q_0_0__n0 10
R5 q_0_0__n0 q_0_0__t1 300
R6 q_0_0__n0 q_0_0__g 1000
R7 qb_0_0 qb_0_0__t0 500
R8 qb_0_0 qb_0_0__t1 200
R9 qb_0_0 qb_0_0__t1 200
R10 qb_0_0 qb_0_0__g 900
R11 gnd1_0__t gnd1_0 200
R12 gnd1_0 gnd1_0__f1 100
R13 gnd1_0 gnd1_0__f2 100
R14 gnd2_0__t gnd2_0 300
R15 gnd2_0 gnd2_0__f1 60
R16 VSS__s1 VSS 20
R17 VSS__s2 VSS 20
R18 VSS__s3 VSS 7
R19 RBL[0] RBL[0]__t 400
R20 RWL[0] RWL[0]__t 250
C1 q_0_0 VSS 1f
.ends sram5ta_1x1
