# Nutick datasheet

16 x 16 self-timed 6T SRAM macro on SKY130 (nfet_01v8, pfet_01v8): 15 user words of 16 bits and one
calibration row, a replica-bitline sense-enable timed by a 4-bit code that the macro calibrates
itself at power-on and on request. One supply of 1.62 to 1.98 V; -40 to 125 C; 100 MHz.

Status: the replica column is drawn (layout/nutick_replica.tcl) and simulated from its extraction
(capacitance); every other block is simulated from its schematic, in ngspice 45. Each figure names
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
| D[15:0] | in | write data |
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
together; the replica wordline skips the enable inverter and the NOR3 of a row and has stronger
stages of its own (nutick_rwldrv), so it rises ahead of the wordline (by 137 ps at tt, model_fit's
slice on the extraction, below), which takes away the detector's own delay. The replica bitline, a
data column's length with 16 replica cells on it and a bank of 0 to 15 identical slices (each 44 of
the bitcell's access devices behind a transmission gate) that the code joins, falls to the
detector's trip, which raises SAE. SAE fires the 16 StrongARM sense amplifiers, cuts both wordlines
and stays high until the CLK fall, when the precharge restores the bitlines while the output
latches hold Q. On a write, the column drivers pull one bitline of each column low while the
wordline is high.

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

