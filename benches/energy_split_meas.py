#!/usr/bin/env python3
"""Nutick: figures of the energy_split bench, measured from the binary raw file that its deck writes.

    python3 benches/energy_split_meas.py RUN/energy_split.raw --vdd VDD

prints one line `name = number` a figure on standard output. Any missing or garbled input (no file,
a vector missing, a file cut short, a value that is not finite), a read that did not work, or block
figures whose sum misses the one-supply total ends it with a message on standard error and a
non-zero status, before any figure is printed: a figure that could not be computed is never printed.
The raw file is read, and crossings and integrals taken, as in benches/nutick_meas.py (whose
functions this script uses).

The deck (benches/energy_split.sp) runs two copies of the macro on the same commands: Xdut on one
supply source, VDD, and Xblk with a source for each block. Vectors: time, v(clk), v(mwin),
v(xdut.sae), v(xblk.sae), i(vdd), i(v<block>) for the blocks ctrl, rowdec, array, colio, sa,
replica (each negative while it delivers power), v(q{c}) (Xdut) and v(qs{c}) (Xblk), c = 0..15,
and Xdut's bitlines v(xdut.bl{c}), v(xdut.blb{c}) and wordlines v(xdut.wl{r}), r = 0..15.

A cycle runs from one CLK rising crossing of VDD/2 to the next; only whole cycles count. A cycle is
a measured read when V(MWIN) > VDD/2 at a quarter of the cycle; exactly 6 are expected. The m-th
measured read (m = 0..5, in time order) reads a word holding 0x5555 for an even m and 0xAAAA for an
odd m. Each measured read of each copy must have exactly one rising crossing of its SAE inside the
cycle, and every Q of that copy at the cycle's end must be on the side of VDD/2 that its expected bit
gives (column c: bit (word >> c) & 1, high for 1); else the script fails.
  e_<block>_pj    = VDD x (sum over measured reads of the integral of -I(V<block>) over the cycle,
                    trapezoidal over the raw file's time points) / reads [pJ]
  e_sum_pj        = the sum of the six e_<block>_pj
  e_total_pj      = the same integral of -I(VDD), the one-supply copy [pJ]
  e_sum_error_pct = 100 x (e_sum_pj - e_total_pj) / e_total_pj; the script fails when its magnitude
                    exceeds SUM_TOLERANCE_PCT (the two copies are one netlist on one stimulus, so
                    a larger difference means the per-block copy is not the product's circuit)
  reads           = the number of measured reads (6)
From the one-supply copy, means over the measured reads (and over the 16 columns):
  bl_swing_mv         = VDD less the lowest level, inside the cycle, of the bitline that the read
                        pulls low (BLB for an expected 1, BL for a 0) [mV]
  bl_high_dip_mv      = VDD less the lowest level, inside the cycle, of the other bitline, which the
                        cell holds high (the sense amplifiers' kickback) [mV]
  wl_off_after_sae_ps = from the SAE rise to the last falling crossing of VDD/2 by any wordline
                        inside the cycle [ps]; a read with no wordline fall inside its cycle fails
"""

import argparse
import sys

import numpy as np

from nutick_meas import (MeasError, branch, count_in, crossings, integral, node, read_raw, report,
                         value_at)

COLUMNS = 16
BLOCKS = ("ctrl", "rowdec", "array", "colio", "sa", "replica")
READS = 6
WORDS = (0x5555, 0xAAAA)  # measured read m reads WORDS[m % 2]
SUM_TOLERANCE_PCT = 0.5


