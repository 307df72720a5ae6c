* DELIBERATE TEST BUG: not a product cell. A copy of cells/nutick_sa.spice (subcircuit renamed
* nutick_sa_weak) whose BL isolation pfet XMPI1 is 0.62 um wide in place of 0.84 um, which gives
* the amplifier a large input offset on purpose: SAE's rise lifts the floating gate BLI less than
* BLBI, so BL must stand above BLB for Q = 1. The weak_column bench puts it in one column of the
* whole macro, where the calibration must move off code 0 and the march must then read clean (its
* rows weak_column_first_clean_code and weak_column_errors).
* Every other device is the product amplifier's (tests/test_weak_column.py compares the two).
*
* Offset, from the bench sa_offset_weak (sa_offset's deck on this copy, its bisection bracket
* widened to -40..+200 mV), schematic: +69.6 mV at tt with the product's 2.0 x 0.25 um input pair
* (`signoff sim signoff/nutick.toml sa_offset_weak --corner tt --samples 0`, 2026-12-26 21:07 UTC;
* 0.57 um gave +86.4 mV and 0.64 um +63.0 mV with that pair, +69.1 mV at 0.57 um with the earlier
* 3.0 um pair), about 6 sigma of the 12 mV limit. On the
* isolated amplifier a narrower input device, as the earlier copy had, moves the offset little and
* not monotonically (the pair works on the charge that its floating gates hold): XMN1 at 2.0 and
* 1.0 um gave -26 and -33 mV (one-off runs, tt, 2026-12-26 18:25 UTC).
*
* Pins: VDD VSS BL BLB SAE Q, as nutick_sa; the comments below are the product's.
.subckt nutick_sa_weak VDD VSS BL BLB SAE Q

* Isolation. Each pfet turns off once SAE is one pfet threshold under its line: ~1.3 V of 1.8 V
* (72 %) at tt, ~0.6 V of 1.62 V (37 %) at ss_cold, where |Vth| nears 1.0 V. Before that its rising
* resistance lags BLI behind a falling BL, so the held split is the lines' split of some ps before
* SAE's 50 % point. 0.84 um: against 0.42 um it cuts that lag (held split at tt 35 mV under the
* lines' split at SAE's 50 % point, against 45), and its coupling from SAE lifts the floating gates
* ~0.1 V, which speeds the decision (10 mV at ss_cold: 350 ps against 400 ps); each adds ~1 fF to
* a bitline and ~0.6 fF to SAE.
* The planted fault: XMPI1 at 0.62 um, against XMPI2's 0.84 um. Geometry scaled with its width.
XMPI1 BLI  SAE  BL   VDD sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XMPI2 BLBI SAE  BLB  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAE delay: SAEB, then SAED, which fires the tail and ends the reset after the isolation holds
* (SAED's 50 % point ~70 ps after SAE's at tt, with SAE's 140 ps edge). A strong nfet in the first
* inverter (low switching point) keeps the delay short; its load is most of SAE's besides the
* isolation. The second drives the tail and the four reset gates (~6 fF); 1.26 um, against 2 um,
* saved 5.6 fJ a decision for 7 ps at tt, 12 ps at ss_cold.
XMPD1 SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND1 SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD2 SAED SAEB VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMND2 SAED SAEB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail switch. With floating gates the pair's current is set by the charge they hold more than
* by the tail: 2.4 um was 11 ps faster at tt and cost 7 fJ a decision more than 1.6 um.
XMN0  TAIL SAED VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Input pair, on the floating gates. 4.0 x 0.25 um (1 um^2, as the 2.0 x 0.5 um it replaces): the
* area keeps the threshold mismatch, the short L a high W/L for the low overdrive that the floating
* gates leave. 2.0 x 0.5 um decided 10 mV in 410 ps at tt. Shared tail source.
XMN1  XB   BLI  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMN2  XBB  BLBI TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.29 pd=4.58 ps=2.29

* Cross-coupled NMOS. 1.5 x 0.3 um: the largest share of the offset; 1.0 um gave 9.6 mV over 30
* samples against 8.4 at 1.5 um, L = 0.15 um 14.0 mV (its gain falls with its area).
XMN3  SN   RN   XB   VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMN4  RN   SN   XBB  VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* Cross-coupled PMOS. Their mismatch reaches the input at ~0.03 times its size, so 1.0 um holds the
* losing side at VDD; L = 0.15 um regenerates faster than 0.3 um and halved the offset's shift
* with Q's held state at ss_cold (Q held 0 or 1: +4.8 and -6.8 mV at L = 0.3 um).
XMP3  SN   RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  RN   SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset, on SAED. Minimum devices: each recharges a few fF during the 5 ns low phase. Resetting XB
* and XBB too removes the memory of the last decision. On SAE itself they would turn on at SAE's
* fall while SAED still holds the tail on (+23 fJ a decision).
XMP5  SN   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  RN   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  XB   SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8  XBB  SAED VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverters. SN and RN each drive one equal inverter, whose input is in the same state
* (high) on both sides when a decision starts, whatever the latch holds: a NAND latch driven
* straight from SN and RN loads them unequally by its held state. Near balance SN and RN first
* fall together before one regenerates, so the switching point is set low with a strong NMOS
* (0.84 um) and a weak PMOS (0.42 x 0.3 um); a 2:1 inverter fired on both sides and put glitches
* on Q. 0.3 um in place of 0.5 um: the offset's shift with Q's held state at ss_cold fell from
* +-6 to +-1.5 mV; at +0.2 mV the losing side's output stays under 13 mV at tt, ss_cold, ff_hot
* and sf_hot.
XMP9  S    SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9  S    SN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP10 R    RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
.ends nutick_sa_weak
