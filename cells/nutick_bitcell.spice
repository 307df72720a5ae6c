* nutick_bitcell: 6T SRAM cell on SKY130 logic rules (nfet_01v8 / pfet_01v8, W/L in um).
* Ports: VDD VSS BL BLB WL. Internal nodes: Q (reached from BL through XPGL) and QB (from BLB
* through XPGR). Stored 1 = Q high: a read of a 1 leaves BL high and discharges BLB.
* Diffusions: ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29) um for every terminal (no sharing
* assumed, so BL and WL loads are on the safe side).
.subckt nutick_bitcell VDD VSS BL BLB WL
* Sizes (W/L um) and why; figures from benches/snm.sp (signoff sim, schematic):
*   PG 0.42/0.50  a long access device. The bitline is short (15-16 fF, model_fit's C_BL), so
*                 read current is bitline slew: 0.60/0.15 read 194 uA at tt (~8 mV/ps) and the
*                 split at sense enable saturated past 1.4 V at every replica code (split_sweep,
*                 docs/failures.md).
*                 0.42/0.50 reads ~80 uA at tt and ~60 uA at ss_cold (~3 mV/ps), and its weak
*                 pull on the 0 node raises the read SNM: 414 mV at sf_hot (target 140, limit 110).
*   PD 0.90/0.15  pull-down; with the long access device the read bump on the 0 node stays low.
*   PU 0.42/0.30  the weakest pull-up, longer than minimum so that the long access device still
*                 overpowers it in a write: write margin (BL level at which Q flips) 436 mV at
*                 fs_cold, against 278 mV with a 0.15 um pull-up.
* pull-ups (PU)
XPUL Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs (PD)
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* access devices (PG)
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nutick_bitcell
