model_fit block bench: input-referred noise of the sense amplifier at its integration bias
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@ and
* @NETLIST@ filled in. An estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient, so the clocked amplifier's noise is taken from a .noise run at one bias.
*
* One nutick_sa with SAE high (tail on). SAE high has turned its isolation pfets off, so the input
* devices' gates, BLI and BLBI, are driven at VDD (the precharged bitlines' level, which they held
* at isolation) by sources on those inner nodes, and the BL and BLB pins sit at VDD. Its latch
* outputs SN and RN, inner nodes, are held at VDD by sources, as in the integration phase, before the
* latch regenerates: the input pair then discharges XB and XBB, loaded by the cross-coupled NMOS.
* The noise at XB - XBB is referred to the BLI input (source VIN, AC 1). The default sparse solver
* is kept (KLU breaks .noise). Written to sa_noise.txt (frequency, input-referred density in
* V/sqrt(Hz)).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VSAE sae 0 {vdd}
VIN xsa.bli vdd DC 0 AC 1
VINB xsa.blbi vdd DC 0
VSN xsa.sn 0 {vdd}
VRN xsa.rn 0 {vdd}
XSA vdd 0 vdd vdd sae q nutick_sa
Cq q 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xsa.xb, xsa.xbb) VIN dec 20 1e3 1e12
setplot noise1
wrdata sa_noise.txt inoise_spectrum
.endc
.end
