# Nutick datasheet

16 x 16 self-timed 6T SRAM macro on SKY130 (nfet_01v8, pfet_01v8): 15 user words of 16 bits and one
calibration row, a replica-bitline sense-enable timed by a 4-bit code that the macro calibrates
itself at power-on and on request. One supply of 1.62 to 1.98 V; -40 to 125 C; 100 MHz.

Status: every figure below is from simulation of the schematic in ngspice 45 (the replica column is
not drawn yet, so no figure is from an extracted layout) and names the run that made it. Only a
`signoff` verdict of SIGNOFF PASS is signed off; the open items are in `signoff/pending`.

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
summed (991 transistors become 86 instances): that netlist is the one both configurations give as
`extracted`, so every bench of signoff/nutick.toml simulates the drawn column.

Extracted (Magic, capacitance; `make layout`, 2026-12-26): area 3677.9 um^2 (58.0 x 63.5 um;
signoff's figure nutick_replica.area_um2); wire capacitance on RBL 33.4 fF (17.5 fF of it
coupling to the bank's own nodes), on SAE 7.6 fF (the replica's part; the core adds its 10 fF
estimate across the columns), on RWL 20.4 fF, on a group node 11.9 fF a slice, 417 fF on all nets.
RBL's run along the 16 rows alone, extracted the same way, is 5.86 fF on 35.4 um (0.166 fF/um):
the data bitlines' wire estimate in nutick_array is that per um over 43.2 um, 7.2 fF.

## Figures

From `signoff run signoff/nutick.toml` in CI (`.ci/run` on a clean clone of commit 50d87b2 with an
empty HOME, 2026-12-26 from 01:33 UTC, 28.4 min on 8 cores, 189.6 CPU-minutes of ngspice):
schematic, ngspice 45, the five corners of the locked limits (tt 1.8 V 27 C; ss_cold 1.62 V -40 C;
ff_hot 1.98 V 125 C; sf_hot 1.62 V 125 C; fs_cold 1.62 V -40 C). Its verdict was **SIGNOFF PASS**:
every row met at every corner, and both planted faults caught.

| row | worst | limit | margin | at | status |
|---|---|---|---|---|---|
| access_ns | 2.466 ns | <= 5 ns | +2.534 | ss_cold | met on the schematic |
| split_mv | 274.1 mV | >= 100 mV | +174.1 | fs_cold | met on the schematic |
| sa_offset_sigma_mv | 9.038 mV | <= 12 mV | +2.962 | tt, sigma of 30 samples | met on the schematic |
| read_snm_mv | 413.6 mV | >= 110 mV | +303.6 | sf_hot | met on the schematic |
| march_errors | 0 bits | <= 0 bits | +0 | tt | met on the schematic |
| read_energy_pj | 5.832 pJ | <= 6 pJ | +0.1675 | tt | met on the schematic |
| model_split_error | 0.256  | <= 1  | +0.744 | tt | met on the schematic |
| split_step_mv | 38.77 mV | >= 25 mV | +13.77 | fs_cold | met on the schematic |
| first_clean_code | 0  | <= 11  | +11 | tt | met on the schematic |
| access_tt_stretch_ns (stretch) | 1.568 ns | <= 3 ns | +1.432 | tt | met on the schematic (stretch) |
| recal_errors | 0 bits | <= 0 bits | +0 | tt | met on the schematic |
| cal_bench_failures | 0  | <= 0  | +0 | tt | met |
| cal_reset_unknowns | 0  | <= 0  | +0 | tt | met |
| cal_setup_slack_ns | 0.5527 ns | >= 0 ns | +0.5527 | tt | met |
| cal_hold_slack_ns | 0.1287 ns | >= 0 ns | +0.1287 | tt | met |
| cal_route_violations | 0  | <= 0  | +0 | tt | met |

(printed by `tools/results_table.py` from that run)

Per corner, the same run:

