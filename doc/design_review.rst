===================
Nutick review table
===================

Every finding of the design reviews, one row each: the failing case, its severity, the fix (or
why there is none), the test or run that covers it, and its status. The reviews are "Nutick design
review of the plan" (R1 to R11), a second review of the plan (S1 to S3), "Nutick design review of
the first whole macro" (V1 to V5, and V6 and V7, its lesser points), "Nutick design review of the
drawn replica column" (W1 to W5, and W6 to W8, its lesser points) and "Nutick design review of the
sense-edge revision and the low-voltage mode" (X1 and X3 here; X2, X4 and X5, the low-voltage mode
and the CI time, have no row yet), each read and summarised in the project's own words.

Status is **met** or **open**; an open row names the work still pending. Runs named here are
signoff benches (``signoff sim signoff/nutick.toml BENCH --corner C``, or the whole ``signoff run``
of CI). CI run D is a clean clone of commit 46265c6, 2026-12-26 from 10:26 UTC, on the drawn
replica column's extraction with the kit cells' plain netlists; run F is ``make test`` on the
landing of 2026-12-27, from 10:43 UTC, with every kit cell from its layout's extraction; run H is
the model_fit bench at the five corners on run F's circuits with the model as it stands
(2026-12-27 from 18:31 UTC); other runs are as recorded, on the schematic replica where they came
before the drawing.

Where to look
=============

* **Open:** R10, V1, W1, W2, W3, W4, W5, W7, W8, X1, X3.
* **Met:** R1 to R9, R11, S1 to S3, V2 to V7, W6.
* Rows by review: `Review of the plan (R, S)`_, `Review of the first whole macro (V)`_,
  `Review of the drawn replica column (W)`_, `Review of the sense-edge revision (X)`_.

