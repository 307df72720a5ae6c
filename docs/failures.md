# Design failures

Each design failure met while building Nutick: what failed, its cause and its fix. Figures name the
run that showed them; all are schematic simulations unless said otherwise.

## Bitcell, SNM bench and row decoder

- **SNM read 0.2 mV at ss_cold for a cell whose real SNM was about 330 mV.** Near the symmetric
  metastable point the rotated side curve crossed zero three times within microvolts, so the lobe
  between the second and third crossing was empty. Fix: each lobe is taken by sign between the first
  and last crossing, and both lobes must exceed 1 mV for the cell to count as bistable.
- **rowdec_check ran over 10 minutes drawing 4.6 mA with nothing switching.** Its 272 load cells
  started at their metastable point and a 1 ps step bound the time step. Fix: start the cells in
  alternating states with `.nodeset`, and a 5 ps step (4 to 5 minutes a corner).
- **A control-block measure failed with its threshold written as `0.9*v(vdd)[0]`.** `v(vdd)` was not
  saved and a measure cannot evaluate such an expression. Fix: save it and pass the threshold through
  a string variable.
- **A wordline fall measure ran past the end of the run.** Fix: the run lasts 37 ns.
- **WLEN to WL took 313 ps at ss_cold** with 1.5 um NOR3 pfets. Fix: 2.5 um NOR3 pfets and a 4.5 um
  enable inverter: 273 ps.
- **RWL lagged the wordlines by 11 ps** because the dummy NOR3 pfets on RWLEN_N had both ends at VDD.
  Fix: their ends sit on a node of their own, as in an unselected row; 3 to 4 ps.
- **A strong cell made the split at sense enable saturate.** The first bitcell (access 0.60/0.15)
  read 140 to 250 uA; on a ~30 fF bitline that is 5 to 8 mV/ps, so the ~130 ps from the replica's
  trip to SAE alone gave over 900 mV of split at code 0, and split_sweep at tt showed codes 0 to 15
  between 1.45 and 1.84 V with steps of -3 to +80 mV. Fix: a longer access device (0.42/0.5) and a
  longer pull-up (0.42/0.3) that keeps writes easy: read current about 60 uA at ss_cold, read SNM
  414 mV at sf_hot, write margin 436 mV at fs_cold (snm bench, schematic).

## Column periphery and sense amplifier

- **A NAND output latch loaded the StrongARM's two outputs unequally**, so the threshold followed the
  last decision (-3.7 mV on an up-ramp, +0.2 mV on a down-ramp). Fix: an equal inverter on each
  output before the latch.
- **Q glitched near balance:** SN and RN fall together to 0.65-0.9 V before one wins, and inverters
  with a threshold near 0.85 V fired on both (17 Q transitions over one ramp). Fix: low-threshold
  inverters; one Q transition per ramp at all five corners.
- **Offset sigma 18.0 mV** over 30 samples with a 1.0/0.3 latch nfet and a 2.0/0.5 input pair; the
  latch nfets dominated. Fix: latch nfets 6/0.3 and input pair 3/0.5: 6.74 mV (sa_offset, tt, 30
  samples).
- **The offset bench's SAE buffer was too weak** (148 ps rise at tt, 214 ps at ss_cold). Fix: 20/10 um.
- **The bitline capacitance window overlapped SAE's falling kick** (about 230 mV of common mode) and
  read 15 fF at ss_cold. Fix: the window starts 3 ns after SAE falls.
- **A `.meas INTEG` window outside the run returned 0 instead of failing.** Fix: every window lies
  inside its run.

## Control, replica and the whole macro

- **The wordline waited on its address.** In split_sweep at tt the replica wordline rose about 100 ps
  before the data wordline, because the access enable (three buffer stages after CLK) arrived before
  the predecoded address (flip-flop, inverter, NAND2). Fix: five buffer stages on CLKD.
- **ngspice took over 11 minutes for 205 ns of split_sweep.** A 5 ps print step bound the time step.
  Fix: a 100 ps step, and KLU (`.options klu`), which halved the run time (47 s to 35 s on a 25 ns
  piece of the same deck; 9.6 to 6.4 minutes for the whole 205 ns).

- **Three-stage detector: split at code 0 of 800-930 mV at the cold corners.** With a skewed
  inverter on RBL and a two-inverter SAE buffer, SAE came ~150 ps after RBL's mid-point (sense-path
  slice, fs_cold and ss_cold), at ~3 mV/ps of bitline, and the split saturated near 1.5 V by code 15
  (steps fell to 11 mV at ss_cold). Fix: one inverter on RBL drives SAE directly, with 16 replica
  cells so that RBL itself falls fast.
- **One-stage detector with a 2 um hold-down nfet: steps of -0.3 mV (code 7 to 8) and 18 mV (0 to 1)
  at ss_cold** (split_sweep, whole core). Its gate-drain capacitance held RBL on a plateau near
  0.33 V while SAE rose, so the trip depended on RBL's tail, where the bank's switches (0.84 um a
  unit) lagged. Fix: a 0.84 um hold-down nfet and 1.68 um of switch a unit: steps 30-70 mV at
  ss_cold and 35-57 mV at fs_cold in the slice, smooth over all 16 codes.
- **Steps still fell at code 7 to 8 (-28 mV at ss_cold, -19 mV at fs_cold) in the whole core** but
  not in the sense-path slice. The slice drove the bank's switch gates from ideal sources; in the
  core one kit inverter drove every group's gate, and RBL's fall coupled through the large groups'
  switch channels into their gates, which sagged, so the large groups joined late. Latching RC
  while the precharge is on (so that the switches move while RBL is held) did not change it. Fix:
  each group's gates are driven by two inverters scaled with the group (0.84/1.68 um a unit):
  split_sweep then gave steps of 21 to 71 mV, smooth over the codes, at ss_cold and fs_cold.
- **The first whole run read 7.47 pJ a read at tt** (limit 6). A bench with each block on a supply
  of its own put 3.1-3.5 pJ in the 16 sense amplifiers, 1.4-1.5 pJ in the control (clock tree and
  26 registers clocked every cycle), 0.8 in the row decoder, 0.9-1.0 in the column periphery and
  0.75 in the replica column. Fixes: the sense amplifier's latch pair 6 um -> 2 um (offset sigma
  6.74 mV -> see the sa_offset row), a clock gate on the 16 data registers (which only writes need),
  a clkbuf_8 and a buf_8 in place of the 16s, and a faster wordline turn-off (it fell 540 ps after
  SAE at tt, and every read swung the bitlines to 0 V).
- **Read energy still about 6.2 pJ a read at tt after those fixes** (6.20 pJ at code 4, 6.40 at
  code 8, in a one-off bench, not kept, that put each block of the core on its own supply and read
  rows 0 and 1 alternately with 0x5555 and 0xAAAA; schematic): 2.63 pJ in the sense amplifiers,
  0.98 in the row decoder, 0.92 in the control, 0.89 in the column periphery, 0.78 in the replica
  column. The replica wordline's enable inverter was a full copy of the wordline enable inverter,
  with 15 dummy NOR3 inputs to match its line: 110 fF switched every read for one wordline. Fixes:
  a replica enable inverter scaled to one NOR3 input and one dummy (0.18 pJ less), and a 2.5 um input
  pair in the sense amplifier (0.2 pJ less): 5.73 pJ at code 4 in the same bench, before the input
  match below (about 0.04 pJ more); the march's figure is in the README. A bitline still
  swings to 0 V on every read, as the wordline falls 675 ps after SAE at ss_cold (split_sweep) through the a21o,
  the enable inverter and the wordline driver; a faster cut is the next saving.
- **A 2 um input pair in the sense amplifier saved 0.37 pJ a read but gave an offset sigma of
  11.7 mV at ff_hot** (10.5 mV at tt; sa_offset, 30 samples; limit 12). Fix: 2.5 um, 10.5 mV at
  ff_hot and 9.0 mV at tt.
