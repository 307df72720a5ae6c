* nutick_rowdec: NAND-NOR row decoder, 16 wordline drivers and one replica wordline driver.
* SKY130 nfet_01v8 / pfet_01v8, W and L in um; diffusions ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29).
*
* WLi = WLEN & (A3..A0 == i);  RWL = RWLEN.
*   A0..A3 -> inverters (complements) -> NAND2 predecoders, active low:
*     PL<k> low when (A1,A0) == k, PH<k> low when (A3,A2) == k
*   WLEN -> inverter -> WLEN_N; each row: NOR3(PL<i%4>, PH<i/4>, WLEN_N) -> two inverters -> WLi
*   RWLEN -> the same two inverters as a wordline driver's last two -> RWL
*
* Design loads: WLi and RWL each carry 16 bitcells (two access gates of 0.42/0.50 each, the
* bitcell's) plus ~8-10 fF of wire.
*
* Critical path, WLEN rise to WL rise: WLEN_N falls (the enable inverter's nfet), the NOR3's
* pfet stack pulls up, the first driver inverter's nfet pulls down, the last inverter's pfet
* pulls WL up. The addresses settle before WLEN rises (they are registered in nutick_ctrl),
* so the address path is sized small.
*
* Replica wordline advance. RWLEN rises with WLEN (the same a21o gate and the same input load),
* but RWL skips the enable inverter and the NOR3, so RWL rises ahead of the selected WL by their two
* delays (~130 ps at tt, ~210 ps at ss_cold, ~100 ps at ff_hot: rowdec_check's rwl_advance_min_ps
* and the model_fit slice). The advance takes away the time from the replica's trip to SAE (the
* detector and the SAE wire, ~80 ps at tt), which otherwise gave 490-620 mV of split at code 0 (a
* logic delay that the replica cells can not track; docs/failures.md). Being logic too, the advance
* follows that delay across corners; what is left of code 0's timing is set by the replica cells
* against C_RBL0 (nutick_replica). An RWL matched to WL (the earlier driver, a NOR3 and a scaled
* enable inverter) and an advance through a weaker first inverter (nfet 0.7: 95 ps at tt, 161 ps at
* ss_cold, a steeper corner ratio) were tried on the same slice; see docs/failures.md.


* ---- leaf gates ------------------------------------------------------------------------------
* Address inverter: drives two NAND2 inputs (~1.5 fF) and a short wire; not timing-critical.
.subckt nutick_rowdec_ainv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nutick_rowdec_ainv


* Predecoder NAND2: drives four NOR3 address inputs (~3 fF each) and ~10 um of wire. Series
* nfets 0.84 (each twice the min) so the falling (selecting) edge matches a 0.42 nfet; pfets
* 0.84 each for a similar deselecting edge. Not on the WLEN path.
.subckt nutick_rowdec_nand2 VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nutick_rowdec_nand2


* Enable inverter (WLEN -> WLEN_N): drives 16 NOR3 enable inputs (~4 fF each, ~70 fF with wire).
* Its nfet (4.5) sets the WLEN rise -> WLEN_N fall edge on the critical path (72 ps at ss_cold);
* its pfet (4.5) the WL turn-off edge, also timed (SAE cuts WL). Input load on WLEN ~12 fF, for
* nutick_ctrl's driver.
.subckt nutick_rowdec_einv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends nutick_rowdec_einv


* Row gate NOR3(A, B, EN_N) and wordline driver, one per row and one for RWL.
* NOR3: the pfet stack (2.5 each, three in series) raises X, the selecting edge, into the first
* driver inverter (~4 fF) in 79 ps at ss_cold (1.5 gave 109 ps and a 313 ps WLEN->WL); EN_N,
* the late input, is the pfet next to the output so that the stack above it is already charged
* when EN_N falls. nfets 0.42 (min) on the address inputs, which only deselect; 1.0 on EN_N, whose
* rise is the turn-off that SAE times. Driver inverter 1: nfet 1.5 pulls XB down fast (the WL
* rise), pfet 3.0 raises it fast (the WL fall). Driver inverter 2: pfet 6.0 raises ~70 fF of WL
* (16 cells of 0.42/0.5 access gates and wire); nfet 4.0 lowers it. With a 1.0 pfet, a 0.42 EN_N
* nfet and a 2.0 nfet the WL fell 540 ps after SAE at tt, and the bitlines swung to 0 V on every
* read (split_sweep, tt), which cost read energy.
.subckt nutick_rowdec_wldrv VDD VSS A B EN_N WL
XPA s1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPB s2 B s1 VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPE X EN_N s2 VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE X EN_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD X WL VDD VSS nutick_wldrv
.ends nutick_rowdec_wldrv


* The wordline driver (two inverters) is cells/nutick_wldrv.spice; RWL's driver, the same driver
* with RWLEN's input match, is cells/nutick_rwldrv.spice, so that a bench can drive a replica
* wordline as the row decoder does without the decoder.


* ---- the block ------------------------------------------------------------------------------
.subckt nutick_rowdec VDD VSS A0 A1 A2 A3 WLEN RWLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL
* address complements
XI0 VDD VSS A0 A0B nutick_rowdec_ainv
XI1 VDD VSS A1 A1B nutick_rowdec_ainv
XI2 VDD VSS A2 A2B nutick_rowdec_ainv
XI3 VDD VSS A3 A3B nutick_rowdec_ainv
* predecoders, active low: PL<k> for (A1,A0) == k, PH<k> for (A3,A2) == k
XPL0 VDD VSS A1B A0B PL0 nutick_rowdec_nand2
XPL1 VDD VSS A1B A0 PL1 nutick_rowdec_nand2
XPL2 VDD VSS A1 A0B PL2 nutick_rowdec_nand2
XPL3 VDD VSS A1 A0 PL3 nutick_rowdec_nand2
XPH0 VDD VSS A3B A2B PH0 nutick_rowdec_nand2
XPH1 VDD VSS A3B A2 PH1 nutick_rowdec_nand2
XPH2 VDD VSS A3 A2B PH2 nutick_rowdec_nand2
XPH3 VDD VSS A3 A2 PH3 nutick_rowdec_nand2
* enables
XEW VDD VSS WLEN WLEN_N nutick_rowdec_einv
* estimated wire of the enable line along 16 rows (~50 um of metal 1/2)
CEW WLEN_N VSS 5f
* row gates and wordline drivers: row i = (A3..A0 == i)
XR0 VDD VSS PL0 PH0 WLEN_N WL0 nutick_rowdec_wldrv
XR1 VDD VSS PL1 PH0 WLEN_N WL1 nutick_rowdec_wldrv
XR2 VDD VSS PL2 PH0 WLEN_N WL2 nutick_rowdec_wldrv
XR3 VDD VSS PL3 PH0 WLEN_N WL3 nutick_rowdec_wldrv
XR4 VDD VSS PL0 PH1 WLEN_N WL4 nutick_rowdec_wldrv
XR5 VDD VSS PL1 PH1 WLEN_N WL5 nutick_rowdec_wldrv
XR6 VDD VSS PL2 PH1 WLEN_N WL6 nutick_rowdec_wldrv
XR7 VDD VSS PL3 PH1 WLEN_N WL7 nutick_rowdec_wldrv
XR8 VDD VSS PL0 PH2 WLEN_N WL8 nutick_rowdec_wldrv
XR9 VDD VSS PL1 PH2 WLEN_N WL9 nutick_rowdec_wldrv
XR10 VDD VSS PL2 PH2 WLEN_N WL10 nutick_rowdec_wldrv
XR11 VDD VSS PL3 PH2 WLEN_N WL11 nutick_rowdec_wldrv
XR12 VDD VSS PL0 PH3 WLEN_N WL12 nutick_rowdec_wldrv
XR13 VDD VSS PL1 PH3 WLEN_N WL13 nutick_rowdec_wldrv
XR14 VDD VSS PL2 PH3 WLEN_N WL14 nutick_rowdec_wldrv
XR15 VDD VSS PL3 PH3 WLEN_N WL15 nutick_rowdec_wldrv
* replica wordline: the driver's two inverters from RWLEN (the advance above)
XRR VDD VSS RWLEN RWL nutick_rwldrv
.ends nutick_rowdec
