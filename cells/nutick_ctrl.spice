* nutick_ctrl: input registers, access gating, precharge and write enables of the Nutick core.
*
* Every CLK rise registers CE, WE, A and D (kit flip-flops, transistor level) and RC (latches that
* shut as the precharge lets go, just after the rise). The access is opened by CLKD, the clock
* delayed past the registers' clock-to-output and the predecoder, so that a wordline never rises on
* the previous cycle's address. An access is CE_r AND CLKD, so it opens once per rise and closes
* when CLK falls. A read's wordline is cut by SAE through SAE's inverter and the a21o here (WLEN),
* then in nutick_rowdec the enabled predecoder, the row's NOR2 and the wordline driver's two
* inverters: the wordline's 50 % fall comes 564 ps after SAE's 50 % rise (energy_split at tt,
* 2026-12-27). SAE itself stays high until the precharge in the low phase restores the replica
* bitline, so a read can not re-arm within one high phase. Precharge (PCH_N low) is on in the low
* phase only; it turns off at the CLK rise ahead of any wordline and turns on at the CLK fall after
* the wordlines are off.
*
* Kit cells: sky130_fd_sc_hd at transistor level (pins A.. VGND VNB VPB VPWR Y/X/Q). First typed out
* by a one-off script for its long register list; maintained by hand since. The RC latches are
* transistors of this file (nutick_ctrl_rclat).

* RC latch: transparent while PCH_N is low (the precharge), holding from PCH_N's rise. Its clock
* phases PCH_N and PCHB (PCH_N inverted, one inverter for the four latches) reach two transmission
* gates of 0.42 um devices, ~1.4 fF on each phase a latch: four kit dlxtn_1, each with its own
* clock inverters, drew 0.10 pJ a cycle more (the control alone at tt, each cell on a supply of
* its own).
.subckt nutick_ctrl_rclat VDD VSS D PCH_N PCHB Q
* input gate, on while PCH_N is low
XTN1 D PCHB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 D PCH_N S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback gate, on while PCH_N is high
XTN2 Q PCH_N S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 Q PCHB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* storage inverter (minimum), and the output inverter, which drives a bank group's first switch
* inverter in nutick_replica (up to an inv_16, ~40 fF) as the kit latch's output stage did
XN1 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nutick_ctrl_rclat