Review of the plan (R, S)
=========================

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 18 20 18

   * - ID
     - finding
     - failing case
     - severity
     - fix, or why none
     - test or run that covers it
     - status
   * - R1
     - an nfet-switched load bank joins RBL too late, so a code adds almost no split
     - ss_cold: an nfet switch with its gate at VDD conducts only once RBL is ~0.78 V below VDD,
       about where the detector trips; a step falls to ~1 mV, and split_step_mv, split_mv and
       first_clean_code fail
     - serious
     - the bank's groups join RBL through transmission gates and are precharged with RBL
     - split_sweep at ss_cold and fs_cold: every step 0..15 >= 25 mV (row split_step_mv). A slice
       with the switches' pfets removed still gave ~50 mV a code at ss_cold, since this detector
       trips only once RBL is below VDD - Vtn, so R1's nfet-only slip is not a fault this design
       shows. The bank's order is held by replica_codes (the drawn column alone, codes 0..15: one
       SAE rise a read, each later than the code before; row replica_bad_codes at every corner,
       signoff/replica.toml), and the planted fault ``bank_bits_reversed`` (group g's switch on
       code bit 3 - g) must fail LVS against the drawn column
     - **met** on the extraction: least step 35.6 mV at ss_cold and 30.7 mV at fs_cold;
       replica_bad_codes 0 at every corner (least increase of the RDACC-to-SAE delay 9.7 ps at
       ff_hot to 20.1 ps at ss_cold); bank_bits_reversed fails LVS (faults check) (CI run D)
   * - R2
     - skewed corners named backwards
     - the kit's sf section is fast nfet / slow pfet and fs the reverse; the plan held read
       stability at the kit's most stable skew and write at its easiest, so a read SNM sized at fs
       lands ~40-70 mV lower at sf
     - serious
     - corners sf_hot (read stability: sf, 1.62 V, 125 C) and fs_cold (write: fs, 1.62 V,
       -40 C) in the locked limits
     - snm at sf_hot (row read_snm_mv); march at fs_cold (row march_errors)
     - **met**: read SNM 413.6 mV at sf_hot, the worst corner; march errors 0 at fs_cold and every
       other corner (whole run of 2026-12-25 12:59 UTC)
   * - R3
     - the access latch re-arms within one high phase
     - tt read: SAE clears the latch and falls while the request is still registered and CLK still
       high, so a second and third WL and SAE pulse follow; energy doubles and a runt SAE reads a
       collapsed pair
     - serious
     - an access opens once per CLK rise (CE_r and the delayed clock) and closes when CLK falls;
       SAE stays high until the precharge in the low phase
     - march: ``sae_bad_cycles`` counts the powered cycles whose SAE rises are not exactly one in a
       read cycle and none in any other; a [[spec]] row of the project's configuration
       (sae_bad_cycles, max 0) holds it at every corner
     - **met**: sae_bad_cycles 0 at every corner (CI run of 2026-12-26 from 01:33 UTC), judged by a
       row of the project's configuration; the stand-in script is removed (V5)
   * - R4
     - SAE timed its own evaluation
     - SAE cleared the latch; precharge and equalise reached the StrongARM's inputs ~0.1 ns later
       and SAE fell ~0.3 ns after rising, inside the resolve time of a few-mV input, the very case
       that calibration probes
     - serious
     - SAE stays high until the precharge in the low phase restores RBL (nutick_replica,
       nutick_ctrl); an SR latch holds Q from the StrongARM's two outputs; precharge and the
       amplifier's reset in the low phase
     - sa_offset runs the amplifier with SAE held high for the high phase; the march's
       first_clean_code
     - **met**: SAE held through the high phase in sa_offset and in every march (first clean code
       0 at every corner, CI run D). The row's offset figure, 9.87 mV at tt, is the row's
       30-sample draw; 240 samples gave 12.02 mV (``make sa-offset-spread``, 2026-12-26)
   * - R5
     - same-edge launch and capture; RC not aligned; asynchronous reset into the core
     - the sequencer's outputs changed on the rise at which the core captured them (a mixed address
       writes row 7 or 11); RC stepped while code c's last read ran, leaving three guard steps;
       RST_N falling just before an edge flips the mux inside the capture window
     - serious
     - nutick_cal launches calibration commands, RC and the mux select at CLK fall and synchronises
       RST_N to a fall; RC is registered in the core with its command; the compare latency is
       written down (captured at rise k, compared at rise k+1)
     - cal_logic checks every calibration command against the plan (RC with its command) and the
       compare latency (row cal_bench_failures) and counts unknown outputs across an off-grid reset
       (cal_reset_unknowns); cal_flow times the logic; recal applies a reset off the clock grid
     - **met**: cal_bench_failures 0, cal_reset_unknowns 0, setup slack 0.553 ns, hold slack
       0.129 ns; recal_errors 0 with the off-grid reset (whole run of 2026-12-25 12:59 UTC). After
       the W6 mend: ``python3 tb/cal_logic.py`` failures 0, reset_unknowns 0; ``bash
       flow/run_flow.sh`` (NUM_CORES=1, 2026-12-26 from 17:33 UTC) setup slack 0.4862 ns, hold
       slack 0.1346 ns, route violations 0
   * - R6
     - RECAL could drop a user request
     - RECAL's synchronised edge lands while a host that saw READY high presents a write: the
       write is ignored with no flag, or a read returns 0x5555 as data
     - serious
     - request and READY form a handshake: a request executes at the first rise with READY high,
       READY changes only at CLK fall, the host holds its request
     - recal: a write and a read presented on every edge across the RECAL edge and across the
       reset; a lost write counts 16 errors (row recal_errors)
     - **met**: recal_errors 0 at tt (whole run of 2026-12-25 12:59 UTC)
   * - R7
     - no run calibrates with mismatch
     - the march runs nominal models, so first clean is ~0 at every corner and the rows pass on a
       degenerate case; a cell 10 % weak gets only 90 % of the guard
     - serious
     - the model gives first clean and the split at the calibrated code over the amplifier's
       offset and cell mismatch (-3 sigma cell, worst of 16 offsets); ``make march-mismatch`` runs
       the march on fixed mismatch samples and records every result, failures too
     - ``make march-mismatch``: the march on three fixed mismatch samples at tt and at ss_cold,
       with model_fit at the same corners
     - **met** on the extraction: ``make march-mismatch`` (2026-12-26 from 09:05 UTC) gave first
       clean code 0 and errors 0 in all six samples, least split 211.3 mV (ss_cold, seed 10002);
       the model beside them, with the amplifier's sigma at 12.02 mV, gives first clean 0 at tt and
       1 at ss_cold on a -3 sigma cell with the worst of 16 offsets (datasheet, March on mismatch
       samples)
   * - R8
     - code 0 on the wordline's rising edge
     - with a full 16-cell RBL, a code-0 split of at most 40 mV needed an RWL lead that put code 0
       on WL's rise; the step 0 to 1 then saw part of the cell current (~15 mV)
     - serious
     - the plan's answer (code 0 after WL is up) gave 490-620 mV at code 0 (V1); RWL now rises
       ahead of WL by design (rowdec_check prints the advance), and the concern is held by the
       step rows from code 0
     - split_sweep step 0 to 1 at ss_cold and fs_cold (row split_step_mv)
     - **met** on the extraction: RWL rises 137 ps ahead of WL at tt, 202 ps at ss_cold and 112 ps
       at ff_hot (model_fit's slice); step 0 to 1 is the least step at every corner, 35.6 mV at
       ss_cold, 30.7 mV at fs_cold, 28.0 mV at ff_hot (split_sweep, CI run D). At the crossing
       x_ff_hot_lv (ff, 1.62 V) that step is 24.0 mV, under 25 (``make crossings``;
       signoff/pending; W8)
   * - R9
     - the model's code-0 term is a difference of long delays
     - at code 0 the 10 mV bar is 1.6-3.8 ps of bitline time, while the delays it came from are
       90-250 ps from separate benches; SAE's wire skew across 16 columns alone is ~5 ps
     - serious
     - the model takes its code-0 term as one measured time (WL and RWL to SAE) from the whole
       macro's reads in use at code 0, each after an access at 100 MHz, at the same corner
     - model_fit at every corner (row model_split_error)
     - **met** on the extracted replica column: model_split_error 0.686 (tt), 0.695 (ss_cold),
       0.555 (ff_hot), 0.605 (sf_hot), 0.539 (fs_cold), code 8 setting it at each corner; code 0
       within 3.8 mV (run H). Fitted to the first read after the start, the model missed reads in
       use by 1.06-1.17 (docs/failures.md)
   * - R10
     - read energy lines understated
     - the plan's lines left out a wordline falling after SAE (bitlines dropping 0.8-1 V), RBL's
       100-215 fF at mid codes and the SAE net and amplifiers (~1 pJ): 3.3-3.8 pJ against a 3 pJ
       line. As built, WL falls 440 ps after SAE through six gates (energy_split at tt, extracted,
       2026-12-26 from 09:04 UTC) and the low bitline swings 1.75 V
     - serious
     - planned: the detector cuts RWL and SAE cuts WL through one gate each, in a 4 pJ budget.
       Not built: SAE reaches WL through six gates; three cuts were tried and not kept, among them a
       gated driver in every row, whose decoder drew 0.49 pJ more, 6.175 pJ a read in all (Design
       failures, Read energy: the wordline cut);
       the plan now freezes the decision at SAE (X1) and rebuilds the energy line (X3)
     - read_energy_pj at tt (march, row read_energy_pj); energy_split by block; with W2 and X3,
       read_energy_pj <= 5.4 pJ at tt at the calibrated code and energy_split at codes 4 and 15
     - **open** until the sense decision is frozen at SAE (W1, X1), the weak column moves the
       calibration (V1, W1) and read energy has its margin (W2, X3): 5.921 pJ a read at tt (CI run
       D), inside the 6 pJ limit but not under 5.4 pJ (signoff/pending); energy_split at tt gave
       6.067 pJ at code 6 and 6.691 pJ at code 15 (recorded with the review of the drawn replica
       column)
   * - R11
     - timed benches can not follow a calibration of varying length
     - a calibration takes 8 to 68 cycles: a timed user pattern starts before READY at some corner
       and is dropped, or does not fit; Q holds, so a read that never fires looks clean where
       consecutive words match
     - serious
     - march and recal testers inside the d_cosim wrapper wait for READY, alternate the pattern by
       row, count wrong bits, give first_clean and end the run at DONE
     - march and recal at every corner they run; the logic bench's dropped-read cases
     - **met**: the march and recal end at DONE at every corner (whole run of 2026-12-25 12:59 UTC)
   * - S1
     - a load group off during precharge would pull RBL down on the first read after a code change
     - the first read with a newly joined group: its node, not precharged, starts below VDD and
       shares charge with RBL, so that read's split and sign are wrong
     - serious
     - every bank group has its own precharge device, on in every low phase
     - split_sweep reads codes 0..15 in order, so its read at code 8 is the first ever made with
       group 3 joined, and its split and sign are judged
     - **met**: split_sweep reads code 8 first with group 3 joined; its split and the 7 to 8 step
       are judged with the rest (whole run of 2026-12-25 12:59 UTC)
   * - S2
     - two clock edges given for capturing a user request
     - the plan named both CLK edges for a user request, so the host had no single edge to meet
       set-up and hold to
     - serious
     - user requests pass straight through the mux and the core captures them at CLK rise (set-up
       and hold in flow/nutick_cal.sdc); only calibration commands, RC and the mux select change
       at CLK fall
     - cal_flow times it over the slow and fast corners; march and recal errors
     - **met**: cal_flow setup slack 0.553 ns and hold slack 0.129 ns; march and recal errors 0
       (whole run of 2026-12-25 12:59 UTC); after the W6 mend, setup 0.4862 ns, hold 0.1346 ns,
       route violations 0 (``bash flow/run_flow.sh``, NUM_CORES=1, 2026-12-26 from 17:33 UTC)
   * - S3
     - the recal row passed with no recalibration
     - a RECAL that never reached the logic read as clean as one that recalibrated
     - serious
     - the recal tester writes 0x0FF0 to row 15 before RECAL and counts 16 errors unless READY
       falls and rises again before its reset, and 16 more unless row 15 reads back a calibration
       word
     - recal (row recal_errors); the logic bench's planted fault ``recal_pin_unconnected`` (RECAL
       tied low in the wrapper) must fail the recal case
     - **met**: recal_errors 0 at tt (whole run of 2026-12-25 12:59 UTC); the planted fault gives
       32 errors (``make logic-test``), after a fix to the tester's watch (Design failures)

