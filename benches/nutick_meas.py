#!/usr/bin/env python3
"""Nutick: figures of a bench, measured from the binary raw file that its deck writes.

    python3 benches/nutick_meas.py MODE RUN/NAME.raw --vdd VDD

prints one line `name = number` a figure on standard output. Any missing or garbled input (no file,
a vector missing, a file cut short, a value that is not finite, no SAE rise, a count that the mode
does not expect) ends it with a message on standard error and a non-zero status, before any figure
is printed: a figure that could not be computed is never printed.

Vectors (as ngspice writes them into a binary raw file, `v(node)` and `i(source)`; the bare forms
`node` and `source#branch` are accepted too): time, v(clk), v(xdut.sae), v(xdut.bl{c}),
v(xdut.blb{c}), v(q{c}) for the 16 columns c = 0..15, i(vdd) (the core's supply source; negative
while the supply delivers power), and in march mode v(mwin), v(rdcyc) and v(vdd) (the core's
supply node).

Every crossing is at VDD/2: a time point is high at VDD/2 or above and low below it, and a crossing
is a change between neighbouring points, its time linearly interpolated between them; a value at a
crossing's time is linearly interpolated in the same way.

MODE split_sweep: 16 reads, read j = 0..15 made at replica code j; read j reads row j % 2, which
holds 0x5555 for even j and 0xAAAA for odd j; column c holds bit (data >> c) & 1, and a bit of 1
keeps BL high and pulls BLB low. Read j is the j-th rising crossing of SAE; exactly 16 are expected.
  split_c(j)        = (V(BL_c) - V(BLB_c)) x (+1 if the bit is 1, else -1) at read j's SAE rise [mV]
  split_code{j}_mv  = min over c of split_c(j)
  split_code0_max_mv = max over c of split_c(0): the most split that code 0 gives any column
  min_step_mv       = min over c and j = 0..14 of split_c(j + 1) - split_c(j)
  worst_step_code   = the j of that least step (the first such j on a tie)
  sae_rises         = the number of SAE rises (16)

MODE march: a cycle runs from one CLK rising crossing to the next; only whole cycles count. A cycle
is a march read when V(MWIN) > VDD/2 at a quarter of the cycle, and a read of any kind (march or
calibration) when V(RDCYC) > VDD/2 there.
The expected data. The vectors hold no address or data, so the expected word of each march read is
told from its place in the march, as the tester (tb/nutick_march_tester.sv) makes it: pass 1 writes
0x5555 to the even rows and 0xAAAA to the odd rows and reads rows 0..15; pass 2 writes the inverse
and reads rows 15..0. The m-th march-read cycle (m = 0..31, in time order) thus reads row m for
m < 16 and row 31 - m for m >= 16, and expects 0x5555 for an even m and 0xAAAA for an odd m (pass
2's row 31 - m has the other parity from m, and holds its pass-1 word inverted). Column c expects
bit (word >> c) & 1; a bit of 1 keeps BL high and pulls BLB low. Exactly 32 march-read cycles are
expected: any other count fails, as the order would then not tell the data.
Every march read changes every bit of Q: Q holds between reads (the output latch moves only on
SAE, which fires on reads alone), consecutive march reads expect complementary words, and the
first (0x5555) follows the calibration's last read, 0xAAAA from row 15 at the first clean code
(the calibration ends only once that read compared clean; after a calibration that fails, the
bits it read wrong may not cross in the first march read, and count below). So each
(march-read cycle, c) expects exactly one crossing of V(Q_c) inside the cycle.
  split_mv          = min over every SAE rise inside a march-read cycle and over c of
                      (V(BL_c) - V(BLB_c)) x (+1 if the expected bit is 1, else -1) at that rise
                      [mV]; a read sensed the wrong way gives a negative split
  access_ns         = max over march-read cycles and c of the time from the cycle's CLK rise to the
                      last crossing of V(Q_c) inside the cycle, so that a glitch through VDD/2
                      before Q settles does not stand for the access; a bit with no crossing inside
                      the cycle counts as the whole cycle [ns]
  late_bits         = the number of (march-read cycle, c) with no crossing of V(Q_c) inside it
  q_bad_reads       = the number of (march-read cycle, c) whose V(Q_c) crosses VDD/2 more than
                      once, or never, inside the cycle (late_bits are among them)
  read_energy_pj    = VDD x (sum over march-read cycles of the integral of -I(VDD) over the cycle,
                      trapezoidal over the raw file's time points) / march_read_cycles [pJ]
  sae_bad_cycles    = the number of whole powered cycles whose count of SAE rises is not 1 for a
                      read cycle or not 0 for any other cycle; a cycle is powered when it starts
                      once V(VDD), the core's supply node, has first reached 95 % of the run's VDD
  sae_ramp_rises    = the number of SAE rises before the first powered cycle starts (the supply
                      ramp: a floating RBL lags a rising supply and SAE follows it; not an access)
  sae_rises         = the number of SAE rises in the file
  march_read_cycles = the number of march-read cycles (32)

MODE weak_column (--column C --reads R): the weak-column bench, a march of ROWS = R / 2 rows
(pass 1 reads rows 0..ROWS-1, pass 2 rows ROWS-1..0), which saves v(clk), v(xdut.sae), v(mwin) and
column C's v(xdut.bl{C}) and v(xdut.blb{C}) alone. Cycles and march reads as in march mode; the
m-th march read (m = 0..R-1) expects 0x5555 for an even m and 0xAAAA for an odd m, as in the
march (pass 2's row ROWS-1-(m-ROWS) has the other parity from m for any ROWS, and holds its pass-1
word inverted). Exactly R march-read cycles are expected.
  weak_split_mv     = min over every SAE rise inside a march-read cycle of column C's
                      (V(BL_C) - V(BLB_C)) x (+1 if the expected bit is 1, else -1) at that rise
                      [mV]; a read sensed the wrong way gives a negative split
  weak_split_one_mv = the same, over the reads whose expected bit in column C is 1 alone
  weak_split_zero_mv = the same, over the reads whose expected bit in column C is 0 alone
  weak_reads        = the number of march-read cycles (R)

MODE replica_codes: the replica column alone (benches/replica_codes.sp), 16 reads, read j made at
replica code j; vectors v(rdacc) and v(sae). Read j starts at the j-th rising crossing of RDACC;
exactly 16 are expected. Read j's window runs from its RDACC rise to the next read's (the last to
the end of the file), read 0's from the start of the file, so that an SAE rise before the first
read counts against code 0.
  delay_code{j}_ps  = the time from read j's RDACC rise to the SAE rise in its window [ps], for each
                      code whose window holds exactly one SAE rise, after its RDACC rise
  bad_codes         = the number of codes j whose window holds other than one SAE rise, or whose
                      rise comes before its RDACC rise, or (j >= 1) whose delay is no more than
                      code j - 1's (a code counts once, whatever its reasons)
  min_step_ps       = min over j = 1..15 of delay_code{j} - delay_code{j-1}, over the codes where
                      both are timed (not printed when no two neighbours are)
  timed_codes       = the number of codes with a delay
  sae_rises         = the number of SAE rises in the file
"""

