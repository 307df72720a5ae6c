"""Tests of benches/nutick_meas.py on synthetic binary raw files with known answers.

The waveforms are piecewise linear and sampled at every one of their corners, so each crossing and
each value at a crossing is exact and the known answers hold to rounding. The raw writer
(tests/ngspice_raw.py) is checked byte for byte against the raw file that ngspice writes from
tests/cases/tiny.sp when the tests run."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ngspice_raw import raw_bytes, run_script, write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "nutick_meas.py"
CASES = ROOT / "tests" / "cases"
NS, PS = 1e-9, 1e-12
COLS = range(16)

sys.path.insert(0, str(ROOT / "benches"))
import nutick_meas  # noqa: E402


# --- running the script -------------------------------------------------------------------------

def run(mode, path, vdd=1.8):
    return run_script(SCRIPT, mode, path, "--vdd", vdd)


def measure(mode, path, vdd=1.8):
    rc, figures, err = run(mode, path, vdd)
    assert rc == 0, err
    return figures


def assert_fails(mode, path, vdd=1.8):
    rc, figures, err = run(mode, path, vdd)
    assert rc != 0
    assert figures == {}
    assert err.strip()
    return err


# --- piecewise-linear waveforms -----------------------------------------------------------------

class Waves:
    """Named piecewise-linear waveforms, sampled at the union of their corners."""

    def __init__(self, t_end):
        self.t_end = t_end
        self.corners = {}

    def add(self, name, points):
        t = [p[0] for p in points]
        assert all(b > a for a, b in zip(t, t[1:])), name
        self.corners[name] = points

    def vectors(self, names=None):
        grid = set(np.linspace(0, self.t_end, 41))
        for pts in self.corners.values():
            grid.update(p[0] for p in pts)
        t = np.array(sorted(x for x in grid if 0 <= x <= self.t_end))
        out = {"time": t}
        for name, pts in self.corners.items():
            out[(names or {}).get(name, name)] = np.interp(t, [p[0] for p in pts],
                                                           [p[1] for p in pts])
        return out


def clock(t_rises, t_end, vdd, period=10 * NS):
    pts = [(0.0, 0.0)]
    for r in t_rises:
        pts += [(r - 50 * PS, 0.0), (r + 50 * PS, vdd),
                (r + period / 2 - 50 * PS, vdd), (r + period / 2 + 50 * PS, 0.0)]
    return pts + [(t_end, pts[-1][1])]


def pulses(t_rises, t_end, vdd):
    """A 600 ps pulse rising through vdd/2 at each of the times."""
    pts = [(0.0, 0.0)]
    for r in sorted(t_rises):
        pts += [(r - 50 * PS, 0.0), (r + 50 * PS, vdd), (r + 550 * PS, vdd), (r + 650 * PS, 0.0)]
    return pts + [(t_end, 0.0)]


def level(intervals, t_end, vdd):
    """High over each (t0, t1), adjoining ones merged; 100 ps edges starting at t0 and t1."""
    merged = []
    for t0, t1 in sorted(intervals):
        if merged and t0 <= merged[-1][1] + 100 * PS:
            merged[-1] = (merged[-1][0], max(t1, merged[-1][1]))
        else:
            merged.append((t0, t1))
    pts = [(0.0, 0.0)]
    for t0, t1 in merged:
        pts += [(t0, 0.0), (t0 + 100 * PS, vdd), (t1, vdd), (t1 + 100 * PS, 0.0)]
    return pts + [(t_end, 0.0)]


def bitline_pair(reads, t_end, vdd):
    """reads: [(sense time, split in V, bit)]; the low side of the pair (BLB for a bit of 1, BL for
    a bit of 0) sits at vdd - split from 2 ns before the sense time to 1 ns after it. A negative
    split is a read sensed the wrong way: the other side falls, by -split."""
    bl, blb = [(0.0, vdd)], [(0.0, vdd)]
    for ts, split, bit in reads:
        if split < 0:
            split, bit = -split, 1 - bit
        low = blb if bit else bl
        high = bl if bit else blb
        low += [(ts - 3 * NS, vdd), (ts - 2 * NS, vdd - split), (ts + 1 * NS, vdd - split),
                (ts + 2 * NS, 0.0), (ts + 4 * NS, vdd)]
        high += [(ts - 3 * NS, vdd), (ts + 4 * NS, vdd)]
    return bl + [(t_end, vdd)], blb + [(t_end, vdd)]


# --- the split_sweep bench, synthetic -----------------------------------------------------------

def sweep_sense_times():
    return [20 * NS + 10 * NS * j for j in range(16)]


def sweep_data(j):
    return 0x5555 if j % 2 == 0 else 0xAAAA


def sweep_waves(split_mv, vdd=1.8, sense_times=None):
    """split_mv(c, j): the signed split of column c at read j, mV."""
    ts = sweep_sense_times() if sense_times is None else sense_times
    t_end = 200 * NS
    w = Waves(t_end)
    w.add("v(clk)", clock([t - 1.2 * NS for t in ts], t_end, vdd))
    w.add("v(xdut.sae)", pulses(ts, t_end, vdd))
    for c in COLS:
        reads = [(t, split_mv(c, j % 16) / 1e3, (sweep_data(j) >> c) & 1) for j, t in enumerate(ts)]
        bl, blb = bitline_pair(reads, t_end, vdd)
        w.add(f"v(xdut.bl{c})", bl)
        w.add(f"v(xdut.blb{c})", blb)
        w.add(f"v(q{c})", [(0.0, 0.0), (t_end, 0.0)])
    w.add("i(vdd)", [(0.0, -1e-3), (t_end, -1e-3)])
    return w


def ramp_with_weak_step(weak_col, weak_j, weak_mv, other_col=None, other_j=None, other_mv=None):
    """40 + 30 j mV on every column; the weak column's step weak_j -> weak_j + 1 is weak_mv (and
    every later step 30 mV again); optionally a second, less weak step elsewhere."""
    def split(c, j):
        s = 40.0 + 30.0 * j
        if c == weak_col and j > weak_j:
            s -= 30.0 - weak_mv
        if c == other_col and j > other_j:
            s -= 30.0 - other_mv
        return s
    return split


def sweep_file(tmp_path, split_mv, name="sweep.raw", names=None, **kw):
    path = tmp_path / name
    write_raw(path, sweep_waves(split_mv, **kw).vectors(names))
    return path


# --- the march bench, synthetic -----------------------------------------------------------------

PERIOD = 10 * NS
# idle, calibration (writes of both patterns and reads at several codes), then the march:
# 16 writes, 16 reads, 16 writes, 16 reads, then idle
MARCH_SEQ = ["i", "i", "w", "w", "c", "c", "c", "c", "w", "w", "c", "c"] + \
            ["w"] * 16 + ["r"] * 16 + ["w"] * 16 + ["r"] * 16 + ["i", "i"]


MARCH_WORDS = (0x5555, 0xAAAA)  # march read m expects MARCH_WORDS[m % 2] (the tester's order)


def expected_bit(m, c, first=0):
    """The bit that read m (counted from the first march read) expects in column c; first = 1
    shifts the words by one read, as a march that started with 0xAAAA would."""
    return (MARCH_WORDS[(m + first) % 2] >> c) & 1


def march_waves(seq=MARCH_SEQ, vdd=1.8, access=None, split=None, extra_sae=(), no_sae=(),
                i_base=-1e-3, i_nonread=-5e-3, ramp_end=2 * NS, first=0):
    """Cycle k runs from 5 ns + 10 ns k; a read senses 1.2 ns into its cycle.
    access(k, c): the time (s) at which Q of column c crosses VDD/2 in read cycle k, a tuple of
    such times (a glitching Q: each is a crossing), or None for a bit that does not change.
    split(k, c): the split (V) of read cycle k, signed against its bit. Defaults: 1.7 ns and 150 mV
    on march reads, 4.0 ns and 50 mV on calibration reads (both outside the march and so to be
    left out). Read r (in time order, calibration reads too) holds the word of march read
    r - (calibration reads before the march), so the calibration's last read holds 0xAAAA; Q starts
    at the complement of the first read's bit and toggles at each crossing, so that it holds each
    read's bit. extra_sae: (k, offset) more SAE rises; no_sae: read cycles without one. The supply
    draws i_base throughout, plus i_nonread from 1 ns to 8 ns into each cycle that is not a march
    read. V(VDD) ramps from 0 to vdd by ramp_end."""
    n = len(seq)
    starts = [5 * NS + PERIOD * k for k in range(n + 1)]  # rise n closes the last cycle
    t_end = starts[-1] + 8 * NS
    w = Waves(t_end)
    w.add("v(clk)", clock(starts, t_end, vdd))
    w.add("v(vdd)", [(0.0, 0.0), (ramp_end, vdd), (t_end, vdd)])
    w.add("v(rdcyc)", level([(starts[k] + 200 * PS, starts[k + 1] + 200 * PS)
                             for k in range(n) if seq[k] in "cr"], t_end, vdd))
    w.add("v(mwin)", level([(starts[k] + 200 * PS, starts[k + 1] + 200 * PS)
                            for k in range(n) if seq[k] == "r"], t_end, vdd))
    w.add("v(ready)", level([(starts[12], t_end - PS * 200)], t_end, vdd))

    def default_access(k, c):
        return 1.7 * NS if seq[k] == "r" else 4.0 * NS

    def default_split(k, c):
        return 0.150 if seq[k] == "r" else 0.050

    access = access or default_access
    split = split or default_split
    reads = [k for k in range(n) if seq[k] in "cr"]
    n_cal = next((r for r, k in enumerate(reads) if seq[k] == "r"), 0)
    sense = [starts[k] + 1.2 * NS for k in reads if k not in no_sae]
    sense += [starts[k] + off for k, off in extra_sae]
    w.add("v(xdut.sae)", pulses(sense, t_end, vdd))
    for c in COLS:
        pairs = [(starts[k] + 1.2 * NS, split(k, c), expected_bit(r - n_cal, c, first))
                 for r, k in enumerate(reads)]
        bl, blb = bitline_pair(pairs, t_end, vdd)
        w.add(f"v(xdut.bl{c})", bl)
        w.add(f"v(xdut.blb{c})", blb)
        q = vdd * (1 - expected_bit(-n_cal, c, first))
        pts = [(0.0, q)]
        for k in reads:
            a = access(k, c)
            for x in (() if a is None else a if isinstance(a, tuple) else (a,)):
                new = vdd - q
                pts += [(starts[k] + x - 50 * PS, q), (starts[k] + x + 50 * PS, new)]
                q = new
        w.add(f"v(q{c})", pts + [(t_end, q)])
    cur = [(0.0, i_base)]
    for k in range(n):
        if seq[k] != "r":
            cur += [(starts[k] + 1 * NS, i_base), (starts[k] + 1 * NS + 10 * PS, i_base + i_nonread),
                    (starts[k] + 8 * NS, i_base + i_nonread),
                    (starts[k] + 8 * NS + 10 * PS, i_base)]
    w.add("i(vdd)", cur + [(t_end, i_base)])
    return w


SAE_BASE = sum(1 for s in MARCH_SEQ if s in "cr")  # one SAE rise a read, calibration or march


def march_reads(seq=MARCH_SEQ):
    return [k for k, s in enumerate(seq) if s == "r"]


def march_file(tmp_path, name="march.raw", names=None, **kw):
    path = tmp_path / name
    write_raw(path, march_waves(**kw).vectors(names))
    return path


# --- the raw file: ngspice's own against the writer and the reader -----------------------------

TINY_NAMES = ["time", "v(clk)", "v(xdut.sae)", "v(xdut.bl0)", "i(vdd)"]


@pytest.fixture(scope="module")
def tiny_raw(tmp_path_factory):
    """tests/cases/tiny.sp run in ngspice now: the reference raw file, written fresh each time."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the reference raw file cannot be written"
    folder = tmp_path_factory.mktemp("tiny")
    shutil.copy(CASES / "tiny.sp", folder / "tiny.sp")
    subprocess.run([ngspice, "-b", "tiny.sp"], cwd=folder, capture_output=True, timeout=120,
                   check=True)
    return folder / "tiny.raw"