Review of the first whole macro (V)
===================================

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 18 20 18

   * - ID
     - finding
     - failing case
     - severity
     - fix, or why none
     - test or run that covers it
     - status
   * - V1
     - the calibration never engages
     - the fixed path from RBL's trip to SAE gave 490-620 mV at code 0, so first clean was 0 at
       every corner and on every die: a sequencer slip that passes the first code tried, or a
       column whose amplifier needs code 6, passes every run. As built now, a column planted with
       +268 mV of offset (22 sigma) still reads clean at code 0, where code 0 gives 62 mV at SAE
       (weak_column at tt, extracted, 2026-12-26)
     - serious
     - code 0 at two to three steps of split (at most 90 mV): the drawn column re-centred with 16
       replica cells and a stronger replica wordline driver (Design failures). The split at SAE
       is met; the amplifiers still decide long after SAE (W1), the fix planned in X1
     - split_sweep at every corner (row code0_split_mv, max 90); weak_column: a planted weak
       amplifier in column 5 must move first clean above 0 and read clean (rows
       weak_column_first_clean_code and weak_column_errors at tt), and with the code held at 0
       its reads go wrong (tests/cases/weak_column_code0.patch, one recorded run); to come with
       W1 and X1: weak_column with a ~70 mV planted offset at tt and ss_cold
     - **open** until the sense decision is frozen at SAE and a ~70 mV column moves the
       calibration (W1, X1). Code 0 at most 64.9 mV (tt), 52.6 (ss_cold), 78.2 (ff_hot), 84.9
       (sf_hot), 38.7 (fs_cold), largest column (run F, make test 2026-12-27); weak_column at tt
       with +448.3 mV first clean 1, code 5, errors 0 (same run). With the kit cells' layout
       parasitics code 0 had fallen to -5 to 13 mV (steps 8 mV); the enable moved into the
       predecoder and a leaner control restored it (Design failures). +268.3 mV read clean at
       code 0, and with every wire 15 % heavier at fast and hot code 0 came at 90.9 mV, both on
       the design before (signoff/pending)
   * - V2
     - the model is checked only far from the limit
     - at codes 0, 8 and 15 the split was 490-1000 mV, so the 15 % bar (75-150 mV) was wider than
       the whole 100 mV row
     - serious
     - with code 0 moved to a small split (V1) the model is held at codes 0, 8 and 15 again; the
       mismatch march (R7) built and recorded
     - model_fit at every corner (row model_split_error); the mismatch march (R7); the planted
       fault ``precharge_gate_on_wen`` (BL's precharge pfet gated by WEN) must fail
       model_split_error
     - **met** on the extracted replica column: model_split_error 0.686 (tt), 0.695 (ss_cold),
       0.555 (ff_hot), 0.605 (sf_hot), 0.539 (fs_cold) against the whole macro's reads in use,
       code 8 setting it at each, the model 8-10 % above the macro there (run H); on the schematic
       replica it was at most 0.26. The fault is caught in signoff/nutick.toml's faults check,
       split_error_ratio 4.82 to 7.91 over the corners (CI on a clean clone of a1b8563,
       2026-12-27 from 16:36 UTC). The mismatch march: R7
   * - V3
     - the load bank is not built from replica access devices, and its weights rest on unscaled
       parts
     - a unit was one 6.5/0.15 nfet's two diffusions behind a transmission gate, not the bitcell's
       access device; ~1 fF of unscaled wire on each group node takes ~20 % off a 29-31 mV step
       against the 25 mV limit once drawn
     - serious
     - nutick_replica (tools/gen_replica.py) and its drawing: a unit is 44 fingers of the bitcell's
       access device (0.42/0.50, gate, source and body at VSS); every group is identical slices of
       unit, transmission gate and precharge, drawn once and placed 17 times up RBL with a dummy
       slice at each end; the switch drivers are binary kit inverters (inv_2 to inv_16)
     - split_sweep at ss_cold and fs_cold on the extraction; replica_bad_codes (signoff/replica.toml,
       DRC 0, LVS match); the passives crossings with every wire 15 % lighter and heavier (``make
       crossings``)
     - **met** on the extraction: least step 35.6 mV at ss_cold and 30.7 mV at fs_cold, from code
       0 to 1 (CI run D; the row holds 25); replica_bad_codes 0 at every corner, least delay step
       9.7 ps (ff_hot) to 20.1 ps (ss_cold); DRC 0 and LVS match (same run); with the wires 15 %
       lighter at x_ss_cold_rc_low the least step is 31.1 mV, 15 % heavier at x_ff_hot_rc_high
       29.3 mV. Under the 35 mV the schematic kept for the wire: the drawn switch joins a group
       later, and a group node carries 11.2 to 11.9 fF of wire a slice (Design failures)
   * - V4
     - access and split measures can pass a broken read
     - access_ns took the first crossing of Q in either direction, so an early glitch stood for the
       access while Q settled late; the split was abs(BL - BLB), so a split of the wrong sign
       counted as margin
     - serious
     - benches/nutick_meas.py: access from the last crossing of Q in the read cycle; q_bad_reads
       counts bits whose Q crosses VDD/2 more than once or never; the split signed against the
       expected bit
     - tests with a glitching Q, a Q that goes out and back, a wrong-sign split and garbled input
       (tests/test_nutick_meas.py); row q_bad_reads (max 0)
     - **met**: the tests pass; q_bad_reads and late_bits 0 at every corner (CI run of 2026-12-26
       from 01:33 UTC)
   * - V5
     - a 'tool:' row that is not true
     - the open items said signoff could not bound the march's sae_bad_cycles, so a script of the
       project judged it, where a [[spec]] row of the project's configuration serves
     - serious
     - rows sae_bad_cycles, late_bits and q_bad_reads (max 0) in signoff/nutick.toml; the stand-in
       script, its test, its Makefile line and its open item removed
     - signoff run prints the rows
     - **met**: the three rows print at every corner in signoff run (CI run of 2026-12-26 from
       01:33 UTC)
   * - V6
     - the offset bench's SAE edge is not the core's
     - sa_offset fires SAE from a source and buffer (an 80 ps edge), not the replica detector's
       slower edge that the core gives
     - lesser
     - none needed: the edge does not move the offset (test beside); the row's bench keeps its
       buffer
     - ``make sa-offset-edge``: the offset by bisection with the drawn replica column firing SAE
       (150 ps) beside a twin with the buffer, the amplifier's mismatch drawn alike in both
       (benches/sa_offset_replica.sp, tools/gen_sa_edge.py)
     - **met**: 16.05 mV with the replica column against 16.45 mV with the buffer on one draw of
       30, sample by sample within 3.0 mV (2026-12-26). The same runs showed the row's own draw to
       be low: on 240 samples of the two benches the sigma is 12.02 mV (``make
       sa-offset-spread``), at the 12 mV limit (signoff/pending, sa_offset.spread; W5)
   * - V7
     - read energy 2 % under its limit with no bench that splits it by block; the row decoder's
       comment gave an old access gate
     - an energy change could not be traced to its block; nutick_rowdec's head comment still gave
       the old 0.6/0.15 access gate
     - lesser
     - energy_split (``make energy-split``): two copies of the macro on the same reads, one with a
       supply for each block; the comment mended
     - energy_split at tt; nutick_rowdec's head comment
     - **met**: per block in the datasheet (2026-12-26: sense amplifiers 2.25, replica column 1.07,
       control 0.95, column I/O 0.81, row decoder 0.81 pJ); the comment gives the 0.42/0.50 access
       device. The energy margin itself is open under R10, W2 and X3

Review of the drawn replica column (W)
======================================

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 18 20 18

   * - ID
     - finding
     - failing case
     - severity
     - fix, or why none
     - test or run that covers it
     - status
   * - W1
     - the sense amplifiers decide long after SAE, so the calibration can not see a weak column
     - tt, extracted: a column planted with +268 mV of static offset reads clean at code 0, where
       code 0 gives 62 mV at SAE; only +448 mV moves first clean to 1. The wordline falls ~440 ps
       after SAE (six gates), the low line goes on falling at ~4.5 mV/ps and the latch takes
       117-195 ps to resolve 10 mV, so it decides on 0.5-0.9 V more than the split every figure
       holds
     - serious
     - the decision on the split at SAE: in the plan now (X1), each amplifier isolated from its
       bitlines by a pfet that SAE turns off before the tail fires, the wordline cut kept for
       energy. Not built
     - to come: a figure of the split at the amplifier's inputs when its outputs part by VDD/2,
       beside the split at SAE; weak_column with a ~70 mV planted offset at tt and at ss_cold
       (first clean >= 1, errors 0); WL's fall after SAE printed
     - **open**: the isolation is not built and these figures are not yet printed; WL falls 440 ps
       after SAE (energy_split at tt, extracted, 2026-12-26 from 09:04 UTC)
   * - W2
     - the replica bitline and the data bitlines swing rail to rail on every read; the energy row
       holds only at code 4
     - SAE is an inverter of RBL and stays high only while RBL is low, so RBL must reach 0 V (it
       undershoots to -0.21 V at code 0); the low bitline swings 1.75 V; every code adds >= 0.081
       pJ at tt against a 0.079 pJ margin, so a die that calibrates to code 5 or later misses 6 pJ
       once W1 lets the calibration move (energy_split at tt: 6.067 pJ at code 6, 6.691 pJ at
       code 15, recorded with the review)
     - serious
     - SAE held by a latch set from the detector and cleared by the precharge; RWL pulled down from
       the detector; RBL held only against undershoot; WL cut as in W1; the charge saved goes to
       the amplifier (W5). Not built
     - to come: rbl_min_mv printed by replica_codes; read_energy_pj at tt at the calibrated code
       (<= 5.4 pJ) and read energy at code 15 (<= 6 pJ)
     - **open**: not built; rbl_min_mv is not yet printed; read energy 5.921 pJ at tt at code 4
       (CI run D)
   * - W3
     - split_sweep's steps carry solver noise the size of their margin
     - the same circuit with the extraction's capacitors in another order gave the least step at
       ss_cold as 40.1, 34.4 and 37.8 mV; the bench runs KLU with the default reltol and no
       largest step while the lines move ~4.5 mV/ps at SAE; fs_cold's 30.7 mV, x_ff_hot_lv's 24.0
       and x_ff_hot_rc_high's 90.9 lie inside that spread
     - serious
     - settings that converge (reltol 1e-4 and a largest step of a few ps around each read) kept
       in the bench, with two capacitor orders agreeing within 0.5 mV
     - to come: split_sweep's convergence run at ss_cold and fs_cold with two capacitor orders,
       the settings kept
     - **open**: split_sweep still runs with the solver's default tolerances; the convergence run
       is not made
   * - W4
     - the review table and comments claim fixes that are not built
     - R10 marked met on 5.921 pJ of 6 with its one-gate cuts not built; V1 marked met while a
       268 mV column reads clean at code 0; "one gate" written for a six-gate, 440 ps path; the
       amplifier's sigma quoted as 9.87 mV (the row's 30-sample draw) where 240 samples give
       12.02 mV
     - serious
     - R10 and V1 reopened in this table with these figures; nutick_ctrl's comment names the six
       gates and the 440 ps; the offset quoted elsewhere as the row's draw, with 12.02 mV on 240
       samples (``make sa-offset-spread``, 2026-12-26)
     - this table and the comments, read row by row
     - **open**: the sense amplifier's cell comments still quote 9.87 mV as its sigma
   * - W5
     - the offset bench does not load or drive the amplifier as the macro does
     - each input is fed through 20 kOhm into 20 fF and held, where the macro's bitline is a
       floating 13-17 fF line still moving; charge sharing with the input devices' channels scales
       the latch's share of the offset by ~1.23 in the bench against ~1.35 in the macro, so the
       macro's sigma is ~5 % higher than the bench's (~12.6 mV on the 240 samples)
     - serious
     - inputs as floating lines built like the macro's column (cells with WL low, column I/O, the
       wire), the difference set through switches that open before SAE; the offset paid for from
       W2's savings. Not built
     - to come: the offset bench that loads the amplifier as the macro does, its sigma on 240
       samples
     - **open**: 12.02 mV on 240 samples of the present benches (``make sa-offset-spread``,
       2026-12-26), at the 12 mV limit (signoff/pending, sa_offset.spread)
   * - W6
     - FIRST_CLEAN reads 31 when code 15 is the first clean code
     - first clean 15: the decision slot F(65) read the code under judgement from slot[5:2], which
       wraps to 0, so FIRST_CLEAN gave 31 (CODE 15 and CAL_FAIL 1 were right); no logic case
       covered first clean 13 to 15
     - lesser
     - nutick_cal reads the code under judgement from slot[6:2]
     - logic bench cases march_clean_13_fail, march_clean_14_fail and march_clean_15_fail
       (CAL_FAIL 1, CODE 15, FIRST_CLEAN 13, 14, 15), in ``make logic-test`` and counted in
       cal_bench_failures (bench cal_logic)
     - **met**: ``make logic-test`` 28 passed, 0 failed (21 cases, 7 planted faults caught);
       ``python3 tb/cal_logic.py`` failures 0, reset_unknowns 0; on the former logic
       march_clean_15_fail gave first_clean_code 31 (2026-12-26, Icarus). The stock flow on the
       mended logic: setup slack 0.4862 ns, hold 0.1346 ns, route violations 0 (``bash
       flow/run_flow.sh``, NUM_CORES=1, 2026-12-26 from 17:33 UTC)
   * - W7
     - the replica configuration's comment miscounts the merged instances
     - signoff/replica.toml says the bank's 748 unit fingers become 17 instances; the merged
       extraction holds them in 6 (one on each group node G0 to G3, one in each end dummy; ``make
       layout``, 2026-12-26)
     - lesser
     - the comment to give 6
     - the comment against ``make layout``'s build/layout/nutick_replica.spice
     - **open**: the comment stands
   * - W8
     - RWL leads WL by 10 to 12 steps of split where the plan asked for a trim under one step; the
       0-to-1 step is under 25 mV at one crossing
     - at the crossing x_ff_hot_lv (ff, 1.62 V, 125 C) the least step, code 0 to 1, is 24.0 mV
       (``make crossings``, extracted, 2026-12-26)
     - lesser
     - not mended: RWL leads WL by design (R8); 48 load devices a unit in place of 44 would give
       about 9 % more on every step for about 0.03 pJ a read (estimates)
     - split_sweep at the crossings (``make crossings``)
     - **open**: listed in signoff/pending (crossings.ff_hot_lv_step), as the specification asks of
       a crossing's miss; split_step_mv is met at ss_cold and fs_cold (R8)

