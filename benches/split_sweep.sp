* split_sweep: bitline split at sense enable against the replica code, codes 0..15
*
* The core alone, its replica code RC driven directly from a vector file: rows 0 and 1 are written
* with 0x5555 and 0xAAAA, then read in turn at codes 0, 1, ..., 15 (one code a read, so consecutive
* reads differ and a read that never fires shows). Inputs come from d_source through dac_bridge into
* kit buffers (real edges and drive); CLK through 50 ohm and a kit clock buffer; each Q carries 10 fF.
* benches/nutick_meas.py reads the saved waveforms and prints the split per code and the least step.
.include $ROOT/cells/nutick_core.spice
.options klu

* supplies: the core's own, through 0.5 ohm of package and grid; the bench's buffers apart
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddb vddb 0 {vdd}
* clock: 100 MHz, 100 ps edges, first rise at 15 ns, through 50 ohm into a kit clock buffer
Vclk clk_src 0 PULSE(0 {vdd} 15n 100p 100p 4.9n 10n)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
* commands
Avec [ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d rc0_d rc1_d rc2_d rc3_d] vecsrc
.model vecsrc d_source(input_file="$ROOT/benches/split_sweep.vec")
Adac [ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d rc0_d rc1_d rc2_d rc3_d] [ce_a we_a a0_a a1_a a2_a a3_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a d8_a d9_a d10_a d11_a d12_a d13_a d14_a d15_a rc0_a rc1_a rc2_a rc3_a] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
Xbce ce_a 0 0 vddb vddb ce sky130_fd_sc_hd__buf_2
Xbwe we_a 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
Xba0 a0_a 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
Xba1 a1_a 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
Xba2 a2_a 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
Xba3 a3_a 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
Xbd0 d0_a 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
Xbd1 d1_a 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
Xbd2 d2_a 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
Xbd3 d3_a 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2
Xbd4 d4_a 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_2
Xbd5 d5_a 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_2
Xbd6 d6_a 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_2
Xbd7 d7_a 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_2
Xbd8 d8_a 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_2
Xbd9 d9_a 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_2
Xbd10 d10_a 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
Xbd11 d11_a 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
Xbd12 d12_a 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
Xbd13 d13_a 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
Xbd14 d14_a 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
Xbd15 d15_a 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2
Xbrc0 rc0_a 0 0 vddb vddb rc0 sky130_fd_sc_hd__buf_2
Xbrc1 rc1_a 0 0 vddb vddb rc1 sky130_fd_sc_hd__buf_2
Xbrc2 rc2_a 0 0 vddb vddb rc2 sky130_fd_sc_hd__buf_2
Xbrc3 rc3_a 0 0 vddb vddb rc3 sky130_fd_sc_hd__buf_2
Xdut vdd 0 clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rc0 rc1 rc2 rc3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 nutick_core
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

.control
set num_threads=1
save v(clk) v(xdut.sae) v(xdut.xrep.rbl) v(xdut.wl0) v(xdut.wl1) v(xdut.rwl) i(vdd) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* the run stops once the last read's SAE (row 1 at code 15, executed at the rise at 195 ns) is past
* 1.2 V, which lies above half VDD at every corner (1.62 to 1.98 V): the figures need nothing after
* that rise's crossing, and the time points up to the stop are those of the run to 205 ns (which
* it goes on to if SAE never gets there)
stop when time > 195n when v(xdut.sae) > 1.2
tran 100p 205n
write split_sweep.raw v(clk) v(xdut.sae) v(xdut.xrep.rbl) v(xdut.wl0) v(xdut.wl1) v(xdut.rwl) i(vdd) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
