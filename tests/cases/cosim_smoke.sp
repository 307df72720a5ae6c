* cosim_smoke: nutick_cal with the march tester runs in ngspice through d_cosim (Icarus, ivlng).
* Q is tied to 0x0F0F, which is neither calibration word, so no code reads clean: the calibration
* walks all 16 codes and ends with CAL_FAIL; READY stays low for 65 cycles after the reset.
* ready_fall_seen = 1 when READY is low at 100 ns and 700 ns and rises within 0.2 ns of 717.6 ns, and
* the vector bit order shows on RC, A, D, CE, WE and RDCYC at known slots; otherwise 0.
* Build first: make cosim (from the project root); run from tests/cases: ngspice -b cosim_smoke.sp
*
* Timing: CLK rises cross 0.9 V at 2.55 ns + k x 10 ns, falls at 7.55 ns + k x 10 ns. RST_N rises
* at 31.3 ns; the logic's reset synchroniser releases at the falls at 37.55, 47.55 and 57.55 ns, the
* first command leaves at 67.55 ns and READY rises at the fall 65 cycles later, 717.55 ns, plus the
* adc_bridge delay (1 ps), the d_cosim delay (10 ps) and the dac_bridge edge (50 ps; 37.5 ps to 1.35 V).

.param vdd = 1.8

vdd  vdd  0 {vdd}
vclk clk_a 0 PULSE(0 {vdd} 2.5n 100p 100p 4.9n 10n)
vrst rst_a 0 PWL(0 0 31.25n 0 31.35n {vdd})
vql  ql_a 0 0
vqh  qh_a 0 {vdd}

* analog to digital: one threshold at mid-supply, delays set (never the 1 ns default)
aclk [clk_a rst_a ql_a qh_a] [clk rst_n ql qh] a2d
.model a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* the calibration logic and the march tester, one input and one output vector, MSB first:
*   din  = [ Q15..Q0 RST_N CLK ]
*   dout = [ DONE MWIN RDCYC READY RC3..RC0 D15..D0 A3..A0 WE CE ]
acal [ ql ql ql ql qh qh qh qh ql ql ql ql qh qh qh qh rst_n clk ]
+    [ done mwin rdcyc ready rc3 rc2 rc1 rc0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0 we ce ] cal
.model cal d_cosim(simulation="ivlng" sim_args=["../../build/cosim/nutick_march.vvp"] delay=10p)

* digital to analog, edges and delays set
aout [ready rc3 rc0 a3 a0 we ce d0 d1 done rdcyc] [v_ready v_rc3 v_rc0 v_a3 v_a0 v_we v_ce v_d0 v_d1 v_done v_rdcyc] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 10p 800n
* the reset has acted and READY is low until the full walk ends
meas tran ready_at_100 find v(v_ready) at=100n
meas tran ready_at_700 find v(v_ready) at=700n
meas tran ready_rise_ns when v(v_ready)=1.35 rise=1 td=100n
let ready_rise_ns = ready_rise_ns * 1e9
* bit order: code 1 at 117 ns (RC0 high, RC3 low), code 8 at 397 ns (RC3 high, RC0 low)
meas tran rc0_code1 find v(v_rc0) at=117n
meas tran rc3_code1 find v(v_rc3) at=117n
meas tran rc0_code8 find v(v_rc0) at=397n
meas tran rc3_code8 find v(v_rc3) at=397n
* calibration row 15 on A, 0x5555 on D (D0 high, D1 low) at slot 0 (68 to 77 ns), a write
meas tran a3_cal find v(v_a3) at=72n
meas tran a0_cal find v(v_a0) at=72n
meas tran d0_cal find v(v_d0) at=72n
meas tran d1_cal find v(v_d1) at=72n
meas tran ce_cal find v(v_ce) at=72n
meas tran we_cal find v(v_we) at=72n
* one read cycle at slot 1 (R(1) = 82.55 ns to R(2) = 92.55 ns): RDCYC high
meas tran rdcyc_slot1 find v(v_rdcyc) at=88n
let ok = 1
if ready_at_100 > 0.1
  let ok = 0
end
if ready_at_700 > 0.1
  let ok = 0
end
if abs(ready_rise_ns - 717.6) > 0.2
  let ok = 0
end
if rc0_code1 < 1.7 | rc3_code1 > 0.1 | rc0_code8 > 0.1 | rc3_code8 < 1.7
  let ok = 0
end
if a3_cal < 1.7 | a0_cal < 1.7 | d0_cal < 1.7 | d1_cal > 0.1 | ce_cal < 1.7 | we_cal < 1.7
  let ok = 0
end
if rdcyc_slot1 < 1.7
  let ok = 0
end
echo "ready_fall_seen = $&ok"
print ready_rise_ns
.endc
.end
