# Review table

The plan's design review found R1 to R11; a second review of the plan found S1 to S3, and a review
of the first whole macro found V1 to V5 (read and summarised here in the project's own words). Each finding has the test or run that shows it fixed,
and its state now. Runs named here are signoff benches (`signoff sim signoff/nutick.toml BENCH
--corner C`, or the whole `signoff run` of CI). The replica column is now drawn: rows R1, R4, R7
to R10 and V1 to V3 give figures on its extraction (CI run D, the datasheet's Figures: a clean clone
of commit 46265c6, 2026-12-26 from 10:26 UTC); the others are as recorded, on the schematic replica.
The plan review's lesser findings on the first whole macro are V6 and V7.

| # | finding | test or run that shows it | state now |
|---|---|---|---|
| R1 | an nfet-switched load bank joins RBL too late, so a code adds almost no split | split_sweep at ss_cold and fs_cold: every step 0..15 >= 25 mV (row split_step_mv); the bank joins through transmission gates. A slice run with the pfets of the switches removed still gave ~50 mV a code at ss_cold, because this detector trips only once RBL is below VDD - Vtn, so R1's nfet-only slip is not a fault this design shows. The bank's order is held by replica_codes too (the drawn replica column alone, codes 0..15: one SAE rise a read, each later than the code before; row replica_bad_codes at every corner, signoff/replica.toml), and the planted fault `bank_bits_reversed` (the generator wires group g's switch to code bit 3 - g) must fail LVS against the drawn column | met on the extraction: least step 35.6 mV at ss_cold and 30.7 mV at fs_cold; replica_bad_codes 0 at every corner (least increase of the RDACC-to-SAE delay 9.7 ps at ff_hot to 20.1 ps at ss_cold); bank_bits_reversed fails LVS (faults check) (CI run D) |
| R2 | skewed corners named backwards | corners sf_hot (read stability) and fs_cold (write) in the locked limits; snm at sf_hot (row read_snm_mv), march at fs_cold (row march_errors) | met: read SNM 413.6 mV at sf_hot, the worst corner; march errors 0 at fs_cold and every other corner (whole run of 2026-12-25 12:59 UTC) |
| R3 | the access latch re-arms within one high phase | march: `sae_bad_cycles` counts the powered cycles whose SAE rises are not exactly one in a read cycle and none in any other; a [[spec]] row of the project's configuration (sae_bad_cycles, max 0) holds it at every corner | met: sae_bad_cycles 0 at every corner (the CI run of 2026-12-26 from 01:33 UTC), judged by a row of the project's configuration; the stand-in script is removed (V5) |
| R4 | SAE timed its own evaluation | SAE stays high until the precharge in the low phase restores RBL (nutick_replica, nutick_ctrl); sa_offset runs the amplifier with SAE held high for the high phase; march first_clean_code | met: SAE held through the high phase in sa_offset (offset sigma 9.87 mV over the row's 30 samples at tt) and in every march (first clean code 0 at every corner), CI run D |
| R5 | same-edge launch and capture; RC not aligned; asynchronous reset into the core | nutick_cal launches calibration commands, RC and the mux select at CLK fall, synchronises RST_N to a fall; cal_logic checks every calibration command against the plan (RC with its command) and the compare latency; recal applies a reset off the clock grid | met: cal_bench_failures 0, cal_reset_unknowns 0, setup slack 0.553 ns, hold slack 0.129 ns; recal_errors 0 with the off-grid reset (whole run of 2026-12-25 12:59 UTC) |
| R6 | RECAL could drop a user request | recal: a write and a read presented on every edge across the RECAL edge and across the reset; lost writes count 16 errors each (row recal_errors) | met: recal_errors 0 at tt (whole run of 2026-12-25 12:59 UTC) |
| R7 | no run calibrates with mismatch | the model's first_clean and split over offset and cell mismatch; `make march-mismatch`, the march on three fixed mismatch samples at tt and at ss_cold | met on the extraction: `make march-mismatch` (2026-12-26 from 09:05 UTC) gave first clean code 0 and errors 0 in all six samples, least split 211.3 mV (ss_cold, seed 10002); the model beside them, with the amplifier's sigma at 12.02 mV, gives first clean 0 at tt and 1 at ss_cold on a -3 sigma cell with the worst of 16 offsets (datasheet, March on mismatch samples) |
| R8 | code 0 on the wordline's rising edge | split_sweep step 0 to 1 at ss_cold and fs_cold (row split_step_mv). The plan's answer (RWL not ahead of WL, code 0 after WL is up) gave 490-620 mV at code 0 (V1); RWL now rises ahead of WL by design (rowdec_check prints the advance), and the concern is held by the step rows from code 0 | met on the extraction: RWL rises 137 ps ahead of WL at tt, 202 ps at ss_cold and 112 ps at ff_hot (model_fit's slice); step 0 to 1 is the least step at every corner, 35.6 mV at ss_cold, 30.7 mV at fs_cold, 28.0 mV at ff_hot (split_sweep, CI run D). At the crossing x_ff_hot_lv (ff, 1.62 V) that step is 24.0 mV, under 25 (make crossings; signoff/pending) |
| R9 | the model's code-0 term is a difference of long delays | model_fit takes t0 from one sense-path slice at the same corner | met on the extracted replica column: model_split_error 0.767 (tt), 0.857 (ss_cold), 0.837 (ff_hot), 0.684 (sf_hot), 0.686 (fs_cold), code 8 setting it at each corner (CI run D) |
| R10 | read energy lines understated | march read_energy_pj at tt (row read_energy_pj); energy_split splits it by block | met on the extracted replica column: 5.921 pJ a read at tt (limit 6; CI run D), after the drawn column first gave 6.60 pJ (Design failures); not under the 5.4 pJ of a 10 % margin (signoff/pending); per block in the datasheet (energy_split, 2026-12-26: sense amplifiers 2.25 pJ of 5.89) |
| R11 | timed benches can't follow a calibration of varying length | the march and recal testers run inside d_cosim, wait for READY, alternate the pattern by row, count wrong bits and end the run at DONE | met: the march and recal end at DONE at every corner (whole run of 2026-12-25 12:59 UTC) |
| S1 | a load group off during precharge would pull RBL down on the first read after a code change | every bank group has its own precharge device, on in every low phase; split_sweep reads at codes 0..15 in order, so the read at code 8 is the first read ever made with group 3 joined, and its split and sign are judged | met: split_sweep reads code 8 first with group 3 joined; its split and the 7 to 8 step are judged with the rest (whole run of 2026-12-25 12:59 UTC) |
| S2 | two clock edges given for capturing a user request | user requests pass straight through the mux and are captured by the core at CLK rise (set-up and hold in flow/nutick_cal.sdc); only calibration commands, RC and the mux select change at CLK fall; cal_flow times it | met: cal_flow setup slack 0.553 ns and hold slack 0.129 ns over the slow and fast corners; march and recal errors 0 (whole run of 2026-12-25 12:59 UTC) |
| S3 | the recal row passed with no recalibration | the recal tester writes 0x0FF0 to row 15 before RECAL and counts 16 errors unless READY falls and rises again before its reset, and 16 more unless row 15 reads back a calibration word; the logic bench's planted fault `recal_pin_unconnected` (RECAL tied low in the wrapper) must fail the recal case | met: recal_errors 0 at tt, which needs READY to fall and rise again and row 15 to read back a calibration word (whole run of 2026-12-25 12:59 UTC); the planted fault gives 32 errors (`make logic-test`), after a fix to the tester's watch (Design failures) |
| V1 | the calibration never engaged: code 0 gave 490-620 mV | split_sweep at every corner prints the split at code 0 (row code0_split_mv, max 90, project's configuration); the weak_column bench: a planted weak amplifier in column 5 must move first clean above 0 and read clean (rows weak_column_first_clean_code and weak_column_errors at tt), and with the code held at 0 its reads go wrong (tests/cases/weak_column_code0.patch, one recorded run) | met on the extracted replica column: code 0 at most 62.1 mV (tt), 37.9 (ss_cold), 62.9 (ff_hot), 82.4 (sf_hot), 41.7 (fs_cold), largest column (CI run D); the drawn column first gave 494 mV at tt, re-centred with 16 replica cells and a stronger replica wordline driver (Design failures). weak_column at tt first clean 1, code 5, errors 0 (same run), with the planted device at 0.6 um since a 0.84 um one (268 mV) read clean at code 0 on the lighter amplifier; with the code held at 0 the weak column's four 1s read wrong (errors 4, cal_fail 1; extraction, 2026-12-26). Without mismatch the nominal march still calibrates to first clean 0 at every corner. With every wire 15 % heavier at fast and hot, code 0 comes at 90.9 mV (make crossings; signoff/pending) |
| V2 | the model was checked only far from the limit | model_fit at every corner (row model_split_error); the mismatch march (R7); the planted fault `precharge_gate_on_wen` (BL's precharge pfet gated by WEN, on through every read) must fail model_split_error | met on the extracted replica column: model_split_error 0.767 (tt), 0.857 (ss_cold), 0.837 (ff_hot), 0.684 (sf_hot), 0.686 (fs_cold), code 8 setting it at each, the model 10-13 % above the slice there (CI run D); on the schematic replica it was at most 0.26. The fault is caught in signoff/nutick.toml's faults check (run D); a one-off run on a copy gave split_error_ratio 8.61 at tt (2026-12-26). The mismatch march on the extraction: R7 |
| V3 | the load bank was not built from replica access devices, and its weights rest on unscaled parts | nutick_replica (tools/gen_replica.py) and its drawing (layout/nutick_replica.tcl): a unit is 44 fingers of the bitcell's access device (0.42/0.50, gate, source and body at VSS, drain on the group node); every group is identical slices of unit, transmission gate and precharge, drawn once and placed 17 times up RBL in one orientation with a dummy slice at each end; each group's node strap runs its slices' length only; the switch drivers are binary kit inverters (inv_2 to inv_16). split_sweep at ss_cold and fs_cold on the extraction, and the replica's own row replica_bad_codes (signoff/replica.toml, DRC 0, LVS match); the passives crossings with every wire 15 % lighter and heavier (make crossings) | met on the extraction: least step 35.6 mV at ss_cold and 30.7 mV at fs_cold, from code 0 to 1 (CI run D; the row holds 25); replica_bad_codes 0 at every corner, least delay step 9.7 ps (ff_hot) to 20.1 ps (ss_cold) (replica_codes in the same run); DRC 0 and LVS match (same run); with the wires 15 % lighter at x_ss_cold_rc_low the least step is 31.1 mV, 15 % heavier at x_ff_hot_rc_high 29.3 mV. Under the 35 mV the schematic kept for the wire: the drawn switch joins a group later than the schematic's, and a group node carries 11.2 to 11.9 fF of wire a slice (Design failures) |
| V4 | access and split measures could pass a broken read | benches/nutick_meas.py: access from the last crossing of Q in the read cycle; q_bad_reads counts bits whose Q crosses VDD/2 more than once or never; the march's split signed against the expected bit from the march's order; tests with a glitching Q, a Q that goes out and back, a wrong-sign split and garbled input (tests/test_nutick_meas.py); row q_bad_reads (max 0) | met: the tests pass in that CI run; q_bad_reads and late_bits 0 at every corner (the CI run of 2026-12-26 from 01:33 UTC) |
| V5 | a 'tool:' row that was not true | rows sae_bad_cycles, late_bits and q_bad_reads (max 0) in signoff/nutick.toml; tools/check_sae_cycles.py, its test, its Makefile line and the pending row goal.sae_bad_cycles removed | met: the three rows print at every corner in signoff run (the CI run of 2026-12-26 from 01:33 UTC) |
| V6 | the offset bench's SAE edge is not the core's (lesser) | sa_offset fires SAE from a source and buffer (80 ps); `make sa-offset-edge` runs the offset by bisection with the drawn replica column firing SAE (150 ps) beside a twin with the buffer, the amplifier's mismatch drawn alike in both (benches/sa_offset_replica.sp, tools/gen_sa_edge.py) | met: 16.05 mV with the replica column against 16.45 mV with the buffer on one draw of 30, sample by sample within 3.0 mV (2026-12-26): the edge does not move the offset. The same runs showed the row's own draw to be low: on 240 samples of the two benches the sigma is 12.02 mV (`make sa-offset-spread`), at the 12 mV limit (signoff/pending, sa_offset.spread) |
| V7 | read energy 2 % under its limit with no bench that splits it by block; the row decoder's comment gave an old access gate (lesser) | energy_split (`make energy-split`): two copies of the macro on the same reads, one with a supply for each block; nutick_rowdec's head comment | met: per block in the datasheet (2026-12-26: sense amplifiers 2.25, replica column 1.07, control 0.95, column I/O 0.81, row decoder 0.81 pJ); the comment gives the 0.42/0.50 access device. Read energy is 5.921 pJ at tt (CI run D), 1.3 % under the limit |
