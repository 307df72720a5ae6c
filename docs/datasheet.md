# Nutick datasheet

16 x 16 self-timed 6T SRAM macro on SKY130 (nfet_01v8, pfet_01v8): 15 user words of 16 bits and one
calibration row, a replica-bitline sense-enable timed by a 4-bit code that the macro calibrates
itself at power-on and on request. One supply of 1.62 to 1.98 V; -40 to 125 C; 100 MHz.

Status: the replica column is drawn (layout/nutick_replica.tcl) and simulated from its extraction
(capacitance); the kit's standard cells of the control and of the benches' input buffers are
simulated from the extraction of the kit's own layouts; every other block is simulated from its
schematic, in ngspice 45. Each figure names
the run that made it and says which. Only a `signoff` verdict of SIGNOFF PASS is signed off; the
open items are in `signoff/pending`.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | 100 MHz, 50 % duty: an access in the high phase, precharge in the low phase |
| RST_N | in | reset, active low, asynchronous at the pin; synchronised inside, acts at a CLK fall; starts a calibration when released |
| RECAL | in | a rising edge while READY is high starts a calibration |
| CE, WE | in | request: CE = 1 reads (WE = 0) or writes (WE = 1) at the first CLK rise at which READY is high |
| A[3:0] | in | word address; row 15 is the calibration row |
| D[15:0] | in | write data; hold D during reads: read energy is given with D unchanged in the read cycle; D switching in a read cycle charges the data registers' inputs and is not included |
| Q[15:0] | out | read data, held until the next read; rated with 10 fF each |
| READY | out | high once a calibration has ended; requests are taken only while it is high |
| CAL_FAIL | out | no code read clean, or first clean + 4 > 15; CODE is then 15 |
| CODE[3:0] | out | the replica code in use: first clean + 4 |
| VDD, VSS | supply | one supply |

The host holds a request (CE, WE, A, D) from the CLK fall before the rise that takes it to the CLK
fall after (set-up and hold to the rise as in flow/nutick_cal.sdc). A calibration writes row 15:
data kept there does not survive a reset or a RECAL; rows 0 to 14 are never touched by one.

## Operation