| row | unit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| access_ns | ns | 1.568 | 2.466 | 1.243 | 1.92 | 1.92 |
| split_mv | mV | 318.5 | 323.4 | 282.8 | 292.1 | 274.1 |
| sa_offset_sigma_mv | mV | 9.038 | - | - | - | - |
| read_snm_mv | mV | 505.1 | 468.2 | 505.8 | 413.6 | 486 |
| march_errors | bits | 0 | 0 | 0 | 0 | 0 |
| read_energy_pj | pJ | 5.832 | - | - | - | - |
| model_split_error |  | 0.256 | 0.1327 | 0.2465 | 0.1969 | 0.2363 |
| split_step_mv | mV | - | 41.51 | - | - | 38.77 |
| first_clean_code |  | 0 | 0 | 0 | 0 | 0 |
| access_tt_stretch_ns | ns | 1.568 | - | - | - | - |
| recal_errors | bits | 0 | - | - | - | - |
| cal_bench_failures |  | 0 | - | - | - | - |
| cal_reset_unknowns |  | 0 | - | - | - | - |
| cal_setup_slack_ns | ns | 0.5527 | - | - | - | - |
| cal_hold_slack_ns | ns | 0.1287 | - | - | - | - |
| cal_route_violations |  | 0 | - | - | - | - |

