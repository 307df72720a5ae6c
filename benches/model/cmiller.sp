model_fit block bench: input-to-output coupling of each stage from the replica bitline to SAE
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@ and the staircase filled in, and types out one instance a stage and the vectors
* written.
*
* Instance Xj of nutick_replica (code 0, replica cells off, precharge off) has stage j's output held
* at VDD/2 through the zero-volt probe VPj while its input follows the staircase VST from VDD down
* to 0 (RBL held at VDD where it is not the input). The charge that each held output takes from its
* probe at each input step, less the stage's steady current at the end of the step, is the coupling
* C_m(V_in) = -dQ_out/dV_in between the stage's input and output (gate-drain capacitance): while the
* input moves, it pushes C_m dV_in/dt into the output node, and the probe takes that out to hold
* it. Written to cmiller.txt (time, V(VST), I(VPj) a stage).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
VST st 0 PWL(@STAIRS@)
VMID mid 0 {vdd/2}
@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 1p @TSTOP@ 0 2p
wrdata cmiller.txt @VECTORS@
.endc
.end
