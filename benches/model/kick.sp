model_fit block bench: sense-amplifier kickback into its inputs up to SAE's 50 % rise
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@ (signoff's: the listed blocks, each kit cell from its layout's extraction) and the wire
* loads filled in, and its runs typed out at the end: one transient a code and level of BL
* (alterparam code and vkbl, reset, tran until the measured read's SAE is past 90 % of VDD,
* wrdata from the measured read's cycle on).
*
* The read path from the access enable: WLEN through an a21o as in nutick_ctrl, the row decoder,
* the replica column and its SAE net with 16 sense amplifiers, so that SAE rises with the replica
* column's own edge at each code (0, 8, 15).
* Amplifier 0's inputs are held by DC sources, BLB by VKBB at VDD and BL by VKB at each level in
* turn. When SAE rises the amplifier's tail falls and its input pair pulls charge out of both
* inputs through gate-source and gate-drain capacitance: the kickback. model/model_fit.py
* integrates each source's current up to SAE's 50 % rise, which gives Q_K(V_BL), the charge that
* the kickback takes from BL by then, and Q_KB(V_BL), the charge it takes from BLB (the pair shares
* one tail, so BLB's share grows as BL falls). SAE rises more slowly at a higher code, so the tail
* has fallen further by its 50 % rise. Written to kick_C_K.txt, C the code and K the level's place
* in the runs (time, V(SAE), I(VKB), I(VKBB), and V(SN) of amplifier 1, whose inputs are both at
* VDD: the zero-input amplifier whose integration time model_fit takes from the code-0 run).
.include @HEADER@
.include @NETLIST@
.param code=0 vkbl={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* --- drives: sources with 100 ps edges through 1 kOhm into kit buffers ---
* two reads at 100 MHz, the second measured: it follows an access, as every read in use does, so
* that the amplifiers' tails, latches and internal nodes start it as the low phase after a read
* leaves them, not as the operating point sets them. Precharge off (PCH_N high) at 0.2 ns and
* 10.2 ns, on from 5.2 ns; the read access opens at 0.6 ns and 10.6 ns and closes at 5.0 ns
Vpch pch_s vss PWL(0 0 0.2n 0 0.3n {vdd} 5.2n {vdd} 5.3n 0 10.2n 0 10.3n {vdd})
Rpch pch_s pch_r 1k
Xbpch pch_r vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_8
Vacc acc_s vss PWL(0 0 0.6n 0 0.7n {vdd} 5.0n {vdd} 5.1n 0 10.6n 0 10.7n {vdd})
Racc acc_s acc_r 1k
Xbacc acc_r vss vss vdd vdd rdacc sky130_fd_sc_hd__buf_2
* wordline enable as in nutick_ctrl: WLEN = RDACC & !SAE (no write), one a21o
Xisae sae vss vss vdd vdd saen sky130_fd_sc_hd__inv_1
Xwlen rdacc saen vss vss vss vdd vdd wlen sky130_fd_sc_hd__a21o_1
* address 0 and the replica code, static, through kit buffers
Va a_s vss 0
Xba a_s vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
Vrc0 rc0_s vss {vdd*(code - 2*floor(code/2))}
Vrc1 rc1_s vss {vdd*(floor(code/2) - 2*floor(code/4))}
Vrc2 rc2_s vss {vdd*(floor(code/4) - 2*floor(code/8))}
Vrc3 rc3_s vss {vdd*floor(code/8)}
Xbrc0 rc0_s vss vss vdd vdd rc0 sky130_fd_sc_hd__buf_2
Xbrc1 rc1_s vss vss vdd vdd rc1 sky130_fd_sc_hd__buf_2
Xbrc2 rc2_s vss vss vdd vdd rc2 sky130_fd_sc_hd__buf_2
Xbrc3 rc3_s vss vss vdd vdd rc3 sky130_fd_sc_hd__buf_2

* --- row decoder and replica column ---
Xrd vdd vss a0 a0 a0 a0 wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 rwl nutick_rowdec
Xrep vdd vss pch_n rdacc rwl rc0 rc1 rc2 rc3 rwlen sae nutick_replica

* row 0's other 15 cells on WL0, their bitlines precharged
Xr1 vdd vss vdd vdd wl0 nutick_bitcell
Xr2 vdd vss vdd vdd wl0 nutick_bitcell
Xr3 vdd vss vdd vdd wl0 nutick_bitcell
Xr4 vdd vss vdd vdd wl0 nutick_bitcell
Xr5 vdd vss vdd vdd wl0 nutick_bitcell
Xr6 vdd vss vdd vdd wl0 nutick_bitcell
Xr7 vdd vss vdd vdd wl0 nutick_bitcell
Xr8 vdd vss vdd vdd wl0 nutick_bitcell
Xr9 vdd vss vdd vdd wl0 nutick_bitcell
Xr10 vdd vss vdd vdd wl0 nutick_bitcell
Xr11 vdd vss vdd vdd wl0 nutick_bitcell
Xr12 vdd vss vdd vdd wl0 nutick_bitcell
Xr13 vdd vss vdd vdd wl0 nutick_bitcell
Xr14 vdd vss vdd vdd wl0 nutick_bitcell
Xr15 vdd vss vdd vdd wl0 nutick_bitcell
Cwl wl0 vss @C_WL_WIRE@

* --- 16 sense amplifiers on SAE, 10 fF on each Q ---
Xsa0 vdd vss kbl kblb sae q0 nutick_sa
VKB kbl vss {vkbl}
VKBB kblb vss {vdd}
Xsa1 vdd vss vdd vdd sae q1 nutick_sa
Xsa2 vdd vss vdd vdd sae q2 nutick_sa
Xsa3 vdd vss vdd vdd sae q3 nutick_sa
Xsa4 vdd vss vdd vdd sae q4 nutick_sa
Xsa5 vdd vss vdd vdd sae q5 nutick_sa
Xsa6 vdd vss vdd vdd sae q6 nutick_sa
Xsa7 vdd vss vdd vdd sae q7 nutick_sa
Xsa8 vdd vss vdd vdd sae q8 nutick_sa
Xsa9 vdd vss vdd vdd sae q9 nutick_sa
Xsa10 vdd vss vdd vdd sae q10 nutick_sa
Xsa11 vdd vss vdd vdd sae q11 nutick_sa
Xsa12 vdd vss vdd vdd sae q12 nutick_sa
Xsa13 vdd vss vdd vdd sae q13 nutick_sa
Xsa14 vdd vss vdd vdd sae q14 nutick_sa
Xsa15 vdd vss vdd vdd sae q15 nutick_sa
Csae sae vss @C_SAE_WIRE@
Cq0 q0 vss 10f
Cq1 q1 vss 10f
Cq2 q2 vss 10f
Cq3 q3 vss 10f
Cq4 q4 vss 10f
Cq5 q5 vss 10f
Cq6 q6 vss 10f
Cq7 q7 vss 10f
Cq8 q8 vss 10f
Cq9 q9 vss 10f
Cq10 q10 vss 10f
Cq11 q11 vss 10f
Cq12 q12 vss 10f
Cq13 q13 vss 10f
Cq14 q14 vss 10f
Cq15 q15 vss 10f

* defined states of every cell on the column and on WL0
.ic
+ v(xr1.q)={vdd} v(xr1.qb)=0
+ v(xr2.q)=0 v(xr2.qb)={vdd}
+ v(xr3.q)={vdd} v(xr3.qb)=0
+ v(xr4.q)=0 v(xr4.qb)={vdd}
+ v(xr5.q)={vdd} v(xr5.qb)=0
+ v(xr6.q)=0 v(xr6.qb)={vdd}
+ v(xr7.q)={vdd} v(xr7.qb)=0
+ v(xr8.q)=0 v(xr8.qb)={vdd}
+ v(xr9.q)={vdd} v(xr9.qb)=0
+ v(xr10.q)=0 v(xr10.qb)={vdd}
+ v(xr11.q)={vdd} v(xr11.qb)=0
+ v(xr12.q)=0 v(xr12.qb)={vdd}
+ v(xr13.q)={vdd} v(xr13.qb)=0
+ v(xr14.q)=0 v(xr14.qb)={vdd}
+ v(xr15.q)={vdd} v(xr15.qb)=0


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