def test_tiny_raw_names_and_sign(tiny_raw):
    v = nutick_meas.read_raw(tiny_raw)
    assert list(v) == TINY_NAMES
    assert len(v["time"]) == 73
    assert v["time"][-1] == pytest.approx(4 * NS)
    # 1.8 V across 1 kohm, the source delivering: ngspice writes the current negative
    assert np.allclose(v["i(vdd)"], -1.8e-3)


def test_writer_matches_ngspice_byte_for_byte(tiny_raw):
    data = tiny_raw.read_bytes()
    head = data[:data.index(b"Binary:\n")].decode().split("\n")
    fields = dict(line.split(": ", 1) for line in head[:3])
    v = nutick_meas.read_raw(tiny_raw)
    assert raw_bytes(v, title=fields["Title"], date=fields["Date"],
                     command=fields["Command"]) == data


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.6, 1.8, 0.9, 0.0])
    assert nutick_meas.crossings(t, v, 0.9, "rise") == pytest.approx([1.25])
    assert nutick_meas.crossings(t, v, 0.9, "fall") == pytest.approx([3.0])
    assert nutick_meas.crossings(t, v, 0.9, "any") == pytest.approx([1.25, 3.0])


def test_crossings_of_a_wave_that_touches_the_level():
    # a point at the level is high: touching it from below and turning back is a rise and a fall
    # (a Q that glitches up to VDD/2 counts twice), touching it from above is no crossing
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.9, 0.0, 1.8, 0.9, 1.8])
    assert nutick_meas.crossings(t, v, 0.9, "rise") == pytest.approx([1.0, 2.5])
    assert nutick_meas.crossings(t, v, 0.9, "fall") == pytest.approx([1.0])
    assert len(nutick_meas.crossings(t, v, 0.9, "any")) == 3


