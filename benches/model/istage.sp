model_fit block bench: output current of the detector and of the two SAE buffer stages
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner), @NETLIST@ (the listed cells) and @VDD@ filled in.
*
* Three nutick_replica instances at code 0, replica cells off (RWL low), precharge off, each with one
* stage's input and output held by DC sources (inner nodes of the replica, and its SAE pin):
*   Xa  the detector:        input RBL (VRA),   output DET (VDA)
*   Xb  first buffer stage:  input DET (VDB),   output SAEB (VBB)   (RBL held at VDD)
*   Xc  second buffer stage: input SAEB (VBC),  output SAE (VSC)    (RBL held at VDD)
* The output source is swept from 0 to VDD at each input level from 0 to VDD; -I(output source) is
* the current with which the stage discharges its output, I(V_out, V_in). Written to idet.txt,
* isaeb.txt and isae.txt (V_out, I, V_in), V_out the inner sweep.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VRA xa.rbl 0 {vdd}
VDA xa.det 0 0
Xa vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_a sae_a nutick_replica
VRB xb.rbl 0 {vdd}
VDB xb.det 0 0
VBB xb.saeb 0 {vdd}
Xb vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_b sae_b nutick_replica
VRC xc.rbl 0 {vdd}
VBC xc.saeb 0 {vdd}
VSC sae_c 0 0
Xc vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_c sae_c nutick_replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VDA 0 @VDD@ @WL_STEP@ VRA 0 @VDD@ @WL_STEP@
wrdata idet.txt i(VDA) v(xa.rbl)
dc VBB 0 @VDD@ @WL_STEP@ VDB 0 @VDD@ @WL_STEP@
wrdata isaeb.txt i(VBB) v(xb.det)
dc VSC 0 @VDD@ @WL_STEP@ VBC 0 @VDD@ @WL_STEP@
wrdata isae.txt i(VSC) v(xc.saeb)
.endc
.end