- **The scaled replica enable inverter moved RWL against WL.** At 1/8 of the enable inverter (0.56
  um) RWL rose 8 ps before WL (rowdec_check, tt), and the a21o that drives RWLEN in the core would
  have seen a twelfth of the load of the one on WLEN. Fix: a gate load on RWLEN equal to the missing
  input (3.75 um of pfet and nfet) and a 0.75 um inverter: RWL within 2 ps of WL.
- **The march counted one bad SAE cycle at tt, ss_cold and fs_cold** (sae_bad_cycles = 1, whole run
  of 2026-12-25 12:59 UTC). In each, SAE rose in the first clock cycle, while the supply was still
  ramping (it reaches VDD at 20 ns; the first CLK rise is near 13 ns), with no access; at ff_hot the same
  rise came before the first CLK rise. SAE followed the supply up from about 12 ns and fell at the
  first CLK fall, when the precharge came on; the likely cause is RBL, floating in the high phase at
  a level set while the supply was lower, falling behind the rising supply (RBL is not saved in the
  march, so this is not checked). Fix: the measure judges the cycles that start once V(VDD) has reached 95 % of VDD and counts
  SAE rises before them apart (sae_ramp_rises); the bench saves v(vdd) for it.
- **The model's offset input was stale:** model_fit took 6.74 mV, the sense amplifier's sigma with
  the 6 um latch pair, after the latch (2 um) and the input pair (2.5 um) had changed. Fix: 9.04 mV,
  the sa_offset row of the whole run of 2026-12-25 12:59 UTC, beside the constant with its run.
- **The march counted one SAE pulse in a cycle before the calibration logic was out of reset.** The
  logic's registers are unknown to Icarus until its reset synchroniser acts, and the bridges drove
  them at mid-supply into the core, which made an access. Fix: the core-facing bridges drive an
  unknown as 0 (no request), one of the states real registers power up in.
- **The plan's R1 fault is not one this design shows.** An nfet-only bank (the pfets of the
  transmission gates removed) still gave 50 mV a code at ss_cold in the slice, because the detector
  trips only once RBL is below VDD - Vtn. The transmission gates stay; the planted fault for
  split_step_mv is a reversed code bus at the bank instead.

## Code 0 moved early (replica rework)

Figures here are from a sense-path slice (model_fit's deck: the row decoder, one data column, the
replica column, 16 sense amplifiers; schematic), run directly at each corner for codes 0 to 15,
unless they name split_sweep.

- **The calibration never acted: code 0 gave 490-620 mV of split.** From WL's 50 % rise, RBL
  reached the detector's trip in ~75 ps at tt, and the detector and the SAE net took ~80 ps more
  (tt; ~120 ps at ss_cold): a logic delay at 4-6 mV/ps of bitline, which no replica load tracks.
  Fix: RWL rises ahead of WL by the enable inverter and the NOR3 (nutick_rowdec's replica driver, ~130 ps
  at tt), and the replica's cell count sets code 0 against C_RBL0 (10 of 16 cells).
- **An advance on its own put code 0 at the wordline's foot.** With the full 16-cell replica and the
  old bank the advance gave -6 to 27 mV at code 0 over the five corners, and step 0 to 1 was 12 mV at
  ss_cold and 18 mV at fs_cold (the cells barely on). Fix: fewer replica cells (RBL falls slower,
  so code 0 moves up on every corner alike), a bank whose step is larger at the foot.
- **A smaller advance tracked worse.** A weaker first inverter in the replica driver (nfet 0.7 um)
  cut the advance to 95 ps at tt but kept 161 ps at ss_cold (ratio 1.70 against 1.57 for the two
  gates it replaces): code 0 spread from 57 mV (ss_cold) to 150 mV (ff_hot).
- **A three-stage detector added its stages to code 0.** Stages of 2/0.42, 1/2 and 12/2 um (less
  gate on RBL) put code 0 at 276 mV at tt with 8 replica cells, against 150 mV for one stage of
  12 um: each stage's delay is bitline time. A 6 um one-stage detector gave 279 mV (a slow SAE
  edge); 18 um gave 131 mV and 24 um 137 mV. Fix: one stage of 18 um.
- **A narrow bank switch lagged its group.** 24 access devices a unit behind a 0.42 um
  transmission gate gave steps of 38-53 mV at tt over codes 0 to 4, against 72-84 mV behind
  0.84 um (8 replica cells). Fix: the gate scales with the unit (1.05 um for 30 devices).
- **A PMOS-only bank switch gave too little step for its junction.** A 0.84 um pfet a unit of 24
  devices gave 26 and 29 mV for steps 0 to 1 and 1 to 2 at ss_cold; 1.26 um gave 33 and 36 mV,
  with code 0 already at 167 mV at tt. Kept: the transmission gate.
- **The firing of sa_offset from the replica's own detector was too slow for the bench's 30
  samples.** The deck with nutick_replica and the row decoder driving SAE took 42 s of wall time (ngspice run directly, one sample) for 100 ns of
  its 1.66 us (a 20 ps largest step over ~800 more devices): ~700 s a sample, ~350 CPU-minutes for
  30. Kept: the buffer-driven SAE; see signoff/pending.

- **The weak column read clean at code 0 with a 157 mV planted offset.** With the BL input device
  at 1.25 um (+156.6 mV on sa_offset_weak at tt) the weak_column bench at tt calibrated to first
  clean 0 and read clean, although code 0 gives 58 mV at SAE (split_sweep at tt). Not measured
  here, but the likely cause: the wordline stays up after SAE, so the bitlines go on splitting
  at ~5 mV/ps while the StrongARM decides, and its static offset (a slow ramp, inputs held)
  overstates what a read needs. Fix: the planted device at 0.84 um (+308.3 mV at tt); first clean
  1, errors 0 (weak_column at tt).

- **The model ran 17-19 % fast on the replica at ss_cold: model_split_error 1.28 there.** model_fit
  at ss_cold after the rework (signoff sim model_fit --corner tt,ss_cold) put SAE 198 ps after
  code 0's at code 8 and 361 ps at code 15, against 239 and 445 ps on the transistors of its
  slice; the bitline part agrees (the model's bitline at the transistors' SAE time gives their
  split within 1 %). On the slice at ss_cold, SAE takes 52 ps from 10 % to 50 % at code 0 but
  170 ps at code 8 and 257 ps at code 15: RBL falls ~2.5 times slower than on the first replica
  (12 cells against C_RBL0 plus up to 15 units of 18 fF), and the one-stage detector's 18 um pfet
  lets SAE crawl while RBL passes its threshold. RWL is not cut early (1.61 V of 1.62 V at SAE's
  50 %, same slice). The cause of the gap is not found: a five times finer input grid of the
  stage's DC table gave 1.271, a 30 um detector pfet 1.286 and a 0.42 um detector nfet 1.279
  (model_fit at ss_cold on copies of the project, not kept), so the detector's sizing is not it.
  Cause: the group nodes' C(V). The crbl deck stepped RBL alone and let each joined group follow
  through its transmission gate within a 0.6 ns hold. At ss_cold (1.62 V, -40 C) the gate has a
  dead band near mid-rail: with both ends at 0.8-1.0 V the nfet's source is too high for its gate
  at VDD and the pfet's too low for its gate at 0 V, so it passes 7 uA at 0.2 V across (group 3,
  DC sweep). The group node did not settle within the hold, and group 3's C(V) came out as 411 fF
  in one step and 9-20 fF in the next three, against about 145-185 fF elsewhere. The model then
  let the group drop 0.43 V in 50 ps where the transistors' group node fell 0.1 V (RBL and the
  group nodes traced on the slice at code 15 from one model_fit run's deck (a one-off run), and the model's
  chain integrated beside them, 2026-12-25 from about 22:40 UTC). Driven
  by the slice's own RBL waveform, the model's detector stage put SAE's 50 % within 10 ps of the
  slice's at every code, with the same offset at all three codes. Fix: the crbl deck drives RBL and
  every group node with one staircase, each through its own probe. Each group node's C(V) is then
  read with no switch in the way. RBL's probe gives the share of the switched-on channel that
  sits on RBL (C_J); the chain now carries it when a group is joined. model_split_error after the fix
  (signoff sim model_fit, one run a corner, 2026-12-25 from about 22:40 UTC): 0.256 tt, 0.133
  ss_cold, 0.247 ff_hot, 0.197 sf_hot, 0.236 fs_cold. The transistors' slow join at ss_cold is
  the design's, and the model now follows it: group 3's node is still 0.5 V above RBL 150 ps after
  WL's 50 % at code 15.

