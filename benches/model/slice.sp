model_fit sense-path slice: WL0 and RWL from the row decoder, one data column, the replica column
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with its tokens
* filled in: signoff's header and the listed cells, the kit cells that this deck adds, VDD's
* fractions, and the estimated wire loads of the core (BL from cells/nutick_array.spice, SAE from
* cells/nutick_core.spice, WL0 from cells/nutick_array.spice where it has one, else none).
*
* The read path of the core at one code: a read access opens (RDACC), WLEN = RDACC & !SAE through
* an a21o as in nutick_ctrl, and the row decoder raises WL0 and RWL. Column 0 holds 16 cells, row 0
* holding 0, so BL falls and BLB stays up; the replica column's RBL falls, its detector fires SAE,
* which drives 16 sense amplifiers (column 0's on BL/BLB, 15 with inputs at VDD, as precharged
* columns) and cuts WL through the a21o. Every device is nominal (the corner's header).
*
* Per code (0, 8 and 15, set by alterparam and reset in one ngspice run) the deck prints one line
* `RESULT code C` with the times [s] at which WL0 (wlN) and RWL (rwlN) rise through N % of VDD,
* SAE's 50 % rise (tsae), BL and BLB at that time (vbl, vblb [V]), and the time at which the
* zero-input amplifier 1's SN falls through 3/4 VDD (tint, the end of its integration).
* model/model_fit.py takes t0 = tsae - wl50 and the two wordline edges at code 0, and the split
* vblb - vbl at each code: the transistors' figures.
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param code=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* --- drives: sources with 100 ps edges through 1 kOhm into kit buffers ---
* precharge off (PCH_N high) at 0.2 ns; the read access opens at 0.6 ns
Vpch pch_s vss PWL(0 0 0.2n 0 0.3n {vdd})
Rpch pch_s pch_r 1k
Xbpch pch_r vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_8
Vacc acc_s vss PWL(0 0 0.6n 0 0.7n {vdd})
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

* --- column 0: 16 cells, cell r holds r % 2 (row 0 holds 0), precharge and write driver (off) ---
Xc0 vdd vss bl blb wl0 nutick_bitcell
Xc1 vdd vss bl blb wl1 nutick_bitcell
Xc2 vdd vss bl blb wl2 nutick_bitcell
Xc3 vdd vss bl blb wl3 nutick_bitcell
Xc4 vdd vss bl blb wl4 nutick_bitcell
Xc5 vdd vss bl blb wl5 nutick_bitcell
Xc6 vdd vss bl blb wl6 nutick_bitcell
Xc7 vdd vss bl blb wl7 nutick_bitcell
Xc8 vdd vss bl blb wl8 nutick_bitcell
Xc9 vdd vss bl blb wl9 nutick_bitcell
Xc10 vdd vss bl blb wl10 nutick_bitcell
Xc11 vdd vss bl blb wl11 nutick_bitcell
Xc12 vdd vss bl blb wl12 nutick_bitcell
Xc13 vdd vss bl blb wl13 nutick_bitcell
Xc14 vdd vss bl blb wl14 nutick_bitcell
Xc15 vdd vss bl blb wl15 nutick_bitcell
Cbl bl vss @C_BL_WIRE@
Cblb blb vss @C_BL_WIRE@
Xcol vdd vss bl blb pch_n vss vss nutick_colio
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
Xsa0 vdd vss bl blb sae q0 nutick_sa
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
+ v(xc0.q)=0 v(xc0.qb)={vdd}
+ v(xc1.q)={vdd} v(xc1.qb)=0
+ v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)=0 v(xc4.qb)={vdd}
+ v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)=0 v(xc6.qb)={vdd}
+ v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)={vdd} v(xc9.qb)=0
+ v(xc10.q)=0 v(xc10.qb)={vdd}
+ v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)=0 v(xc12.qb)={vdd}
+ v(xc13.q)={vdd} v(xc13.qb)=0
+ v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)=0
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

* Each code's run stops at its first time point with SAE past half VDD, WL0 cut back below 10 % and
* the zero-input amplifier's SN below 3/4 VDD (all three at once): every crossing measured below
* comes before it (WLEN = RDACC & !SAE, so WL0 and RWL rise no more once SAE is up), and the time
* points up to it are those of a run to @TSTOP@; where the three never meet, the run goes on to
* @TSTOP@. About half the CPU time of the runs to @TSTOP@.
.control
set num_threads=1
save v(wl0) v(rwl) v(sae) v(bl) v(blb) v(xsa1.sn)
foreach c 0 8 15
  alterparam code=$c
  reset
  delete all
  stop when v(sae) > @VDD_50@ when v(wl0) < @VDD_10@ when v(xsa1.sn) < @VDD_75@
  tran 2p @TSTOP@ 0.5n 5p
  meas tran wl10 when v(wl0)=@VDD_10@ rise=1
  meas tran wl30 when v(wl0)=@VDD_30@ rise=1
  meas tran wl50 when v(wl0)=@VDD_50@ rise=1
  meas tran wl70 when v(wl0)=@VDD_70@ rise=1
  meas tran wl90 when v(wl0)=@VDD_90@ rise=1
  meas tran wl97 when v(wl0)=@VDD_97@ rise=1
  meas tran rwl10 when v(rwl)=@VDD_10@ rise=1
  meas tran rwl30 when v(rwl)=@VDD_30@ rise=1
  meas tran rwl50 when v(rwl)=@VDD_50@ rise=1
  meas tran rwl70 when v(rwl)=@VDD_70@ rise=1
  meas tran rwl90 when v(rwl)=@VDD_90@ rise=1
  meas tran rwl97 when v(rwl)=@VDD_97@ rise=1
  meas tran tsae when v(sae)=@VDD_50@ rise=1
  meas tran vbl find v(bl) when v(sae)=@VDD_50@ rise=1
  meas tran vblb find v(blb) when v(sae)=@VDD_50@ rise=1
  meas tran tint when v(xsa1.sn)=@VDD_75@ fall=1
  echo RESULT code $c wl10 $&wl10 wl30 $&wl30 wl50 $&wl50 wl70 $&wl70 wl90 $&wl90 wl97 $&wl97 rwl10 $&rwl10 rwl30 $&rwl30 rwl50 $&rwl50 rwl70 $&rwl70 rwl90 $&rwl90 rwl97 $&rwl97 tsae $&tsae vbl $&vbl vblb $&vblb tint $&tint
end
.endc
.end
