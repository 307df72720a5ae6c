* nutick_rwldrv: the replica wordline's driver in nutick_rowdec: RWLEN -> two inverters shaped as
* the wordline driver's (nutick_wldrv), with more drive for the advance -> RWL, and an input match
* on RWLEN.
* SKY130 nfet_01v8 / pfet_01v8, W and L in um; diffusions ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29).
* A cell of its own so that the replica_codes bench drives the replica column's RWL as the row
* decoder does, without the decoder.
.subckt nutick_rwldrv VDD VSS RWLEN RWL
* Input match on RWLEN: the gate that the replica driver's first inverter (3.0/4.5) lacks against
* WLEN's load in the row decoder (four enabled predecoders, 0.84/2.5 each: 3.4 of pfet and 10.0 of
* nfet gate), drain and source at VSS, so that the a21o in nutick_replica that drives RWLEN sees
* the load that the a21o in nutick_ctrl sees on WLEN (~16 fF) and both enables rise together.
XMN VSS RWLEN VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
* the wordline driver's two inverters with more drive, for the advance: the first stage's nfet at
* 4.5 um (1.5 in nutick_wldrv), so XB falls and RWL starts sooner, and the second stage's pfet at
* 9 um (6), which drives the drawn RWL (32 access gates and ~20 fF of extracted wire, against a
* wordline's ~10 fF estimate). RWL's rise sets how soon the replica cells reach their full current,
* so this pfet trims code 0 (the whole macro at tt, model_fit's core deck: a 6 um pfet put code 0
* some 40 mV higher).
XP1 XB RWLEN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 XB RWLEN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP2 RWL XB VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XN2 RWL XB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nutick_rwldrv