- **replica_codes on a 200 ps largest step put code 2 only 6 ps after code 1 at ss_cold.** The
  bench's first deck (`tran 10p 164n 0 200p`, 16 reads of 10 ns) gave steps of 5.9 to 45.8 ps at
  ss_cold, where a 10 ps largest step gave 27.3 to 30.6 ps: each delay was off by up to 29 ps,
  because the local error control let the step grow through the slow fall of RBL. A 50 ps step
  was still off by up to 11 ps; 20 ps was within 1.2 ps in 82 s of CPU (signoff sim
  replica_codes --corner ss_cold, each step on a copy). Fix: the deck's largest step is 20 ps.
  The first deck also ran one read too many: RDACC's pulse train rose a 17th time before the end
  of the run, and the measure failed on the count, as it should.

## Read energy: the wordline cut

Slice figures here are from model_fit's sense-path slice deck (the row decoder, one data column, the
replica column, 16 sense amplifiers; schematic) run directly at code 4 and tt, one read, with the
variant in place; energy_split figures are `signoff sim signoff/nutick.toml energy_split --corner
tt` (schematic, code 4). Before any change the wordline fell 439 ps after SAE (energy_split, 5.808
pJ a read).

- **A gated driver in every row cost more than it saved: 6.175 pJ a read.** Each row's first driver
  inverter became a NAND of the row gate and WLOK (SAE through nutick_ctrl's inverter and two more,
  a 3 um pfet on XB and a 3 um nfet in series with the 1.5 um one in every row); the wordline fell
  272 ps after SAE and the column I/O drew 0.137 pJ less, but WLOK runs to 32 gates across the 16
  rows and switches on every read: the row decoder drew 1.237 pJ against 0.747 (energy_split on a
  copy of the project, 2026-12-25 from 23:11 UTC). In the slice the series nfet also made WL and RWL
  rise 15-28 ps later. Cause: the bitline saving of a cut is at most ~0.4 pJ (datasheet, read energy
  by block) and falls fast with the cut's delay, while any line that reaches every row's driver
  carries some 100-200 fF. Fix: not kept.
- **A cut nfet on each row gate's output moved the advance.** A 1 um nfet from SAE's buffered copy on
  each NOR3 output (fighting its pfet stack until WLEN_N rises) cut WL 289 ps after SAE, but its
  drain slowed the NOR3's rise, which RWL skips: the advance went from 122 to 129 ps (132 ps with
  1.5 um), and code 4's split at SAE fell by 36 mV (slice). Fix: not kept.
- **A wider enable inverter pfet slowed the wordline's rise by 73 ps.** 9 um in place of 4.5 (with
  the same gate added on RWLEN) sped the WLEN_N rise of the cut, but the a21o_1 driving WLEN is too
  weak for the extra gate (slice). Fix: not kept; the enable inverter stays at 4.5 um.
- **The WL cut assist alone lengthened the advance by 15 ps.** A 2 um nfet on WLEN (nutick_ctrl's
  XCA) adds its drain to the a21o's load, so WLEN rose ~15 ps later than RWLEN and the advance went
  from 122 to 137 ps (slice). Fix: the same junction on RWLEN (XJ in its input match, then in nutick_rowdec): 122 ps,
  both wordlines 15 ps later. With it the wordline falls 328 ps after SAE and a read takes 5.767 pJ
  (energy_split, 2026-12-25 from 23:11 UTC), 0.041 pJ less, and the march at tt 5.787 pJ (was
  5.832) with access 1.584 ns (was 1.568) (`signoff sim signoff/nutick.toml march --corner tt` on
  a copy, 2026-12-25 from 23:39 UTC): short of the 5.30 pJ aimed at on this bench, which no
  wordline cut reaches (datasheet, read energy by block). Not kept: 0.7 % of a read's energy for
  16 ps of access, a ratioed fight on WLEN and code 0 2.7 mV nearer its row at ff_hot.

## Calibration logic, testers and flow

- **The stock flow failed when `make test` ran the tests beside signoff.** With `make -j2
  --output-sync=target unit signoff`, signoff's cal_flow command inherited MAKEFLAGS (-j2 and the
  job server), and the flow's own make stopped on a missing floorplan SDC, so the three flow rows
  gave no value (CI on a clean clone, 2026-12-26 from 01:00 UTC). The same failure came back by
  hand with MAKEFLAGS="-j2 -Otarget" set. Fix: flow/run_flow.sh unsets MAKEFLAGS, MFLAGS and
  MAKELEVEL before it calls the flow; with that variable set on the command line, the flow ran and gave setup
  slack 0.5527 ns, hold 0.1287 ns and 0 route violations, as before.
- **The recal tester ran its row-15 read twice:** it waited for a rise before the reset step with CE
  still high (21 reads instead of 20). Fix: CE drops at the fall after the last request; the logic
  bench's known answer `recal_reads = 20` guards it.
- **The recal tester counted a recalibration that never happened as seen.** It watched READY from
  the RECAL edge to the end of the run, so the calibration that its own reset pulse starts later
  set recal_seen too; with the RECAL pin tied low in the wrapper, only the row-15 check caught it
  (16 errors). Fix: the watch ends before the reset step; the planted fault
  `recal_pin_unconnected` (logic bench) now gives 32 errors and recal_seen = 0.
- **The testers' figures did not start a line in the ngspice log**, which glues Icarus output onto
  its progress line. Fix: print an empty line first.
- **The march order had a seam:** reading rows 0..15 in both passes puts pass 1's row 15 (0xAAAA)
  before pass 2's row 0 (0xAAAA), so a read that never fires there looks clean. Fix: pass 2 reads
  rows 15..0.
- **A missing or wrongly cased d_cosim program is no clean failure:** ngspice lowers the case of
  sim_args and either hangs or runs on with every output at 0. Fix: the benches judge positive
  evidence (DONE rises, the testers print their figures) and the paths are lower case.
- **The routed calibration logic broke npc.2 beside a conb_1 cell.** Fix: one site of padding each
  side of conb_1 before each legalisation (flow/conb_padding.tcl).
- **FIRST_CLEAN gave 31 when code 15 was the first clean code.** The code under judgement was read
  from slot[5:2] less one, and code 15's decision slot, F(65), wraps those bits to 0; CODE (15) and
  CAL_FAIL (1) were right, and no logic case had first clean above 12 (march_clean_15_fail gave
  first_clean_code 31, make logic-test, 2026-12-26). Fix: the code under judgement from slot[6:2];
  cases for first clean 13, 14 and 15 in the logic bench. The stock flow on the mended logic gave
  setup slack 0.4862 ns, hold 0.1346 ns and 0 route violations (bash flow/run_flow.sh, NUM_CORES=1,
  2026-12-26 from 17:33 UTC), and RC-early and the tester's bit-15 patch were made again on the
  moved context.

## Energy split bench

