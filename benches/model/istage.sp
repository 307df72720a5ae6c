model_fit block bench: output current of each stage from the replica bitline to SAE
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* (signoff's models and corner) and @NETLIST@ (the listed cells) filled in, and types out one
* instance and one sweep a stage.
*
* The stages are found in the replica column's netlist: the devices whose gate is RBL drive the
* detector's output, the devices on that node drive the next, up to SAE. Instance Xj of
* nutick_replica (code 0, replica cells off, precharge off, RBL held at VDD) has stage j's input
* and output held by DC sources VINj and VOUTj (inner nodes, or its SAE pin); VOUTj is swept from 0
* to VDD at each input level from 0 to VDD, and -I(VOUTj) is the current with which the stage
* discharges its output, I(V_out, V_in). Written to istageJ.txt (V_out, I, V_in).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VPCH pch_n 0 {vdd}
VRWL rwl 0 0
VACC rdacc 0 0
@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SWEEPS@
.endc
.end