(printed by `tools/results_table.py --corners` from that run). The same run, figures that the
specification does not hold at every corner or that rows of the project's own configuration hold
(printed by the benches in that run):

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| split at code 0, least column, mV (split_sweep) | 58.4 | 16.1 | 78.9 | 69.4 | 32.2 |
| split at code 0, largest column, mV (row code0_split_mv, at most 90) | 58.5 | 16.1 | 79.4 | 70.5 | 32.3 |
| least step over codes 0 to 15, mV (split_sweep; the locked row holds ss_cold and fs_cold) | 43.5 | 41.5 | 35.9 | 42.7 | 38.8 |
| split at code 15, mV (split_sweep) | 1196.7 | 1360.0 | 968.6 | 1006.1 | 1092.3 |
| first clean code / calibrated code (march) | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 | 0 / 4 |
| read energy, pJ (march; the row holds tt) | 5.832 | 4.620 | 8.099 | 4.686 | 4.697 |
| sae_bad_cycles, late_bits, q_bad_reads (march; rows, at most 0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| RDACC to SAE at code 0 / 15, ps (replica_codes: the replica column alone) | 439.3 / 707.6 | 663.0 / 1107.8 | 368.6 / 556.8 | 544.8 / 865.3 | 511.0 / 811.7 |
| least increase of that delay from a code to the next, ps; bad_codes (row replica_code_order, at most 0) | 16.4; 0 | 26.9; 0 | 11.8; 0 | 20.3; 0 | 18.7; 0 |

Every least step of the split is from code 0 to 1. weak_column at tt (rows at tt): first clean
code 1, code 5, errors 0, with the planted amplifier's offset at 308.3 mV (sa_offset_weak). Read
energy at tt, 5.83 pJ, is inside the 6 pJ limit but not under the 5.4 pJ that a 10 % margin would
leave (signoff/pending; Read energy by block). Faults: `bank_bits_reversed` (the replica generator
wires group g's switch to code bit 3 - g) fails replica_code_order at every corner, and
`cal_guard_three` fails cal_bench_failures (faults check, same run).
The planted circuit fault that moves a figure of the model, `precharge_gate_on_wen` (BL's precharge
pfet in the column I/O gated by WEN in place of PCH_N, so that it stays on through every read and
holds BL up against the read cell; a write still turns it off), came after that run and must fail
model_split_error at every corner. On a copy of the project with `patch -p1 <
tests/faults/precharge_gate_on_wen.patch`, `signoff sim signoff/nutick.toml model_fit --corner C`
(schematic, one run a corner, 2026-12-26 from 03:45 UTC) gave split_error_ratio 14.7 at tt, 13.4 at
ss_cold, 15.0 at ff_hot, 15.7 at sf_hot and 14.0 at fs_cold, code 15 setting it at each; the same
command on the project as it is gave 0.256 at tt and 0.133 at ss_cold. At tt the slice split 145,
376 and 408 mV at codes 0, 8 and 15 against the model's 57, 783 and 1306 mV. The model misses it
because its data bitline carries the read cell's current alone, and model_fit's bitline capacitance
bench, which runs the column I/O with PCH_N high and WEN low (the pfet on), takes the pfet's steady
current off each step as a leak; all that reaches the model is a C_BL of 13.40 fF in place of
15.17 fF at tt, which raises its split.

Against the CI run of 2026-12-25 from 20:40 UTC (the same transistors, before the wordline drivers
became cells of their own), every march, snm, sa_offset, recal and weak-column figure repeats to the
printed digit. split_sweep moved by up to 1.6 mV (fs_cold: code 0 30.7 to 32.3 mV, least step 40.3
to 38.8 mV; ff_hot code 0 79.0 to 79.4 mV): the netlist's devices are the same, but their order in
it, and so ngspice's solution path, is not; split_sweep, on its default 100 ps largest step, is the
bench that shows it (a 1 ns step moved single codes by up to 5.7 mV, Simulation settings).

## Curves

Bitline split at SAE against the replica code, whole core (split_sweep, the CI run above, at the
five corners; `python3 tools/plot_split_sweep.py` on the run's folder):

![split against code, transistors](split_sweep.png)

The split model (lines) against the transistors of a sense-path slice (circles) at each corner
(model_fit, the run named under the figure; model/plot_split.py). The model also gives the first
clean code on a -3 sigma cell with the worst of 16 sense-amplifier offsets, and the read-failure
probability at code 0 (model_fit.json):

![split against code, model](split_vs_code.png)

Model figures at each corner (model_fit in the CI run above; the figure above is drawn from the
same run's model_fit.json files with `python3 model/plot_split.py`; the sense-amplifier offset sigma
the model takes is the sa_offset row's 9.04 mV):

| corner | split error ratio (worst code) | model / transistors at code 0, 8, 15 (mV) | first clean (model) | first clean, -3 sigma cell and worst of 16 offsets | split on that cell at its calibrated code, less the worst offset (mV) | log10 P(fail), worst of 16 columns, code 0 | RWL advance (ps) | C_RBL0 / C_LSB (fF) | I_cell / I_RBL (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.256 (0) | 50 / 52 ; 718 / 717 ; 1245 / 1260 | 0 | 0 | 312 | -6.0 | 131 | 54.0 / 16.9 | 80.2 / 962 |
| ss_cold | 0.133 (15) | 10 / 11 ; 809 / 818 ; 1388 / 1417 | 0 | 1 | 409 | -0.0 | 207 | 55.3 / 18.2 | 63.1 / 757 |
| ff_hot | 0.247 (0) | 68 / 66 ; 571 / 554 ; 991 / 993 | 0 | 0 | 270 | -10.9 | 100 | 57.8 / 15.6 | 91.4 / 1097 |
| sf_hot | 0.197 (0) | 63 / 65 ; 618 / 612 ; 1045 / 1052 | 0 | 0 | 282 | -9.5 | 158 | 55.0 / 15.5 | 54.0 / 648 |
| fs_cold | 0.236 (0) | 24 / 26 ; 611 / 618 ; 1105 / 1129 | 0 | 1 | 313 | -1.1 | 160 | 54.6 / 18.8 | 66.3 / 796 |

The model's error is at most 0.26 of its bar at every corner; at four corners code 0 sets it, where
the bar is the 10 mV floor. Before the model read the load groups' capacitance with RBL and every
group node driven together (docs/failures.md), it ran 17-19 % fast on the replica at ss_cold
(1.279 there, the CI run of 2026-12-25 from 20:40 UTC): at ss_cold a group's transmission gate
barely conducts with both ends near mid-rail, so group 3's node stays 0.5 V above RBL 150 ps after
WL's 50 % at code 15 on the transistors, and the model now follows that. In the same CI run every
corner still calibrates to first clean 0 (CODE 4) without mismatch (march): 16 mV at code 0 reads
clean at ss_cold on the nominal amplifiers. On a -3 sigma cell with the worst of 16 offsets the
model gives first clean 1 at ss_cold and fs_cold (model_fit, same run). The guard of four codes now
adds 265 mV at tt (split_sweep in the same run: 323.3 mV at code 4, 58.4 mV at code 0, least
column), against about 200 mV on the first replica column, whose code 0 already gave 490 to 620 mV.

## Weak column (a planted test fault)

The weak-column case puts a sense amplifier with a planted input offset in column 5 of the whole
macro: tests/cases/nutick_sa_weak.spice, the product amplifier with its BL input device 0.84 um wide
in place of 2.5 um (a deliberate test bug, not part of the product; make writes the core with it
into build/weak/ with tools/gen_weak.py). The macro then calibrates through the logic and marches
rows 0 to 3 (bench weak_column; rows weak_column_first_clean_code at least 1 and weak_column_errors
at most 0, at tt). Every figure here is from the schematic in ngspice, 2026-12-25, on the reworked
replica column:

| run | command, corner | figures |
|---|---|---|
| offset of the planted amplifier | `signoff sim signoff/nutick.toml sa_offset_weak --corner tt`; the same with `--corner ss_cold,ff_hot` | +308.3 mV at tt (about 34 times the product amplifier's 9.04 mV sigma); +248.3 mV at ss_cold, +423.3 mV at ff_hot. Positive: a read of a 1 in that column needs BL above BLB by that much |
| weak column, calibrated | `signoff sim signoff/nutick.toml weak_column --corner tt` | first_clean_code 1, code 5, errors 0; the weak column's least split at SAE, signed against the expected bit: 437.2 mV on its reads of a 1, 464.2 mV on its reads of a 0 |
| weak column, code held at 0 | the same command in a copy of the project with `patch -p1 < tests/cases/weak_column_code0.patch` (RC to the core held at 0) and `make weak` | errors 4 (the four reads of a 1 in the weak column, of its eight reads); the calibration found no clean code (first_clean_code 16, cal_fail 1, code 15, which the patch keeps from the core); the weak column's least split at SAE 67.5 mV on its reads of a 1, 50.6 mV on its reads of a 0 |

So the calibration engages: at code 0 the weak column reads its 1s wrong, and the logic steps to
the first code that reads it clean (1) and adds the guard. An earlier planted device of 1.25 um
(+156.6 mV at tt) still read clean at code 0 (first_clean_code 0, weak_column at tt;
docs/failures.md). At ss_cold (`signoff sim signoff/nutick.toml weak_column --corner ss_cold`, outside CI,
whose rows hold the bench at tt alone): first_clean_code 1, code 5, errors 0; the weak column's
least split at SAE 448.4 mV on its reads of a 1, 505.8 mV on its reads of a 0.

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

Run (schematic, on the reworked replica column, 2026-12-25): `make march-mismatch` with its
defaults, six runs, three at a time. Sample tt 10003 stopped without output in that run (its log
ends mid-simulation; cause not found, while other benches on the machine were short of memory); it
was rerun by hand from the deck that signoff wrote for it, as its run.log.cmd gives, then measured
with the bench's post command. The model step of the target failed on a configuration file that
was being edited at that moment and was rerun as `signoff sim signoff/nutick.toml model_fit
--corner tt,ss_cold -j 2 --out build/signoff/march_mismatch_model`; `tools/mm_report.py` then
printed:

| corner | seed | first_clean_code | cal_fail | code | errors | split_mv | access_ns | q_bad_reads | sae_bad_cycles | read energy (pJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10001 | 0 | 0 | 4 | 0 | 250.1 | 1.585 | 0 | 0 | 5.829 |
| tt | 10002 | 0 | 0 | 4 | 0 | 291.2 | 1.577 | 0 | 0 | 5.839 |
| tt | 10003 | 0 | 0 | 4 | 0 | 278.8 | 1.594 | 0 | 0 | 5.835 |
| ss_cold | 10001 | 0 | 0 | 4 | 0 | 230.3 | 2.482 | 0 | 0 | 4.614 |
| ss_cold | 10002 | 0 | 0 | 4 | 0 | 296.8 | 2.475 | 0 | 0 | 4.621 |
| ss_cold | 10003 | 0 | 0 | 4 | 0 | 321.3 | 2.498 | 0 | 0 | 4.623 |

Beside them, the model (same model_fit runs): first clean code on a -3 sigma cell with the worst of
16 offsets 0 at tt and 1 at ss_cold, with 294.6 and 324.2 mV left on that cell at its calibrated
code, less the worst offset. No sample failed; every sample calibrated to first clean 0 (code 4),
as the nominal march does: code 0's split (58 mV at tt, 16 mV at ss_cold, split_sweep) is enough for
these samples' offsets, likely because the bitlines go on splitting while the amplifiers decide (see the
weak column). The model's figures in that section came from model_fit before its fix at ss_cold (model_split_error
1.28 there then, docs/failures.md), when its split at codes 8 and 15 ran low at ss_cold.

## Read energy by block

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

Faster cuts that were tried cost more than they gave (docs/failures.md). A gated wordline driver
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

Each block's shortest bench was run once, outside CI, at four crossings. Each crossing is a locked
corner with one axis moved to the other end of the specification's range (benches/crossings.corners.toml):

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | high |
| x_ff_hot_lv | ff | 1.62 V | 125 C | low |
| x_ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| x_ff_hot_rc_high | ff | 1.98 V | 125 C | high |

The run was `signoff sim build/crossings.toml snm sa_offset rowdec_check --corner
x_ss_cold_hv,x_ff_hot_lv,x_ss_cold_rc_low,x_ff_hot_rc_high,ss_cold,ff_hot --samples 0 -j 2`
(2026-12-25 from 17:22 UTC, schematic). Its build/crossings.toml is the one `make crossings` writes:
signoff/nutick.toml, so every row is judged at these corners too, plus the crossings. The run added
ss_cold and ff_hot for comparison. sa_offset ran with `--samples 0`: one amplifier, no mismatch draw.

| bench | figure | x_ss_cold_hv | x_ff_hot_lv | x_ss_cold_rc_low | x_ff_hot_rc_high | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| snm | read_snm_mv (row, >= 110) | 570.1 | 444.6 | 468.2 | 505.8 | 468.2 | 505.8 |
| snm | hold_snm_mv | 757.8 | 606.1 | 637.6 | 676.4 | 637.6 | 676.4 |
| snm | write_margin_mv | 637.2 | 415.7 | 498.8 | 492.5 | 498.8 | 492.5 |
| sa_offset | offset_mv, no mismatch | -0.17 | -0.17 | 0.33 | -0.17 | 0.33 | -0.17 |
| sa_offset | resolve_ps_10 (10 mV in) | 110.3 | 176.6 | 182.1 | 121.6 | 182.1 | 121.6 |
| sa_offset | resolve_ps_100 | 93.8 | 147.2 | 136.6 | 106.9 | 136.6 | 106.9 |
| sa_offset | sae_rise_ps | 72.1 | 85.8 | 102.7 | 70.6 | 102.7 | 70.6 |
| sa_offset | cin_bl_ff | 5.38 | 5.95 | 4.97 | 5.18 | 4.97 | 5.18 |
| rowdec_check | wlen_to_wl_ps | 225.6 | 244.7 | 360.9 | 186.8 | 360.9 | 186.8 |
| rowdec_check | wlen_to_wl_off_ps | 217.1 | 231.3 | 342.3 | 177.0 | 342.3 | 177.0 |
| rowdec_check | wl_rise_ps / wl_fall_ps | 83.6 / 42.2 | 89.6 / 53.3 | 121.6 / 53.9 | 73.9 / 45.7 | 121.6 / 53.9 | 73.9 / 45.7 |
| rowdec_check | rwl_skew_ps | 1.37 | 4.18 | 2.28 | 4.92 | 2.28 | 4.92 |
| rowdec_check | wrong_rows / missed_rows | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| rowdec_check | unselected_max_mv | 0.47 | 0.44 | 0.36 | 0.63 | 0.36 | 0.63 |

Every block works at every crossing. read_snm_mv is the only row of these three benches that a run
without samples judges, and it is met everywhere. Its least value here is 444.6 mV at x_ff_hot_lv,
above sf_hot's 413.6 mV. The lowest write margin is also at x_ff_hot_lv: the low supply weakens
the access device against the pull-up. The sense amplifier resolves 10 mV in 177 ps there, against
122 ps at ff_hot and 182 ps at ss_cold. The decoder raises only the addressed row at every crossing,
and RWL stays within 5 ps of WL.

The offset row's 30-sample sigma, which the specification holds at tt alone, was run at the two
supply crossings as well: 10.24 mV at x_ff_hot_lv and 10.36 mV at x_ss_cold_hv, within the 12 mV
limit. The commands were `signoff sim build/crossings.toml sa_offset --corner x_ff_hot_lv -j 1` and
the same with `--corner x_ss_cold_hv` (2026-12-25 from 18:08 and 18:20 UTC).

The res and cap crossings give exactly their base corners' figures, to every printed digit. In
this kit those corners move only the resistor and capacitor models, and no netlist of the macro
uses one: its wire loads are fixed estimates in the schematics. So on the present netlists the
"passives against transistors" crossing shows nothing, and it stands in `signoff/pending`
(crossings.passives).

The row decoder figures in the table above were taken before the replica wordline's advance (then
rwl_skew_ps, RWL against WL). rowdec_check and the new replica_codes bench were run at the four
crossings after the rework (`signoff sim build/crossings.toml rowdec_check replica_codes --corner
x_ss_cold_hv,x_ff_hot_lv,x_ss_cold_rc_low,x_ff_hot_rc_high -j 2`, 2026-12-25 from 23:25 UTC,
schematic; build/crossings.toml as `make crossings` writes it, which now runs replica_codes too).
The decoder's WL figures repeat the table's to the digit; RWL leads WL at every crossing, by as
much as its base corner's advance, and the replica column alone raises SAE once a read and later at
each code:

| crossing | rwl_advance_min_ps / _max_ps | replica_codes: RDACC to SAE at code 0 / 15 (ps) | least step (ps) | bad_codes |
|---|---|---|---|---|
| x_ss_cold_hv | 127.1 / 128.6 | 420.0 / 691.1 | 16.1 | 0 |
| x_ff_hot_lv | 134.5 / 137.1 | 474.9 / 720.6 | 15.3 | 0 |
| x_ss_cold_rc_low | 206.6 / 207.8 | 663.0 / 1107.8 | 26.9 | 0 |
| x_ff_hot_rc_high | 101.2 / 104.1 | 368.6 / 556.8 | 11.8 | 0 |

split_sweep at the four crossings, after the replica rework (`signoff sim build/crossings.toml
split_sweep --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_cold_rc_low,x_ff_hot_rc_high -j 2`, 2026-12-25
from 19:53 UTC, schematic; build/crossings.toml as `make crossings` writes it):

| crossing | split at code 0 (mV) | at code 15 (mV) | least step (mV) | at step |
|---|---|---|---|---|
| x_ss_cold_hv | 42.5 | 1501.0 | 48.7 | 0 to 1 |
| x_ff_hot_lv | 61.5 | 850.3 | 29.7 | 0 to 1 |
| x_ss_cold_rc_low | 16.0 | 1356.1 | 41.6 | 0 to 1 |
| x_ff_hot_rc_high | 78.9 | 975.5 | 36.4 | 0 to 1 |

Code 0 stays under 90 mV and every step above the 25 mV limit at every crossing; the least step,
29.7 mV, is at ff with the low supply, a crossing at which no row holds the step (the step rows
are held at ss_cold and fs_cold). The res and cap crossings again repeat ss_cold and ff_hot.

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
event comes by 2.04 ns (ss_cold, code 15), and the slice printed the same figures to every digit
(slice deck at ss_cold, by hand). Tried and not taken: sa_offset with a 40 ps or 100 ps largest
step (in place of 20 ps) moved single samples' offsets by 0.5 to 2 mV and the sigma from 9.04 to
8.71 mV (100 ps) (`signoff sim signoff/nutick.toml sa_offset --corner tt`, 30 samples, one copy of
the project a step, 2026-12-26 from about 00:45 UTC); model_fit's kickback deck with a 10 ps step
saved 7 % and moved splits by 0.02 mV, and the KLU solver on four of its decks (the slice, the
kickback and two capacitance decks) saved under 10 % and moved code 0's model split by 0.4 mV at
ss_cold (both by hand, on the decks of one model_fit run at ss_cold, the model recomputed from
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