- **energy_split crawled from a DC operating point at codes other than 4.** The first version
  started from an operating point with the supplies already up, as split_sweep does. The
  operating point put all 512 cells of the two copies at their metastable point. At code 4 the run
  made 30 ns in 2 minutes of CPU. At codes 2 and 8 the same deck took over 8 minutes for the first
  10 ns; the whole run at code 8 was stopped at the bench's 40 minutes after 39 minutes of CPU. The
  cause inside the solver was not found. Fix: the supplies, the bench's buffers and the RC inputs
  ramp from 0 in 10 ns, as in the march, so every cell and latch powers up into a definite state.
  The run at code 4 then took 17 minutes of CPU and the one at code 8 27 minutes, with the same
  figures at code 4 within 0.03 % (`signoff sim signoff/nutick.toml energy_split --corner tt`, with
  `--at code=8` for code 8).


## The replica column drawn (layout/nutick_replica.tcl)

- **The switch nfets were out of latch-up reach of every substrate tap.** The bank's n well runs as
  one column up the slices, between the switch nfets and the units' substrate taps; Magic's LU.2
  grows a tap's reach around a well, never across it, so the slices 12 to 14 um from either end of
  the column were more than 15 um from a tap (Magic full rules on the bank alone). Fix: a substrate
  tap beside each switch nfet, on RBL's side of the well.
- **The slices' taps sat on the column's diffusions.** With the column's RBL line at x = -0.1 to 0.1
  those taps were 0.1 um from the access devices' drains (difftap.3, nsdm/psdm overlap, KLayout and
  Magic). Fix: the column is placed 0.3 um further out (its RBL line on x 0.2 to 0.4); the bank's
  joins to RBL are that much longer.
- **Two n wells met in a notch.** The first slice's well, which reaches under the slice for its
  tap, and the detector's well overlapped by 0.03 um and left a nwell.1 width error of both decks.
  Fix: one well under the first slice, 0.84 um high, across to the detector's.
- **Kit cells flattened into the top cell and read back from GDS gave Magic contact-to-gate errors**
  (licon.11, 529 of them, every inverter of the kit tried: inv_2 to inv_16), which the cells as
  instances do not give. Fix: the top cell keeps its hierarchy (column, slices, kit cells); only
  the generated devices are flattened into the cells that hold them, since a generated cell
  checked alone fails on its own pads.
- **The GDS could not be written after a save and reload**: a generated device that was never
  saved was missing from the reloaded cell, and a .mag left in the run folder was loaded under a
  new drawing. Fix: the script draws every cell in memory and writes GDS once; `make layout`
  empties build/layout first.
- **Magic's own merging of parallel fingers multiplied their junctions.** Magic puts a node's whole
  diffusion area on one terminal; `ext2spice merge` then wrote that area with m = 44 (a unit's
  group node at 44 times its junction). Fix: tools/merge_parallel.py merges the fingers of the
  plain extraction and divides each net's junction total by m, with tests.
- **On the extraction, code 0 came at 494 mV at tt (463 mV at ff_hot)** against at most 90, with
  the design that gave 58 mV on the schematic (split_sweep on the first drawn column, data bitlines
  still at 6 fF). replica_codes at tt put SAE 125 ps later than the schematic's at code 0 (541
  against 416 ps): RWL rose 56 ps later (about 20 fF of drawn wire on two metal 2 lines), RBL fell
  slower (33 fF of wire, 17 fF of it coupling to the bank's own nodes, against 6 fF; C_RBL0 70 fF
  against 54 in model_fit) and the detector drove 7.6 fF more of SAE. Fixes, each a replica_codes
  run at tt on the extraction: all 16 cells of the column as replica cells (541 -> 506 ps), the
  RWL driver's second-stage pfet at 9 um (-> 488 ps) and its first-stage nfet at 4.5 um, the input
  match's nfet then dropped (-> 447 ps).
- **The first estimate of the data bitline's wire from the extraction was RBL's whole net:** 33 fF,
  less its coupling to the bank's own nodes, over its 54 um, 0.29 fF/um, so 12.7 fF on a data
  bitline. Most of that is RBL's detector end (the gate bar over the detector's well, the gates'
  poly) and its joins into the bank, not the run along the cells. With it the steps shrank (least
  step 26.7 mV at fs_cold with 66 devices a unit) and the read energy at tt rose to 6.57 pJ
  (energy_split) and 6.60 pJ (march), over the 6 pJ row. Fix: the layout script extracts RBL's run
  along the 16 rows alone (5.86 fF on 35.4 um, 0.166 fF/um), and the data bitline is that per um
  over 43.2 um: 7.2 fF (tools/gen_array.py).
- **Read energy on the extraction was over the 6 pJ row.** With the 7.2 fF bitlines the march at
  tt gave 6.25 pJ with 44 devices a unit and 6.32 pJ with 56 (least step 29.4 and 32.1 mV at
  fs_cold, split_sweep): RBL and the group that the code joins swing the whole supply on every
  read (RBL is already at 0.52 V when SAE reaches half VDD, code 4, tt), and the drawn switch joins
  a group's load later than an ideal one, so each step needs more capacitance. Fixes (march at tt
  each, extracted): the sense amplifiers' input pair at 2.0 um in place of 2.5 (6.05 pJ; offset
  sigma 10.46 mV at tt, 30 samples), their tail at 1.6 um in place of 2.0 and the column's
  precharge devices at 0.64 um and its equaliser at 0.5 um in place of 1.0 and 0.84 (5.92 pJ;
  offset sigma 9.87 mV on the row's 30-sample draw, where 240 samples gave 12.02 mV, make
  sa-offset-spread, 2026-12-26; least step 28.2 mV at fs_cold and 33.0 at ss_cold, code 0 at most 62.8 mV at
  ff_hot, split_sweep). 5.92 pJ is inside the row but not under the project's 5.4 pJ aim
  (signoff/pending).
- **The weak-column case stopped moving the calibration.** With the amplifiers' 1.6 um tail, the
  planted amplifier (0.84 um input device, +268.3 mV of offset at tt, sa_offset_weak) read clean at
  code 0 (weak_column at tt: first_clean_code 0, errors 0): the lighter tail integrates longer while
  the bitlines go on splitting. Fix, in the test input alone (tests/cases/nutick_sa_weak.spice): a
  0.6 um device, +448.3 mV at tt, first_clean_code 1, code 5, errors 0 (weak_column at tt; 0.5 um,
  +558.3 mV, gave the same codes).
- **model_fit stopped at ff_hot on the extraction** (CI run of 2026-12-26 from 06:36 UTC): the
  slice's operating point at each code printed ngspice's "Warning: Dynamic gmin stepping failed"
  before "True gmin stepping completed", and model_fit's log check took any line with "fail" for an
  error. Fix: a failed stepping counts when a later stepping in the same run of messages completes
  (tests); the next CI run gave 0.841 there.
- **CI took 40 min, then 33 min** (8 cores; 199 and 196 CPU-minutes of ngspice), over the 30 min
  aim: the five marches hold five cores for 20 to 25 minutes, so the other benches share three, and
  the model fault adds model_fit at five corners after them. The replica configuration now runs on
  two cores beside the macro's: 29.9 min and 187.2 CPU-minutes (run C), then 32.4 min and 200.1
  (run D, with the offset bench's bisection tests among the project's tests), and 31.7 min and
  196.8 with the project's tests at a lower priority (run E). Not mended.

## Sense-amplifier offset: the SAE edge and more draws

Figures here are at tt (transistors; the replica column from its extraction where it fires SAE),
2026-12-26 from 09:05 UTC; the recorded commands are `make sa-offset-edge` and `make
sa-offset-spread`, the rest one-off runs.

