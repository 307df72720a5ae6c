* DELIBERATE TEST BUG: not a product cell. A copy of cells/nutick_sa.spice (subcircuit renamed
* nutick_sa_weak) whose BL input device XMN1 is 0.6 um wide in place of 2.0 um, which gives the
* amplifier a large input offset on purpose. The weak_column bench puts it in one column of the
* whole macro, where the calibration must move off code 0 and the march must then read clean (its
* rows weak_column_first_clean_code and weak_column_errors).
* Every other device is the product amplifier's (tests/test_weak_column.py compares the two).
*
* Offset, from the bench sa_offset_weak (sa_offset's deck on this copy, its ramp widened to -80 to
* +720 mV), schematic: +448.3 mV at tt (`signoff sim signoff/nutick.toml sa_offset_weak --corner
* tt`, 2026-12-26), about 37 times the product amplifier's offset sigma, 12.02 mV on 240 samples
* (make sa-offset-spread, 2026-12-26; 9.87 mV is the row's 30-sample draw). A 0.84 um device
* (+268.3 mV at tt) read clean at code 0 in the weak_column bench once the product amplifier had its
* lighter 1.6 um tail, which integrates longer while the bitlines go on splitting (first_clean_code
* 0; docs/failures.md); on the earlier amplifier (2.5 um pair, 2.0 um tail) 0.84 um gave +308.3 mV
* and moved the calibration, and 1.25 um (+156.6 mV) did not. Positive: BL must
* be above BLB by that much for Q = 1, so a read of a 1 in this column needs a split above the
* offset, and a read of a 0 is helped by it.
*
* Pins: VDD VSS BL BLB SAE Q, as nutick_sa. StrongARM latch, two output inverters, SR output latch
* (cross-coupled NOR2 pair), Q driver; SAE low resets the latch and the SR latch holds Q.
* Geometry: ad/as = w x 0.29 um, pd/ps = 2 (w + 0.29) um on unshared sides; a side shared in a
* stack or a pair gets half.
.subckt nutick_sa_weak VDD VSS BL BLB SAE Q

* Tail switch, as in nutick_sa.
XMN0  TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Input pair. XMN1 (BL) is the planted fault: 0.6 um against XMN2's 2.0 um, both 0.5 um long, so
* XB discharges slower than XBB for equal inputs. Geometry scaled with its width.
XMN1  XB   BL   TAIL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.087 pd=1.78 ps=0.89
XMN2  XBB  BLB  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29

* Cross-coupled NMOS and PMOS, as in nutick_sa.
XMN3  SN   RN   XB   VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4  RN   SN   XBB  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3  SN   RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  RN   SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset of SN, RN, XB and XBB while SAE is low, as in nutick_sa.
XMP5  SN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  RN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  XB   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8  XBB  SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverters (low switching threshold), as in nutick_sa.
XMP9  S    SN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9  S    SN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP10 R    RN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 R    RN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR output latch, two NOR2, as in nutick_sa.
XMP11 PS   R    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMP12 QI   QBI  PS   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMN11 QI   R    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMN12 QI   QBI  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMP13 PR   S    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMP14 QBI  QI   PR   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMN13 QBI  S    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMN14 QBI  QI   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* Q driver, as in nutick_sa.
XMP15 Q    QBI  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMN15 Q    QBI  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends nutick_sa_weak