.subckt nutick_ctrl VDD VSS CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RC0 RC1 RC2 RC3 SAE AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 RCR0 RCR1 RCR2 RCR3 PCH_N WLEN RDACC WEN
* clock: one clkbuf_2 drives 6 flip-flop clock pins, the data registers' clock gate, the delay line
* and the precharge OR (~20 fF of pins); a larger buffer mostly adds its own charge (a clkbuf_8
* drew 0.16 pJ a cycle, this 0.10)
XCK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_2
* input registers
XRCE CLKB CE VSS VSS VDD VDD CER sky130_fd_sc_hd__dfxtp_1
XRWE CLKB WE VSS VSS VDD VDD WER sky130_fd_sc_hd__dfxtp_1
XRA0 CLKB A0 VSS VSS VDD VDD AR0 sky130_fd_sc_hd__dfxtp_1
XRA1 CLKB A1 VSS VSS VDD VDD AR1 sky130_fd_sc_hd__dfxtp_1
XRA2 CLKB A2 VSS VSS VDD VDD AR2 sky130_fd_sc_hd__dfxtp_1
XRA3 CLKB A3 VSS VSS VDD VDD AR3 sky130_fd_sc_hd__dfxtp_1
* the data registers take a clock only when the request at the pins is a write (CE & WE, stable from
* the CLK fall before): a kit clock gate spares their 16 clock pins and inner clock nodes the
* charge of every read and idle cycle (~0.45 pJ a read at tt, from a bench with the blocks on
* supplies of their own). A read leaves DR, and so the write drivers' inputs, as they were.
XWQ CE WE VSS VSS VDD VDD WRQ sky130_fd_sc_hd__and2_1
XCG CLKB WRQ VSS VSS VDD VDD CLKW sky130_fd_sc_hd__dlclkp_4
XRD0 CLKW D0 VSS VSS VDD VDD DR0 sky130_fd_sc_hd__dfxtp_1
XRD1 CLKW D1 VSS VSS VDD VDD DR1 sky130_fd_sc_hd__dfxtp_1
XRD2 CLKW D2 VSS VSS VDD VDD DR2 sky130_fd_sc_hd__dfxtp_1
XRD3 CLKW D3 VSS VSS VDD VDD DR3 sky130_fd_sc_hd__dfxtp_1
XRD4 CLKW D4 VSS VSS VDD VDD DR4 sky130_fd_sc_hd__dfxtp_1
XRD5 CLKW D5 VSS VSS VDD VDD DR5 sky130_fd_sc_hd__dfxtp_1
XRD6 CLKW D6 VSS VSS VDD VDD DR6 sky130_fd_sc_hd__dfxtp_1
XRD7 CLKW D7 VSS VSS VDD VDD DR7 sky130_fd_sc_hd__dfxtp_1
XRD8 CLKW D8 VSS VSS VDD VDD DR8 sky130_fd_sc_hd__dfxtp_1
XRD9 CLKW D9 VSS VSS VDD VDD DR9 sky130_fd_sc_hd__dfxtp_1
XRD10 CLKW D10 VSS VSS VDD VDD DR10 sky130_fd_sc_hd__dfxtp_1
XRD11 CLKW D11 VSS VSS VDD VDD DR11 sky130_fd_sc_hd__dfxtp_1
XRD12 CLKW D12 VSS VSS VDD VDD DR12 sky130_fd_sc_hd__dfxtp_1
XRD13 CLKW D13 VSS VSS VDD VDD DR13 sky130_fd_sc_hd__dfxtp_1
XRD14 CLKW D14 VSS VSS VDD VDD DR14 sky130_fd_sc_hd__dfxtp_1
XRD15 CLKW D15 VSS VSS VDD VDD DR15 sky130_fd_sc_hd__dfxtp_1
* RC: latches open while the precharge is on (PCH_N low) and shut when it lets go, just after the
* CLK rise, so the code is the one presented at the rise, as with the other registers, but the
* bank's switches move while RBL and the groups are held at VDD. With flip-flops they moved after
* the precharge had let go, and the charge their gates inject shifted RBL (split_sweep at ss_cold:
* -34 mV from code 7 to 8). Opening them at the CLK fall instead would move the bank while SAE is
* still high and the access still open.
XIPC PCH_N VSS VSS VDD VDD PCHB sky130_fd_sc_hd__inv_1
XRRC0 VDD VSS RC0 PCH_N PCHB RCR0 nutick_ctrl_rclat
XRRC1 VDD VSS RC1 PCH_N PCHB RCR1 nutick_ctrl_rclat
XRRC2 VDD VSS RC2 PCH_N PCHB RCR2 nutick_ctrl_rclat
XRRC3 VDD VSS RC3 PCH_N PCHB RCR3 nutick_ctrl_rclat
* CLKD: one clock delay buffer (~0.6 ns from CLKB at tt) covers the flip-flop's clock-to-output
* plus the address inverter and predecoder, so that the decoded row is settled before the access
* opens (CLKD 170 to 360 ps after the address registers' outputs over the corners, the control
* alone); it charges about half of what the five buf_1 of the same delay did
XD1 CLKB VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkdlybuf4s50_1
* CLKP: CLKD through one more delay buffer (~0.3 ns at tt), so that precharge starts after the
* wordline has fallen
XD4 CLKD VSS VSS VDD VDD CLKP sky130_fd_sc_hd__clkdlybuf4s25_1
* access: read = CE_r & !WE_r & CLKD, write = CE_r & WE_r & CLKD
XIW WER VSS VSS VDD VDD WERN sky130_fd_sc_hd__inv_1
XAR CER WERN CLKD VSS VSS VDD VDD RDACC sky130_fd_sc_hd__and3_1
XAW CER WER CLKD VSS VSS VDD VDD WRACC sky130_fd_sc_hd__and3_1
* wordline enable: (read & !SAE) | write; SAE's cut of WL starts here (inverter, a21o) and goes on
* through the row decoder's enabled predecoder, NOR2 and two driver inverters
XIS SAE VSS VSS VDD VDD SAEN sky130_fd_sc_hd__inv_1
XWL RDACC SAEN WRACC VSS VSS VDD VDD WLEN sky130_fd_sc_hd__a21o_1
* write enable to 16 write drivers (2 gates each, ~50 fF with wire): buf_8
XWE WRACC VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_8
* precharge: PCH_N = CLK | CLKP, high (off) from the CLK rise until CLKP falls after the wordline;
* one or2_4 drives 16 columns' three PMOS gates, the replica's precharge devices and the RC
* latches (~90 fF with wire): PCH_N is off ~0.5 ns after the CLK rise at tt, ahead of CLKD, in two
* stages where an or2_1 and a buf_8 took four and drew 0.10 pJ a cycle more
XPO CLKB CLKP VSS VSS VDD VDD PCH_N sky130_fd_sc_hd__or2_4
* estimated wire loads: PCH_N and WEN run across 16 columns (~70 um, ~10 fF each)
Cpch PCH_N VSS 10f
Cwen WEN VSS 10f
.ends nutick_ctrl