- **The offset row's bench fired SAE from a buffer, the core from the replica column.** The
  bench's source and two-inverter buffer give an 80 ps SAE rise; the replica column, whose detector
  is SAE's driver, gives 150 ps at code 4 (replica_codes at tt, read off its waveform in a one-off
  script). sa_offset's 160-cycle ramp with the
  replica column firing SAE took 98 s of CPU a sample, about 49 CPU-minutes for the row's 30
  samples (one nominal run). Fix: benches/sa_offset_replica.sp finds the offset by bisection, one
  read cycle from the operating point a trial (9 s a sample), with the replica column firing SAE
  (sae_rise_ps 142 to 153 ps over the samples at tt); make sa-offset-edge runs it beside a twin with sa_offset's
  buffer (tools/gen_sa_edge.py), the amplifier first in both decks so that both draw its mismatch
  alike. On that draw the two gave 16.05 and 16.45 mV of sigma, sample by sample within 3.0 mV
  (mean +0.30 mV, sd 0.94 mV): the edge does not move the offset, and the row's bench keeps its
  buffer. On the row's own draw, a bisection deck with the buffer (one-off, the row's device order)
  matched the ramp to 0.98 mV rms a sample (10.47 against 9.87 mV of sigma).
- **While writing the bisection, its comparisons redirected output.** In ngspice's control
  language `if q > half` writes to a file named half; the first version bisected on nonsense.
  Fix: `gt` and `lt`, and the vectors kept between trials made before the first analysis, since a
  vector made after one lives in that analysis's plot.
