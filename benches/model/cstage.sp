model_fit block bench: capacitance of each stage's node from the detector's output to SAE
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@ (signoff's: the listed blocks, each kit cell from its layout's extraction),
* @C_SAE_WIRE@ (the core's estimated SAE wire load, read from cells/nutick_core.spice) and the
* staircase filled in, and types out one instance a stage and the vectors written.
*
* Instance Xj of nutick_replica (code 0, replica cells off, precharge off, RBL held at VDD) has
* stage j's node stepped from VDD down to 0 by the staircase VST through the zero-volt probe VPj,
* with the stage's input and the next stage's node held at their levels before a read, as in the
* bitline's capacitance bench; what the stage's own driver draws at each level is the steady
* current that model/model_fit.py takes off each step's charge. SAE carries the core's load: 16
* nutick_sa (inputs at VDD, 10 fF on each Q), the SAE wire, and the inverter through which SAE cuts
* WL (kit inv_1). Written to cstage.txt (time, V(VST), I(VPj) a stage).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VST st 0 PWL(@STAIRS@)
@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 1p @TSTOP@ 0 2p
wrdata cstage.txt @VECTORS@
.endc
.end
