* nutick_sa: one column's sense amplifier. Hand-written schematic. Pins: VDD VSS BL BLB SAE Q.
* StrongARM latch, two output inverters, SR output latch (cross-coupled NOR2 pair), Q driver.
*   SAE low: tail off; both outputs SN, RN and both internal nodes XB, XBB reset to VDD by PMOS;
*            the SR latch sees S = R = 0 and holds, so Q keeps the last read and the bitlines
*            may be precharged under it.
*   SAE rise: BL > BLB discharges XB and SN first: SN falls, S rises, Q = 1.
*            BL < BLB: RN falls, R rises, Q = 0. SAE stays high until the clock falls; the latched
*            StrongARM draws no static current meanwhile.
* Geometry: ad/as = w x 0.29 um, pd/ps = 2 (w + 0.29) um on unshared sides; a side shared in a
* stack or a pair gets half.
.subckt nutick_sa VDD VSS BL BLB SAE Q

* Tail switch. 1.6 um: its current sets the integration speed, and its gate is most of the SAE
* load that the replica's detector drives for 16 columns, charged on every read. 2.0 um resolved
* 10 mV in ~0.2 ns at ss_cold (0.3 ns target); 1.6 um, with the 2.0 um input pair, gave 9.87 mV of
* offset sigma at tt (30 samples) and a read energy of 5.92 pJ at tt, with the same access to
* 10 ps (march, extracted replica column, 2026-12-26).
XMN0  TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Input pair. 2.0 um x 0.5 um: the kit's threshold mismatch gives ~4.2 mV sigma a device; with the
* latch pair below, whose mismatch the pair's gain divides, the input-referred sigma is 9.87 mV at
* tt with the 1.6 um tail (sa_offset, 30 samples; limit 12 mV). It was 2.5 um (9.0 mV at tt, 10.5
* at ff_hot) until the replica column was drawn: with the drawn column's bitline estimate and bank
* the read energy at tt rose to 6.25 pJ, and the 2.0 um pair took 0.20 pJ off it (6.05 pJ, march
* at tt, 2026-12-26); 3 um gave 7.55 mV at tt but spent 0.37 pJ a read more than 2 um in the 16
* amplifiers' XB and XBB nodes (2.64 -> 2.27 pJ at tt, code 8, a one-off bench). Each gate loads
* its bitline with ~4 fF while SAE is low. Shared tail source.
XMN1  XB   BL   TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMN2  XBB  BLB  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29

* Cross-coupled NMOS. Their threshold mismatch reaches the input at 1.1 to 1.5 times its size (the
* StrongARM's integration gain is near 1 with the inputs at VDD): at 1 x 0.3 um (10.6 mV a device)
* they set an offset sigma of 18 mV over 30 samples; 6 um x 0.3 um cut a device to 3.1 mV at a
* sensitivity of 1.2 (6.74 mV in all) but its gates and drains on SN and RN made the amplifiers
* most of a read's energy (3.5 pJ of 7.5 at tt, the march). 2 um x 0.3 um (5.4 mV a device) trades
* offset for that charge (7.55 mV sigma with a 3 um input pair, 30 samples); a longer L raises
* the sensitivity (above 2 at L = 1 um).
XMN3  SN   RN   XB   VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4  RN   SN   XBB  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled PMOS. L = 0.3 um; their mismatch reaches the input at under 0.05 times its size,
* so 1.0 um (10.7 mV a device) is enough to hold the losing side at VDD.
XMP3  SN   RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  RN   SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset. Minimum devices: each recharges a few fF during the 5 ns low phase, and small gates keep
* SAE light. Resetting XB and XBB too removes the memory of the last decision.
XMP5  SN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  RN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  XB   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8  XBB  SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverters. SN and RN each drive one equal inverter, whose input is in the same state
* (high) on both sides when a decision starts, whatever the latch holds: a NAND latch driven
* straight from SN and RN loads them unequally by its held state. Near balance SN and RN first
* fall together to 0.65-0.9 V (the corner's common dip) before one regenerates, so the switching
* threshold is set low with a strong NMOS (0.84 um) and a weak long PMOS (0.42 x 0.5 um): ~0.69 V
* at tt against 0.85 V for a 2:1 inverter, which fired on both sides and put glitches on Q.
XMP9  S    SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9  S    SN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP10 R    RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 R    RN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR output latch, two NOR2: QI = NOR(R, QBI), QBI = NOR(S, QI). S = R = 0 while SAE is low: it
* holds. Series PMOS at 0.84 um, twice the parallel NMOS, for even edges; each node drives two
* gates (and QBI the Q driver).
XMP11 PS   R    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMP12 QI   QBI  PS   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMN11 QI   R    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMN12 QI   QBI  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMP13 PR   S    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMP14 QBI  QI   PR   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMN13 QBI  S    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMN14 QBI  QI   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* Q driver: Q = not QBI. 10 fF output load; 1.26/0.64 um gives edges near 0.1 ns at ss_cold.
XMP15 Q    QBI  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMN15 Q    QBI  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends nutick_sa