- **The row's draw is low: the amplifier is at its limit, not under it.** The row's bench on 120
  samples of its seed gives 11.20 mV (its first 30, the row's, 9.87 mV; the other 90, 11.63 mV),
  and sa_offset_replica on 120 samples (the amplifier first, another draw) 12.78 mV (its first 30,
  16.05 mV; the other 90, 11.41 mV); 12.02 mV over the 240, against 12 mV. A 10 mV threshold shift planted on one input
  device moves the offset by 9.9 mV, on one latch nfet by 10.9 mV (nominal runs, one-off): the
  StrongARM's inputs at VDD leave its input pair at a large overdrive, so the latch pair's mismatch
  reaches the input about one to one, and the two pairs share the offset. One-off runs on one
  draw of 30 (12.51 mV as the product) gave 11.94 mV with 1.0 um reset pfets, 11.65 mV with 2.5 um
  latch nfets and 11.81 mV with a 2.5 um input pair, each with more charge on the amplifier's
  nodes every read; a 0.42 x 1.0 um tail took the latch's share from 1.08 to 0.78 for 5 times the
  resolve time (810 against 163 ps at 10 mV). Halving the variance needs about twice the area of
  both pairs, some 0.6 pJ a read more (an estimate from the amplifiers' share) against 0.08 pJ
  under the 6 pJ row (energy_split at tt: sense amplifiers 2.25 pJ of 5.89). Not mended (signoff/pending, sa_offset.spread).

## The drawn column, later

- **Magic lists the extraction's capacitors in another order each time it runs** (the same
  values on the same nets: two extractions of one layout, compared as sets), and ngspice numbers
  nodes and orders its matrix by the netlist: split_sweep's least step at ss_cold was 40.1, 34.4
  and 37.8 mV in three CI runs of the same circuits (A, B and C, 2026-12-26). Fix:
  tools/merge_parallel.py writes the capacitors in one order (by their nets, then value) and
  renames them; two extractions now give the same file (tests).
- **The rows' substrate tap strip was tied to VSS only through the substrate.** Its metal joined
  the held-off rows' VSS bars, and with all 16 rows replica cells there were none. Fix: three
  metal 3 bars from the VSS line to the strip (rows 0, 7 and 14); DRC 0 and LVS match (`signoff run
  signoff/replica.toml --only drc,lvs`), area unchanged.
- **Planted faults applied with fuzz after comment edits** (precharge_gate_on_wen after the
  equaliser's comment, then bank_bits_reversed and group_rows_slip after edits to the generator and
  the script): signoff applies them with patch, which took them, but not as written. Fix: each
  patch made again against the files as they are; `git apply --check` takes all three.
- **make crossings ran replica_codes on signoff/nutick.toml**, which no longer holds it. Fix: a
  scratch configuration on signoff/replica.toml for it.
- **The kit's res and cap corners left the extraction as it was**: Magic writes plain capacitors,
  so the passives crossings gave ss_cold's and ff_hot's figures to the digit on the drawn column
  too (replica_codes, 2026-12-26). Fix: make crossings also runs them on copies of the project with
  every wire capacitance scaled (tools/scale_caps.py, tests). First scaling only the drawn column
  put code 0 at 101.9 mV at x_ff_hot_rc_high (wires x 1.15), since the data bitlines' estimate
  stayed light; with every wire scaled it is 90.9 mV, still over the 90 mV row (signoff/pending,
  crossings.wires_high_code0).
- **At x_ff_hot_lv the least step was 24.0 mV** (split_sweep, code 0 to 1, make crossings on the
  extraction), under the 25 mV held at ss_cold and fs_cold. Not mended (signoff/pending,
  crossings.ff_hot_lv_step).
- **The data bitlines' wire estimate took RBL's run as 35.4 um long**, the rows' span, where its
  metal 2 runs 34.47 um: 0.166 fF/um and 7.2 fF in place of 0.170 fF/um and 7.36 fF. Fix: 7.36 fF
  (tools/gen_array.py), and `make layout` prints the extracted nets with tools/net_caps.py (tests).

## The isolated sense amplifier (inputs frozen at SAE)

Not in the landed cell (see "The isolated amplifier not kept in this landing" below): the open
items this section names (sa.resolve_ss_cold, sa.energy, sa.cin_bl) stood in signoff/pending while
the amplifier was in the macro, and now stand under sense.decision_frozen.

nutick_sa with an isolation pfet in each input (gate SAE) and its tail and reset fired from SAE
through two inverters (SAED), on the reworked sa_offset bench (a floating data column as in the
core: 16 cells with their wordlines low, the column I/O, the 7.36 fF wire; the difference set
through pfet switches that open 0.35 ns before SAE; the offset found by bisection). Every figure in
this section is from the schematic at nominal unless it says samples: one-off runs of sa_offset's
deck by hand with the kit's models at tt and ss_cold (2026-12-26 17:35-18:30 UTC) unless a signoff
command is named.

- **The floating gates collapse with the tail.** First cut (0.42 um isolation, the 2.0/0.5 um pair,
  2 um latch nfets, 1.6 um tail): when the tail falls, the input pair's gate-source capacitance
  pulls BLI and BLBI from ~1.97 V to ~0.85 V at tt, as far as the channels' charge lets them, so
  the pair works ~0.1-0.3 V over threshold: 10 mV resolved in 488 ps at tt (the old amplifier 145 ps
  on the same deck) and 168 fJ a decision against 99. Fix: a 4.0/0.25 um pair (W/L 16 on the same
  area), 1 um latch nfets, a faster SAEB/SAED chain: 235 ps at tt, 9.6 mV sigma over 30 samples.
- **A MOS capacitor on each floating gate** (nfet gate, 1.0 or 2.0 x 0.5 um to VSS, always in
  inversion so that its threshold mismatch cancels) holds the gates up (to 1.13 and 1.30 V) and
  decided 10 mV in 227 and 212 ps, but put 7.7 and 11.6 fF on each bitline (the budget of C_BL is
  13-17 fF with ~4 fF of amplifier) and more energy (180 fJ). Not kept.
- **The output latch's state moved the offset at ss_cold.** With 0.3 um latch pfets and 0.5 um
  output inverter pfets, the offset at ss_cold was +4.8 mV with Q held 0 and -6.8 mV with Q held 1
  (the slow common dip of SN and RN meets the output inverters' loads, which the NOR latch's state
  sets; the old amplifier showed -8 mV at ss_cold from its operating point on the same deck). Fix:
  0.15 um latch pfets (faster regeneration) and 0.42/0.3 um output pfets: +0.9/-1.5 mV; at +0.2 mV
  the losing side's output stays under 13 mV at tt, ss_cold, ff_hot and sf_hot (no glitch).
- **0.15 um latch nfets** (faster) gave 14.0 mV sigma over 30 samples against 9.6 at 0.3 um: their
  mismatch is most of the offset (a 10 mV shift on a latch nfet's gate moves it 4.1 mV, on an input
  device's 9.1 mV). 1.5 um latch nfets: 8.4 mV; a 5.0 um pair in place of 4.0: 8.9 mV for more
  energy. Kept: 1.5 x 0.3 um.
- **The reset on SAE itself** (as before) turned the reset pfets on at SAE's fall while SAED still
  held the tail on: +23 fJ a decision. Kept on SAED.
- **The planted weak amplifier can not be an input device's width any more.** On floating gates the
  pair's current follows the charge its gates hold, not its width: XMN1 at 3.0, 1.0, 0.6 and 0.42
  um (0.42 um isolation) gave +1.4, -19.5, +11.2 and +7.2 mV, on the final cell 2.0 and 1.0 um -26
  and -33 mV. Fix: the BL side's isolation pfet narrowed, whose coupling from SAE lifts BLI less:
  0.60, 0.55, 0.50 um gave +51, +63, +74 mV; 0.52 um +69.6 mV (`signoff sim signoff/nutick.toml
  sa_offset_weak --corner tt --samples 0 --out build/signoff/weak_off`, 18:31 UTC).
- **The bench's own first cut misled.** With the old buffer (SAE 10-90 % in 55 ps) the isolation's
  timing and the chain's delay were not those of the core, whose replica detector gives 142-153 ps;
  the buffer is now sized for ~140 ps. The energy window of the first cycle from the operating
  point took in Q's first change (the output latch starts at 0): the energy is now read on the
  second cycle. A bitline pin's capacitance from a rising step (the line above VDD) read 2.1 fF on
  the old amplifier, 3.6 fF from a falling one as a read moves the line: it is now read on BLB's
  -50 mV step.
- **The held split is not the lines' split at SAE's 50 % point** (not met; signoff/pending,
  sa.isolation_split). In the read trial (BL falling ~5 mV/ps, SAE's 140 ps edge) the split held
  when SAED reaches VDD/2 is 35 mV under the lines' split at SAE's 50 % point at tt, 160 mV at
  ss_cold (`signoff sim ... sa_offset --corner tt` and `ss_cold`, `--samples 0`, 18:29 UTC). Each
  pfet lags BLI behind BL by its resistance, and turns off at SAE = line - |Vth|: 72 % of the swing
  at tt, but ~37 % at ss_cold, where |Vth| nears 1.0 V of 1.62. 0.42, 0.84, 1.26 and 2.5 um gave
  -45, -35, -26 and -5 mV at tt and -166, -158, -151 and -130 at ss_cold; low-threshold pfets
  (pfet_01v8_lvt, 1.26 or 0.84 x 0.35 um) +24/-56 and +4/-92 mV (tt/ss_cold) for 3.7 and 2.5 fF of
  SAE load each. The gates' split when SN and RN part by VDD/2 (the macro's figure as planned) is
  not the held split either: the channels' charge comes out of the floating gates once the tail
  fires, so that split shrinks (53 to 16 mV in one read) or grows (10 to 50 mV on a held 10 mV) with
  the latch, whatever the lines did.
- **Where it stands** (`signoff sim signoff/nutick.toml sa_offset --corner tt --samples 240 -j 3
  --out build/signoff/sa_spread`, 2026-12-26 18:34-18:49 UTC, schematic): sigma 7.31 mV on 240
  samples at tt, 5.56 mV on their first 30 (the row's draw), under the 10.8 mV of the plan. The 30
  samples of the one-off runs that chose the sizes (another random stream: signoff's runs set
  ngbehavior=hsa) gave 8.65 mV on the same cell: they ranked the candidates, and only signoff's
  draw is quoted. Nominal, `--samples 0`, 18:49 UTC: 10 mV resolved in 234 ps at tt, 359 at
  ss_cold (not met, signoff/pending sa.resolve_ss_cold), 186 at ff_hot, 289 at sf_hot, every
  corner deciding; the amplifier's supply energy per decision 123.1 fJ at tt and 3.64 fF on SAE,
  against 98.3 fJ and 4.16 fF for the amplifier it replaces on the same deck (not met,
  signoff/pending sa.energy); a bitline pin 6.9 fF against 3.6 (signoff/pending sa.cin_bl).
- **Offset margin traded for energy, too far** (`signoff sim signoff/nutick.toml sa_offset --corner
  tt --samples 240 -j 3 --out build/signoff/sa_spread_b`, 2026-12-26 18:58-19:11 UTC, schematic):
  1.0 um latch nfets and a 3.0 x 0.25 um input pair took the amplifier's energy per decision from
  123.1 to 110.1 fJ at tt (nominal) and sped it (10 mV at ss_cold in 340 ps, one-off run), but the
  sigma rose from 7.31 to 10.05 mV on 240 samples (7.86 on the first 30), under 10.8 mV by too
  little; two of the 240 misread the read trial's 46 mV. Fix: 1.25 um latch nfets with the 3.0 um
  pair (below).
- **Where it stands, final sizes** (1.25 um latch nfets, 3.0 x 0.25 um pair): sigma 9.00 mV on 240
  samples at tt, 6.91 mV on the first 30 (`signoff sim signoff/nutick.toml sa_offset --corner tt
  --samples 240 -j 3 --out build/signoff/sa_spread_c`, 2026-12-26 19:12-19:26 UTC, schematic), no
  sample misreading the read trial. Nominal (`--samples 0`, 19:27 UTC): 10 mV in 229 ps at tt, 342
  at ss_cold, 186 at ff_hot, 281 at sf_hot; 111.2 fJ a decision at tt and 3.64 fF on SAE; a
  bitline pin 5.96 fF. The planted weak copy had to move to 0.57 um (0.52 um gave +83.2 mV on
  these sizes): +69.1 mV at tt. The entries above with 7.31 mV stand for the 1.5 um / 4.0 um sizes.

## The SAE latch and the replica wordline's cut

Runs: replica_codes at tt on the schematic (`signoff sim signoff/replica.toml replica_codes --corner
tt --schematic`) or on the drawn column's extraction where said, 2026-12-26 from 17:40 UTC. The
one-stage inverter detector that the latch replaces: code 0 at 339 ps from RDACC on the schematic
(444 ps drawn), least step 10.9 ps (12.7 drawn), SAE 10-90 % in 199 ps at code 15 (257 drawn), RBL
down to -241 mV (-211 drawn).

- **A NAND detector, a NAND latch and the 18 um SAE driver as a chain** (drawn, tt): code 0 at
  495 ps, 403 ps at ff_hot, SAE 10-90 % 86 ps, RBL down to -204 mV; no read energy saved (the whole
  replica bench's supply at code 4, 5.28 pJ a cycle against 4.71). Causes: the chain's 65-90 ps
  from RBL's trip to SAE is bitline time, and with the trip set near 0.4 V (a trip near VDD gives a
  third of the step, the bank's groups reaching RBL through their switches only as the fall goes
  on) RBL reaches 0 V at code 0 before RWL falls; the a21o_4 that bought back the advance and the
  RWLEN and RWL pull-downs fighting their drivers cost more than RBL's shorter swing saves. A
  latch fed back on SAE did not sharpen it (235-250 ps); charge compensation on RBL lifted the dip
  by 10-30 mV; cutting the replica cells' pull-downs in place of RWL made it -367 mV (the q nodes
  float). None kept.
- **A light detector node and two inverters to a sharp SAE** (schematic, tt): a 6 um detector pfet
  on node X and a 24 um SAE driver gave SAE 10-90 % in 65 ps but code 0 at 430 ps and RBL down to
  -209 mV (X rose slowly on its 6 um pfet, so the trip came with RBL near 0 V); an 18 um detector
  pfet with a 2 um nfet, SAE 10-90 % in 59 ps and RBL down to only -57 mV, but code 0 at 417 ps
  and a least step of 8.6 ps. Cause: two more stages are ~50 ps of bitline time at code 0 (about
  200 mV of split at tt), more than the replica wordline's advance can take back. Not kept.
- **SAE pulling RWLEN and RWL down directly** (2 and 4 um nfets on SAE, the latch in place): RBL
  down to -143 mV on the schematic (-117 with 8 um on RWL), and drawn -112 mV at tt, -122 at
  ss_cold, -71 at ff_hot (`signoff run -j 2 signoff/replica.toml`, 2026-12-26 19:38-19:47 UTC);
  but code 0 came at 490 ps drawn against 444: the pull-downs start as SAE leaves 0 V and slow the
  very fall that times SAE, and RWL carries their drains. Gated from not-DETN instead, they came
  too late to help (-201 mV, code 0 at 355 ps on the schematic). Fix: removed; the latch alone
  costs nothing at code 0 (339.2 against 339.1 ps, schematic), and RBL's undershoot stays open
  (signoff/pending, replica:spec:rbl_min_mv).
- **The latch alone, drawn, broke the model** (`signoff run -j 2 signoff/replica.toml`, 2026-12-26
  20:06-20:15 UTC: DRC 0, LVS match, code 0 at 445.2 ps at tt against 444, RBL down to -209 mV):
  model_fit's detector sweep (benches/model/irbl.sp and det.sp, a DC sweep of RBL) found two
  crossings of VDD/2, the latch holding whichever state the sweep came from; swept down from VDD
  with SAE set low, as an access goes, it found one, but at the latch's snap rather than the
  detector's own threshold, and the model then missed the transistors by 18 % at code 8 at tt
  (split_error_ratio 1.198 against 0.916 without the latch, model_fit at tt, 20:39 UTC). Holding
  the latch open for the sweep needs its inner node DETN by name, which the extraction calls
  col.DETN. Fix: not kept for now; the one-stage detector is back (netlist and drawing as before),
  and the latch waits for a model of a latched detector (signoff/pending, replica.sae_latch).

## Read energy with the isolated amplifier

- **6.12 pJ a read at tt**, over the 6 pJ row (march at tt with the 3.0 x 0.25 um input pair and
  the latched detector, `signoff run signoff/nutick.toml` in the working tree, 2026-12-26 from
  20:05 UTC, stopped once the figure was in). Cause: once the tail fires, the floating gates BLI
  and BLBI fall with it by ~1 V (to 0.83-0.92 V at tt in that run) and the bitlines pay their charge
  back when SAE falls and the isolation reconnects them, ~7 fF on each of 32 gates; the amplifier's
  own supply adds ~11 fJ a decision over the amplifier it replaces (sa_offset, 19:27 UTC). Fix: the
  input pair at 2.0 x 0.25 um (gate area 0.50 um^2 against 0.75), and the replica wordline
  driver's first nfet at 6 um (4.5) for a larger advance, which takes back the code-0 split that
  the lighter bitline would add (sf_hot gave 88.0 mV against the 90 mV row in that run).

## split_sweep's convergence

- **The default reltol (1e-3) moved the steps by a few mV with the netlist's order** (design review
  W3): each node is solved to reltol of its voltage, ~1.7 mV on a bitline near VDD, and a split is
  a difference of two. Two capacitor orders of the extraction (`tools/merge_parallel.py` and its
  `--reverse`), split_sweep at ss_cold on the previous sense path (2026-12-26 17:34-18:40 UTC):
  reltol 3e-4 left every split within 6.5 mV and every step within 4.7 mV of the other order (least
  step 39.58 against 38.78 mV), reltol 1e-4 within 0.89 and 1.16 mV (0.25 mV up to code 8; least
  step 39.05 against 39.00 mV), at 1239 and 1073 s of CPU against about 400 s at 1e-3. A largest
  step of 5 ps on top of 1e-4 had run 41 CPU-minutes unfinished when it was stopped. Fix: reltol
  1e-4 in the bench; split_sweep runs in CI only where its row holds (ss_cold, fs_cold), and the
  march, which reads the calibration's code-0 reads, holds code 0 at every corner.
- **CI time: no cheaper march settings found.** The march at tt with a 3 ns largest step took 1501 s
  of CPU against 1508 s with 1 ns, the same figures; with device bypass 1579 s, the split and
  energy moved by 0.2 mV and 3.6 fJ (2026-12-26 18:20-19:07 UTC, previous sense path, side by
  side). Bypass took a quarter off replica_codes (76 against 102 s) with the delays within 0.05 ps,
  but not off the march. The march keeps its settings.

## The isolated amplifier not kept in this landing

- **The isolated amplifier with its 2.0 x 0.25 um pair, in CI on a clean clone** (2026-12-26 from
  21:08 UTC, stopped once these were in): the split model missed its bar at ss_cold
  (split_error_ratio 1.227 against 1.0) and model_fit stopped at fs_cold ("capacitance table:
  charge does not grow with voltage"; its block benches on the floating-gate amplifier), at tt,
  ff_hot and sf_hot 0.956, 0.949 and 0.892; its 30-sample offset draw 9.0 mV. With the 3.0 um pair
  read energy at tt was 6.12 pJ, over the 6 pJ row (above). Cause: the model's block benches and
  the read energy were not yet made to follow the floating-gate amplifier, and there was no time
  left in the session to mend them and rerun the corners. Fix: the landing keeps the sense path of
  the last landing; the isolated amplifier, its offset bench on a floating data column, the weak
  copy on its isolation pfet, the decision figures of the march and split_sweep, split_sweep at
  reltol 1e-4 and the replica latch stand in the history before the commit that went back (branch
  sense-frozen), with every figure above.

## The kit's cells with their layout parasitics

Figures here are `signoff sim signoff/nutick.toml BENCH` runs on the drawn column's extraction
(2026-12-27), with every kit cell of nutick_ctrl and the benches' input buffers simulated from the
extraction of the kit's own layout, unless they name model_fit's core deck run directly (the whole
macro read at codes 0 to 4, the same netlists, one run a corner) or the control alone (nutick_ctrl
with each kit cell on a supply of its own, a one-off deck at tt).

- **nutick_ctrl's kit cells reached every bench from the kit's plain netlists**, which have no
  junction areas and no wiring, while the a21o and inverter that make RWLEN sat in the drawn
  column's extraction: the wordline ran about 30 ps faster against the replica wordline than on
  silicon, and the control's own charge was missing from read energy. A [[cell]] entry with
  `parasitics = "c"` for each kit cell did not reach them while nutick_ctrl itself was a listed
  cell (a listed parent hides its children's layout: its schematic brought the kit's netlists
  along). Fix: nutick_ctrl is a level above its kit cells, included by the decks like nutick_core,
  and each kit cell is listed with its layout's parasitics. Recorded before any mend (from 07:02
  UTC): the split at the calibrated code 89.9 mV at fs_cold (march; 118.5 to 161.4 mV elsewhere),
  the least step 7.9 mV at ss_cold and 9.3 mV at fs_cold (split_sweep, code 0 to 1; code 0 at -5.3
  to 12.4 mV), read energy 6.388 pJ at tt (march), access 2.959 ns at ss_cold; energy_split at tt
  put the control at 1.411 pJ a read (0.955 before). The model against the whole macro's split
  (model_fit's new core deck, below) was within its bar there: 0.874 at tt, 0.972 at ss_cold,
  0.873 at ff_hot, 0.720 at sf_hot, 0.825 at fs_cold.
- **The model was held to a slice of the sense path, not to the macro.** Its slice drove RDACC
  from a buffer, and its code-0 split ran 9 to 16 mV under the whole macro's even with the kit's
  plain netlists. Fix: model_fit's core deck reads the whole macro (nutick_core with its control)
  at codes 0, 8 and 15 from a CLK rise; the model's wordline edges and t0 come from it and its
  least column's split is the transistors' figure; the zero-input amplifier's integration time
  comes from the kickback deck, which now runs until SAE is past 90 %.
- **A weaker replica wordline driver moved code 0 little, or moved every code.** With the
  parasitics the advance was 165.6 ps at tt (core deck). The driver's first nfet at 1.5 um in
  place of 4.5 took 3.6 ps off it (code 0 0.5 mV, code 4 170 mV); its second pfet at 6 um in place
  of 9 took 10 ps off and lifted code 4 to 263 mV (core deck at tt): RWL's slope sets how fast
  the replica cells reach their current. Neither was kept alone.
- **Read energy at tt stayed over 6 pJ after the race was mended** (attempt 1). The enable moved
  into the high predecoder (a NAND3 with WLEN on each of the four groups, NOR2 row gates), which
  ended the enable line to all 16 rows' gates (~115 fF a read): the advance came to 139.8 ps at tt,
  code 0 to 25 to 76 mV over the corners and the first step to 28 to 47 mV (core deck). With the
  control's clock buffer at clkbuf_2, PCH_N's at buf_4 and the delay lines on clock delay buffers,
  energy_split at tt gave 6.085 pJ (control 1.229, row decoder 0.662) and the march 6.117 pJ.
- **An amplifier without the XB and XBB reset devices loaded its bitlines** (attempt 2, not kept).
  Both nodes then sit at VDD less a threshold (1.073 V at tt) while SAE is low, equal after either
  decision, and the read took 0.22 pJ less (energy_split 5.865 pJ, march 5.892 pJ at tt, offset
  10.17 mV on the row's 30 samples against 9.87), but with XB low the input pair is inverted: its
  bitline pin rose from ~4 to 11.4 fF (sa_offset_replica's cin_bl_ff, over the test's 10 fF), and
  the march's split at tt fell from 245 to 185 mV. Cause: the reset to VDD holds the input pair at
  its threshold. Fix: the amplifier keeps its four reset devices.
- **Small levers that did not pay** (control alone at tt unless said): PCH_N from a buf_2 (30 fJ
  less, but PCH_N off 744 ps after CLK, after CLKD); a clkbuf_1 on CLKB (6 fJ, 135 ps more
  access); a dlclkp_1 clock gate (4 fJ); PCH_N = CLK | WLEN (a new race of SAE's reset against the
  read access) and CLK | RDACC | WLEN through an or3 (precharge 0.13 ns later at tt, 0.26 ns at
  ss_cold); a faster RWL cut (407 ps after SAE in place of 450: RBL reaches its least, -0.1 V,
  either way); a starved-inverter delay line (the long devices' channels held each stage's charge:
  24 ps a stage with L = 8 um); the enabled predecoder's EN nfet at 1.5 um (WL 17 ps later at tt,
  the first step 24.5 mV at fs_cold even with a 7.5 um RWL pfet); shared diffusions at XB and XBB
  in the amplifier (4.9 fJ less an amplifier, offset 10.67 mV on the row's 30 samples).
- **Kept: the enabled predecoder, a leaner control and lighter enable loads** (attempt 3). On top
  of attempt 1: the RC latches are four transmission-gate latches of nutick_ctrl's own with one
  shared clock inverter (0.10 pJ a cycle less than four kit dlxtn_1), CLKD comes from one
  clkdlybuf4s50_1 (in place of a clkdlybuf4s25_1 and two buf_1; CLKD about 80 ps later at tt),
  PCH_N from one or2_4 (in place of an or2_1 and a buf_4), the enabled predecoder's EN pfet is
  0.84 um (WLEN's load from ~18 to ~16 fF, copied on RWLEN), and the column precharge devices are
  0.5 um with a 0.42 um equaliser. `make test` on this design (run F, 2026-12-27 from 10:43 UTC):
  SIGNOFF PASS on both configurations; read energy 5.914 pJ at tt; the split at the calibrated code
  192.7 mV at fs_cold; the least step 39.8 mV at ss_cold and 26.0 mV at fs_cold; code 0 at 38.7 to
  84.9 mV; model_split_error 0.955 at tt (the model 14 % above the macro at code 8); access 3.281 ns
  at ss_cold and 2.006 ns at tt. energy_split at tt: 5.886 pJ (control 1.040, row decoder 0.660).

## The model's reference read

Figures here are model_fit runs (`signoff sim signoff/nutick.toml model_fit`) on the circuits of
run F, 2026-12-27: model_split_error's ratio at tt, ss_cold, ff_hot, sf_hot and fs_cold in turn.

- **The model was fitted to, and held against, a read that no read in use repeats.** The core deck
  read each code once, as the first access after the start: the control's registers, the RC latches
  and the amplifiers' output latches began it as the operating point left them, and the model took
  t0 and its wordline edges from that read and was held against it. Read after an access at 100 MHz,
  as every read in use follows one (rows 1, 0 and 1 at each code, the last two measured; 15:52 UTC),
  the macro's code-0 split is 56.0, 44.6, 67.9, 75.1 and 31.1 mV where the first read gave 63, 37,
  75, 67 and 25 mV (run F). Recorded before any mend, run F's model figures against those reads (the
  ratio computed from the two runs' printed splits): 1.17 (code 8), 1.06 (code 0, 34 against 44.6
  mV), 1.06 (code 8), 1.11 (code 0, 64 against 75.1 mV) and 0.81. Fix: the core deck reads after an
  access and the transistors' figure is the least column of the worse row read.
- **The model's timing from the reads in use left code 8 outside the bar** (attempt 1, 15:52 UTC).
  With t0 and the edges from the reads at code 0, code 0 agreed within 4.4 mV at every corner, but
  code 8 ran 13 to 17 % high: 1.148 (662.2 against 564.9 mV at tt), 0.930, 1.020, 1.017 and 0.853.
  The model's SAE at code 8 came 13.6 ps after the macro's at tt, and its code-0 event (SAE
  from RWL's 50 % rise) about 7 ps before.
- **RBL's coupling to the groups not joined was left out of C_RBL** (attempt 2, kept). The
  capacitance deck drove every group node with RBL, so the coupling between them (the drawn bank's)
  carried no charge; in a read a group not joined floats at VDD and loads RBL through it. With those
  groups floating in the deck, C_RBL0 is 81.5 fF at tt against 69.7, and each group's join takes its
  own coupling off again: 0.749, 0.609, 0.587, 0.636 and 0.412 (attempt 1's stored outputs with the
  capacitance deck rerun, 16:05 UTC), the model's SAE at code 8 6.7 ps after the macro's at tt.
- **The kickback came from an amplifier's first read too** (attempt 3, kept). The kickback deck's
  amplifiers started from the operating point; read after an access, BLB gives 0.164 fC by SAE's
  50 % rise at tt, code 8, against 0.117, and BL 0.012 against 0.055 (BL at half VDD); at ss_cold
  and fs_cold BLB is pushed up more (-0.199 against -0.060 fC at ss_cold), which lifts the model
  at code 8 there. Run G (from 16:12 UTC): 0.684, 0.694, 0.555, 0.600 and 0.537, code 8 setting
  each, the model 8 to 10 % above the macro at code 8 (signoff/pending, model.code8_margin).
- **The floating groups started where leakage put them** (attempts 2 and 3). Held only by their
  1 Tohm probes, the groups not joined settled at the operating point at 0.88 V at tt and about
  0.1 V at ss_cold (1.974 V at ff_hot), not at VDD as after a precharge. Fix: .ic starts every
  group node at VDD; at ss_cold they then fall about 50 mV over RBL's whole swing. Run H (from
  18:31 UTC): 0.686, 0.695, 0.555, 0.605 and 0.539.
- **The core deck's time step.** At tt the largest step of 20, 10 and 5 ps gave 560.0, 564.9 and
  565.8 mV at code 8 (56.0, 56.0 and 56.4 mV at code 0), in 7.7, 10.3 and 14.5 minutes three side
  by side: 10 ps is kept.