From `signoff run signoff/nutick.toml` and `signoff run signoff/replica.toml` in CI (`.ci/run` on
a clean clone of commit 46265c6 with an empty HOME, 2026-12-26 from 10:26 UTC: CI run D; SIGNOFF
PASS on both, 32.4 min on 8 cores, 200.1 CPU-minutes of ngspice; CI run E, on commit 2fcd815 from
11:05 UTC, the same circuits and benches, gave every figure of both configurations to the printed
digit, SIGNOFF PASS on both, in 31.7 min and 196.8 CPU-minutes): ngspice 45, the five corners of
the locked limits (tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ff_hot 1.98 V 125 C; sf_hot 1.62 V 125 C;
fs_cold 1.62 V -40 C). The replica column is simulated from its extraction (capacitance) and
every other block from its schematic; signoff calls a row "met on the schematic" while any block
it simulates is not drawn. Run D is the first on the extraction with its capacitors in one order:
Magic had listed them in another order on each run, and CI runs A, B and C of the same circuits
gave split_sweep's least step at ss_cold as 40.1, 34.4 and 37.8 mV (Design failures). In run D the
crossings' runs at x_ss_cold_rc_low and x_ff_hot_rc_high, made from the same extraction with the
same bitline estimate, repeat ss_cold's and ff_hot's split_sweep figures to the printed digit.
Between orders the steps differ by a few mV (fs_cold's 28.2 mV in runs A and B, 30.7 mV in D,
although D's bitline estimate is 2 % heavier, which alone would lower it): split_sweep's steps
carry numerical noise of about that size, not looked into further.

| row | worst | limit | margin | at | status |
|---|---|---|---|---|---|
| access_ns | 2.495 ns | <= 5 ns | +2.505 | ss_cold | met, extracted replica column |
| split_mv | 209.3 mV | >= 100 mV | +109.3 | fs_cold | met, extracted replica column |
| sa_offset_sigma_mv | 12.02 mV | <= 12 mV | -0.02 | tt, sigma of 240 samples | not met: 12.02 mV on 240 samples (9.87 mV on the row's draw of 30) |
| read_snm_mv | 413.6 mV | >= 110 mV | +303.6 | sf_hot | met on the schematic |
| march_errors | 0 bits | <= 0 bits | +0 | tt | met, extracted replica column |
| read_energy_pj | 5.921 pJ | <= 6 pJ | +0.0785 | tt | met, extracted replica column |
| model_split_error | 0.8572  | <= 1  | +0.1428 | ss_cold | met, extracted replica column |
| split_step_mv | 30.71 mV | >= 25 mV | +5.706 | fs_cold | met, extracted replica column |
| first_clean_code | 0  | <= 11  | +11 | tt | met, extracted replica column |
| access_tt_stretch_ns (stretch) | 1.579 ns | <= 3 ns | +1.421 | tt | met, extracted replica column (stretch) |
| recal_errors | 0 bits | <= 0 bits | +0 | tt | met, extracted replica column |
| cal_bench_failures | 0  | <= 0  | +0 | tt | met |
| cal_reset_unknowns | 0  | <= 0  | +0 | tt | met |
| cal_setup_slack_ns | 0.5527 ns | >= 0 ns | +0.5527 | tt | met |
| cal_hold_slack_ns | 0.1287 ns | >= 0 ns | +0.1287 | tt | met |
| cal_route_violations | 0  | <= 0  | +0 | tt | met |
| replica_bad_codes (signoff/replica.toml) | 0 | <= 0 | +0 | every corner | met, extracted |

(the first 16 lines printed by `tools/results_table.py` from run D, with "extracted replica
column" written where the row's benches simulate it; the last from replica.toml in the same run.)

Per corner, run D against the last CI run on the schematic replica (commit 50d87b2, 2026-12-26
from 01:33 UTC; schematic -> extracted):

| row | unit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| access_ns | ns | 1.568 -> 1.579 | 2.466 -> 2.495 | 1.243 -> 1.249 | 1.920 -> 1.945 | 1.920 -> 1.929 |
| split_mv | mV | 318.5 -> 261.0 | 323.4 -> 271.0 | 282.8 -> 226.5 | 292.1 -> 270.1 | 274.1 -> 209.3 |
| sa_offset_sigma_mv | mV | 9.038 -> 9.870 | - | - | - | - |
| read_snm_mv | mV | 505.1 -> 505.1 | 468.2 -> 468.2 | 505.8 -> 505.8 | 413.6 -> 413.6 | 486.0 -> 486.0 |
| march_errors | bits | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 |
| read_energy_pj | pJ | 5.832 -> 5.922 | - | - | - | - |
| model_split_error |  | 0.256 -> 0.767 | 0.133 -> 0.857 | 0.247 -> 0.837 | 0.197 -> 0.684 | 0.236 -> 0.686 |
| split_step_mv | mV | - | 41.51 -> 35.60 | - | - | 38.77 -> 30.71 |
| first_clean_code |  | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 |
| recal_errors | bits | 0 -> 0 | - | - | - | - |
| replica_bad_codes (replica_code_order on the schematic) |  | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 |

The "after" column is not the same design with its wire drawn: to meet the rows on the extraction
the replica column has 16 replica cells in place of 12 and 44 access devices a unit, the replica
wordline's driver has stronger stages, the data bitlines' wire estimate is 7.36 fF in place of 6,
and the sense amplifiers (2.0 um input pair, 1.6 um tail) and the column precharge (0.64 um) are
lighter (Design failures, the replica column drawn). Figures of run D that the specification does not
hold at every corner, or that rows of the project's own configuration hold:

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| split at code 0, least column, mV (split_sweep) | 62.1 | 37.9 | 62.6 | 82.1 | 41.6 |
| split at code 0, largest column, mV (row code0_split_mv, at most 90) | 62.1 | 37.9 | 62.9 | 82.4 | 41.7 |
| least step over codes 0 to 15, mV (split_sweep; the locked row holds ss_cold and fs_cold) | 36.2 | 35.6 | 28.0 | 34.5 | 30.7 |
| split at code 4 / code 15, mV (split_sweep) | 265.4 / 1054.3 | 277.8 / 1176.8 | 227.7 / 892.9 | 273.2 / 950.0 | 212.5 / 875.4 |
| first clean code / calibrated code (march) | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 |
| read energy, pJ (march; the row holds tt) | 5.922 | 4.704 | 8.103 | 4.769 | 4.770 |
| sae_bad_cycles, late_bits, q_bad_reads (march; rows, at most 0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| RDACC to SAE at code 0 / 4 / 15, ps (replica_codes, signoff/replica.toml, extracted) | 443.8 / 498.8 / 674.9 | 683.4 / 771.6 / 1051.3 | 365.4 / 407.0 / 540.7 | 553.2 / 625.2 / 849.0 | 522.0 / 579.8 / 758.0 |
| least increase of that delay from a code to the next, ps; bad_codes (row replica_bad_codes) | 12.7; 0 | 20.1; 0 | 9.7; 0 | 16.8; 0 | 13.8; 0 |

Every least step of the split is from code 0 to 1. weak_column at tt (rows at tt): first clean
code 1, code 5, errors 0, with the planted amplifier's offset at 448.3 mV (sa_offset_weak).
replica.toml: DRC 0 (Magic's full rules and the kit's KLayout deck), LVS match, the extraction,
area 3677.9 um^2. Faults, all caught in run D: in signoff/nutick.toml `precharge_gate_on_wen`
(BL's precharge pfet gated by WEN, a circuit slip the model does not follow) must fail
model_split_error, and `cal_guard_three` cal_bench_failures; in signoff/replica.toml
`bank_bits_reversed` (the replica generator wires group g's first driver to code bit 3 - g) and
`group_rows_slip` (the layout script's group table ends group 2 one slice early) must fail LVS.

Time and CPU. Run D took 32.4 min: nutick.toml's spec 1670 s and its faults 268 s (the model fault
reruns model_fit), replica.toml's spec 295 s on two cores beside it, the project's own tests 332 s
beside them. ngspice used 200.1 CPU-minutes (sampled every 2 s): march 106.2, split_sweep 32.9,
model_fit with its fault 20.3, recal 18.3, weak_column 9.2, sa_offset 7.0, replica_codes 5.8, the
rest under 1. Both are over the aims of 30 min and 200 CPU-minutes. In run E the project's own
tests ran at a lower priority (nice) beside signoff's: nutick.toml's spec 1628 s and faults 268 s,
31.7 min and 196.8 CPU-minutes, still over the 30 min aim. The earlier runs on the
extraction: A (commit 99320d3, 06:36 UTC) 40.0 min and 199.3 CPU-minutes, failed on
model_split_error at ff_hot when model_fit's log check took ngspice's "Dynamic gmin stepping
failed" for an error although true gmin stepping then completed the point (mended, tests); B
(5ad83f5, 07:22 UTC) 33.0 min and 196.1, with a bench of this project beside it for 15 minutes;
C (2619a64, 07:59 UTC) 29.9 min and 187.2 CPU-minutes; SIGNOFF PASS in B and C.

## Curves

Bitline split at SAE against the replica code, whole core on the extracted replica column
(split_sweep, CI run D, at the five corners; `python3 tools/plot_split_sweep.py` on the run's
folder):

![split against code, transistors](split_sweep.png)

The split model (lines) against the transistors of a sense-path slice (circles) at each corner,
on the extracted replica column (model_fit in CI run D; `python3 model/plot_split.py` on the run's
model_fit.json files). The model takes its replica parameters from the extraction: model_fit's
decks include the netlist that signoff gives, whose nutick_replica is the extracted one, so C_RBL0,
C_LSB, the group nodes and the detector's stage below are the drawn column's. The model also gives
the first clean code on a -3 sigma cell with the worst of 16 sense-amplifier offsets, and the
read-failure probability at code 0 (model_fit.json):

![split against code, model](split_vs_code.png)

Model figures at each corner (model_fit in CI run D; the sense-amplifier offset sigma the model
takes is 12.02 mV, from make sa-offset-spread, not the row's 9.87 mV draw):

| corner | split error ratio (worst code) | model / transistors at code 0, 8, 15 (mV) | first clean (model) | first clean, -3 sigma cell and worst of 16 offsets | split on that cell at its calibrated code, less the worst offset (mV) | log10 P(fail), worst of 16 columns, code 0 | RWL advance (ps) | C_RBL0 / C_LSB (fF) | I_cell / I_RBL (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.767 (8) | 49 / 52 ; 648 / 581 ; 1164 / 1090 | 0 | 0 | 262 | -3.2 | 137 | 69.7 / 23.9 | 80.2 / 1283 |
| ss_cold | 0.857 (8) | 25 / 26 ; 742 / 658 ; 1303 / 1237 | 0 | 1 | 369 | -0.5 | 202 | 70.7 / 24.6 | 63.1 / 1010 |
| ff_hot | 0.837 (8) | 48 / 47 ; 525 / 467 ; 967 / 902 | 0 | 0 | 218 | -3.0 | 112 | 73.1 / 23.1 | 91.4 / 1462 |
| sf_hot | 0.684 (8) | 69 / 71 ; 604 / 547 ; 1036 / 977 | 0 | 0 | 263 | -6.5 | 165 | 70.8 / 23.1 | 54.0 / 864 |
| fs_cold | 0.686 (8) | 30 / 33 ; 508 / 461 ; 946 / 888 | 0 | 1 | 246 | -1.0 | 160 | 70.2 / 25.0 | 66.3 / 1061 |

On the extraction the model runs 10 to 13 % above the transistors at code 8 at every corner (ratio
0.68 to 0.86 of its bar), against 0.13 to 0.26 on the schematic replica (the CI run of 2026-12-26
from 01:33 UTC). Not looked into here beyond the figures: the drawn bank couples RBL to the groups
that are not joined (22.2 fF of RBL's wire couples to other nets, most of it the bank's own), which
the model's C(V) tables take at each code but not while a code's group follows RBL through its
switch. The model's read-failure figure at code 0 is that of a column read at code 0 with no guard:
the calibration sets code 4. The guard of four codes adds 203 mV at tt (split_sweep in run D:
265.4 mV at code 4 against 62.1 mV at code 0).

## Weak column (a planted test fault)

The weak-column case puts a sense amplifier with a planted input offset in column 5 of the whole
macro: tests/cases/nutick_sa_weak.spice, the product amplifier with its BL input device 0.6 um wide
in place of 2.0 um (a deliberate test bug, not part of the product; make writes the core with it
into build/weak/ with tools/gen_weak.py). The macro then calibrates through the logic and marches
rows 0 to 3 (bench weak_column; rows weak_column_first_clean_code at least 1 and weak_column_errors
at most 0, at tt). On the extracted replica column, CI run D (2026-12-26 from 10:26 UTC) unless
named:

| run | command, corner | figures |
|---|---|---|
| offset of the planted amplifier | sa_offset_weak at tt (`signoff sim signoff/nutick.toml sa_offset_weak --corner tt`) | +448.3 mV at tt, about 37 times the product amplifier's sigma of 12.0 mV (240 samples) |
| weak column, calibrated | weak_column at tt | first_clean_code 1, code 5, errors 0; the weak column's least split at SAE, signed against the expected bit: 362.0 mV on its reads of a 1, 383.1 mV on its reads of a 0 |
| the same with a 0.84 um device | in a copy with that device (+268.3 mV at tt, sa_offset_weak), 2026-12-26 before the capacitor order and the 7.36 fF estimate | first_clean_code 0, code 4, errors 0: the product amplifier's lighter tail integrates while the bitlines go on splitting, and 268 mV reads clean at code 0 (Design failures) |
| the same with a 0.5 um device | in a copy with that device (+558.3 mV at tt), the same day and design | first_clean_code 1, code 5, errors 0 |

The model beside it (model_fit in CI run D, above): its first clean code on a -3 sigma cell with
the worst of 16 offsets is 0 at tt, 1 at ss_cold and fs_cold; the planted amplifier's offset lies
far outside the offsets that the model takes.

With the code held at 0 (tests/cases/weak_column_code0.patch, applied to a copy of the project,
then `make weak layout` and `signoff sim signoff/nutick.toml weak_column --corner tt` there,
2026-12-26 from 09:49 UTC, on the extracted column with the 7.2 fF bitline wire estimate): no code
reads clean (cal_fail 1, first_clean_code 16) and the march reads the weak column's four 1s wrong
(weak_column_errors 4), with 74.2 mV of split of the right sign on those reads: code 0 alone does
not read this column. On the schematic replica the same case gave the same four errors
(2026-12-25).

## Sense-amplifier offset: the SAE edge and more samples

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

Read energy over the three samples: 5.916 to 5.919 pJ at tt, 4.699 to 4.702 pJ at ss_cold (the
runs' read_energy_pj). No sample failed, and every one calibrated to first clean 0 (code 4), as the nominal march does.
Beside them, the model (`signoff sim signoff/nutick.toml model_fit --corner tt,ss_cold`, then
`tools/mm_report.py`, 2026-12-26 from 10:02 UTC, with the 7.36 fF bitline wire and the amplifier's
offset sigma at 12.02 mV): first clean code on a -3 sigma cell with the worst of 16 offsets 0 at
tt and 1 at ss_cold, with 261.9 and 369.4 mV left on that cell at its calibrated code, less the
worst offset. The target's own model step, with the 7.2 fF wire and 11.20 mV, gave the same codes
with 266.6 and 374.9 mV.

The same target on the schematic replica before it was drawn (2026-12-25; 12 replica cells, the
2.5 um amplifier pair, 6 fF bitline wire) gave first clean 0, code 4 and errors 0 in all six, least
split 230.3 mV (ss_cold, seed 10001).

## Read energy by block

On the drawn replica column (extracted; bench energy_split as described below, `make energy-split`,
that is `signoff sim signoff/nutick.toml energy_split --corner tt`), the design as it is but for the
bitline wire estimate, then 7.2 fF (7.36 fF since; the march's read energy at tt went from 5.917
pJ in CI run B to 5.921 pJ in run D, with that, the capacitor order and the tap bars), and the
extraction's capacitor order (2026-12-26 from 09:04 UTC, about 45
minutes of CPU), beside the first design re-centred on the extraction (2026-12-26 from 04:39 UTC):

| block | pJ a read, the design as it is (7.2 fF bitlines) | first re-centred design |
|---|---|---|
| sense amplifiers (16) | 2.250 | 2.457 |
| replica column (RBL and the bank at code 4, the detector, SAE) | 1.066 | 1.301 |
| control | 0.955 | 1.019 |
| column I/O (16) | 0.814 | 0.996 |
| row decoder and wordline drivers | 0.807 | 0.800 |
| array | -0.0001 | 0.0001 |
| sum of the blocks; the single-supply copy | 5.892; 5.892 | 6.574; 6.574 |
| low bitline's swing; high bitline's dip | 1749 mV; 376 mV | 1566 mV; 338 mV |
| last wordline's 50 % fall after SAE's 50 % rise | 440 ps | 441 ps |

The first re-centred design had 88 access devices a unit, a 12.7 fF bitline wire estimate, the 2.5
um amplifier pair and 1.0 um precharge devices; its march at tt gave 6.60 pJ. The march at tt
(extracted, 2026-12-26, one run each) then gave 6.25 pJ with 44 devices a unit and the 7.2 fF
estimate (6.32 with 56), 6.05 pJ with the 2.0 um pair, and 5.92 pJ with the 1.6 um tail and the
0.64 um precharge devices, the design as it is. The runs below are on the schematic replica before
it was drawn.

Bench energy_split (`make energy-split`, schematic, tt 1.8 V 27 C): two copies of the whole macro
make the same six reads side by side at replica code 4, the code that the calibration sets at tt
(first clean 0 plus 4 guard, march at tt), one copy on a single supply and one with each block on
a supply of its own. A block's figure is VDD times the charge its own supply gave over the read
cycle (CLK rise to CLK rise, precharge included), the mean of the six reads. A net's charge counts
in the block that drives it. Both runs below are `signoff sim signoff/nutick.toml energy_split
--corner tt` on the reworked replica column (12 replica cells), 2026-12-25: the first on the macro as it
is (from 22:47 UTC, 898 s of CPU), the second on a copy with a wordline cut assist that was tried
and not kept (a 2 um nfet in nutick_ctrl, XCA, pulling WLEN down from SAE through two small
inverters beside the a21o, and the same junction on RWLEN in its input match, then in nutick_rowdec; from 23:11 UTC,
1002 s of CPU).

| block | what its supply charges | pJ a read, before | pJ a read, with the assist |
|---|---|---|---|
| sense amplifiers (16) | StrongARM nodes reset every cycle, output inverters, SR latch, Q and its 10 fF | 2.454 | 2.454 |
| control | clock buffer, registers, access and precharge timing, PCH_N across 16 columns, the cut assist | 0.936 | 0.967 |
| replica column | RBL and the bank at code 4, the detector, SAE (16 sense-amplifier tails and wire) | 0.854 | 0.861 |
| column I/O (16) | the bitlines' restore by precharge and equaliser | 0.815 | 0.742 |
| row decoder and wordline drivers | predecode, enable lines, the selected wordline and RWL | 0.747 | 0.744 |
| array | the cells' own supply | 0.0000 | 0.0000 |
| sum of the blocks | | 5.807 | 5.767 |
| the single-supply copy, same reads (e_total_pj) | | 5.808 | 5.767 |
| low bitline's swing (bl_swing_mv) | | 1766 mV | 1624 mV |
| high bitline's dip (bl_high_dip_mv) | | 438 mV | 438 mV |
| last wordline's 50 % fall after SAE's 50 % rise (wl_off_after_sae_ps) | | 439 ps | 328 ps |

The assist takes 0.041 pJ off a read (0.7 %): the column I/O saves 0.073 pJ and the control spends
0.031 pJ more, most of it the ~90 ps in which XCA pulls WLEN down against the a21o's output pfet.
The project's aim of at most 5.4 pJ at tt (5.30 on this bench, for the march's own margin) is not
met by it, and it was not kept: 0.7 % of a read's energy did not pay for 16 ps more access at tt, a
ratioed fight on WLEN and 2.7 mV less room under the code-0 row at ff_hot (below). The macro's cut
stays the a21o path, 439 ps after SAE at tt; energy.read_tt_margin stays in signoff/pending.

Runs of the copy with the assist (schematic, 2026-12-25, each `signoff sim signoff/nutick.toml
BENCH --corner C`):

| bench, corner | figures | before the assist | CPU |
|---|---|---|---|
| march, tt | read_energy_pj 5.787, errors 0, first clean 0 (code 4), access_ns 1.584, q_bad_reads 0, late_bits 0, sae_bad_cycles 0 | 5.832 pJ, access 1.568 ns (CI run, Figures) | 1144 s |
| rowdec_check, tt | rwl_advance_min_ps 128.8, _max_ps 130.6, wlen_to_wl_ps 233.7, wrong_rows 0, missed_rows 0 | 130.9, 132.7, 233.7 (same day, 22:47 UTC) | 270 s |
| split_sweep, tt | split_code0_max_mv 58.3, min_step_mv 43.9 | 58.5 (CI run) | 373 s |
| split_sweep, ss_cold | split_code0_max_mv 14.4, min_step_mv 41.5 | 16.1 (CI run) | 390 s |
| split_sweep, ff_hot | split_code0_max_mv 81.7, min_step_mv 35.3 | 79.0 (CI run of 2026-12-25 from 20:40 UTC; 79.4 in that of 2026-12-26 from 01:33 UTC) | 389 s |
| split_sweep, fs_cold | split_code0_max_mv 32.8, min_step_mv 39.6 | 40.3 mV least step (CI run of 2026-12-25 from 20:40 UTC; 38.8 in that of 2026-12-26 from 01:33 UTC) | 365 s |
| weak_column, tt | first clean 1 (code 5), errors 0 | first clean 1, errors 0 | 478 s |

WL and RWL both rise ~15 ps later (the a21o's extra load, matched on RWLEN), hence the 16 ps of
access. rowdec_check drives the enables from buffers, without nutick_ctrl, so it shows RWLEN's added
junction alone (2 ps off the advance). Code 0 moved by -1.7 mV at ss_cold and +2.7 mV at ff_hot,
where 8.3 mV of the 90 mV row is left.

What the cut can give at most. In the first run, the mean low bitline over the 16 columns and six
reads stood at 1.525 V at SAE's 50 % rise, 1.137 V 50 ps later, 0.885 V at 100 ps, 0.696 V at 150
ps, 0.530 V at 200 ps and 0.275 V at 300 ps (read from the run's saved bitlines). The first 50 ps
fall is mostly the sense amplifiers' kickback, which the high bitline shows alone (438 mV): a
wordline cut does not act on it. The column I/O drew 0.815 pJ for 1.766 V + 0.438 V of swing a
column pair, about 12.9 fF of effective capacitance a line at 1.8 V. A wordline that fell at once
at SAE's 50 % rise would leave the low line near its level at SAE less the kickback, a swing of
about 0.72 V, 1.05 V less than now: 16 x 12.9 fF x 1.05 V x 1.8 V = 0.39 pJ, so 5.42 pJ at best.
By the same arithmetic a cut 150 ps after SAE is worth about 0.2 pJ; these are estimates from the
measured swing, not runs. Measured: 0.073 pJ less in the column I/O for a cut at 328 ps (the assist)
and 0.137 pJ less for one at 272 ps (the gated driver below). The rest of the way to 5.30 pJ has to come from elsewhere: the sense
amplifiers' kickback (about 0.44 V on each line of all 16 columns, from the input pair's
gate-source charge as the tail turns on), the sense amplifiers themselves (2.45 pJ, sized for the
offset row), or lines that switch on every read (WLEN_N across 16 row gates, WL and RWL, about 0.25
pJ each).

Faster cuts that were tried cost more than they gave (Design failures). A gated wordline driver
in every row (SAE, buffered, entering each row's first driver stage) cut the wordline 272 ps after
SAE and took 0.137 pJ off the column I/O, but its cut line across the 16 rows' gates added 0.49 pJ
to the row decoder: 6.175 pJ a read (energy_split at tt on a copy of the project, 2026-12-25 from
23:11 UTC, 1334 s of CPU).

The first replica column (16 replica cells, first clean 0 at 490-620 mV of code-0 split) gave
5.843 pJ on the same bench at code 4 (2026-12-25 from 19:51 UTC) and 6.046 pJ at code 8 (`--at code=8`, 2026-12-25 from 20:08
UTC): about 0.05 pJ a code, nearly all of it in the replica column (RBL's bank charges with its
load). So the read energy row at tt also depends on the calibrated code: a replica change that moves
code 0 earlier must keep the calibrated code at tt no higher than today's, or charge less bank per
code.

## Crossings

Each block's shortest bench, and split_sweep, run once outside CI at four crossings. Each crossing
is a locked corner with one axis moved to the other end of the specification's range
(benches/crossings.corners.toml):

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

replica_codes takes a largest step of 20 ps (`tran 10p 164n 0 20p`): at ss_cold it gave each
code's delay within 1.2 ps of a 10 ps step in 82 s of CPU against 142 s, where 50 ps moved delays by
up to 11 ps and 200 ps by up to 29 ps (`signoff sim signoff/nutick.toml replica_codes --corner
ss_cold`, one copy of the project a step, 2026-12-25). Tighter step control at 50 ps did not pay
(trtol 1: within 3.4 ps, 80 s). model_fit's sense-path slice runs to 3 ns in place of 4: its last
event came by 2.04 ns (ss_cold, code 15) on the schematic replica, where a one-off run of the slice
deck to 4 ns printed the same figures to every digit; on the extracted column it comes by 2.01 ns
(tint at code 15, model_fit at ss_cold, 2026-12-26 from 10:02 UTC). Tried and not taken: sa_offset with a 40 ps or 100 ps largest
step (in place of 20 ps) moved single samples' offsets by 0.5 to 2 mV and the sigma from 9.04 to
8.71 mV (100 ps) (`signoff sim signoff/nutick.toml sa_offset --corner tt`, 30 samples, one copy of
the project a step, 2026-12-26 from about 00:45 UTC); model_fit's kickback deck with a 10 ps step
saved 7 % and moved splits by 0.02 mV, and the KLU solver on four of its decks (the slice, the
kickback and two capacitance decks) saved under 10 % and moved code 0's model split by 0.4 mV at
ss_cold (both one-off runs, on the decks of one model_fit run at ss_cold, the model recomputed from
them, 2026-12-25 and 26).

Runs cut short with the same time points (2026-12-26). Each of these decks now stops once every
figure it gives is behind it, so the points it keeps are those of the longer run, or its sweep
holds the same points over a shorter range: split_sweep stops at the first point after 195 ns with
SAE above 1.2 V (the last read's SAE, which the figures need up to its crossing of half VDD; the
run to 205 ns goes on where SAE never gets there); model_fit's slice stops each code's run at the
first point with SAE above half VDD, WL0 below 10 % and the zero-input amplifier's SN below 3/4
VDD; and model_fit's detector threshold is found on irbl's coarse grid (VDD/60) and then on the
fine grid (VDD/1800) within two coarse steps of it (deck det, 121 points in place of 1801).
Side by side, each bench at once in an unchanged copy of the project and in this one on one
machine: split_sweep at tt (`signoff sim signoff/nutick.toml split_sweep --corner tt`) printed
the same figures to every digit, its waveforms equal to the last bit up to the stop (4881 of
5059 points), in 347.6 s of CPU against 361.2 s; the slice printed the same RESULT lines to
every digit and the detector's fine outputs agree within 1e-11 V, v_trip_v the same (1.0079 V
at tt; `signoff sim signoff/nutick.toml model_fit --corner C`, at tt, ss_cold and ff_hot).

CI's run time. The CI run of 2026-12-26 from 01:33 UTC took 28.4 min on 8 cores, of which signoff's
spec check 1573 s and its faults check 126 s, and ngspice used 189.6 CPU-minutes (each run's ngspice
sampled every 2 s):

| bench | CPU-min | runs |
|---|---|---|
| march | 99.0 | 5 |
| split_sweep | 32.1 | 5 |
| recal | 17.2 | 1 |
| model_fit | 13.5 | 5 corners (47 ngspice runs) |
| weak_column | 8.8 | 1 |
| replica_codes | 6.8 | 5 |
| fault bank_bits_reversed (replica_codes) | 5.8 | 5 |
| sa_offset | 5.1 | 30 |
| the rest (tests, smoke deck, sa_offset_weak, snm) | 1.2 | |

The run before it (CI of 2026-12-25 from 20:40 UTC) took 33.7 min: signoff started each bench's runs
in the order of the first row that needs it, so recal (about 16 min) and the weak column (about 8)
started late, and the planted bank fault reran split_sweep at ss_cold and fs_cold (about 6 min after
the spec check). Since then the weak column's rows come first among the project's own, the bank fault
is a slip in the replica generator that replica_codes catches (about 2 min), replica_codes drives
RWL from nutick_rwldrv without the row decoder, model_fit's replica events are integrated once for
both its cells, and `make test` runs the project's own tests beside signoff.
