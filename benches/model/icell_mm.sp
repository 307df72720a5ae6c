model_fit block bench: read-current spread of bitcells with device mismatch
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@
* and @NETLIST@ filled in, and the instances and their print lines typed out.
*
* @N@ nutick_bitcell instances, each holding 0 with WL, BL and BLB at VDD, each with its own BL
* source. Device mismatch is switched on in this deck (MC_MM_SWITCH = 1 after the corner's header),
* so each instance draws its own mismatch from the run's fixed seed; I_k = -I(VBL_k) is one cell's
* read current at the start of a read. Printed as one line a cell: "icell k = value".
.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

Vdd vdd 0 {vdd}
VWL wl 0 {vdd}
@CELLS@

.control
set num_threads=1
op
@PRINTS@
.endc
.end
