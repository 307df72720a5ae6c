# Nutick

Nutick is a 16 x 16 self-timed 6T SRAM macro on SKY130 (nfet_01v8 and pfet_01v8, 1.62 to 1.98 V,
-40 to 125 C) for the flow-table and descriptor buffers of a network switch: 15 user words and one
calibration row. Its sense-enable edge comes from a replica bitline whose load a 4-bit code sets. A
calibration, in SystemVerilog, writes a checkerboard and its inverse to the calibration row at each
code from the earliest sense-enable edge to the latest, keeps the first code at which both read back
clean and adds four codes of guard, at start-up and whenever RECAL is raised.

The whole macro is hand-written SPICE at transistor level (3,919 transistors in `nutick_core`,
`python3 tools/count_devices.py`), and its replica column is drawn and simulated from its
extraction; the control's kit cells are simulated from the extraction of the kit's own layouts;
the calibration logic runs beside it in ngspice through d_cosim.
The specification is held by the project's sign-off command, `signoff`, which this project needs
(it is on the machine's PATH; `signoff help`): only a last line of **SIGNOFF PASS** is signed off.
Everything that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Block diagram

```
 CLK RST_N RECAL  host request (CE WE A[3:0] D[15:0])        READY CAL_FAIL CODE[3:0]
  |    |     |          |                                         ^
 +v----v-----v----------v-----------------------------------------+--------------+
 | nutick_cal (rtl/nutick_cal.sv): reset synchroniser, RECAL edge, host/calibration |
 | mux (host requests pass straight through; calibration commands, RC and the mux  |
 | select change at CLK fall), sequencer on row 15, compare one rise after capture, |
 | first clean + 4, CAL_FAIL                                                        |
 +--+--------------------------------------------------------------------------^--+
    | CE WE A D RC[3:0]                                                       | Q[15:0]
 +--v--------------------------------------------------------------------------+--+
 | nutick_core (cells/, transistors)                                              |
 |  nutick_ctrl     registers (kit flip-flops), RC latches, access gating,         |
 |                  precharge, WEN                                                 |
 |  nutick_rowdec   NAND-NOR decoder (the enable in the high predecoder), 16       |
 |                  wordline drivers (nutick_wldrv), early RWL driver              |
 |                  (nutick_rwldrv)                                                |
 |  nutick_array    16 x 16 nutick_bitcell (row 15 = calibration row)              |
 |  nutick_colio    x16 precharge, equalise, write driver                          |
 |  nutick_sa       x16 StrongARM latch, output latch, Q driver                    |
 |  nutick_replica  DRAWN (layout/nutick_replica.tcl): 16 replica cells on RBL, a  |
 |                  4-bit bank (1, 2, 4, 8 identical slices of 44 access devices  |
 |                  behind a transmission gate, each group precharged; a dummy    |
 |                  slice at each end), detector = SAE driver; simulated from its |
 |                  extraction (capacitance)                                       |
 +--------------------------------------------------------------------------------+
```

One cycle at 100 MHz: a CLK rise registers the request; the access opens after the registers
settle; on a read, RWL rises ahead of WL (it skips the enabled predecoder and a row's NOR2 and has
stronger stages of its own, which takes away the detector's own delay), RBL falls with 16 replica cells
against its code's load, and when it is a threshold below VDD the detector raises SAE, which fires
the sense amplifiers and cuts WL and RWL. SAE stays high until the precharge of the low phase
restores RBL.

The replica column is drawn in Magic (`layout/nutick_replica.tcl`, `make layout`): DRC and LVS
clean, extracted (capacitance), and every bench that holds the replica column simulates that
extraction with the rest of the macro as schematic (snm, sa_offset and the logic's benches do not
hold it). A picture, its area and wire capacitance are in the datasheet.

## Results

From `make test`, the project's test command as CI runs it, on the circuits, configurations and
benches of commit 4aab965 (2026-12-27 from 10:43 UTC on 8 cores: run F of the datasheet, in the
working tree before that commit, whose netlists differ from what ran in comments only), but for
model_split_error, which comes from run H: the model_fit bench at the five corners on the same
circuits with the model as it stands (`signoff sim signoff/nutick.toml model_fit --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold -j 5`, 2026-12-27 from 18:31 UTC). The replica
column is simulated from its extraction (capacitance), every kit standard cell (nutick_ctrl's and
the benches' input buffers) from the extraction of the kit's own layout, every other block from its
schematic; signoff calls a row met on the schematic while any block it simulates is not drawn.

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

(printed by `tools/results_table.py` from run F, with the extracted blocks written where the row's
benches simulate them, the offset row's status from the 240 samples below, the model's row from run
H, and the replica configuration's row)

That run's verdicts were **SIGNOFF PASS** on both configurations: every row met at every corner,
DRC 0 and LVS match on the drawn column (area 3677.9 um^2), and all four planted faults caught
(`precharge_gate_on_wen` and `cal_guard_three` in signoff/nutick.toml; `bank_bits_reversed` and
`group_rows_slip`, which LVS catches, in signoff/replica.toml); the project's own tests passed (298
in pytest, 28 in the logic bench, the d_cosim smoke deck). nutick.toml's spec check took 2227 s and
its faults 720 s, over CI's aim of 30 minutes. Rows of the project's own configuration, all met in
that run: the split at replica code 0 at most 90 mV at every corner (largest column 38.7 mV at
fs_cold to 84.9 mV at sf_hot, split_sweep); `sae_bad_cycles`, `late_bits` and `q_bad_reads` 0 at
every corner (march); the weak column at tt, a planted amplifier with a 448 mV offset in one
column, calibrates to first clean code 1 and reads clean.

The margins of two rows are thin: read energy at tt (0.086 pJ) and the least step at fs_cold (1.0
mV). Read energy is given with D held in the read cycles, as the march's tester holds it. The model
agrees with the whole macro's reads in use within 0.695 of its bar (ss_cold, code 8; run H). Not
met, each in `signoff/pending` with its figures: the sense amplifier's offset sigma is 9.87 mV on
the row's fixed draw of 30 samples, but 11.20 and 12.78 mV on 120 samples each of two benches, 12.02
mV together, at the 12 mV limit rather than under it (`make sa-offset-spread`), and a smaller one
needs energy that the 6 pJ row does not leave; read energy at tt is not under the 5.4 pJ of a 10 %
margin, the model not within half its bar and the least step not at the 30 mV that the budgets keep;
two crossings outside the locked corners missed a row by 1 mV on the design before this one and have
not been run on it.
Per-corner figures, the drawn column, the model, the offset's spread and SAE edge, the weak column,
the crossings and read energy by block are in the datasheet (`docs/datasheet.md`).

## Use

On a fresh machine of this kind (the tools above, `PDK_ROOT` and `FLOW_HOME` set), from the
project's root:

    bash tools/setup.sh && make march     # main job: the whole macro's march at typical
    bash tools/setup.sh && make test      # tests: build, own tests, signoff run, open items

`make layout` draws the replica column into build/layout (GDS and its extraction, and prints
its nets' wire capacitance; `make test` builds it). Outside CI, each recorded in the datasheet:
`make energy-split` gives each block's energy per read at tt (bench energy_split, two copies of
the macro side by side, one with a supply for each block); `make crossings` runs the blocks' short
benches and split_sweep once at the crossings of `benches/crossings.corners.toml`, and with the
drawn column's wire capacitance scaled low and high at the two passives crossings;
`make sa-offset-spread` runs the offset row's bench and sa_offset_replica on 120 mismatch samples
each, and `make sa-offset-edge` the offset with SAE from the replica column beside SAE from the
bench's buffer.

`make test` is what CI runs (`.ci/run`). It builds the d_cosim programs from source, then runs
the project's own tests (pytest, the logic self-check, the d_cosim smoke deck) beside `signoff run`
on each configuration in `signoff/`, and prints `signoff/pending`; either failing fails it. `signoff sim signoff/nutick.toml
BENCH --corner tt` runs one bench at one corner. `make weak-column` runs the weak-column case (a
planted weak sense amplifier in one column, a test input) at typical, and `make march-mismatch`
the march on fixed mismatch samples at tt and ss_cold beside the model; the datasheet records both.

## Files

| where | what |
|---|---|
| cells/ | one block a file; `nutick_array`, `nutick_core` and `nutick_replica` are typed by the scripts in tools/ (each says so) |
| rtl/ | the calibration logic and its d_cosim wrapper |
| tb/ | the march and recal testers, the logic bench and its reset test |
| benches/ | ngspice decks of the signoff benches and `nutick_meas.py`, which measures the whole-macro runs |
| layout/ | `nutick_replica.tcl`, the Magic script that draws the replica column (`make layout` builds it into build/layout: GDS and its extraction; nothing drawn is committed) |
| flow/ | the calibration logic through the stock OpenROAD flow (bench cal_flow) |
| signoff/ | `nutick.limits.toml` and `replica.limits.toml` (the specification's corners and rows, locked), `nutick.toml` (the macro, on the drawn column's extraction), `replica.toml` (the drawn column alone: DRC, LVS, its row), `pending` |
| tests/ | the project's own tests; planted faults in tests/faults/, test inputs in tests/cases/ (among them the weak-column case's amplifier and its code-0 patch) |
| model/ | the split model, its fit against the transistors (bench model_fit) and the datasheet figure |
| docs/ | `datasheet.md` with its plots, `failures.md` |
| doc/ | `design_review.rst`, the review table (each review finding, its failing case and severity, the fix, the test or run that covers it and its status) |
