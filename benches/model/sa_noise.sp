model_fit block bench: input-referred noise of the sense amplifier at its integration bias
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@ and
* @NETLIST@ filled in. An estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient, so the clocked amplifier's noise is taken from a .noise run at one bias.
*
* One nutick_sa with SAE high (tail on) and both inputs at VDD, the precharged bitlines. Its latch
* outputs SN and RN, inner nodes, are held at VDD by sources, as in the integration phase, before the
* latch regenerates: the input pair then discharges XB and XBB, loaded by the cross-coupled NMOS.
* The noise at XB - XBB is referred to the BL input (source VIN, AC 1). The default sparse solver is
* kept (KLU breaks .noise). Written to sa_noise.txt (frequency, input-referred density in V/sqrt(Hz)).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
VSAE sae 0 {vdd}
VIN bl vdd DC 0 AC 1
VSN xsa.sn 0 {vdd}
VRN xsa.rn 0 {vdd}
XSA vdd 0 bl vdd sae q nutick_sa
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
