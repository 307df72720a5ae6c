model_fit block bench: the replica column's detector threshold on a fine grid of the RBL voltage
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner), @NETLIST@ (the listed cells) and the window filled in.
*
* The replica column of the deck irbl at RWL = VDD, RBL held by VRBL, swept in steps of VDD/1800
* over a window of the grid from 0 to VDD (@DET_LO@ to @DET_HI@ V) around the threshold that irbl's
* coarse sweep found: the detector's output (@DET_NODE@) against V_RBL, written to det.txt. The
* window holds the same points as a sweep over the whole range at the 1/1800 step (about a fifteenth
* of them), and model/model_fit.py asks exactly one crossing of VDD/2 in it, as in the coarse sweep.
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
dc VRBL @DET_LO@ @DET_HI@ @DET_STEP@
wrdata det.txt v(@DET_NODE@)
.endc
.end
