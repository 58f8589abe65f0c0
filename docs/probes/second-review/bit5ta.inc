* Snetile second-review probes: 5TA bitcell, column ground-switch slice, 16-row column.
* Sizes: "Asymmetric High-Density Low Leakage SRAM Cells", Table 3.5 (W/L in um; the
* kit sets scale=1u). Topology: the architecture, sections 2.1 and 2.2.
* Device order: d g s b. Diffusion geometry: .param jx (um of drain/source extension);
* jx=0 leaves ad/as/pd/ps at the kit's default 0 (no junction area, as in the planning probes).
.param jx=0

.subckt bit5ta BL WLB RBL RWL GND1 GND2 VDD VSS Q QB
XPG1 Q  WLB BL   VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.18 ad={0.45*jx} as={0.45*jx} pd={jx>0 ? 2*(0.45+jx) : 0} ps={jx>0 ? 2*(0.45+jx) : 0}
XPG2 QB WLB BL   VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.18 ad={0.45*jx} as={0.45*jx} pd={jx>0 ? 2*(0.45+jx) : 0} ps={jx>0 ? 2*(0.45+jx) : 0}
XPD1 Q  QB  GND1 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad={0.80*jx} as={0.80*jx} pd={jx>0 ? 2*(0.80+jx) : 0} ps={jx>0 ? 2*(0.80+jx) : 0}
XPD2 QB Q   GND2 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad={0.80*jx} as={0.80*jx} pd={jx>0 ? 2*(0.80+jx) : 0} ps={jx>0 ? 2*(0.80+jx) : 0}
XPR1 RBL QB RWL  VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 ad={0.70*jx} as={0.70*jx} pd={jx>0 ? 2*(0.70+jx) : 0} ps={jx>0 ? 2*(0.70+jx) : 0}
.ends bit5ta

* Column slice: M1 GND1-VSS gate W1, M2 diode on GND1, M3 diode on GND2, M4 GND2-VSS gate W0.
.subckt assist GND1 GND2 W0 W1 VSS
XM1 GND1 W1   VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*jx} as={20*jx} pd={jx>0 ? 2*(20+jx) : 0} ps={jx>0 ? 2*(20+jx) : 0}
XM2 GND1 GND1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*jx} as={20*jx} pd={jx>0 ? 2*(20+jx) : 0} ps={jx>0 ? 2*(20+jx) : 0}
XM3 GND2 GND2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*jx} as={20*jx} pd={jx>0 ? 2*(20+jx) : 0} ps={jx>0 ? 2*(20+jx) : 0}
XM4 GND2 W0   VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*jx} as={20*jx} pd={jx>0 ? 2*(20+jx) : 0} ps={jx>0 ? 2*(20+jx) : 0}
.ends assist

* One column: 16 cells on shared BL, RBL, GND1, GND2 plus its slice. Row 0 has its own
* word line WLB0 (case 2 writes it); rows 1..15 share WLB. All rows share RWL (standby: VDD).
.subckt col16 BL VDD VSS WLB0 WLB RWL RBL W0 W1 GND1 GND2
+ Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6 Q7 QB7
+ Q8 QB8 Q9 QB9 Q10 QB10 Q11 QB11 Q12 QB12 Q13 QB13 Q14 QB14 Q15 QB15
XC0  BL WLB0 RBL RWL GND1 GND2 VDD VSS Q0  QB0  bit5ta
XC1  BL WLB  RBL RWL GND1 GND2 VDD VSS Q1  QB1  bit5ta
XC2  BL WLB  RBL RWL GND1 GND2 VDD VSS Q2  QB2  bit5ta
XC3  BL WLB  RBL RWL GND1 GND2 VDD VSS Q3  QB3  bit5ta
XC4  BL WLB  RBL RWL GND1 GND2 VDD VSS Q4  QB4  bit5ta
XC5  BL WLB  RBL RWL GND1 GND2 VDD VSS Q5  QB5  bit5ta
XC6  BL WLB  RBL RWL GND1 GND2 VDD VSS Q6  QB6  bit5ta
XC7  BL WLB  RBL RWL GND1 GND2 VDD VSS Q7  QB7  bit5ta
XC8  BL WLB  RBL RWL GND1 GND2 VDD VSS Q8  QB8  bit5ta
XC9  BL WLB  RBL RWL GND1 GND2 VDD VSS Q9  QB9  bit5ta
XC10 BL WLB  RBL RWL GND1 GND2 VDD VSS Q10 QB10 bit5ta
XC11 BL WLB  RBL RWL GND1 GND2 VDD VSS Q11 QB11 bit5ta
XC12 BL WLB  RBL RWL GND1 GND2 VDD VSS Q12 QB12 bit5ta
XC13 BL WLB  RBL RWL GND1 GND2 VDD VSS Q13 QB13 bit5ta
XC14 BL WLB  RBL RWL GND1 GND2 VDD VSS Q14 QB14 bit5ta
XC15 BL WLB  RBL RWL GND1 GND2 VDD VSS Q15 QB15 bit5ta
XS GND1 GND2 W0 W1 VSS assist
.ends col16

* One cell alone on its slice (the one-cell block's picture).
.subckt col1 BL VDD VSS WLB RWL RBL W0 W1 GND1 GND2 Q0 QB0
XC0 BL WLB RBL RWL GND1 GND2 VDD VSS Q0 QB0 bit5ta
XS GND1 GND2 W0 W1 VSS assist
.ends col1
