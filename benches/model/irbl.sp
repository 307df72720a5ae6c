model_fit block bench: replica bitline current and detector threshold against the RBL voltage
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner), @NETLIST@ (the listed cells) and @VDD@ filled in.
*
* One nutick_replica at code 0 with its precharge off (PCH_N at VDD). Its replica bitline RBL, an
* inner node, is held by the DC source VRBL and swept from 0 to VDD at each RWL level from 0 to VDD:
* I_RBL(V_RBL, V_RWL) = -I(VRBL) is the current of the NREP replica cells (and every leak on RBL)
* that discharges RBL. A last sweep at RWL = VDD, on the same grid of V_RBL, records the detector's
* output (@DET_NODE@) against V_RBL: the detector trips where it crosses VDD/2, and
* model/model_fit.py finds it there on this coarse grid, then on the fine one of the deck det
* around it. Written to irbl.txt (V_RBL, I(VRBL), V_RWL) and det_coarse.txt (V_RBL, V(detector's
* output)).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VACC rdacc 0 {vdd}
VRWL rwl 0 {vdd}
VRBL xrep.rbl 0 {vdd}
Xrep vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen sae nutick_replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VRBL 0 @VDD@ @BL_STEP@ VRWL 0 @VDD@ @WL_STEP@
wrdata irbl.txt i(VRBL) v(rwl)
dc VRBL 0 @VDD@ @BL_STEP@
wrdata det_coarse.txt v(@DET_NODE@)
.endc
.end