A CLK rise registers the request. On a read, the wordline and the replica wordline enables rise
together; the replica wordline skips the enabled predecoder and the NOR2 of a row and has stronger
stages of its own (nutick_rwldrv), so it rises ahead of the wordline (by 134 ps at tt, 105 to 190 ps
over the corners: model_fit's core deck, the whole macro in reads in use, in run H below), which
takes away the detector's own delay. The replica bitline, a data column's length with 16 replica
cells on it and a bank of 0 to 15 identical slices (each 44 of the bitcell's access devices behind a
transmission gate) that the code joins, falls to the detector's trip, which raises SAE. SAE fires
the 16 StrongARM sense amplifiers, cuts both wordlines and stays high until the CLK fall, when the
precharge restores the bitlines while the output latches hold Q. On a write, the column drivers pull
one bitline of each column low while the wordline is high.

Calibration: at reset or a RECAL edge READY falls; for code 0 to 15 the logic writes 0x5555 to row
15, reads it, writes 0xAAAA, reads it; the first code at which both read clean is first clean, and
CODE = first clean + 4 (four codes of guard). It takes at most 68 cycles.

## The replica column, drawn

`layout/nutick_replica.tcl` draws nutick_replica in Magic (`make layout`, into build/layout; the
GDS is not committed) from the kit's generated devices (`magic::gencell`) and the kit's standard
cells, with straight runs of metal 1 to 3 of its own:

![the drawn replica column](replica_layout.png)

(`$PYTHON_EXE tools/plot_layout.py build/layout/nutick_replica.gds docs/replica_layout.png`: wells,
diffusion, poly, li and metals 1 to 3 of the top cell.)

- **Column** (right): RBL is a metal 2 line along 16 rows at 2.2 um, the pitch taken for a
  logic-rule drawing of nutick_bitcell (an estimate; no bitcell is drawn), so RBL runs a data
  column's length; each row is a replica cell (access device on RWL, pull-down with its gate at
  VDD, the second access device for RWL's load). Below it, at the end of RBL that faces the sense
  amplifiers' row: RBL's precharge, the detector and SAE driver (18 um as 12 pfets of 1.5 um, and
  its 0.84 um nfet), and the kit's inv_1 and a21o_1 that cut RWL.
- **Load bank** (left): 17 identical slices up RBL at 3.0 um, all in one orientation: a dummy at
  each end, then group 0 (1 slice), 1 (2), 2 (4) and 3 (8). A slice is the unit (44 fingers of the
  bitcell's access device, 0.42/0.50 um, drains on the group node by metal 3 over the unit), the
  transmission gate to RBL and the group node's precharge; a group's node strap (metal 2) runs its
  slices' length and no more. The switch drivers are the kit's inv_2, inv_4, inv_8 and inv_16, two a
  group, in one cell row below the bank; their gate lines run up over the units in metal 2.
- **Ports** VDD, VSS, PCH_N, RDACC, RWL, RCR0 to RCR3, RWLEN and SAE are labelled on metal in the
  top cell along its bottom edge.

signoff/replica.toml (kind analog) holds it: DRC (Magic's full rules and the kit's KLayout deck),
LVS (Magic and netgen against cells/nutick_replica.spice), the extraction (capacitance) and the row
replica_bad_codes on bench replica_codes; its figures are in the CI run below. `make layout` also
writes Magic's extraction of the flattened top cell the way signoff extracts it, and
tools/merge_parallel.py writes each set of parallel fingers as one instance with their junctions
summed (991 transistors become 86 instances) and the capacitors in one order (Magic lists them in
another order on each run, which moved split_sweep's figures between CI runs; Design failures). That
netlist is the one both configurations give as `extracted`, so every bench of signoff/nutick.toml
that holds the replica column simulates the drawn one (snm, sa_offset, cal_logic and cal_flow do
not hold it).

Extracted (Magic, capacitance; `make layout` prints the nets with tools/net_caps.py, 2026-12-26,
after the rows' substrate strip was tied to VSS by metal 3): area 3677.9 um^2 (58.0 x 63.5 um;
signoff's figure nutick_replica.area_um2).

| net | wire capacitance, fF | to the supplies | coupling to other nets |
|---|---|---|---|
| RBL | 33.39 | 11.17 | 22.22 (most of it to the bank's own nodes) |
| SAE (the replica's part; the core adds its 10 fF estimate across the columns) | 7.62 | 6.05 | 1.57 |
| RWL | 20.64 | 16.21 | 4.43 |
| group nodes G0, G1, G2, G3 (1, 2, 4, 8 slices) | 11.89, 22.68, 44.85, 90.18 | | 11.2 to 11.9 a slice |
| all nets | 417.35 | | |

RBL's run along the 16 rows alone, extracted the same way (build/layout/nutick_replica_rbl_run.spice),
is 5.87 fF on its 34.47 um of metal 2 (0.170 fF/um): the data bitlines' wire estimate in
nutick_array is that per um over a data bitline's 43.2 um (16 rows of 2.2 um and 8 um into the
column periphery), 7.36 fF (tools/gen_array.py; 7.2 fF, from a length taken as 35.4 um, until
2026-12-26).

## Figures

From `make test` on the circuits, configurations and benches of commit 4aab965 (2026-12-27 from
10:43 UTC on 8 cores, the command that CI runs: `signoff run` on both configurations beside the
project's own tests; run F; it ran in the working tree before that commit, whose netlists differ
from what ran in comments only): ngspice 45, the five corners of the locked limits (tt 1.8 V 27 C; ss_cold 1.62 V
-40 C; ff_hot 1.98 V 125 C; sf_hot 1.62 V 125 C; fs_cold 1.62 V -40 C). The replica column is
simulated from its extraction (capacitance), every kit standard cell (nutick_ctrl's, and the
buffers through which the benches drive the macro) from the extraction of the kit's own layout,
and every other block from its schematic; signoff calls a row "met on the schematic" while any
block it simulates is not drawn. Verdicts: SIGNOFF PASS on both configurations. Run H is the
model_fit bench alone at the five corners, on the same circuits with the model as it stands
(`signoff sim signoff/nutick.toml model_fit --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 5`,
2026-12-27 from 18:31 UTC, 9.0 minutes on 8 cores): the model's rows and figures below come from
it.

| row | worst | limit | margin | at | status |
|---|---|---|---|---|---|
| access_ns | 3.281 ns | <= 5 ns | +1.719 | ss_cold | met, extracted replica column and kit cells |
| split_mv | 192.7 mV | >= 100 mV | +92.65 | fs_cold | met, extracted replica column and kit cells |
| sa_offset_sigma_mv | 12.02 mV | <= 12 mV | -0.02 | tt, sigma of 240 samples | not met: 12.02 mV on 240 samples (9.87 mV on the row's draw of 30) |
| read_snm_mv | 413.6 mV | >= 110 mV | +303.6 | sf_hot | met on the schematic |
| march_errors | 0 bits | <= 0 bits | +0 | tt | met, extracted replica column and kit cells |
| read_energy_pj | 5.914 pJ | <= 6 pJ | +0.0863 | tt | met (D held during reads), extracted replica column and kit cells |
| model_split_error | 0.6952  | <= 1  | +0.3048 | ss_cold | met (run H), against the whole macro's reads in use, each after an access; extracted replica column and kit cells |
| split_step_mv | 26.02 mV | >= 25 mV | +1.02 | fs_cold | met, extracted replica column and kit cells |
| first_clean_code | 0  | <= 11  | +11 | tt | met, extracted replica column and kit cells |
| access_tt_stretch_ns (stretch) | 2.006 ns | <= 3 ns | +0.9937 | tt | met, extracted replica column and kit cells (stretch) |
| recal_errors | 0 bits | <= 0 bits | +0 | tt | met, extracted replica column and kit cells |
| cal_bench_failures | 0  | <= 0  | +0 | tt | met |
| cal_reset_unknowns | 0  | <= 0  | +0 | tt | met |
| cal_setup_slack_ns | 0.4862 ns | >= 0 ns | +0.4862 | tt | met |
| cal_hold_slack_ns | 0.1346 ns | >= 0 ns | +0.1346 | tt | met |
| cal_route_violations | 0  | <= 0  | +0 | tt | met |
| replica_bad_codes (signoff/replica.toml) | 0 | <= 0 | +0 | every corner | met, extracted |

(`tools/results_table.py` on run F, with the extracted blocks written where the row's benches
simulate them, the offset row's status from the 240 samples of the section below, the model's row
from run H, and replica.toml's row.)

Per corner (run F, the model's row run H; `tools/results_table.py build/signoff/nutick x --corners`):

| row | unit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| access_ns | ns | 2.006 | 3.281 | 1.560 | 2.508 | 2.487 |
| split_mv | mV | 255.7 | 297.7 | 237.6 | 263.1 | 192.7 |
| sa_offset_sigma_mv | mV | 9.87 | - | - | - | - |
| read_snm_mv | mV | 505.1 | 468.2 | 505.8 | 413.6 | 486.0 |
| march_errors | bits | 0 | 0 | 0 | 0 | 0 |
| read_energy_pj (D held during reads) | pJ | 5.914 | - | - | - | - |
| model_split_error |  | 0.686 | 0.695 | 0.555 | 0.605 | 0.539 |
| split_step_mv | mV | - | 39.79 | - | - | 26.02 |
| first_clean_code |  | 0 | 0 | 0 | 0 | 0 |
| recal_errors | bits | 0 | - | - | - | - |

Figures of run F that the specification does not hold at every corner, or that rows of the
project's own configuration hold:

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| split at code 0, least column, mV (split_sweep) | 64.8 | 52.6 | 75.9 | 83.8 | 38.6 |
| split at code 0, largest column, mV (row code0_split_mv, at most 90) | 64.9 | 52.6 | 78.2 | 84.9 | 38.7 |
| least step over codes 0 to 15, mV, and the code it starts from (split_sweep; the locked row holds ss_cold and fs_cold) | 33.4 (0) | 39.8 (14) | 29.4 (0) | 33.9 (0) | 26.0 (0) |
| split at code 4 / code 15, mV (split_sweep) | 268.7 / 1050.6 | 315.6 / 1201.1 | 252.3 / 910.1 | 278.7 / 955.1 | 203.3 / 876.6 |
| first clean code / calibrated code (march) | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 |
| read energy, pJ (march, D held during reads; the row holds tt) | 5.914 | 4.686 | 8.113 | 4.763 | 4.762 |
| sae_bad_cycles, late_bits, q_bad_reads (march; rows, at most 0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| RWL's 50 % rise ahead of WL's, ps (model_fit's core deck, reads in use at code 0, run H) | 134.4 | 190.4 | 105.3 | 161.7 | 160.0 |
| RDACC to SAE at code 0 / 4 / 15, ps (replica_codes, signoff/replica.toml, extracted) | 478.6 / 533.7 / 709.8 | 752.6 / 840.8 / 1120.7 | 395.2 / 436.7 / 570.2 | 598.1 / 670.0 / 893.8 | 565.3 / 623.2 / 801.3 |
| least increase of that delay from a code to the next, ps; bad_codes (row replica_bad_codes) | 12.8; 0 | 20.1; 0 | 9.4; 0 | 16.8; 0 | 13.9; 0 |

weak_column at tt (rows at tt): first clean code 1, code 5, errors 0, with the planted amplifier's
offset at 448.3 mV (sa_offset_weak). replica.toml: DRC 0 (Magic's full rules and the kit's KLayout
deck), LVS match, the extraction, area 3677.9 um^2. Faults, all caught in run F: in
signoff/nutick.toml `precharge_gate_on_wen` (BL's precharge pfet gated by WEN, a circuit slip the
model does not follow) must fail model_split_error, and `cal_guard_three` cal_bench_failures; in
signoff/replica.toml `bank_bits_reversed` (the replica generator wires group g's first driver to
code bit 3 - g) and `group_rows_slip` (the layout script's group table ends group 2 one slice
early) must fail LVS.

Three margins are thin: read energy at tt (0.086 pJ under 6, D held during reads), the least step
at fs_cold (1.0 mV over 25; the budget keeps 30) and code 0 at sf_hot (5.1 mV under 90), the last
two pulling the replica wordline's advance in opposite directions. The model's agreement, 0.695 of
its bar at worst (ss_cold, run H), is not within the half that the budget keeps (signoff/pending).

Time. Run F's nutick.toml spec check took 2227 s and its faults check 720 s (the model fault
reruns model_fit, now with the whole macro, at every corner), replica.toml's checks beside them on
two cores, the project's own tests (298 in pytest, 28 in the logic bench) 1683 s beside them at a
lower priority: over CI's aim of 30 minutes.

## Curves

Bitline split at SAE against the replica code, whole core on the extracted replica column and kit
cells (split_sweep, run F, at the five corners; `python3 tools/plot_split_sweep.py
build/signoff/nutick` on the run's folder):

![split against code, transistors](split_sweep.png)

The split model (lines) against the whole macro's transistors (circles: model_fit's core deck, the
least column of the worse of the two rows read) at each corner (model_fit in run H; `python3
model/plot_split.py` on the run's model_fit.json files). The model takes its replica parameters from
the extraction: model_fit's decks include the netlist that signoff gives, whose nutick_replica is
the extracted one and whose kit cells are extracted too, so C_RBL0, C_LSB, the group nodes and the
detector's stage below are the drawn column's; C_RBL0 holds RBL's coupling to the groups that are
not joined, which float at VDD in a read. Its wordline edges and t0 come from the whole macro's
reads in use at code 0, and its kickback from an amplifier read after an access: the core deck
reads rows 1, 0 and 1 at each code at 100 MHz and measures the last two, each of which follows an
access at its own code. The model also gives the first clean code on a -3 sigma cell with the worst
of 16 sense-amplifier offsets, and the read-failure probability at code 0 (model_fit.json):

![split against code, model](split_vs_code.png)

Model figures at each corner (model_fit in run H; the sense-amplifier offset sigma the model takes
is 12.02 mV, from make sa-offset-spread, not the row's 9.87 mV draw):

| corner | split error ratio (worst code) | model / transistors at code 0, 8, 15 (mV) | first clean (model) | first clean, -3 sigma cell and worst of 16 offsets | split on that cell at its calibrated code, less the worst offset (mV) | log10 P(fail), worst of 16 columns, code 0 | RWL advance (ps) | C_RBL0 / C_LSB (fF) | I_cell / I_RBL (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.686 (8) | 58 / 56 ; 623 / 565 ; 1129 / 1067 | 0 | 0 | 258 | -4.7 | 134 | 81.4 / 23.3 | 80.2 / 1283 |
| ss_cold | 0.695 (8) | 45 / 45 ; 758 / 687 ; 1309 / 1249 | 0 | 0 | 305 | -2.8 | 190 | 82.4 / 24.0 | 63.1 / 1010 |
| ff_hot | 0.555 (8) | 72 / 68 ; 529 / 488 ; 961 / 921 | 0 | 0 | 235 | -7.0 | 105 | 84.2 / 22.6 | 91.4 / 1462 |
| sf_hot | 0.605 (8) | 78 / 75 ; 583 / 535 ; 1010 / 963 | 0 | 0 | 259 | -8.6 | 162 | 82.2 / 22.5 | 54.0 / 864 |
| fs_cold | 0.539 (8) | 31 / 31 ; 486 / 450 ; 914 / 872 | 0 | 1 | 233 | -1.0 | 160 | 81.9 / 24.4 | 66.3 / 1061 |

Against the whole macro's reads in use the model is within 3.8 mV at code 0 and 6 % at code 15, and
8 to 10 % above the transistors at code 8 at every corner, which sets the ratio (0.695 at ss_cold,
0.686 at tt). At code 8 the model's SAE comes 3.7 ps (ff_hot) to 13.4 ps (ss_cold) after the
macro's, and at the macro's own SAE time the model's split is still 25 mV above it at tt (the model
evaluated at that time on run H's tables, a one-off; signoff/pending, model.code8_margin).
split_sweep in run F, whose code-0 read follows a write and which runs with a 100 ps largest step,
puts code 0 4 to 8 mV above the core deck (64.8 mV at tt against 56.0); the model is within 4.3 to
8.0 mV of split_sweep's code 0 at every corner too. The model's read-failure figure at code 0 is
that of a column read at code 0 with no guard: the calibration sets code 4. The guard of four codes
adds 204 mV at tt (split_sweep in run F: 268.7 mV at code 4 against 64.8 mV at code 0).

## Weak column (a planted test fault)

The weak-column case puts a sense amplifier with a planted input offset in column 5 of the whole
macro: tests/cases/nutick_sa_weak.spice, the product amplifier with its BL input device 0.6 um wide
in place of 2.0 um (a deliberate test bug, not part of the product; make writes the core with it
into build/weak/ with tools/gen_weak.py). The macro then calibrates through the logic and marches
rows 0 to 3 (bench weak_column; rows weak_column_first_clean_code at least 1 and weak_column_errors
at most 0, at tt). Run F:

| run | command, corner | figures |
|---|---|---|
| offset of the planted amplifier | sa_offset_weak at tt (`signoff sim signoff/nutick.toml sa_offset_weak --corner tt`) | +448.3 mV at tt, about 37 times the product amplifier's sigma of 12.0 mV (240 samples) |
| weak column, calibrated | weak_column at tt | first_clean_code 1, code 5, errors 0; the weak column's least split at SAE, signed against the expected bit: 363.4 mV on its reads of a 1, 381.5 mV on its reads of a 0 |

The model beside it (model_fit in run F, above): its first clean code on a -3 sigma cell with
the worst of 16 offsets is 0 at tt, 1 at ss_cold and fs_cold; the planted amplifier's offset lies
far outside the offsets that the model takes. The amplifier still decides long after SAE (design
review W1, X1; signoff/pending, sense.decision_frozen): on the design before this one a 0.84 um
device (+268.3 mV at tt) read clean at code 0, and with the code held at 0
(tests/cases/weak_column_code0.patch) the march read the weak column's four 1s wrong (2026-12-26;
Design failures); neither was rerun on this design.

## Sense-amplifier offset: the SAE edge and more samples

Both runs below were made on 2026-12-26, before the control's kit cells carried their layout
parasitics; the amplifier is the same now, and the row's own bench (sa_offset, which holds no kit
cell but its SAE buffer's) gives the same 9.87 mV in run F. They were not rerun on this design.

The row sa_offset_sigma_mv takes the sigma of 30 fixed-seed samples of bench sa_offset at tt: a
slow differential ramp into one amplifier whose SAE comes from a source through a two-inverter
buffer (an 80 ps rise). In the core the replica column's detector drives SAE, a 150 ps rise at
code 4. Two runs outside CI, at tt, on the drawn replica column's extraction (2026-12-26 from
09:27 UTC, the spread's two commands first run directly as the target gives them; `make
sa-offset-spread` from 11:37 UTC gave the same figures, and exits 1 because sa_offset_replica's
sigma misses the 12 mV limit, as does make sa-offset-edge's run on both decks):

| run | what | sigma of the offset |
|---|---|---|
| `make sa-offset-edge` | benches/sa_offset_replica.sp finds the offset by bisection (one read cycle a trial, the replica column at code 4 firing SAE: sae_rise_ps 142 to 153 over the samples, against 76 to 78 with the buffer), beside its twin with sa_offset's buffer in place of the replica column (tools/gen_sa_edge.py); the amplifier first in both decks, so one draw of its mismatch, 30 samples | 16.05 mV with the replica column, 16.45 mV with the buffer; sample by sample within 3.0 mV (mean +0.30, sd 0.94 mV) |
| `make sa-offset-spread` | the row's bench sa_offset on 120 samples of its seed (its first 30 are the row's draw), and sa_offset_replica on 120 | 11.20 mV (the first 30: 9.87, the other 90: 11.63); 12.78 mV (the first 30: 16.05, the other 90: 11.41); 12.02 mV on the 240 together |

The SAE edge does not move the offset: on one draw the two decks agree to a few mV a sample, so the
row's bench keeps its buffer. The row's own draw is low, though: on more samples the amplifier's
sigma is 11.2 to 12.8 mV, at the 12 mV limit rather than under it. Its offset is the input pair's
and the latch nfets' threshold mismatch, each of which reaches the input about one to one (a
planted 10 mV shift moved the offset by 9.9 mV on an input device and 10.9 mV on a latch nfet,
nominal one-off runs); a sigma with margin needs about twice the area of both pairs and about 0.6
pJ a read more, which the 6 pJ row does not leave (Design failures; signoff/pending, sa_offset.spread).
The model takes 12.02 mV (model_fit.py, SA_OFFSET_SIGMA_MV).

## March on mismatch samples

`make march-mismatch` runs the march's deck (as the bench march_mm, which no row names, so that
only the samples run) on the kit's statistical models through signoff's samples: MM_SAMPLES
samples (3) from seed MM_SEED (1; sample seeds 10001, 10002, 10003) at each of MM_CORNERS
(tt,ss_cold), MM_JOBS (3) at a time, then model_fit at the same corners. tools/mm_report.py prints
each run's first_clean_code, cal_fail, code, errors, split_mv (the least split at SAE over the
march's reads and columns, signed against the expected bit), access_ns (the slowest read),
q_bad_reads and sae_bad_cycles, failed runs too, and beside them the model's first clean code on a
-3 sigma cell with the worst of 16 offsets (first_clean_mm_model) and the split left on that cell
at its calibrated code (split_cal_mm_mv). signoff sim takes two samples or more.

Not rerun on this design: the runs below were made on the design before its control's kit cells
carried their layout parasitics and before the row decoder, the control and the replica wordline
driver were reworked (Design failures), and stand as that design's record.

Run on the drawn replica column's extraction: `make march-mismatch` with its defaults, 2026-12-26
from 09:05 UTC (six runs, three at a time; data bitline wire 7.2 fF, before the rows' tap strip was
tied by metal 3 and the extraction's capacitors were put in one order):

| corner | seed | first_clean_code | cal_fail | code | errors | split_mv | access_ns | q_bad_reads | sae_bad_cycles |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10001 | 0 | 0 | 4 | 0 | 235.0 | 1.596 | 0 | 0 |
| tt | 10002 | 0 | 0 | 4 | 0 | 220.4 | 1.597 | 0 | 0 |
| tt | 10003 | 0 | 0 | 4 | 0 | 214.8 | 1.583 | 0 | 0 |
| ss_cold | 10001 | 0 | 0 | 4 | 0 | 247.4 | 2.516 | 0 | 0 |
| ss_cold | 10002 | 0 | 0 | 4 | 0 | 211.3 | 2.514 | 0 | 0 |
| ss_cold | 10003 | 0 | 0 | 4 | 0 | 215.4 | 2.509 | 0 | 0 |

Read energy over the three samples (D held during reads): 5.916 to 5.919 pJ at tt, 4.699 to 4.702 pJ
at ss_cold (the runs' read_energy_pj). No sample failed, and every one calibrated to first clean 0
(code 4), as the nominal march does. Beside them, the model (`signoff sim signoff/nutick.toml
model_fit --corner tt,ss_cold`, then `tools/mm_report.py`, 2026-12-26 from 10:02 UTC, with the 7.36
fF bitline wire and the amplifier's offset sigma at 12.02 mV): first clean code on a -3 sigma cell
with the worst of 16 offsets 0 at tt and 1 at ss_cold, with 261.9 and 369.4 mV left on that cell at
its calibrated code, less the worst offset. The target's own model step, with the 7.2 fF wire and
11.20 mV, gave the same codes with 266.6 and 374.9 mV.

The same target on the schematic replica before it was drawn (2026-12-25; 12 replica cells, the
2.5 um amplifier pair, 6 fF bitline wire) gave first clean 0, code 4 and errors 0 in all six, least
split 230.3 mV (ss_cold, seed 10001).

## Read energy by block

Bench energy_split (`make energy-split`, that is `signoff sim signoff/nutick.toml energy_split
--corner tt`; D held during reads): two copies of the whole macro make the same six reads side by
side at replica code 4, the code that the calibration sets at tt (first clean 0 plus 4 guard, march
at tt), one copy on a single supply and one with each block on a supply of its own. A block's figure
is VDD times the charge its own supply gave over the read cycle (CLK rise to CLK rise, precharge
included), the mean of the six reads; a net's charge counts in the block that drives it. On this
design (extracted replica column, every kit cell from its layout's extraction, 2026-12-27 from 11:37
UTC), beside the same bench on the design as it stood when the kit cells' parasitics were first
simulated (the design before, 2026-12-27 from 07:05 UTC):

| block | what its supply charges | pJ a read | the design before, with the kit cells' parasitics |
|---|---|---|---|
| sense amplifiers (16) | StrongARM nodes reset every cycle, output inverters, SR latch, Q and its 10 fF | 2.247 | 2.246 |
| replica column | RBL and the bank at code 4, the detector, SAE (16 sense-amplifier tails and wire), RWLEN | 1.086 | 1.067 |
| control | clock buffer, registers, RC latches, access and precharge timing, PCH_N across 16 columns | 1.040 | 1.411 |
| column I/O (16) | the bitlines' restore by precharge and equaliser | 0.852 | 0.822 |
| row decoder and wordline drivers | predecode, the enabled predecoder line, the selected wordline and RWL | 0.660 | 0.808 |
| array | the cells' own supply | 0.0002 | 0.0002 |
| sum of the blocks; the single-supply copy (e_total_pj) | | 5.886; 5.886 | 6.354; 6.354 |
| low bitline's swing (bl_swing_mv); high bitline's dip (bl_high_dip_mv) | | 1820 mV; 381 mV | 1767 mV; 373 mV |
| last wordline's 50 % fall after SAE's 50 % rise (wl_off_after_sae_ps) | | 564 ps | 499 ps |

The march at tt, the row's own figure, gives 5.914 pJ (run F; D held during reads, as here). The
control's share fell by 0.37 pJ: a clkbuf_2 in place of a clkbuf_8 on the clock, one clock delay
buffer in place of five buf_1 for CLKD and one in place of four for CLKP, an or2_4 for PCH_N in
place of an or2_1 and a buf_8, and four latches of its own with one shared clock inverter in place
of the kit's dlxtn_1 for RC (nutick_ctrl's comments give each one's share, from the control alone at
tt). The row decoder's fell by 0.15 pJ: the enable enters the high predecoder, so on each access one
line to four rows' gates falls where an enable line to all 16 rows' gates did (nutick_rowdec).
Levers tried and not kept are in Design failures (the kit's cells with their layout parasitics; read
energy: the wordline cut).

What a wordline cut can give at most. The wordline falls 564 ps after SAE, so the low bitline
swings nearly the whole supply; the high one dips 0.38 V under the sense amplifiers' kickback,
which no wordline cut acts on. On the design of 2026-12-25, whose bitlines fell as these do, the
mean low bitline stood at 1.525 V at SAE's 50 % rise, 1.137 V 50 ps later, 0.885 V at 100 ps,
0.696 V at 150 ps, 0.530 V at 200 ps and 0.275 V at 300 ps (energy_split's saved bitlines): a
wordline that fell at once at SAE would save about 0.4 pJ and one 150 ps after SAE about 0.2 pJ
(estimates from those swings, not runs), while every cut tried so far cost more in the lines that
reach every row than it saved in the bitlines (Design failures). The rest of the way to the
project's 5.4 pJ has to come from the sense amplifiers (2.25 pJ, sized for the offset row) or the
replica column's RBL and SAE (signoff/pending, energy.read_tt_margin).

The first replica column (16 replica cells, first clean 0 at 490-620 mV of code-0 split) gave
5.843 pJ on this bench at code 4 and 6.046 pJ at code 8 (2026-12-25, kit cells' plain netlists):
about 0.05 pJ a code, nearly all of it in the replica column (RBL's bank charges with its load). So
the read energy row at tt also depends on the calibrated code: a replica change that moves code 0
earlier must keep the calibrated code at tt no higher than today's, or charge less bank per code.

## Crossings

Each block's shortest bench, and split_sweep, run once outside CI at four crossings. Each crossing
is a locked corner with one axis moved to the other end of the specification's range
(benches/crossings.corners.toml). Not rerun on this design: every figure of this section was made
on the design before its control's kit cells carried their layout parasitics and before the row
decoder, the control and the replica wordline driver were reworked, and the two misses below stay
listed (signoff/pending) until `make crossings` runs on this design.

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | high |
| x_ff_hot_lv | ff | 1.62 V | 125 C | low |
| x_ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| x_ff_hot_rc_high | ff | 1.98 V | 125 C | high |

Run on the drawn replica column's extraction: `make crossings` (its scratch configurations
build/crossings.toml on signoff/nutick.toml and build/crossings_replica.toml on
signoff/replica.toml, so every row is judged at the crossings too), 2026-12-26 from 11:37 UTC on
commit 2fcd815, end to end; it exits 1 on the two misses below. A first pass from 09:51 UTC, whose
split_sweep and wire runs were started directly with the same commands, gave the same figures.
sa_offset ran with `--samples 0`: one amplifier, no mismatch draw.

| bench | figure | x_ss_cold_hv | x_ff_hot_lv | x_ss_cold_rc_low | x_ff_hot_rc_high |
|---|---|---|---|---|---|
| snm | read_snm_mv (row, >= 110) | 570.1 | 444.6 | 468.2 | 505.8 |
| snm | hold_snm_mv / write_margin_mv | 757.8 / 637.2 | 606.1 / 415.7 | 637.6 / 498.8 | 676.4 / 492.5 |
| sa_offset | offset_mv, no mismatch | -0.17 | -0.17 | 0.33 | -0.17 |
| sa_offset | resolve_ps_10 / _100 | 117.1 / 98.9 | 189.6 / 157.2 | 194.9 / 146.2 | 130.3 / 114.3 |
| sa_offset | sae_rise_ps (the bench's buffer) / cin_bl_ff | 71.7 / 4.30 | 85.5 / 4.91 | 102.3 / 4.14 | 70.2 / 4.33 |
| rowdec_check | wlen_to_wl_ps / wl_rise_ps | 225.6 / 83.6 | 244.7 / 89.6 | 360.9 / 121.6 | 186.8 / 73.9 |
| rowdec_check | rwl_advance_min_ps / _max_ps | 160.7 / 162.2 | 172.3 / 174.9 | 253.1 / 254.3 | 133.5 / 136.3 |
| rowdec_check | wrong_rows / missed_rows | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| replica_codes | RDACC to SAE at code 0 / 15, ps | 426.9 / 661.2 | 478.7 / 703.2 | 683.4 / 1051.3 | 365.4 / 540.7 |
| replica_codes | least delay step, ps; bad_codes (row) | 12.0; 0 | 12.3; 0 | 20.1; 0 | 9.7; 0 |
| split_sweep | split at code 0, largest column, mV (row code0_split_mv, <= 90) | 52.8 | 62.3 | 37.9 | 62.9 |
| split_sweep | least step, mV (row split_step_mv, >= 25), at step | 39.3, 0 to 1 | **24.0**, 0 to 1 | 35.6, 0 to 1 | 28.0, 0 to 1 |
| split_sweep | split at code 15, mV | 1332.9 | 782.4 | 1176.8 | 892.9 |

Every block works at every crossing: the decoder raises only the addressed row, RWL leads WL,
the replica column raises SAE once a read and later at each code. One row is missed: the step
from code 0 to 1 is 24.0 mV at ff with the low supply, under the 25 mV that the row holds at
ss_cold and fs_cold (28.0 mV at ff_hot in CI run D). The step from 0 to 1 is the least at every
corner; why the low supply takes it under 25 mV at ff was not looked into. More load a unit would
mend it: 48 devices in place of 44 would give about 9 % more on every step for some 0.03 pJ a read
more at tt (estimates, not runs), where 0.08 pJ is left under the 6 pJ row. Not mended; it stands
in signoff/pending (crossings.ff_hot_lv_step).

The res and cap crossings move only the kit's resistor and capacitor models. The macro has none,
and Magic's extraction writes one set of plain capacitors, which those corners leave as they are:
replica_codes gave ss_cold's and ff_hot's figures at x_ss_cold_rc_low and x_ff_hot_rc_high to the
printed digit (`signoff sim build/crossings_replica.toml replica_codes --corner
ss_cold,x_ss_cold_rc_low,ff_hot,x_ff_hot_rc_high -j 2`, 2026-12-26 from 09:06 UTC). So `make
crossings` also runs these two crossings on copies of the project with every wire capacitance
scaled by tools/scale_caps.py (the drawn column's extraction and the schematics' estimates: the
bitlines, wordlines, SAE, PCH_N, WEN and the row enable), low at x_ss_cold_rc_low and high at
x_ff_hot_rc_high:

| run | x_ss_cold_rc_low, wires x 0.85 | x_ff_hot_rc_high, wires x 1.15 |
|---|---|---|
| replica_codes: RDACC to SAE at code 0 / 15, ps | 663.6 / 1017.6 | 375.9 / 558.7 |
| replica_codes: least delay step, ps; bad_codes | 19.6; 0 | 9.6; 0 |
| split_sweep: code 0, largest column, mV (<= 90) | 10.0 | **90.9** |
| split_sweep: least step, mV (>= 25) | 31.1 | 29.3 |

With the wires 15 % heavier at fast and hot, code 0 comes at 90.9 mV, 0.9 mV over the project's
90 mV row (V1's budget): the replica path is more wire than a data bitline (RBL's 33.4 fF of wire
in a C_RBL0 of about 70 fF, against 7.36 fF in a C_BL of about 15 fF), so heavier wire delays SAE
more than it slows the bitline, by about 1.9 mV of code-0 split for each % at ff_hot. Not mended;
it stands in signoff/pending (crossings.wires_high_code0). With lighter wires at slow and cold
code 0 falls to 10.0 mV, and the calibration still has every step above 25 mV.

On the schematic replica before it was drawn (2026-12-25) these crossings gave: read SNM at least
444.6 mV (x_ff_hot_lv), the amplifier's offset sigma over the row's 30 samples 10.24 mV at
x_ff_hot_lv and 10.36 mV at x_ss_cold_hv, code 0 at most 78.9 mV and least step 29.7 mV (x_ff_hot_lv).

## Simulation settings

The march and recal decks take a largest time step of 1 ns (`tran 100p 2.4u 0 1n`, written by
tools/gen_benches.py). Judged side by side at tt on the replica column as it stood during its
rework (10 replica cells, 30 devices a unit): `signoff sim signoff/nutick.toml march --corner tt`
in two copies of the project, one with each deck, both at once on one machine, 2026-12-25: 1234 s of CPU with
the 1 ns step against 1440 s with the default (the 100 ps print step), with the same errors (0),
first clean code (0) and code (4), split 279.9 against 278.7 mV, access 1.5581 against 1.5593 ns
and read energy 5.7250 against 5.7242 pJ. The same trial on split_sweep at tt on the final replica column (`signoff sim
signoff/nutick.toml split_sweep --corner tt`, two copies, 2026-12-25; 358 s against 403 s of CPU) moved single codes' splits by up to 5.7 mV and the least step by 1.1 mV, so
split_sweep keeps the default step.

replica_codes takes a largest step of 20 ps (`tran 10p 164n 0 20p`): at ss_cold it gave each code's
delay within 1.2 ps of a 10 ps step in 82 s of CPU against 142 s, where 50 ps moved delays by up to
11 ps and 200 ps by up to 29 ps (`signoff sim signoff/nutick.toml replica_codes --corner ss_cold`,
one copy of the project a step, 2026-12-25). Tighter step control at 50 ps did not pay (trtol 1:
within 3.4 ps, 80 s). model_fit's core deck (the whole macro's nine cycles) takes a largest step of
10 ps, with the KLU solver of the whole-macro benches, and runs to 5 ns past its last CLK rise at
most: at tt, 20, 10 and 5 ps gave 560.0, 564.9 and 565.8 mV at code 8 in 7.7, 10.3 and 14.5 minutes
(three side by side, 2026-12-27). Its kickback deck's two reads take a largest step of 10 ps too,
which moved the model's splits by 0.02 mV against 5 ps (a one-off on the decks of one model_fit run
at ss_cold, the model recomputed from them, 2026-12-25). Tried and not taken: sa_offset with a 40 ps
or 100 ps largest step (in place of 20 ps) moved single samples' offsets by 0.5 to 2 mV and the
sigma from 9.04 to 8.71 mV (100 ps) (`signoff sim signoff/nutick.toml sa_offset --corner tt`, 30
samples, one copy of the project a step, 2026-12-26 from about 00:45 UTC); the KLU solver on
model_fit's kickback and two capacitance decks saved under 10 % and moved code 0's model split by
0.4 mV at ss_cold (a one-off run on the decks of one model_fit run at ss_cold, the model recomputed
from them, 2026-12-26).

Runs cut short with the same time points (2026-12-26). Each of these decks now stops once every
figure it gives is behind it, so the points it keeps are those of the longer run, or its sweep holds
the same points over a shorter range: split_sweep stops at the first point after 195 ns with SAE
above 1.2 V (the last read's SAE, which the figures need up to its crossing of half VDD; the run to
205 ns goes on where SAE never gets there); model_fit's core deck stops at the first point after its
last CLK rise with SAE above half VDD and that read's wordline cut below 10 %, and its kickback deck
each run at the first point after the measured read's cycle starts with SAE above 90 % and the zero-
input amplifier's SN below 3/4 VDD; and model_fit's detector threshold is found on irbl's coarse
grid (VDD/60) and then on the fine grid (VDD/1800) within two coarse steps of it (deck det, 121
points in place of 1801). Side by side, each bench at once in an unchanged copy of the project and
in this one on one machine: split_sweep at tt (`signoff sim signoff/nutick.toml split_sweep --corner
tt`) printed the same figures to every digit, its waveforms equal to the last bit up to the stop
(4881 of 5059 points), in 347.6 s of CPU against 361.2 s; the detector's fine outputs agree within
1e-11 V, v_trip_v the same (1.0079 V at tt; `signoff sim signoff/nutick.toml model_fit --corner C`,
at tt, ss_cold and ff_hot).

Run time. Run F (`make test`, 2026-12-27 from 10:43 UTC, 8 cores): nutick.toml's spec check 2227 s
and its faults check 720 s, replica.toml's 372 s for its spec on two cores beside them, the
project's own tests 1683 s beside them at a lower priority: about 50 minutes, over CI's aim of 30.
Against the landing before it (CI in 41 minutes), every kit cell carries its layout's junctions and
wiring, and model_fit reads the whole macro in place of a slice at every corner, also in the model
fault's reruns; the per-bench CPU of run F was not sampled. Run F's design landed with CI in 2877 s
on a clean clone. A whole-macro ngspice run holds about 2.4 GB, and energy_split, two copies of the
macro, about 4.8 GB: beside the five marches and the model's core decks it was stopped by the
machine's memory once (2026-12-27), so it runs on its own. Since run F, model_fit's core deck reads
the whole macro over nine cycles in place of three single reads: the bench took 9.0 minutes at the
five corners side by side in run H, where it took 4.0 minutes at tt alone before (2026-12-27 from
15:33 UTC), and the model fault reruns it at every corner. CI on a clean clone of a1b8563
(2026-12-27 from 16:36 UTC, the circuits of run F with model_fit as in run H but for the capacitance
deck's floating groups, which started where leakage put them): 3522 s in all, nutick.toml's spec
check 2367 s and its faults check 1149 s, SIGNOFF PASS on both configurations, model_split_error
0.694 at worst (ss_cold); the machine's used memory reached 19.9 GB of its 23 (sampled every 30 s
over ten minutes of the spec check).
