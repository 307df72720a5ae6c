* nutick_wldrv: the wordline driver of nutick_rowdec: two inverters.
* SKY130 nfet_01v8 / pfet_01v8, W and L in um; diffusions ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29).
* Used by nutick_rowdec's rows and by nutick_rwldrv, the replica wordline's driver.

* Wordline driver, two inverters: the one every row gate drives (nutick_rowdec_wldrv) and the one
* that RWLEN drives directly for RWL, so that RWL's edges have a wordline's shape (the same driver on
* the same load: 16 cells' access gates and ~10 fF of wire in nutick_replica) and only their start
* moves. Sizes: see nutick_rowdec_wldrv in nutick_rowdec.spice; the first inverter's nfet (1.5) also ends RWL's advance.
.subckt nutick_wldrv A WL VDD VSS
XP1 XB A VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 XB A VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 WL XB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 WL XB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nutick_wldrv
