model_fit block bench: capacitance of the replica bitline at code 0 and with each load group joined
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@, @VDD@ and the staircase @STAIRS@ filled in.
*
* One nutick_replica with its replica cells off (RWL low) and its precharge off (PCH_N at VDD). Its
* replica bitline RBL, an inner node, is stepped from VDD down to 0 by the source VST through the
* probe VP, as in the bitline's capacitance bench. The code, set by alterparam and reset in one
* ngspice run, turns on one group's switch at a time: code 0 (C_RBL0), then 1, 2, 4, 8 (groups 0 to
* 3 of 1, 2, 4 and 8 units). The joined group's node is stepped by the same source through its own
* probe VPGk, so it does not lag RBL and no current crosses its switch: VPGk gives group k's node
* with its switch on, and VP the share of the switch's channel that sits on RBL. (Left to follow RBL
* through its switch, a group node did not settle within a hold at ss_cold, where the switch's two
* devices both barely conduct with both ends near mid-rail, and its C(V) came out wrong:
* docs/failures.md.) A group not joined floats from VDD, as it does in a read once its precharge
* is off: .ic starts every group node at VDD and its probe reaches it through 1 Tohm, so RBL's
* coupling to it, through the group's own capacitance to ground, counts in VP at that code as it
* does in the macro, and drops out of VP once the group is joined (the 1 Tohm alone can not hold
* a node at VDD against the bank's leakage at the operating point: docs/failures.md). The detector's output is held
* at its level before a read (a source typed by model/model_fit.py), so its gate-drain coupling
* counts as a load on RBL and the chain's own coupling term adds the rest.
* Written to crbl_CODE.txt (time, V(RBL), I(VP), I(VPG0) .. I(VPG3)).
.include @HEADER@
.include @NETLIST@
.param code=0

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VRC0 rc0 0 {vdd*(code - 2*floor(code/2))}
VRC1 rc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VRC2 rc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VRC3 rc3 0 {vdd*floor(code/8)}
VST rbls 0 PWL(@STAIRS@)
VP rbls xrep.rbl 0
* each group's probe: 1 mohm while the group is joined, 1 Tohm (floating at VDD) while it is not
VPG0 rbls pg0 0
VPG1 rbls pg1 0
VPG2 rbls pg2 0
VPG3 rbls pg3 0
RPG0 pg0 xrep.g0 {1e-3 + 1e12*(1 - (code - 2*floor(code/2)))}
RPG1 pg1 xrep.g1 {1e-3 + 1e12*(1 - (floor(code/2) - 2*floor(code/4)))}
RPG2 pg2 xrep.g2 {1e-3 + 1e12*(1 - (floor(code/4) - 2*floor(code/8)))}
RPG3 pg3 xrep.g3 {1e-3 + 1e12*(1 - floor(code/8))}
Xrep vdd 0 pch_n rdacc rwl rc0 rc1 rc2 rc3 rwlen sae nutick_replica
* every group precharged, as the low phase before a read leaves it
.ic v(xrep.g0)={vdd} v(xrep.g1)={vdd} v(xrep.g2)={vdd} v(xrep.g3)={vdd}
@HOLD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
alterparam code=0
reset
tran 1p @TSTOP@ 0 2p
wrdata crbl_0.txt v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
alterparam code=1
reset
tran 1p @TSTOP@ 0 2p
wrdata crbl_1.txt v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
alterparam code=2
reset
tran 1p @TSTOP@ 0 2p
wrdata crbl_2.txt v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
alterparam code=4
reset
tran 1p @TSTOP@ 0 2p
wrdata crbl_4.txt v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
alterparam code=8
reset
tran 1p @TSTOP@ 0 2p
wrdata crbl_8.txt v(xrep.rbl) i(VP) i(VPG0) i(VPG1) i(VPG2) i(VPG3)
.endc
.end
