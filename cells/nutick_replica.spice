* nutick_replica: replica column, 4-bit load bank, detector and sense-enable buffer.
*
* RBL is a full 16-cell bitline: NREP = 4 replica cells, each the read path of a data cell holding 0
* (access device on RWL, pull-down with its gate at VDD), and 12 cells held off. RWL comes from a
* driver identical to a wordline driver (in nutick_rowdec) and carries the same load as a wordline,
* so RBL starts to fall when the data bitlines do. RBL falls NREP times faster than a data bitline;
* when it crosses the detector's threshold, DET rises, cuts RWL through one gate (the a21o on RWLEN)
* and drives SAE through two inverters. RBL, and with it SAE, stay put until the precharge in the low
* phase, so SAE is held until CLK falls.
*
* Load bank: group i (i = 0..3) is 2^i identical units; a unit is the two diffusions of an off
* access-type nfet (gate and body at VSS) on the group node G_i, the same junction kind as the drains
* that load a data bitline. A group joins RBL through a transmission gate when RCR_i = 1, so its load
* is there from the top of the swing, and every group has its own precharge device, on in every low
* phase whatever the code, so a group brought in by a new code starts at VDD, not at 0 V.
*
* Tracking (architecture, the tracking relation): split(code) = dV_RBL (C_RBL0 + code C_LSB) /
* (NREP C_BL) + (I_cell / C_BL) t_d; the unit width sets C_LSB for >= 30 mV a code at ss_cold.
.subckt nutick_replica VDD VSS PCH_N RDACC RWL RCR0 RCR1 RCR2 RCR3 RWLEN SAE

* RBL precharge, the same device as a data column's precharge of one bitline
XPRE RBL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica cells (NREP = 4): access and pull-down sized as the bitcell's access and pull-down;
* the second access device of each cell is there for its gate load on RWL (drain and source at VDD)
XA0 RBL RWL q0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XD0 q0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13
XB0 VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XA1 RBL RWL q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XD1 q1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13
XB1 VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XA2 RBL RWL q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XD2 q2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13
XB2 VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XA3 RBL RWL q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XD3 q3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13
XB3 VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
* 12 cells held off: their access devices' drains load RBL as data cells load a bitline
XO0 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO1 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO2 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO3 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO4 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO5 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO6 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO7 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO8 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO9 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO10 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XO11 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
* RWL carries a wordline's load: 32 access gates in all (8 above, 24 here) and the same wire
XG0 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG5 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG6 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG7 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG8 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG9 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG10 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG11 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG12 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG13 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG14 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG15 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG16 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG17 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG18 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG19 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG20 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG21 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG22 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71
XG23 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71

* load bank: complements of the registered code for the transmission gates
XIC0 RCR0 VSS VSS VDD VDD RCN0 sky130_fd_sc_hd__inv_1
XIC1 RCR1 VSS VSS VDD VDD RCN1 sky130_fd_sc_hd__inv_1
XIC2 RCR2 VSS VSS VDD VDD RCN2 sky130_fd_sc_hd__inv_1
XIC3 RCR3 VSS VSS VDD VDD RCN3 sky130_fd_sc_hd__inv_1
* transmission gates, scaled with the group (1, 1, 2, 4 x a 0.84/0.84 um pair) so that the joined
* load follows RBL without lag; the switches' own junctions on RBL are part of C_RBL0
XTN0 RBL RCR0 G0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP0 RBL RCN0 G0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN1 RBL RCR1 G1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP1 RBL RCN1 G1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN2 RBL RCR2 G2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTP2 RBL RCN2 G2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTN3 RBL RCR3 G3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XTP3 RBL RCN3 G3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* group precharge, on in every low phase whatever the code (min device: a group is at most 8 units)
XPG0 G0 PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPG1 G1 PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPG2 G2 PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPG3 G3 PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* units: one off access-type nfet, both diffusions on the group node, WU wide (sets C_LSB)
XU0_0 G0 VSS G0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_0 G1 VSS G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_1 G1 VSS G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_0 G2 VSS G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_1 G2 VSS G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_2 G2 VSS G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_3 G2 VSS G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_0 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_1 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_2 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_3 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_4 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_5 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_6 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_7 G3 VSS G3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector: an inverter on RBL, trip near VDD/2 (pfet 2x the nfet's width); small, so it loads RBL
* with ~1 fF
XDN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* SAE buffer: two inverters, fan-out ~4 each, to 16 sense amplifiers' clock gates and the SAE wire
XS1N SAEB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P SAEB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2P SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RWL cut: RWLEN = RDACC & !DET, through the same a21o as the wordline enable in nutick_ctrl
XID DET VSS VSS VDD VDD DETN sky130_fd_sc_hd__inv_1
XRW RDACC DETN VSS VSS VSS VDD VDD RWLEN sky130_fd_sc_hd__a21o_1

* estimated wire loads: RBL runs a data column's length (6 fF, as a bitline); RWL a wordline's
* length (10 fF, as a wordline)
Crbl RBL VSS 6f
Crwl RWL VSS 10f
.ends nutick_replica