import argparse
import sys

import numpy as np

COLUMNS = 16
SWEEP_READS = 16
SWEEP_DATA = (0x5555, 0xAAAA)  # rows 0 and 1; read j reads row j % 2
MARCH_READS = 32
MARCH_DATA = (0x5555, 0xAAAA)  # march read m expects MARCH_DATA[m % 2] (see the docstring)
REPLICA_CODES = 16


class MeasError(Exception):
    """An input the figures cannot be computed from."""


# --- the raw file -------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary ngspice raw file (one real plot) as {name: float64 array}."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read: {e.strerror}") from None

    fields, names, pos, in_variables = {}, [], 0, False
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasError(f"{path}: header ends before 'Binary:' (file cut short or not a raw file)")
        try:
            line = data[pos:end].decode("ascii")
        except UnicodeDecodeError:
            raise MeasError(f"{path}: header is not text (not a raw file)") from None
        pos = end + 1
        if line == "Binary:":
            break
        if line == "Values:":
            raise MeasError(f"{path}: an ASCII raw file; the benches write binary ones")
        if in_variables and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"

    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except KeyError as e:
        raise MeasError(f"{path}: header has no {e.args[0]!r} line") from None
    except ValueError:
        raise MeasError(f"{path}: garbled variable or point count in the header") from None
    if "real" not in flags or "complex" in flags:
        raise MeasError(f"{path}: plot is not real (Flags: {fields['Flags']})")
    if nvars != len(names):
        raise MeasError(f"{path}: header declares {nvars} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: a vector name is listed twice")
    if npoints < 2:
        raise MeasError(f"{path}: {npoints} time points; a transient needs at least 2")

    need = 8 * nvars * npoints
    have = len(data) - pos
    if have < need:
        raise MeasError(f"{path}: cut short: {have} bytes of data where the header declares {need}")
    if have > need:
        raise MeasError(f"{path}: {have - need} bytes after the declared data (a second plot?)")
    table = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos)
    table = table.reshape(npoints, nvars)

    vectors = {name: table[:, k].copy() for k, name in enumerate(names)}
    for name, v in vectors.items():
        if not np.all(np.isfinite(v)):
            raise MeasError(f"{path}: vector {name} holds a value that is not finite")
    if "time" not in vectors:
        raise MeasError(f"{path}: no time vector (not a transient)")
    if np.any(np.diff(vectors["time"]) < 0):
        raise MeasError(f"{path}: time goes backwards")
    return vectors


