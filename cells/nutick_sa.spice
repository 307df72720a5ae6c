* nutick_sa: one column's sense amplifier, inputs isolated at SAE. Hand-written schematic.
* Pins: VDD VSS BL BLB SAE Q.
* StrongARM latch behind two isolation pfets, a two-inverter SAE delay, two output inverters, SR
* output latch (cross-coupled NOR2 pair), Q driver.
*   SAE low: the isolation pfets join BL to BLI and BLB to BLBI; the tail is off; SN, RN, XB and
*            XBB are reset to VDD; the SR latch sees S = R = 0 and holds, so Q keeps the last read
*            and the bitlines may be precharged under it.
*   SAE rise: the isolation pfets turn off first and BLI, BLBI float with the split of that instant;
*            SAED (SAE through two inverters) then releases the reset and fires the tail, so the
*            amplifier decides on the held split and its kickback stays off the bitlines.
*            BLI > BLBI discharges XB and SN first: SN falls, S rises, Q = 1; BLI < BLBI: RN falls,
*            R rises, Q = 0. SAE stays high until the clock falls; the latched StrongARM draws no
*            static current meanwhile.
* Offset: with the gates at VDD the StrongARM's integration gain is near 1, so the latch pair's
* threshold mismatch reaches the input about one to one. The floating gates raise that gain: when
* the tail falls, the input pair's gate-source capacitance pulls BLI and BLBI down with it, which
* lowers the pair's overdrive and so raises its gm/I and the gain of the integration, and the latch
* pair can be smaller for the same sigma. Input L and the tail's width set the same trade.
* Geometry: ad/as = w x 0.29 um, pd/ps = 2 (w + 0.29) um on unshared sides; a side shared in a
* stack or a pair gets half.
.subckt nutick_sa VDD VSS BL BLB SAE Q

* Isolation. With BL near VDD each pfet turns off once SAE is one pfet threshold under the line
* (~1.3 V of 1.8 V at tt); before that its rising resistance already lags BLI behind BL, so the
* held split is the bitlines' split near SAE's 50 % point. Minimum width: light on SAE, and little
* channel charge to inject into the floating gates.
XMPI1 BLI  SAE  BL   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 BLBI SAE  BLB  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE delay: SAEB, then SAED, which fires the tail and ends the reset after the isolation holds.
XMPD1 SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND1 SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD2 SAED SAEB VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2 SAED SAEB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail switch.
XMN0  TAIL SAED VSS  VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Input pair, on the floating gates. Shared tail source.
XMN1  XB   BLI  TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMN2  XBB  BLBI TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29

* Cross-coupled NMOS.
XMN3  SN   RN   XB   VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4  RN   SN   XBB  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled PMOS. L = 0.3 um; their mismatch reaches the input at under 0.05 times its size,
* so 1.0 um (10.7 mV a device) is enough to hold the losing side at VDD.
XMP3  SN   RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  RN   SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset, on SAED. Minimum devices: each recharges a few fF during the 5 ns low phase. Resetting XB
* and XBB too removes the memory of the last decision.
XMP5  SN   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  RN   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  XB   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8  XBB  SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