# --- split_sweep --------------------------------------------------------------------------------

@pytest.mark.parametrize("weak, other", [
    ((15, 6), (3, 2)),    # weak column last, the less weak step before it in j
    ((0, 6), (9, 11)),    # weak column first, the less weak step after it in j
    ((3, 6), (14, 6)),    # both at the same code: the columns in one order ...
    ((14, 6), (3, 6)),    # ... and in the other
])
def test_split_sweep_least_step(tmp_path, weak, other):
    split = ramp_with_weak_step(weak[0], weak[1], 12.0, other[0], other[1], 20.0)
    f = measure("split_sweep", sweep_file(tmp_path, split))
    assert f["min_step_mv"] == pytest.approx(12.0, abs=0.01)
    assert f["worst_step_code"] == 6
    assert f["sae_rises"] == 16
    for j in range(16):
        assert f[f"split_code{j}_mv"] == pytest.approx(
            min(split(c, j) for c in COLS), abs=0.01), j


def test_split_sweep_least_step_at_another_code(tmp_path):
    split = ramp_with_weak_step(7, 0, 5.0, 8, 14, 9.0)
    f = measure("split_sweep", sweep_file(tmp_path, split))
    assert f["min_step_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["worst_step_code"] == 0
    split = ramp_with_weak_step(8, 14, 5.0, 7, 0, 9.0)
    f = measure("split_sweep", sweep_file(tmp_path, split))
    assert f["min_step_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["worst_step_code"] == 14


@pytest.mark.parametrize("high, low", [(2, 13), (13, 2)])
def test_split_sweep_code0_largest_column(tmp_path, high, low):
    # code 0 gives column `high` 85 mV and column `low` 20 mV, the rest 50 mV: the code-0 row
    # needs the largest (85), the worst-column figure stays the least (20); both column orders
    def split(c, j):
        if j == 0:
            return {high: 85.0, low: 20.0}.get(c, 50.0)
        return 100.0 + 40.0 * j
    f = measure("split_sweep", sweep_file(tmp_path, split))
    assert f["split_code0_max_mv"] == pytest.approx(85.0, abs=0.01)
    assert f["split_code0_mv"] == pytest.approx(20.0, abs=0.01)


def test_split_sweep_signed_split_and_supply(tmp_path):
    # a column that reads wrong at one code shows a negative split there; at 1.62 V
    def split(c, j):
        return -25.0 if (c, j) == (11, 4) else 40.0 + 30.0 * j
    f = measure("split_sweep", sweep_file(tmp_path, split, vdd=1.62), vdd=1.62)
    assert f["split_code4_mv"] == pytest.approx(-25.0, abs=0.01)
    assert f["split_code3_mv"] == pytest.approx(130.0, abs=0.01)
    assert f["min_step_mv"] == pytest.approx(-25.0 - 130.0, abs=0.01)
    assert f["worst_step_code"] == 3


def test_split_sweep_bare_vector_names(tmp_path):
    names = {"v(xdut.sae)": "xdut.sae", "i(vdd)": "vdd#branch"}
    names.update({f"v(xdut.bl{c})": f"xdut.bl{c}" for c in COLS})
    split = ramp_with_weak_step(5, 6, 12.0)
    f = measure("split_sweep", sweep_file(tmp_path, split, names=names))
    assert f["min_step_mv"] == pytest.approx(12.0, abs=0.01)
    assert f["worst_step_code"] == 6


@pytest.mark.parametrize("reads", [15, 17])
def test_split_sweep_wrong_read_count_fails(tmp_path, reads):
    ts = [20 * NS + 10 * NS * j for j in range(reads)]
    path = sweep_file(tmp_path, ramp_with_weak_step(5, 6, 12.0), sense_times=ts)
    assert "SAE" in assert_fails("split_sweep", path)


# --- march --------------------------------------------------------------------------------------

def test_march_clean(tmp_path):
    f = measure("march", march_file(tmp_path))
    assert f["march_read_cycles"] == 32
    assert f["split_mv"] == pytest.approx(150.0, abs=0.01)
    assert f["access_ns"] == pytest.approx(1.7, abs=0.001)
    assert f["late_bits"] == 0
    assert f["q_bad_reads"] == 0
    assert f["read_energy_pj"] == pytest.approx(18.0, abs=0.001)
    assert f["sae_bad_cycles"] == 0
    assert f["sae_ramp_rises"] == 0
    assert f["sae_rises"] == SAE_BASE


@pytest.mark.parametrize("worst, second", [
    ((5, 9), (20, 3)),
    ((20, 3), (5, 9)),
    ((0, 0), (31, 15)),   # the worst in the first read's first bit
    ((31, 15), (0, 0)),   # the worst in the last read's last bit
])
def test_march_access_worst(tmp_path, worst, second):
    reads = march_reads()
    times = {(reads[worst[0]], worst[1]): 2.9 * NS, (reads[second[0]], second[1]): 2.3 * NS}

    def access(k, c):
        return times.get((k, c), 1.7 * NS if MARCH_SEQ[k] == "r" else 4.0 * NS)
    f = measure("march", march_file(tmp_path, access=access))
    assert f["access_ns"] == pytest.approx(2.9, abs=0.001)
    assert f["late_bits"] == 0


def test_march_bit_that_never_changes(tmp_path):
    late = (march_reads()[10], 3)

    def access(k, c):
        if (k, c) == late:
            return None
        return 1.7 * NS if MARCH_SEQ[k] == "r" else 4.0 * NS
    f = measure("march", march_file(tmp_path, access=access))
    assert f["access_ns"] == pytest.approx(10.0, abs=0.001)
    assert f["late_bits"] == 1
    assert f["q_bad_reads"] == 1


@pytest.mark.parametrize("glitch, single", [
    ((12, 5), (20, 9)),
    ((20, 9), (12, 5)),
    ((0, 0), (31, 15)),
    ((31, 15), (0, 0)),
])
def test_march_glitching_q(tmp_path, glitch, single):
    # one bit crosses early (0.9 ns), goes back (1.3 ns) and crosses again late (2.8 ns): its
    # access is the late crossing; another bit, with one crossing at 2.3 ns, is less late
    reads = march_reads()
    times = {(reads[glitch[0]], glitch[1]): (0.9 * NS, 1.3 * NS, 2.8 * NS),
             (reads[single[0]], single[1]): 2.3 * NS}

    def access(k, c):
        return times.get((k, c), 1.7 * NS if MARCH_SEQ[k] == "r" else 4.0 * NS)
    f = measure("march", march_file(tmp_path, access=access))
    assert f["access_ns"] == pytest.approx(2.8, abs=0.001)
    assert f["q_bad_reads"] == 1
    assert f["late_bits"] == 0


def test_march_q_that_goes_out_and_back(tmp_path):
    # two crossings and no change, in one read; three crossings in another: both are bad reads
    reads = march_reads()
    times = {(reads[4], 2): (0.9 * NS, 1.3 * NS), (reads[25], 13): (1.0 * NS, 1.2 * NS, 1.6 * NS)}

    def access(k, c):
        return times.get((k, c), 1.7 * NS if MARCH_SEQ[k] == "r" else 4.0 * NS)
    f = measure("march", march_file(tmp_path, access=access))
    assert f["q_bad_reads"] == 2
    assert f["late_bits"] == 0
    assert f["access_ns"] == pytest.approx(1.7, abs=0.001)


def test_march_calibration_reads_are_not_judged(tmp_path):
    # a calibration read whose Q glitches and whose access is late counts in none of the figures
    cal = MARCH_SEQ.index("c")

    def access(k, c):
        if k == cal:
            return (0.9 * NS, 1.3 * NS, 6.0 * NS)
        return 1.7 * NS if MARCH_SEQ[k] == "r" else 4.0 * NS
    f = measure("march", march_file(tmp_path, access=access))
    assert (f["q_bad_reads"], f["late_bits"]) == (0, 0)
    assert f["access_ns"] == pytest.approx(1.7, abs=0.001)


@pytest.mark.parametrize("worst, second", [
    ((7, 4), (25, 12)),
    ((25, 12), (7, 4)),
    ((0, 0), (31, 15)),
    ((31, 15), (0, 0)),
])
def test_march_split_worst(tmp_path, worst, second):
    reads = march_reads()
    values = {(reads[worst[0]], worst[1]): 0.120, (reads[second[0]], second[1]): 0.130}

    def split(k, c):
        return values.get((k, c), 0.150 if MARCH_SEQ[k] == "r" else 0.050)
    f = measure("march", march_file(tmp_path, split=split))
    assert f["split_mv"] == pytest.approx(120.0, abs=0.01)


@pytest.mark.parametrize("worst, second", [
    ((7, 4), (25, 11)),   # a bit of 1 read as 0 (even column, even read) ...
    ((25, 11), (7, 4)),   # ... and a bit of 0 read as 1 (odd column, odd read), in both orders
    ((0, 1), (31, 14)),
    ((31, 14), (0, 1)),
])
def test_march_wrong_sign_split(tmp_path, worst, second):
    # reads sensed the wrong way: the line that should stay high falls; the split is negative
    reads = march_reads()
    values = {(reads[worst[0]], worst[1]): -0.040, (reads[second[0]], second[1]): -0.020}

    def split(k, c):
        return values.get((k, c), 0.150 if MARCH_SEQ[k] == "r" else 0.050)
    f = measure("march", march_file(tmp_path, split=split))
    assert f["split_mv"] == pytest.approx(-40.0, abs=0.01)


def test_march_split_signed_by_the_march_order(tmp_path):
    # data one read out of step with the tester's order (the march starting with 0xAAAA): every
    # read is sensed against its expected bit the wrong way
    f = measure("march", march_file(tmp_path, first=1))
    assert f["split_mv"] == pytest.approx(-150.0, abs=0.01)


@pytest.mark.parametrize("change", [("r", "w"), ("w", "r")])
def test_march_wrong_count_of_march_reads_fails(tmp_path, change):
    # 31 or 33 march reads: the expected data can not be told from the order
    k = MARCH_SEQ.index(change[0], 30)
    seq = MARCH_SEQ[:k] + [change[1]] + MARCH_SEQ[k + 1:]
    assert sum(s == "r" for s in seq) in (31, 33)
    assert "march-read" in assert_fails("march", march_file(tmp_path, seq=seq))


def test_march_energy_counts_march_reads_only(tmp_path):
    f = measure("march", march_file(tmp_path, i_base=-1e-3, i_nonread=-5e-3))
    assert f["read_energy_pj"] == pytest.approx(18.0, abs=0.001)
    f = measure("march", march_file(tmp_path, i_base=0.0, i_nonread=-5e-3))
    assert f["read_energy_pj"] == pytest.approx(0.0, abs=0.001)


def test_march_energy_scales_with_supply(tmp_path):
    f = measure("march", march_file(tmp_path, vdd=1.62), vdd=1.62)
    assert f["read_energy_pj"] == pytest.approx(16.2, abs=0.001)
    assert f["access_ns"] == pytest.approx(1.7, abs=0.001)


def test_march_read_with_two_sae_pulses(tmp_path):
    k = march_reads()[12]
    f = measure("march", march_file(tmp_path, extra_sae=[(k, 4 * NS)]))
    assert f["sae_bad_cycles"] == 1
    assert f["sae_rises"] == SAE_BASE + 1


def test_march_write_with_an_sae_pulse(tmp_path):
    k = MARCH_SEQ.index("w", 20)
    f = measure("march", march_file(tmp_path, extra_sae=[(k, 1.2 * NS)]))
    assert f["sae_bad_cycles"] == 1
    assert f["sae_rises"] == SAE_BASE + 1


def test_march_sae_during_the_supply_ramp(tmp_path):
    # cycle 0 (idle) starts at 5 ns: with the supply up at 2 ns an SAE rise in it is a bad cycle;
    # with the supply reaching 95 % at 14.25 ns it falls in the ramp and is counted apart
    f = measure("march", march_file(tmp_path, extra_sae=[(0, 1.2 * NS)]))
    assert (f["sae_bad_cycles"], f["sae_ramp_rises"]) == (1, 0)
    f = measure("march", march_file(tmp_path, extra_sae=[(0, 1.2 * NS)], ramp_end=15 * NS))
    assert (f["sae_bad_cycles"], f["sae_ramp_rises"]) == (0, 1)
    # cycle 1 starts at 15 ns, after the ramp's 95 % point: a rise there still counts
    f = measure("march", march_file(tmp_path, extra_sae=[(1, 1.2 * NS)], ramp_end=15 * NS))
    assert (f["sae_bad_cycles"], f["sae_ramp_rises"]) == (1, 0)
    assert f["sae_rises"] == SAE_BASE + 1


def test_march_supply_that_never_comes_up_fails(tmp_path):
    v = nutick_meas.read_raw(good_file(tmp_path, "march"))
    v["v(vdd)"] = v["v(vdd)"] * 0.9
    path = tmp_path / "low.raw"
    write_raw(path, v)
    assert "V(VDD)" in assert_fails("march", path)


def test_march_read_without_sae(tmp_path):
    k = march_reads()[3]
    f = measure("march", march_file(tmp_path, no_sae=[k]))
    assert f["sae_bad_cycles"] == 1
    assert f["sae_rises"] == SAE_BASE - 1
    assert f["split_mv"] == pytest.approx(150.0, abs=0.01)


def test_march_bare_vector_names(tmp_path):
    names = {"v(clk)": "clk", "v(mwin)": "mwin", "v(rdcyc)": "rdcyc", "i(vdd)": "vdd#branch",
             "v(vdd)": "vdd"}
    names.update({f"v(q{c})": f"q{c}" for c in COLS})
    names.update({f"v(xdut.blb{c})": f"xdut.blb{c}" for c in COLS})
    f = measure("march", march_file(tmp_path, names=names))
    assert f["access_ns"] == pytest.approx(1.7, abs=0.001)
    assert f["read_energy_pj"] == pytest.approx(18.0, abs=0.001)
    assert f["split_mv"] == pytest.approx(150.0, abs=0.01)


def test_march_without_march_reads_fails(tmp_path):
    seq = [s if s != "r" else "c" for s in MARCH_SEQ]
    assert "march-read" in assert_fails("march", march_file(tmp_path, seq=seq))


# --- missing or garbled inputs ------------------------------------------------------------------

MODES = ["split_sweep", "march"]


def good_file(tmp_path, mode):
    if mode == "march":
        return march_file(tmp_path)
    return sweep_file(tmp_path, ramp_with_weak_step(5, 6, 12.0))


def test_good_files_measure(tmp_path):
    for mode in MODES:
        measure(mode, good_file(tmp_path, mode))


@pytest.mark.parametrize("mode", MODES)
def test_missing_file_fails(tmp_path, mode):
    assert_fails(mode, tmp_path / "absent.raw")


@pytest.mark.parametrize("mode, vector", [
    ("split_sweep", "v(xdut.blb7)"), ("split_sweep", "v(xdut.sae)"),
    ("march", "v(mwin)"), ("march", "v(rdcyc)"), ("march", "i(vdd)"), ("march", "v(q15)"),
    ("march", "v(clk)"), ("march", "v(vdd)"),
])
def test_missing_vector_fails(tmp_path, mode, vector):
    v = nutick_meas.read_raw(good_file(tmp_path, mode))
    del v[vector]
    path = tmp_path / "less.raw"
    write_raw(path, v)
    assert vector.split("(")[-1].rstrip(")") in assert_fails(mode, path)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("keep", [0.5, 0.999, 0.01])
def test_truncated_file_fails(tmp_path, mode, keep):
    data = good_file(tmp_path, mode).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:int(len(data) * keep)])
    assert_fails(mode, path)


