# Review table

The plan's design review found R1 to R11; a second review of the plan found S1 to S3 (read and
summarised here in the project's own words). Each finding has the test or run that shows it fixed,
and its state now. Runs named here are signoff benches (`signoff sim signoff/nutick.toml BENCH
--corner C`, or the whole `signoff run` of CI); all transistor figures are from the schematic, since
the replica column is not drawn yet.

| # | finding | test or run that shows it | state now |
|---|---|---|---|
| R1 | an nfet-switched load bank joins RBL too late, so a code adds almost no split | split_sweep at ss_cold and fs_cold: every step 0..15 >= 25 mV (row split_step_mv); the bank joins through transmission gates. A slice run with the pfets of the switches removed still gave ~50 mV a code at ss_cold, because this detector trips only once RBL is below VDD - Vtn, so R1's nfet-only slip is not a fault this design shows; the planted fault `bank_bits_swapped` (code bits reversed at the bank) must fail the row instead | STATE_R1 |
| R2 | skewed corners named backwards | corners sf_hot (read stability) and fs_cold (write) in the locked limits; snm at sf_hot (row read_snm_mv), march at fs_cold (row march_errors) | STATE_R2 |
| R3 | the access latch re-arms within one high phase | march: `sae_bad_cycles` counts cycles whose SAE rises are not exactly one in a read cycle and none in any other; held at 0 by a [[goal]] | STATE_R3 |
| R4 | SAE timed its own evaluation | SAE stays high until the precharge in the low phase restores RBL (nutick_replica, nutick_ctrl); sa_offset runs the amplifier with SAE held high for the high phase; march first_clean_code | STATE_R4 |
| R5 | same-edge launch and capture; RC not aligned; asynchronous reset into the core | nutick_cal launches calibration commands, RC and the mux select at CLK fall, synchronises RST_N to a fall; cal_logic checks every calibration command against the plan (RC with its command) and the compare latency; recal applies a reset off the clock grid | STATE_R5 |
| R6 | RECAL could drop a user request | recal: a write and a read presented on every edge across the RECAL edge and across the reset; lost writes count 16 errors each (row recal_errors) | STATE_R6 |
| R7 | no run calibrates with mismatch | the model's first_clean and split over offset and cell mismatch; a make target running the march on fixed mismatch samples | pending: the model (model_fit) and the mismatch march are later parts (signoff/pending) |
| R8 | code 0 on the wordline's rising edge | split_sweep step 0 to 1 at ss_cold and fs_cold; RWL from a driver identical to a wordline driver, no lead (rowdec_check: RWL within 4 ps of WL) | STATE_R8 |
| R9 | the model's code-0 term is a difference of long delays | model_fit takes t0 from one sense-path slice at the same corner | pending: the model is a later part |
| R10 | read energy lines understated | march read_energy_pj at tt (row read_energy_pj) | STATE_R10 |
| R11 | timed benches can't follow a calibration of varying length | the march and recal testers run inside d_cosim, wait for READY, alternate the pattern by row, count wrong bits and end the run at DONE | STATE_R11 |
| S1 | a load group off during precharge would pull RBL down on the first read after a code change | every bank group has its own precharge device, on in every low phase; split_sweep reads at codes 0..15 in order, so the read at code 8 is the first read ever made with group 3 joined, and its split and sign are judged | STATE_S1 |
| S2 | two clock edges given for capturing a user request | user requests pass straight through the mux and are captured by the core at CLK rise (set-up and hold in flow/nutick_cal.sdc); only calibration commands, RC and the mux select change at CLK fall; cal_flow times it | STATE_S2 |
| S3 | the recal row passed with no recalibration | the recal tester writes 0x0FF0 to row 15 before RECAL and counts 16 errors unless READY falls and rises again before its reset and row 15 reads back a calibration word | STATE_S3 |
