model_fit core reads: the whole macro in reads in use at replica codes 0, 8 and 15
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@ (signoff's: the listed blocks and the kit cells, each kit cell from its layout's
* extraction), @CORE@ (nutick_array, nutick_ctrl and nutick_core, the levels above the listed
* blocks) and VDD's fractions filled in, and types out the request's sources, the array's starting
* states, the saves, and each read's measures and printed values.
*
* nutick_core as split_sweep drives it: its own supply through 0.5 ohm, CLK through 50 ohm and a kit
* clock buffer, every input through a kit buffer on a supply of its own, 10 fF on each Q. The array
* holds 0x5555 in the even rows and 0xAAAA in the odd ones. At 100 MHz, from a first CLK rise at
* 1 ns, each code is read three times: row 1, then rows 0 and 1, which are measured. Every measured
* read follows an access at its own code, as every read in use follows an access, so that the
* registers, the RC latches and the amplifiers' output latches start it in states that an access
* sets, not in the power-up state that the operating point picks. Each command is presented at the
* CLK fall before its rise; D is held at 0.
*
* Each measured read prints one line `RESULT read K row R code C` with the times [s] at which its
* wordline (wlN) and RWL (rwlN) rise through N % of VDD after its CLK rise, SAE's 50 % rise (tsae),
* and each column's BL and BLB at that time (blK, blbK [V]). model/model_fit.py takes t0 = tsae -
* wl50 and the two wordline edges from the reads at code 0, and at each code the least column of
* the worse row: the transistors' figures that the model is held to.
.include @HEADER@
.include @NETLIST@
.include @CORE@
.options klu

* supplies: the core's own, through 0.5 ohm of package and grid; the bench's buffers apart
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddb vddb 0 {vdd}
* clock: 100 MHz, 100 ps edges, first rise at 1 ns, through 50 ohm into a kit clock buffer
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
* the requests: CE, WE, A and RC as PWL sources (100 ps edges), D low, each through a kit buffer
@REQUEST@
Vlo lo_s 0 0
Xbce ce_s 0 0 vddb vddb ce sky130_fd_sc_hd__buf_2
Xbwe we_s 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
Xba0 a0_s 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
Xba1 a1_s 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
Xba2 a2_s 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
Xba3 a3_s 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
Xbd0 lo_s 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
Xbd1 lo_s 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
Xbd2 lo_s 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
Xbd3 lo_s 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2
Xbd4 lo_s 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_2
Xbd5 lo_s 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_2
Xbd6 lo_s 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_2
Xbd7 lo_s 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_2
Xbd8 lo_s 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_2
Xbd9 lo_s 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_2
Xbd10 lo_s 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
Xbd11 lo_s 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
Xbd12 lo_s 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
Xbd13 lo_s 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
Xbd14 lo_s 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
Xbd15 lo_s 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2
Xbrc0 rc0_s 0 0 vddb vddb rc0 sky130_fd_sc_hd__buf_2
Xbrc1 rc1_s 0 0 vddb vddb rc1 sky130_fd_sc_hd__buf_2
Xbrc2 rc2_s 0 0 vddb vddb rc2 sky130_fd_sc_hd__buf_2
Xbrc3 rc3_s 0 0 vddb vddb rc3 sky130_fd_sc_hd__buf_2
Xdut vdd 0 clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rc0 rc1 rc2
+ rc3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 nutick_core
* 10 fF on each data output
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cq8 q8 0 10f
Cq9 q9 0 10f
Cq10 q10 0 10f
Cq11 q11 0 10f
Cq12 q12 0 10f
Cq13 q13 0 10f
Cq14 q14 0 10f
Cq15 q15 0 10f

* defined states of every cell of the array
.ic
@IC@

.control
set num_threads=1
save v(xdut.rwl) v(xdut.sae) @SAVES@
* The run stops at its first time point after the last read's CLK rise with SAE past half VDD and
* that read's wordline cut back below 10 % (all at once): every crossing measured below comes
* before it, and the time points up to it are those of a run to @TSTOP@; where they never meet,
* the run goes on to @TSTOP@.
stop when time > @T_LAST@ when v(xdut.sae) > @VDD_50@ when v(xdut.wl@ROW_LAST@) < @VDD_10@
tran 2p @TSTOP@ 0.5n @TMAX@
@MEASURES@
.endc
.end