@pytest.mark.parametrize("mode", MODES)
def test_trailing_bytes_fail(tmp_path, mode):
    data = good_file(tmp_path, mode).read_bytes()
    path = tmp_path / "long.raw"
    path.write_bytes(data + data[-16:])
    assert_fails(mode, path)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_nan_fails(tmp_path, mode, value):
    v = nutick_meas.read_raw(good_file(tmp_path, mode))
    v["v(xdut.bl3)"][len(v["time"]) // 2] = value
    path = tmp_path / "nan.raw"
    write_raw(path, v)
    assert_fails(mode, path)


@pytest.mark.parametrize("mode", MODES)
def test_no_sae_rise_fails(tmp_path, mode):
    v = nutick_meas.read_raw(good_file(tmp_path, mode))
    v["v(xdut.sae)"][:] = 0.0
    path = tmp_path / "quiet.raw"
    write_raw(path, v)
    assert "SAE" in assert_fails(mode, path)


@pytest.mark.parametrize("mode", MODES)
def test_garbled_header_fails(tmp_path, mode):
    data = good_file(tmp_path, mode).read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(re.sub(rb"No\. Points: \d+", b"No. Points: 7x", data, count=1))
    assert_fails(mode, path)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan])
def test_bad_supply_fails(tmp_path, vdd):
    assert_fails("march", good_file(tmp_path, "march"), vdd=vdd)


