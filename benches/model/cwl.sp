model_fit block bench: coupling of a read cell's wordline into its two bitlines
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@, @VDD@, @WL_STEP@ and the staircase @STAIRS@ filled in.
*
* One nutick_bitcell holding 0 (Q low, on BL's side; QB high, on BLB's side), as the read cell of
* the slice. BL and BLB are each held at VDD through a zero-volt probe (VPB, VPBB) while the
* wordline follows the staircase VST from VDD down to 0. A moving wordline pushes charge into each
* bitline through its access device: on BL's side the gate over the channel that the cell's 0
* opens, on BLB's side the gate's overlap alone (QB high, the device stays off). Each probe takes
* that charge out to hold its line. model/model_fit.py integrates each probe's current less the
* cell's DC current at the same wordline level (the DC sweep below, on the same deck), which gives
* the charge Q_c(V_WL) pushed into each line and the coupling C_WB(V_WL) = -dQ_c/dV_WL.
* Written to cwl.txt (time, V(WL), I(VPB), I(VPBB)) and cwl_dc.txt (V(WL), I(VPB), I(VPBB)).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VHB hb 0 {vdd}
VPB hb bl 0
VPBB hb blb 0
VST wl 0 PWL(@STAIRS@)
XC vdd 0 bl blb wl nutick_bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(wl) i(VPB) i(VPBB)
tran 1p @TSTOP@ 0 2p
wrdata cwl.txt v(wl) i(VPB) i(VPBB)
dc VST 0 @VDD@ @WL_STEP@
wrdata cwl_dc.txt i(VPB) i(VPBB)
.endc
.end
