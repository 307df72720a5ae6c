model_fit block bench: input-to-output coupling of the detector and of the two SAE buffer stages
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@ and the staircase @STAIRS@ filled in.
*
* Three nutick_replica instances at code 0, replica cells off, precharge off. In each, one stage's
* output is held at VDD/2 through a zero-volt probe while its input is stepped from VDD down to 0 by
* the staircase VST (inner nodes of the replica, and its SAE pin):
*   Xa  the detector:        input RBL,   output DET
*   Xb  first buffer stage:  input DET,   output SAEB
*   Xc  second buffer stage: input SAEB,  output SAE
* The charge that each held output takes from its probe at each input step, less the stage's steady
* current at the end of the step, is the coupling C_m(V_in) = -dQ_out/dV_in between the stage's
* input and output (gate-drain capacitance): while the input moves, it pushes C_m dV_in/dt into the
* output node, and the probe takes that out to hold it. Written to cmiller.txt (time, then V(input) and I(probe) of each stage).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VST st 0 PWL(@STAIRS@)
VMID mid 0 {vdd/2}

VINA xa.rbl st 0
VPA mid xa.det 0
Xa vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_a sae_a nutick_replica

VRB xb.rbl 0 {vdd}
VINB xb.det st 0
VPB mid xb.saeb 0
Xb vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_b sae_b nutick_replica

VRC xc.rbl 0 {vdd}
VINC xc.saeb st 0
VPC mid sae_c 0
Xc vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_c sae_c nutick_replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(st) i(VPA) i(VPB) i(VPC)
tran 1p @TSTOP@ 0 2p
wrdata cmiller.txt v(st) i(VPA) i(VPB) i(VPC)
.endc
.end
