model_fit block bench: current through each load group's transmission gate into the replica bitline
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner), @NETLIST@ (the listed cells) and @VDD@ filled in.
*
* One nutick_replica at code 15 (every group joined), replica cells off (RWL low), precharge off.
* Its inner nodes RBL and G0..G3 are held by DC sources: RBL by VR, each group node through its own
* zero-volt probe VGk from the common source VG. VG is swept from 0 to VDD at each RBL level from 0
* to VDD; -I(VGk) is the current that leaves group k through its gate into RBL,
* I_Gk(V_G, V_RBL). Written to itg.txt (V_G, I(VG0..3), V(RBL)), V_G the inner sweep.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VRC rc 0 {vdd}
VR xrep.rbl 0 {vdd}
VG g 0 {vdd}
VG0 xrep.g0 g 0
VG1 xrep.g1 g 0
VG2 xrep.g2 g 0
VG3 xrep.g3 g 0
Xrep vdd 0 pch_n rdacc rwl rc rc rc rc rwlen sae nutick_replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0 @VDD@ @WL_STEP@ VR 0 @VDD@ @WL_STEP@
wrdata itg.txt i(VG0) i(VG1) i(VG2) i(VG3) v(xrep.rbl)
.endc
.end
