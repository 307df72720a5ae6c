* nutick_wldrv: the wordline driver of nutick_rowdec: two inverters.
* SKY130 nfet_01v8 / pfet_01v8, W and L in um; diffusions ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29).
* Used by nutick_rowdec's rows and by nutick_rwldrv, the replica wordline's driver.

* Wordline driver, two inverters: the one every row gate drives (nutick_rowdec_wldrv) and the one
* that RWLEN drives directly for RWL (nutick_rwldrv), so that RWL's edges have a wordline's shape
* (the same driver on the same load: 16 cells' access gates and ~10 fF of wire in nutick_replica)
* and only their start moves. Its load: ~70 fF of WL (16 cells of 0.42/0.5 access gates and wire).
* With a 1.0 pfet in the row gate, a 0.42 EN_N nfet and a 2.0 nfet here the WL fell 540 ps after SAE
* at tt and the bitlines swung to 0 V on every read (split_sweep, tt), which cost read energy.
.subckt nutick_wldrv A WL VDD VSS
* inverter 1: the pfet (3.0) raises XB fast, the start of WL's fall, the cut that SAE times
XP1 XB A VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 1: the nfet (1.5) lowers XB fast, the start of WL's rise; it also ends RWL's advance
XN1 XB A VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* inverter 2: the pfet (6.0) raises the ~70 fF of WL, the edge the access waits on
XP2 WL XB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter 2: the nfet (4.0) lowers WL, the cut after SAE (2.0 was the slow cut above)
XN2 WL XB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nutick_wldrv