Review of the sense-edge revision (X)
=====================================

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 18 20 18

   * - ID
     - finding
     - failing case
     - severity
     - fix, or why none
     - test or run that covers it
     - status
   * - X1
     - a wordline cut within 100 ps of SAE does not freeze the split decided on
     - tt, code 0: the line falls ~4.5 mV/ps and the access device keeps ~3/4 of its current
       through the first ~46 ps of a 100 ps WL fall, so the amplifier still sees >= 150 mV more
       than the 62 mV at SAE; a 70 mV (6 sigma) column reads clean at code 0
     - serious
     - in the plan: each amplifier isolated from its bitlines by a pfet that SAE turns off before
       the tail fires (SAE through two inverters); a budget on the decision itself, the split
       decided on less the split at SAE <= 25 mV at tt and ss_cold; the WL cut kept for energy
       only. Not built
     - to come: a figure of the split at the amplifier's inputs when its outputs part by VDD/2
       beside the split at SAE; weak_column with a ~70 mV planted offset at tt and ss_cold
     - **open**: not built; neither figure is yet printed
   * - X3
     - the energy budget did not close, and RBL can not rest near its trip
     - a per-row wordline cut was built and cost 0.49 pJ more in the decoder (6.175 pJ in all);
       RWL and SAE alone take ~0.62 pJ; RBL is already 0.49 V under its trip at SAE's 50 % point
       (7.8 mV/ps at code 4), so ~1.3 V of swing at least; 9 mV of sigma costs ~0.47 pJ more: the
       plan's 4.5 pJ summed to 6.1-6.5 pJ
     - serious
     - in the plan: the energy line rebuilt from measured blocks and the measured cost of each
       lever; RWL pulled down by the detector's own output, RBL held only against undershoot
       (never under -50 mV); 5.4 pJ at tt with the offset at <= 10.8 mV. Not built
     - to come: read_energy_pj <= 5.4 pJ at tt at the calibrated code; energy_split at codes 4
       and 15
     - **open**: 5.914 pJ a read at tt (run F, every kit cell from its layout's extraction);
       energy_split at tt: 5.886 pJ at code 4 (2026-12-27); code 15 not run on this design;
       neither under its line