# --- replica_codes ------------------------------------------------------------------------------

RC_START = 5.4 * NS             # read j's RDACC rise: RC_START + j x 10 ns, as the bench makes it


def replica_waves(delays_ps, vdd=1.8, extra_sae=(), no_sae=(), reads=16):
    """RDACC high for 4.6 ns from each read's start; SAE a pulse at start + delay, save in the
    reads of no_sae; extra SAE rises at the times extra_sae."""
    t_end = RC_START + reads * 10 * NS
    starts = [RC_START + j * 10 * NS for j in range(reads)]
    w = Waves(t_end)
    w.add("v(rdacc)", level([(s, s + 4.6 * NS) for s in starts], t_end, vdd))
    sae = [s + d * PS for j, (s, d) in enumerate(zip(starts, delays_ps)) if j not in no_sae]
    w.add("v(sae)", pulses(sae + list(extra_sae), t_end, vdd))
    return w.vectors()


def replica_file(tmp_path, delays_ps, name="replica.raw", **kw):
    path = tmp_path / name
    write_raw(path, replica_waves(delays_ps, **kw))
    return path


# The pulse helper centres SAE's 100 ps edge on the time given, and the level helper starts
# RDACC's 100 ps edge at the read's start, so RDACC crosses half VDD 50 ps in: each measured delay
# is the given one less 50 ps.
EDGE_PS = 50.0
RAMP = [400.0 + 20.0 * j for j in range(16)]


