* Test case for the sa_offset bench: an amplifier that never flips. Same pins as nutick_sa;
* Q is held at VDD by an inverter whose input is tied to VSS, whatever BL, BLB and SAE do.
.subckt nutick_sa VDD VSS BL BLB SAE Q
XP Q VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XN Q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends nutick_sa
