model_fit block bench: capacitance of the detector's output, the buffer's middle node and SAE
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@, @KIT@ (the kit cells that this deck adds), @C_SAE_WIRE@ (the core's estimated SAE
* wire load, read from cells/nutick_core.spice) and the staircase @STAIRS@ filled in.
*
* Three nutick_replica instances at code 0, replica cells off, precharge off, RBL held at VDD (the
* state before a read). One node of each is stepped from VDD down to 0 by the staircase VST through
* a zero-volt probe, as in the bitline's capacitance bench; what the node's own driver draws at each
* level is the steady current that model/model_fit.py takes off each step's charge:
*   Xa  DET (drives the first buffer stage and the RWL cut's inverter)
*   Xb  SAEB (drives the 16 um / 3 um last stage), DET held at 0
*   Xc  SAE with the core's load on it: 16 nutick_sa (inputs at VDD, 10 fF on each Q), the SAE
*       wire, and the inverter through which SAE cuts WL (kit inv_1); SAEB held at VDD
* Written to cstage.txt (time, then V and I(probe) of each node).
.include @HEADER@
.include @NETLIST@
.include @KIT@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VST st 0 PWL(@STAIRS@)

VRA xa.rbl 0 {vdd}
VPA st xa.det 0
Xa vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_a sae_a nutick_replica

VRB xb.rbl 0 {vdd}
VDB xb.det 0 0
VPB st xb.saeb 0
Xb vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_b sae_b nutick_replica

VRC xc.rbl 0 {vdd}
VBC xc.saeb 0 {vdd}
VPC st sae_cp 0
Xc vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_c sae_cp nutick_replica
Csae sae_cp 0 @C_SAE_WIRE@
Xisae sae_cp 0 0 vdd vdd saen sky130_fd_sc_hd__inv_1
Xsa0 vdd 0 vdd vdd sae_cp q0 nutick_sa
Cq0 q0 0 10f
Xsa1 vdd 0 vdd vdd sae_cp q1 nutick_sa
Cq1 q1 0 10f
Xsa2 vdd 0 vdd vdd sae_cp q2 nutick_sa
Cq2 q2 0 10f
Xsa3 vdd 0 vdd vdd sae_cp q3 nutick_sa
Cq3 q3 0 10f
Xsa4 vdd 0 vdd vdd sae_cp q4 nutick_sa
Cq4 q4 0 10f
Xsa5 vdd 0 vdd vdd sae_cp q5 nutick_sa
Cq5 q5 0 10f
Xsa6 vdd 0 vdd vdd sae_cp q6 nutick_sa
Cq6 q6 0 10f
Xsa7 vdd 0 vdd vdd sae_cp q7 nutick_sa
Cq7 q7 0 10f
Xsa8 vdd 0 vdd vdd sae_cp q8 nutick_sa
Cq8 q8 0 10f
Xsa9 vdd 0 vdd vdd sae_cp q9 nutick_sa
Cq9 q9 0 10f
Xsa10 vdd 0 vdd vdd sae_cp q10 nutick_sa
Cq10 q10 0 10f
Xsa11 vdd 0 vdd vdd sae_cp q11 nutick_sa
Cq11 q11 0 10f
Xsa12 vdd 0 vdd vdd sae_cp q12 nutick_sa
Cq12 q12 0 10f
Xsa13 vdd 0 vdd vdd sae_cp q13 nutick_sa
Cq13 q13 0 10f
Xsa14 vdd 0 vdd vdd sae_cp q14 nutick_sa
Cq14 q14 0 10f
Xsa15 vdd 0 vdd vdd sae_cp q15 nutick_sa
Cq15 q15 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xa.det) i(VPA) v(xb.saeb) i(VPB) v(sae_cp) i(VPC)
tran 1p @TSTOP@ 0 2p
wrdata cstage.txt v(xa.det) i(VPA) v(xb.saeb) i(VPB) v(sae_cp) i(VPC)
.endc
.end
