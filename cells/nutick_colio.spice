* nutick_colio: one column's bitline precharge, equaliser and write driver.
* Hand-written schematic. Pins: VDD VSS BL BLB PCH_N WEN DIN.
*   PCH_N low (clock low phase, 5 ns at 100 MHz): BL and BLB pulled to VDD and shorted together.
*   WEN high: DIN=1 pulls BLB to VSS (writes Q=1 into a cell whose Q sits on BL), DIN=0 pulls BL.
*   WEN low: the write stacks are off; each bitline sees only one off NMOS drain.
* Bitline: ~25 fF estimated (16 cells, the sense amplifier's input gate, wire) when these devices
* were sized; model_fit's bench measures 14.7 to 15.9 fF over the corners, so the sizes below have
* margin.
* Geometry: ad/as = w x 0.29 um, pd/ps = 2 (w + 0.29) um on unshared sides; a side shared in a
* stack gets half.
.subckt nutick_colio VDD VSS BL BLB PCH_N WEN DIN

* Precharge. W sets the recovery of a fully discharged bitline at ss_cold (1.62 V, -40 C), where
* PCH_N falls ~2.1 ns after the CLK fall and leaves ~2.9 ns of the low phase. With the equaliser,
* 1.0 um brought a 25 fF line within 10 mV of its partner ~0.45 ns after PCH_N fell; the line is
* ~16 fF (model_fit's C_BL), and 0.5 um keeps the gate load that PCH_N charges across 16 columns
* every cycle small (read energy). It adds ~0.3 fF of drain to the bitline. Minimum L.
XMPB  BL  PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPBB BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Equaliser. Shares charge between the two lines first, so the residual difference decays with the
* equaliser in parallel with both precharge devices; the minimum width, scaled with the precharge
* devices; the march at all five corners reads clean after every precharge (rows march_errors and
* q_bad_reads).
XMPEQ BL  PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Write driver: two NMOS stacks, WEN device on the bitline side so that with WEN low the bitline
* sees one off drain (~0.5 fF). 1.26 um each pulls 25 fF below 0.2 V in about 0.2 ns at fs_cold
* (slow nfet, fast pfet, 1.62 V, -40 C) against a cell's pull-up through its access device: a third
* under the 0.3 ns target, for WEN's own edge; 1.0 um takes 0.26 ns, too close to it.
XMNWB  BL  WEN  NWB  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.10 ps=1.55
XMNDB  NWB DINB VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.10
XMNWBB BLB WEN  NWBB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.10 ps=1.55
XMNDBB NWBB DIN VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.10

* Data inverter for the BL stack. It drives one 1.26 um gate (~2 fF) and settles while the clock is low
* (DIN changes only at a clock fall), so near-minimum devices with a 2:1 P:N ratio suffice.
XMPI DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nutick_colio
