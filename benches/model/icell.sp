model_fit block bench: read current of one bitcell against its bitline and wordline voltages
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner), @NETLIST@ (the listed cells) and @VDD@ filled in.
*
* One nutick_bitcell holding 0 (Q low, on BL's side; QB high, BLB at VDD). BL and WL come from DC
* sources; BL is swept from 0 to VDD at each WL level from 0 to VDD. The current that the cell draws
* from BL, I_cell(V_BL, V_WL) = -I(VBL), is what discharges a data bitline during a read. The state
* is set by .nodeset and kept by continuity along the sweep (a 0 written onto a 0 cannot flip it).
* Written to icell.txt (wrdata, one line a point: V_BL, I(VBL), V_WL), BL the inner sweep.
.include @HEADER@
.include @NETLIST@

VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 {vdd}
Vdd vdd 0 {vdd}
XC vdd 0 bl blb wl nutick_bitcell
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VBL 0 @VDD@ @BL_STEP@ VWL 0 @VDD@ @WL_STEP@
wrdata icell.txt i(VBL) v(wl)
.endc
.end
