* nutick_rowdec: NAND-NOR row decoder, 16 wordline drivers and one replica wordline driver.
* SKY130 nfet_01v8 / pfet_01v8, W and L in um; diffusions ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29).
*
* WLi = WLEN & (A3..A0 == i);  RWL = RWLEN.
*   A0..A3 -> inverters (complements) -> predecoders, active low:
*     PL<k> = NAND2 low when (A1,A0) == k; PE<k> = NAND3 with WLEN, low when (A3,A2) == k and WLEN
*   each row: NOR2(PL<i%4>, PE<i/4>) -> two inverters -> WLi
*   RWLEN -> the same two inverters as a wordline driver's, with more drive -> RWL
*
* The enable enters the high predecoder: on each access one PE line falls, and it reaches the 4
* rows of its group, where an enable line to all 16 rows' gates (~115 fF) switched on every access.
*
* Design loads: WLi and RWL each carry 16 bitcells (two access gates of 0.42/0.50 each, the
* bitcell's) plus ~8-10 fF of wire.
*
* Critical path, WLEN rise to WL rise: PE<k> falls (the NAND3's series nfets, WLEN's nearest the
* output), the NOR2's pfet stack pulls up, the first driver inverter's nfet pulls down, the last
* inverter's pfet pulls WL up. The addresses settle before WLEN rises (they are registered in
* nutick_ctrl), so the address path is sized small.
*
* Replica wordline advance. RWLEN rises with WLEN (the same a21o gate and the same input load),
* but RWL skips the NAND3 and the NOR2, so RWL rises ahead of the selected WL by their two delays
* (rowdec_check's rwl_advance_min_ps, and the whole macro in model_fit's core deck). The advance
* takes away the time from the replica's trip to SAE (the detector and the SAE wire), which
* otherwise gave 490-620 mV of split at code 0 (a logic delay that the replica cells can not track;
* docs/failures.md). Being logic too, the advance follows that delay across corners; what is left
* of code 0's timing is set by the replica cells against C_RBL0 (nutick_replica) and by RWL's
* driver (nutick_rwldrv).


* ---- leaf gates ------------------------------------------------------------------------------
* Address inverter: drives two predecoder inputs (~1.5-2.5 fF) and a short wire; not timing-critical.
.subckt nutick_rowdec_ainv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nutick_rowdec_ainv


* Predecoder NAND2: drives four NOR2 address inputs (~3 fF each) and ~10 um of wire. Series
* nfets 0.84 (each twice the min) so the falling (selecting) edge matches a 0.42 nfet; pfets
* 0.84 each for a similar deselecting edge. Not on the WLEN path.
.subckt nutick_rowdec_nand2 VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nutick_rowdec_nand2


* Enabled predecoder NAND3(A, B, EN) -> PE: falls on the access, the start of WL's rise, and
* drives the 4 rows of its group (~26 fF: each row's NOR2 pfet 2.0 and nfet 1.0, and ~2 fF of
* wire). Series nfets 2.5 each, EN's nearest the output so that the two below are already on when
* WLEN rises (EN's at 1.5 put WL 17 ps later at tt, model_fit's core deck). EN's pfet 0.84, which
* raises PE for the cut after SAE, keeps WLEN's load light: WLEN reaches four of these gates
* (~16 fF of gate, the load that nutick_ctrl's a21o drives and the replica driver's input match
* copies on RWLEN, charged on every access). The address pfets 0.84 (their edges come in the low
* phase).
.subckt nutick_rowdec_nand3 VDD VSS A B EN Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPE Y EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE Y EN n1 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XNA n1 A n2 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XNB n2 B VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58
.ends nutick_rowdec_nand3


* Row gate NOR2(PL, PE) and wordline driver, one per row.
* NOR2: the pfet stack (2.0 each, two in series) raises X, the selecting edge, into the first
* driver inverter (~4 fF); PE, the late input, is the pfet next to the output so that the one
* above it is already on when PE falls. nfet 0.42 (min) on PL, which only deselects; 1.0 on PE,
* whose rise is the turn-off that SAE times. Driver: nutick_wldrv (two inverters).
.subckt nutick_rowdec_wldrv VDD VSS A EN_N WL
XPA s1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE X EN_N s1 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* predecoders, active low: PL<k> for (A1,A0) == k; PE<k> for (A3,A2) == k while WLEN is high
XPL0 VDD VSS A1B A0B PL0 nutick_rowdec_nand2
XPL1 VDD VSS A1B A0 PL1 nutick_rowdec_nand2
XPL2 VDD VSS A1 A0B PL2 nutick_rowdec_nand2
XPL3 VDD VSS A1 A0 PL3 nutick_rowdec_nand2
XPE0 VDD VSS A3B A2B WLEN PE0 nutick_rowdec_nand3
XPE1 VDD VSS A3B A2 WLEN PE1 nutick_rowdec_nand3
XPE2 VDD VSS A3 A2B WLEN PE2 nutick_rowdec_nand3
XPE3 VDD VSS A3 A2 WLEN PE3 nutick_rowdec_nand3
* estimated wire of each enabled predecode line along its group of 4 rows (~15 um of metal 1/2)
CPE0 PE0 VSS 2f
CPE1 PE1 VSS 2f
CPE2 PE2 VSS 2f
CPE3 PE3 VSS 2f
* row gates and wordline drivers: row i = (A3..A0 == i)
XR0 VDD VSS PL0 PE0 WL0 nutick_rowdec_wldrv
XR1 VDD VSS PL1 PE0 WL1 nutick_rowdec_wldrv
XR2 VDD VSS PL2 PE0 WL2 nutick_rowdec_wldrv
XR3 VDD VSS PL3 PE0 WL3 nutick_rowdec_wldrv
XR4 VDD VSS PL0 PE1 WL4 nutick_rowdec_wldrv
XR5 VDD VSS PL1 PE1 WL5 nutick_rowdec_wldrv
XR6 VDD VSS PL2 PE1 WL6 nutick_rowdec_wldrv
XR7 VDD VSS PL3 PE1 WL7 nutick_rowdec_wldrv
XR8 VDD VSS PL0 PE2 WL8 nutick_rowdec_wldrv
XR9 VDD VSS PL1 PE2 WL9 nutick_rowdec_wldrv
XR10 VDD VSS PL2 PE2 WL10 nutick_rowdec_wldrv
XR11 VDD VSS PL3 PE2 WL11 nutick_rowdec_wldrv
XR12 VDD VSS PL0 PE3 WL12 nutick_rowdec_wldrv
XR13 VDD VSS PL1 PE3 WL13 nutick_rowdec_wldrv
XR14 VDD VSS PL2 PE3 WL14 nutick_rowdec_wldrv
XR15 VDD VSS PL3 PE3 WL15 nutick_rowdec_wldrv
* replica wordline: the driver's two inverters from RWLEN (the advance above)
XRR VDD VSS RWLEN RWL nutick_rwldrv
.ends nutick_rowdec
