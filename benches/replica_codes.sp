Nutick replica_codes: the replica column alone, driven as in the macro, one read at each code 0..15
* signoff supplies the models, .temp, .param vdd, the drawn replica column's extraction
* (nutick_replica, signoff/replica.toml) and the kit's sky130_fd_sc_hd cells used here; the deck
* includes the schematics of the blocks around it.
*
* The replica column as nutick_core wires it, with what drives and loads it there:
* - RWL from nutick_rwldrv, the row decoder's replica wordline driver (its wordline driver on
*   RWLEN, with RWLEN's input match), as nutick_rowdec has it;
* - the code through kit latches (dlxtn_1), open while PCH_N is low as nutick_ctrl's RC latches
*   are, each fed by a buf_2; PCH_N from a buf_8 and RDACC from a buf_2, as kit gates;
* - SAE loaded by the sixteen sense amplifiers (inputs at VDD, as precharged columns; 10 fF on each
*   Q), the SAE wire (10 fF, nutick_core's estimate) and nutick_ctrl's inverter and a21o on SAE.
* Sixteen read cycles of 10 ns (100 MHz), cycle j at replica code j: PCH_N goes high (precharge
* off) at the cycle's start, RDACC rises 0.4 ns later (nutick_ctrl's CLKD delay) and falls 5 ns in
* (CLK's fall); the precharge comes back 0.6 ns after that (its buffer's fall 0.7 ns). Each code bit is a square wave that
* changes 2.5 ns before a cycle starts, inside the precharge, so the latches pass the new code
* while RBL and the groups are held at VDD. Sources have 100 ps edges and feed kit buffers.
*
* benches/nutick_meas.py (mode replica_codes) reads replica_codes.raw and prints bad_codes (codes
* whose read gives other than one SAE rise, or an SAE rise no later than the code before), each
* code's delay from RDACC's 50 % rise to SAE's 50 % rise (delay_codeJ_ps) and the least increase
* from one code to the next (min_step_ps).

.include $ROOT/cells/nutick_wldrv.spice
.include $ROOT/cells/nutick_rwldrv.spice
.include $ROOT/cells/nutick_sa.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* precharge off from 5 ns + j x 10 ns for 5.6 ns; the read access from 5.4 ns + j x 10 ns for 4.6 ns
Vpch pchs 0 PULSE(0 {vdd} 5n 100p 100p 5.5n 10n)
Vacc accs 0 PULSE(0 {vdd} 5.4n 100p 100p 4.5n 10n)
Xbpch pchs vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_8
Xbacc accs vss vss vdd vdd rdacc sky130_fd_sc_hd__buf_2
* code bit k: high from cycle 2^k for 2^k cycles, period 2^(k+1) cycles; edges 2.5 ns before a cycle
Vrc0 rc0s 0 PULSE(0 {vdd} 12.5n 100p 100p 9.9n 20n)
Vrc1 rc1s 0 PULSE(0 {vdd} 22.5n 100p 100p 19.9n 40n)
Vrc2 rc2s 0 PULSE(0 {vdd} 42.5n 100p 100p 39.9n 80n)
Vrc3 rc3s 0 PULSE(0 {vdd} 82.5n 100p 100p 79.9n 160n)
Xbrc0 rc0s vss vss vdd vdd rc0 sky130_fd_sc_hd__buf_2
Xbrc1 rc1s vss vss vdd vdd rc1 sky130_fd_sc_hd__buf_2
Xbrc2 rc2s vss vss vdd vdd rc2 sky130_fd_sc_hd__buf_2
Xbrc3 rc3s vss vss vdd vdd rc3 sky130_fd_sc_hd__buf_2
XL0 rc0 pch_n vss vss vdd vdd rcr0 sky130_fd_sc_hd__dlxtn_1
XL1 rc1 pch_n vss vss vdd vdd rcr1 sky130_fd_sc_hd__dlxtn_1
XL2 rc2 pch_n vss vss vdd vdd rcr2 sky130_fd_sc_hd__dlxtn_1
XL3 rc3 pch_n vss vss vdd vdd rcr3 sky130_fd_sc_hd__dlxtn_1

* the replica column, and RWL from nutick_rowdec's replica wordline driver
Xrep vdd vss pch_n rdacc rwl rcr0 rcr1 rcr2 rcr3 rwlen sae nutick_replica
Xrwl vdd vss rwlen rwl nutick_rwldrv

* SAE's load: the wire, nutick_ctrl's inverter and a21o, and sixteen sense amplifiers
Csae sae vss 10f
Xis sae vss vss vdd vdd saen sky130_fd_sc_hd__inv_1
Xwl rdacc saen vss vss vss vdd vdd wlen sky130_fd_sc_hd__a21o_1
Xsa0 vdd vss vdd vdd sae q0 nutick_sa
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

* Largest step 20 ps: at ss_cold it gave each code's delay within 1.2 ps of a 10 ps step (steps of
* 26.9-30.8 ps against 27.3-30.6 ps) in 82 s of CPU against 142 s; 50 ps moved delays by up to
* 11 ps and 200 ps by up to 29 ps, enough to shrink a 30 ps step to 6 ps (docs/failures.md).
.control
set num_threads=1
save v(rdacc) v(sae) v(rwl) v(xrep.rbl) v(pch_n)
tran 10p 164n 0 20p
write replica_codes.raw v(rdacc) v(sae) v(rwl) v(xrep.rbl) v(pch_n)
.endc
.end