def test_replica_codes_known_delays(tmp_path):
    f = measure("replica_codes", replica_file(tmp_path, RAMP))
    assert f["delay_code0_ps"] == pytest.approx(400.0 - EDGE_PS, abs=0.01)
    assert f["delay_code5_ps"] == pytest.approx(500.0 - EDGE_PS, abs=0.01)
    assert f["delay_code15_ps"] == pytest.approx(700.0 - EDGE_PS, abs=0.01)
    assert f["min_step_ps"] == pytest.approx(20.0, abs=0.01)
    assert f["bad_codes"] == 0
    assert f["timed_codes"] == 16
    assert f["sae_rises"] == 16


@pytest.mark.parametrize("worst, second", [(3, 12), (12, 3)])
def test_replica_codes_backward_steps_counted_and_worst_kept(tmp_path, worst, second):
    d = list(RAMP)
    d[worst] = d[worst - 1] - 30.0          # SAE 30 ps earlier than at the code before
    d[second] = d[second - 1] - 5.0
    f = measure("replica_codes", replica_file(tmp_path, d))
    assert f["bad_codes"] == 2
    assert f["min_step_ps"] == pytest.approx(-30.0, abs=0.01)


def test_replica_codes_equal_delay_is_bad(tmp_path):
    d = list(RAMP)
    d[9] = d[8]
    f = measure("replica_codes", replica_file(tmp_path, d))
    assert f["bad_codes"] == 1
    assert f["min_step_ps"] == pytest.approx(0.0, abs=0.01)


