* nutick_bitcell: 6T SRAM cell on SKY130 logic rules (nfet_01v8 / pfet_01v8, W/L in um).
* Ports: VDD VSS BL BLB WL. Internal nodes: Q (reached from BL through XPGL) and QB (from BLB
* through XPGR). Stored 1 = Q high: a read of a 1 leaves BL high and discharges BLB.
* Diffusions: ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29) um for every terminal (no sharing
* assumed, so BL and WL loads are on the safe side).
.subckt nutick_bitcell VDD VSS BL BLB WL
* Sizes (W/L um) and why; figures from benches/snm.sp and benches/bitcell_char.sp:
*   PU 0.42/0.15  minimum: the weakest pull-up, so the access device overpowers it in a write
*                 (write margin, the BL level at which Q flips, 493 mV at fs_cold).
*   PD 0.90/0.15  cell ratio PD/PG = 1.5 holds the read bump on the 0 node low: read SNM 266 mV
*                 at sf_hot (target 140, limit 110); 30 mismatch samples there give sigma 13.8 mV,
*                 so ~9 sigma to the limit. Ratio 1.0 would still give ~195 mV but only ~4 sigma.
*   PG 0.60/0.15  wider than minimum for read current (140 uA at ss_cold: 25 fF splits 100 mV in
*                 18 ps) at a modest WL load (1.09 fF a cell) and BL load (0.39 fF a cell, tt);
*                 minimum L: the SNM needs no longer access device. Wider still buys current only
*                 with area and WL/BL load (0.84/1.0 gives 190 uA but 225 mV SNM at sf_hot).
* pull-ups (PU)
XPUL Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs (PD)
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* access devices (PG)
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends nutick_bitcell