def node(vectors, name):
    """The voltage of a node, written v(name) or bare."""
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise MeasError(f"vector v({name}) is missing")


def branch(vectors, source):
    """The current of a voltage source, written i(source) or source#branch."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in vectors:
            return vectors[key]
    raise MeasError(f"vector i({source}) is missing")


# --- waveform measures --------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level: edge 'rise', 'fall' or 'any'; linear between points.
    A point is high at level or above, low below it; a rise is a step from low to high, a fall
    from high to low. So a wave that touches level and turns back crosses twice from below and
    not at all from above."""
    high = v >= level
    a, b = high[:-1], high[1:]
    rise = ~a & b
    fall = a & ~b
    k = np.flatnonzero({"rise": rise, "fall": fall, "any": rise | fall}[edge])
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def value_at(t, v, when):
    """v at the times when, linear between points."""
    return np.interp(when, t, v)


def integral(t, y, t0, t1):
    """Trapezoidal integral of y from t0 to t1 over the time points, ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = value_at(t, y, tt)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def in_range(times, t0, t1):
    """The sorted times that fall in [t0, t1)."""
    return times[np.searchsorted(times, t0, side="left"):np.searchsorted(times, t1, side="left")]


def count_in(times, starts, ends):
    """How many of the sorted times fall in each [start, end)."""
    return np.searchsorted(times, ends, side="left") - np.searchsorted(times, starts, side="left")


# --- figures ------------------------------------------------------------------------------------

def bitlines(vectors):
    return ([node(vectors, f"xdut.bl{c}") for c in range(COLUMNS)],
            [node(vectors, f"xdut.blb{c}") for c in range(COLUMNS)])


def split_sweep_figures(vectors, vdd):
    t = vectors["time"]
    sae = node(vectors, "xdut.sae")
    bl, blb = bitlines(vectors)
    reads = crossings(t, sae, vdd / 2, "rise")
    if len(reads) != SWEEP_READS:
        raise MeasError(f"{len(reads)} SAE rises; the split sweep makes {SWEEP_READS} reads")

    # split[j, c]: the signed split of column c at read j, in mV
    split = np.empty((SWEEP_READS, COLUMNS))
    for c in range(COLUMNS):
        diff = value_at(t, bl[c], reads) - value_at(t, blb[c], reads)
        for j in range(SWEEP_READS):
            bit = (SWEEP_DATA[j % 2] >> c) & 1
            split[j, c] = 1e3 * diff[j] * (1 if bit else -1)

    step = split[1:, :] - split[:-1, :]  # step[j, c] = split_c(j + 1) - split_c(j)
    worst_j, worst_c = np.unravel_index(np.argmin(step), step.shape)
    figures = [(f"split_code{j}_mv", split[j].min()) for j in range(SWEEP_READS)]
    figures += [("split_code0_max_mv", split[0].max())]
    figures += [("min_step_mv", step[worst_j, worst_c]),
                ("worst_step_code", int(worst_j)),
                ("sae_rises", len(reads))]
    return figures


def march_figures(vectors, vdd):
    t = vectors["time"]
    half = vdd / 2
    clk, sae = node(vectors, "clk"), node(vectors, "xdut.sae")
    mwin, rdcyc = node(vectors, "mwin"), node(vectors, "rdcyc")
    bl, blb = bitlines(vectors)
    q = [node(vectors, f"q{c}") for c in range(COLUMNS)]
    ivdd = branch(vectors, "vdd")

    rises = crossings(t, clk, half, "rise")
    if len(rises) < 2:
        raise MeasError(f"{len(rises)} CLK rises: no whole cycle")
    starts, ends = rises[:-1], rises[1:]
    quarter = starts + (ends - starts) / 4
    march_read = value_at(t, mwin, quarter) > half
    any_read = value_at(t, rdcyc, quarter) > half

    up = np.flatnonzero(node(vectors, "vdd") >= 0.95 * vdd)
    if len(up) == 0:
        raise MeasError(f"V(VDD) never reaches 95 % of {vdd} V")
    powered = starts >= t[up[0]]
    if not powered.any():
        raise MeasError("no whole cycle starts after V(VDD) reaches 95 % of VDD")

    sae_rises = crossings(t, sae, half, "rise")
    if len(sae_rises) == 0:
        raise MeasError("no SAE rise in the file")
    sae_count = count_in(sae_rises, starts, ends)
    sae_bad = int(np.count_nonzero((sae_count != np.where(any_read, 1, 0)) & powered))
    sae_ramp = int(np.count_nonzero(sae_rises < starts[np.flatnonzero(powered)[0]]))

    reads = np.flatnonzero(march_read)
    if len(reads) == 0:
        raise MeasError("no march-read cycle (MWIN never high at a quarter of a cycle)")
    if len(reads) != MARCH_READS:
        raise MeasError(f"{len(reads)} march-read cycles; the march makes {MARCH_READS}, and the "
                        "expected data is told from their order")

    # sign[m, c]: +1 where march read m expects a 1 in column c, -1 where it expects a 0
    sign = np.array([[1 if (MARCH_DATA[m % 2] >> c) & 1 else -1 for c in range(COLUMNS)]
                     for m in range(MARCH_READS)])
    split, sensed = np.inf, 0
    for m, k in enumerate(reads):
        senses = sae_rises[(sae_rises >= starts[k]) & (sae_rises < ends[k])]
        if len(senses) == 0:
            continue  # no access: counted in sae_bad_cycles (and its Q in q_bad_reads)
        sensed += len(senses)
        for c in range(COLUMNS):
            diff = value_at(t, bl[c], senses) - value_at(t, blb[c], senses)
            split = min(split, float(np.min(diff * sign[m, c])))
    if sensed == 0:
        raise MeasError("no SAE rise inside any march-read cycle: the split is undefined")

    q_crossings = [crossings(t, q[c], half, "any") for c in range(COLUMNS)]
    access, late, q_bad = 0.0, 0, 0
    for k in reads:
        for c in range(COLUMNS):
            x = in_range(q_crossings[c], starts[k], ends[k])
            if len(x) == 0:
                late += 1
                last = ends[k]
            else:
                last = x[-1]
            q_bad += len(x) != 1
            access = max(access, last - starts[k])

    energy = vdd * sum(integral(t, -ivdd, starts[k], ends[k]) for k in reads) / len(reads)

    return [("split_mv", 1e3 * split),
            ("access_ns", 1e9 * access),
            ("late_bits", late),
            ("q_bad_reads", q_bad),
            ("read_energy_pj", 1e12 * energy),
            ("sae_bad_cycles", sae_bad),
            ("sae_ramp_rises", sae_ramp),
            ("sae_rises", len(sae_rises)),
            ("march_read_cycles", len(reads))]


def weak_column_figures(vectors, vdd, column, reads_expected):
    if not 0 <= column < COLUMNS:
        raise MeasError(f"column {column} is not 0..{COLUMNS - 1}")
    if reads_expected < 2 or reads_expected % 2:
        raise MeasError(f"{reads_expected} reads: the march makes two passes over its rows")
    t = vectors["time"]
    half = vdd / 2
    clk, sae, mwin = node(vectors, "clk"), node(vectors, "xdut.sae"), node(vectors, "mwin")
    bl, blb = node(vectors, f"xdut.bl{column}"), node(vectors, f"xdut.blb{column}")

    rises = crossings(t, clk, half, "rise")
    if len(rises) < 2:
        raise MeasError(f"{len(rises)} CLK rises: no whole cycle")
    starts, ends = rises[:-1], rises[1:]
    quarter = starts + (ends - starts) / 4
    reads = np.flatnonzero(value_at(t, mwin, quarter) > half)
    if len(reads) != reads_expected:
        raise MeasError(f"{len(reads)} march-read cycles; the bench makes {reads_expected}, and the "
                        "expected data is told from their order")
    sae_rises = crossings(t, sae, half, "rise")

    split = {0: np.inf, 1: np.inf}
    for m, k in enumerate(reads):
        senses = sae_rises[(sae_rises >= starts[k]) & (sae_rises < ends[k])]
        if len(senses) == 0:
            continue  # no access: the tester's errors count its bits
        bit = (MARCH_DATA[m % 2] >> column) & 1
        diff = value_at(t, bl, senses) - value_at(t, blb, senses)
        split[bit] = min(split[bit], float(np.min(diff * (1 if bit else -1))))
    if np.isinf(split[0]) or np.isinf(split[1]):
        raise MeasError(f"no SAE rise inside a march read of a {0 if np.isinf(split[0]) else 1} in "
                        f"column {column}: its split is undefined")
    return [("weak_split_mv", 1e3 * min(split.values())),
            ("weak_split_one_mv", 1e3 * split[1]),
            ("weak_split_zero_mv", 1e3 * split[0]),
            ("weak_reads", len(reads))]


def replica_codes_figures(vectors, vdd):
    t = vectors["time"]
    half = vdd / 2
    starts = crossings(t, node(vectors, "rdacc"), half, "rise")
    if len(starts) != REPLICA_CODES:
        raise MeasError(f"{len(starts)} RDACC rises; the bench makes {REPLICA_CODES} reads")
    sae = crossings(t, node(vectors, "sae"), half, "rise")
    lo = np.concatenate(([t[0]], starts[1:]))
    hi = np.concatenate((starts[1:], [t[-1] + 1.0]))
    delay, bad = {}, set()
    for j in range(REPLICA_CODES):
        rises = in_range(sae, lo[j], hi[j])
        if len(rises) != 1 or rises[0] < starts[j]:
            bad.add(j)
        else:
            delay[j] = float(rises[0] - starts[j])
    steps = [delay[j] - delay[j - 1] for j in range(1, REPLICA_CODES)
             if j in delay and j - 1 in delay]
    for j in range(1, REPLICA_CODES):
        if j in delay and j - 1 in delay and delay[j] <= delay[j - 1]:
            bad.add(j)
    figures = [(f"delay_code{j}_ps", 1e12 * delay[j]) for j in sorted(delay)]
    figures += [("bad_codes", len(bad))]
    if steps:
        figures += [("min_step_ps", 1e12 * min(steps))]
    figures += [("timed_codes", len(delay)), ("sae_rises", len(sae))]
    return figures


MODES = {"split_sweep": split_sweep_figures, "march": march_figures, "weak_column": weak_column_figures,
         "replica_codes": replica_codes_figures}


def report(prog, vdd, compute):
    """Checks the supply, runs compute() for the figures and prints them as `name = value`, exit
    status 0; or, on a MeasError or a figure that is not finite, prints the reason to stderr under
    prog and returns 1, printing no figure."""
    try:
        if not (np.isfinite(vdd) and vdd > 0):
            raise MeasError(f"--vdd {vdd}: not a positive supply")
        figures = compute()
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasError(f"{name} came out {value}")
    except MeasError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("raw", help="binary raw file written by the bench's deck")
    parser.add_argument("--vdd", type=float, required=True, help="the run's supply, V")
    parser.add_argument("--column", type=int, help="weak_column: the weak column")
    parser.add_argument("--reads", type=int, help="weak_column: the march reads the bench makes")
    args = parser.parse_args(argv)

    def compute():
        extra = ()
        if args.mode == "weak_column":
            if args.column is None or args.reads is None:
                raise MeasError("mode weak_column needs --column and --reads")
            extra = (args.column, args.reads)
        elif args.column is not None or args.reads is not None:
            raise MeasError(f"mode {args.mode} takes no --column or --reads")
        return MODES[args.mode](read_raw(args.raw), args.vdd, *extra)

    return report(f"nutick_meas {args.mode}", args.vdd, compute)


if __name__ == "__main__":
    sys.exit(main())