def test_replica_codes_read_without_sae(tmp_path):
    f = measure("replica_codes", replica_file(tmp_path, RAMP, no_sae={7}))
    assert f["bad_codes"] == 1
    assert f["timed_codes"] == 15
    assert "delay_code7_ps" not in f
    assert f["min_step_ps"] == pytest.approx(20.0, abs=0.01)


def test_replica_codes_read_with_two_rises(tmp_path):
    extra = [RC_START + 4 * 10 * NS + 2 * NS]
    f = measure("replica_codes", replica_file(tmp_path, RAMP, extra_sae=extra))
    assert f["bad_codes"] == 1
    assert "delay_code4_ps" not in f
    assert f["sae_rises"] == 17


def test_replica_codes_rise_before_the_first_read(tmp_path):
    f = measure("replica_codes", replica_file(tmp_path, RAMP, extra_sae=[2 * NS]))
    assert f["bad_codes"] == 1
    assert "delay_code0_ps" not in f


@pytest.mark.parametrize("reads", [15, 17])
def test_replica_codes_wrong_read_count_fails(tmp_path, reads):
    path = replica_file(tmp_path, RAMP + [720.0], reads=reads)
    assert "RDACC" in assert_fails("replica_codes", path)


@pytest.mark.parametrize("vector", ["v(rdacc)", "v(sae)"])
def test_replica_codes_missing_vector_fails(tmp_path, vector):
    v = replica_waves(RAMP)
    del v[vector]
    path = tmp_path / "less.raw"
    write_raw(path, v)
    assert vector[2:-1] in assert_fails("replica_codes", path)


def test_replica_codes_garbled_and_short_files_fail(tmp_path):
    data = replica_file(tmp_path, RAMP).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    assert_fails("replica_codes", cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(re.sub(rb"No\. Points: \d+", b"No. Points: 7x", data, count=1))
    assert_fails("replica_codes", garbled)
    assert_fails("replica_codes", tmp_path / "absent.raw")
