# Nutick

Nutick is a 16 x 16 self-timed 6T SRAM macro on SKY130 (nfet_01v8 and pfet_01v8, 1.62 to 1.98 V,
-40 to 125 C) for the flow-table and descriptor buffers of a network switch: 15 user words and one
calibration row. Its sense-enable edge comes from a replica bitline whose load a 4-bit code sets. A
calibration, in SystemVerilog, writes a checkerboard and its inverse to the calibration row at each
code from the earliest sense-enable edge to the latest, keeps the first code at which both read back
clean and adds four codes of guard, at start-up and whenever RECAL is raised.

The whole macro is hand-written SPICE at transistor level (3,220 transistors in `nutick_core`,
`python3 tools/count_devices.py`); the calibration logic runs beside it in ngspice through d_cosim.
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
 |  nutick_ctrl     registers (kit flip-flops), access gating, precharge, WEN      |
 |  nutick_rowdec   NAND-NOR decoder, 16 wordline drivers, identical RWL driver    |
 |  nutick_array    16 x 16 nutick_bitcell (row 15 = calibration row)              |
 |  nutick_colio    x16 precharge, equalise, write driver                          |
 |  nutick_sa       x16 StrongARM latch, output latch, Q driver                    |
 |  nutick_replica  16 replica cells on RBL, 4-bit bank (1, 2, 4, 8 units through  |
 |                  transmission gates, each group precharged), detector = SAE drv |
 +--------------------------------------------------------------------------------+
```

One cycle at 100 MHz: a CLK rise registers the request; the access opens after the registers
settle; on a read, WL and RWL rise from identical drivers, RBL falls sixteen times faster than a
bitline, and when it is a threshold below VDD the detector raises SAE, which fires the sense
amplifiers and cuts WL and RWL. SAE stays high until the precharge of the low phase restores RBL.

## Results

RESULTS_TABLE

## Use

On a fresh machine of this kind (the tools above, `PDK_ROOT` and `FLOW_HOME` set), from the
project's root:

    bash tools/setup.sh && make march     # main job: the whole macro's march at typical
    bash tools/setup.sh && make test      # tests: build, own tests, signoff run, open items

`make test` is what CI runs (`.ci/run`). It builds the d_cosim programs from source, runs the
project's own tests (pytest, the logic self-check, the d_cosim smoke deck), then `signoff run` on
each configuration in `signoff/`, and prints `signoff/pending`. `signoff sim signoff/nutick.toml
BENCH --corner tt` runs one bench at one corner.

## Files

| where | what |
|---|---|
| cells/ | one block a file; `nutick_array`, `nutick_core` and `nutick_replica` are typed by the scripts in tools/ (each says so) |
| rtl/ | the calibration logic and its d_cosim wrapper |
| tb/ | the march and recal testers, the logic bench and its reset test |
| benches/ | ngspice decks of the signoff benches and `nutick_meas.py`, which measures the whole-macro runs |
| flow/ | the calibration logic through the stock OpenROAD flow (bench cal_flow) |
| signoff/ | `nutick.limits.toml` (the specification's corners and rows, locked), `nutick.toml`, `pending` |
| tests/ | the project's own tests; planted faults in tests/faults/ |
| docs/ | `review.md` (each review finding and the test that shows it), `failures.md` |