def energy_split_figures(vectors, vdd):
    t = vectors["time"]
    half = vdd / 2
    clk, mwin = node(vectors, "clk"), node(vectors, "mwin")
    copies = {"xdut": [node(vectors, f"q{c}") for c in range(COLUMNS)],
              "xblk": [node(vectors, f"qs{c}") for c in range(COLUMNS)]}
    sae = {name: node(vectors, f"{name}.sae") for name in copies}
    total_i = branch(vectors, "vdd")
    block_i = {b: branch(vectors, f"v{b}") for b in BLOCKS}

    rises = crossings(t, clk, half, "rise")
    if len(rises) < 2:
        raise MeasError(f"{len(rises)} CLK rises: no whole cycle")
    starts, ends = rises[:-1], rises[1:]
    quarter = starts + (ends - starts) / 4
    reads = np.flatnonzero(value_at(t, mwin, quarter) > half)
    if len(reads) != READS:
        raise MeasError(f"{len(reads)} measured reads (MWIN high at a quarter of a cycle); the bench "
                        f"makes {READS}, and the expected data is told from their order")

    for name, q in copies.items():
        count = count_in(crossings(t, sae[name], half, "rise"), starts[reads], ends[reads])
        for m, n in enumerate(count):
            if n != 1:
                raise MeasError(f"{name}: measured read {m} has {n} SAE rises, not 1")
        for m, k in enumerate(reads):
            for c in range(COLUMNS):
                expected = (WORDS[m % 2] >> c) & 1
                got = int(value_at(t, q[c], ends[k]) >= half)
                if got != expected:
                    raise MeasError(f"{name}: measured read {m}, column {c}: Q reads {got} at the "
                                    f"cycle's end, {expected} expected")

    # the one-supply copy's bitlines and wordlines
    bl = [node(vectors, f"xdut.bl{c}") for c in range(COLUMNS)]
    blb = [node(vectors, f"xdut.blb{c}") for c in range(COLUMNS)]
    wl_falls = np.sort(np.concatenate([crossings(t, node(vectors, f"xdut.wl{r}"), half, "fall")
                                       for r in range(COLUMNS)]))
    sae_dut = crossings(t, sae["xdut"], half, "rise")
    swing, dip, wl_off = [], [], []
    for m, k in enumerate(reads):
        inside = (t >= starts[k]) & (t <= ends[k])
        for c in range(COLUMNS):
            low, high = (blb[c], bl[c]) if (WORDS[m % 2] >> c) & 1 else (bl[c], blb[c])
            swing.append(vdd - float(np.min(low[inside])))
            dip.append(vdd - float(np.min(high[inside])))
        s = sae_dut[(sae_dut >= starts[k]) & (sae_dut < ends[k])][0]
        falls = wl_falls[(wl_falls >= s) & (wl_falls < ends[k])]
        if len(falls) == 0:
            raise MeasError(f"xdut: measured read {m}: no wordline falls between SAE and the cycle's end")
        wl_off.append(falls[-1] - s)

    def per_read(current):
        return 1e12 * vdd * sum(integral(t, -current, starts[k], ends[k]) for k in reads) / len(reads)

    blocks = [(f"e_{b}_pj", per_read(block_i[b])) for b in BLOCKS]
    e_sum = sum(e for _, e in blocks)
    e_total = per_read(total_i)
    if not e_total > 0:
        raise MeasError(f"the one-supply copy's energy per read is {e_total:.6g} pJ, not positive")
    error_pct = 100 * (e_sum - e_total) / e_total
    if abs(error_pct) > SUM_TOLERANCE_PCT:
        raise MeasError(f"the blocks' sum {e_sum:.6g} pJ differs from the one-supply total "
                        f"{e_total:.6g} pJ by {error_pct:.3g} % (more than {SUM_TOLERANCE_PCT} %)")
    return blocks + [("e_sum_pj", e_sum), ("e_total_pj", e_total),
                     ("e_sum_error_pct", error_pct), ("reads", len(reads)),
                     ("bl_swing_mv", 1e3 * float(np.mean(swing))),
                     ("bl_high_dip_mv", 1e3 * float(np.mean(dip))),
                     ("wl_off_after_sae_ps", 1e12 * float(np.mean(wl_off)))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="binary raw file written by the energy_split deck")
    parser.add_argument("--vdd", type=float, required=True, help="the run's supply, V")
    args = parser.parse_args(argv)
    return report("energy_split_meas", args.vdd,
                  lambda: energy_split_figures(read_raw(args.raw), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
