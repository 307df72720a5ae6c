"""Tests of benches/energy_split_meas.py on synthetic binary raw files with known answers.

The waveforms are piecewise linear and sampled at every one of their corners, so each crossing and
integral is exact to rounding. A block's supply draws one triangular current pulse in every cycle,
of a charge that differs from block to block and from the measured reads to the cycles around them,
so a block read from another's vector, a cycle counted that should not be (or missed), a factor of
2 or a sign all move a figure far outside the tolerance."""

import sys
from pathlib import Path

import numpy as np
import pytest

from ngspice_raw import run_script, write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "energy_split_meas.py"
NS, PS = 1e-9, 1e-12
VDD = 1.8
BLOCKS = ("ctrl", "rowdec", "array", "colio", "sa", "replica")
# charge a read cycle draws from each block's supply (C): all different, none a multiple of two
Q_READ = {"ctrl": 0.70e-12, "rowdec": 0.45e-12, "array": 0.03e-12, "colio": 1.30e-12,
          "sa": 0.95e-12, "replica": 0.23e-12}
Q_OTHER = 5.0e-12  # charge of every other cycle, per block: far off, so a wrong cycle shows
WORDS = (0x5555, 0xAAAA)
RISE0, PERIOD, CYCLES = 15 * NS, 10 * NS, 14   # CLK rises at 15 ns + 10 ns k, k = 0..13
MEASURED = range(7, 13)                          # the cycles with MWIN high
T_END = 148 * NS


def rises():
    return [RISE0 + PERIOD * k for k in range(CYCLES)]


def clock():
    pts = [(0.0, 0.0)]
    for r in rises():
        pts += [(r - 50 * PS, 0.0), (r + 50 * PS, VDD), (r + 4.95 * NS, VDD), (r + 5.05 * NS, 0.0)]
    return pts + [(T_END, 0.0)]


def marker(cycles):
    """High from the CLK fall before each cycle's rise to the fall after it."""
    pts = [(0.0, 0.0)]
    for k in sorted(cycles):
        r = rises()[k]
        if pts[-1][1] == VDD and abs(pts[-1][0] - (r - 5 * NS + 100 * PS)) < 1 * PS:
            pts.pop()
        else:
            pts += [(r - 5 * NS, 0.0)]
        pts += [(r - 5 * NS + 100 * PS, VDD), (r + 5 * NS, VDD), (r + 5 * NS + 100 * PS, 0.0)]
    return pts + [(T_END, 0.0)]


def sae(cycles_with_counts):
    """cycles_with_counts: {cycle k: number of 400 ps SAE pulses, 1 ns apart from 1.5 ns in}."""
    pts = [(0.0, 0.0)]
    for k in sorted(cycles_with_counts):
        for j in range(cycles_with_counts[k]):
            s = rises()[k] + 1.5 * NS + j * 1 * NS
            pts += [(s - 50 * PS, 0.0), (s + 50 * PS, VDD), (s + 350 * PS, VDD), (s + 450 * PS, 0.0)]
    return pts + [(T_END, 0.0)]


def q_wave(column, words):
    """words: {cycle k: the word read there}; Q moves 2 ns into the cycle and holds."""
    pts, state = [(0.0, 0.0)], 0
    for k in sorted(words):
        bit = (words[k] >> column) & 1
        t = rises()[k] + 2 * NS
        pts += [(t, state * VDD), (t + 100 * PS, bit * VDD)]
        state = bit
    return pts + [(T_END, state * VDD)]


def current(charges):
    """charges: {cycle k: charge (C)}; a triangle of 1 ns at each cycle's middle, drawn from the
    supply (negative); the triangle's area is the charge."""
    pts = [(0.0, 0.0)]
    for k in sorted(charges):
        mid = rises()[k] + 5 * NS
        pts += [(mid - 0.5 * NS, 0.0), (mid, -2 * charges[k] / (1 * NS)), (mid + 0.5 * NS, 0.0)]
    return pts + [(T_END, 0.0)]


def read_words():
    """The word each read cycle reads: 5 and 6 read rows 0 and 1, then the measured reads."""
    words = {5: WORDS[0], 6: WORDS[1]}
    for m, k in enumerate(MEASURED):
        words[k] = WORDS[m % 2]
    return words


ROWS = {5: 0, 6: 1, 7: 2, 8: 3, 9: 0, 10: 1, 11: 2, 12: 3}  # the row each read cycle reads
WRITE_ROWS = {1: 0, 2: 1, 3: 2, 4: 3}


def swing_v(m, c):
    """The known swing of the pulled-low bitline: 0.9 to 1.35 V, over reads and columns."""
    return 0.9 + 0.03 * c + 0.01 * m


def dip_v(m, c):
    """The known dip of the held-high bitline: 0.2 to 0.35 V."""
    return 0.2 + 0.01 * c - 0.005 * m


def bitlines(c, swing, dip, late_dip=0.0):
    """BL and BLB of column c: in each measured read the low side falls to VDD - swing from 2 ns
    into the cycle, first to a shallower level, the high side dips by dip; the precharge restores
    both 6 ns in. Each write pulls its low side to 0 (outside the measured reads, so left out).
    late_dip: a dip of the low side in the cycle after the last measured read, deeper than any."""
    bl, blb = [(0.0, VDD)], [(0.0, VDD)]
    words = read_words()
    for k in range(CYCLES - 1):
        r = rises()[k]
        if k in MEASURED:
            m = k - MEASURED[0]
            bit = (words[k] >> c) & 1
            low, high = (blb, bl) if bit else (bl, blb)
            low += [(r + 2 * NS, VDD), (r + 2.5 * NS, VDD - 0.5 * swing(m, c)), (r + 2.7 * NS, VDD - 0.4 * swing(m, c)),
                    (r + 3.5 * NS, VDD - swing(m, c)), (r + 6 * NS, VDD - swing(m, c)), (r + 6.5 * NS, VDD)]
            high += [(r + 2 * NS, VDD), (r + 3 * NS, VDD - dip(m, c)), (r + 6 * NS, VDD - dip(m, c)),
                     (r + 6.5 * NS, VDD)]
        elif k in WRITE_ROWS:
            low = bl if (WORDS[WRITE_ROWS[k] % 2] >> c) & 1 == 0 else blb
            low += [(r + 1 * NS, VDD), (r + 2 * NS, 0.0), (r + 6 * NS, 0.0), (r + 6.5 * NS, VDD)]
        elif k == MEASURED[-1] + 1 and late_dip:
            bl += [(r + 1 * NS, VDD), (r + 2 * NS, VDD - late_dip), (r + 3 * NS, VDD)]
    return bl + [(T_END, VDD)], blb + [(T_END, VDD)]


def wordline(row, wl_off, extra_fall=None):
    """WL of a row: up from 1 ns into each access of it; a read's falls wl_off after the SAE rise
    (1.5 ns in), a write's at 5 ns. extra_fall: (cycle, delay after SAE) of a short pulse on this
    row's wordline inside another row's read."""
    pts = [(0.0, 0.0)]
    events = []
    for k, r_ in list(ROWS.items()) + list(WRITE_ROWS.items()):
        if r_ == row:
            off = 1.5 * NS + wl_off if k in ROWS else 5 * NS
            events.append((rises()[k] + 1 * NS, rises()[k] + off))
    if extra_fall:
        k, delay = extra_fall
        events.append((rises()[k] + 1.6 * NS, rises()[k] + 1.5 * NS + delay))
    for up, down in sorted(events):
        pts += [(up - 50 * PS, 0.0), (up + 50 * PS, VDD), (down - 50 * PS, VDD), (down + 50 * PS, 0.0)]
    return pts + [(T_END, 0.0)]


def waves(q_read=None, total_scale=1.0, split_sign=1.0, sae_counts=None, blk_words=None,
          measured=MEASURED, drop=(), swing=swing_v, dip=dip_v, wl_off=450 * PS, extra_fall=None,
          late_dip=0.0):
    q_read = dict(Q_READ if q_read is None else q_read)
    charges = {}
    for b in BLOCKS:
        charges[b] = {k: (q_read[b] if k in MEASURED else Q_OTHER * (1 + BLOCKS.index(b)))
                      for k in range(CYCLES - 1)}
    counts = sae_counts or {k: 1 for k in read_words()}
    curves = {
        "v(clk)": clock(),
        "v(mwin)": marker(measured),
        "v(xdut.sae)": sae({k: 1 for k in read_words()}),
        "v(xblk.sae)": sae(counts),
    }
    total = {k: total_scale * sum(charges[b][k] for b in BLOCKS) for k in range(CYCLES - 1)}
    curves["i(vdd)"] = current(total)
    for b in BLOCKS:
        curves[f"i(v{b})"] = [(t, split_sign * v) for t, v in current(charges[b])]
    for c in range(16):
        curves[f"v(q{c})"] = q_wave(c, read_words())
        curves[f"v(qs{c})"] = q_wave(c, blk_words or read_words())
        curves[f"v(xdut.bl{c})"], curves[f"v(xdut.blb{c})"] = bitlines(c, swing, dip, late_dip)
    for r in range(16):
        extra = extra_fall[1:] if extra_fall and extra_fall[0] == r else None
        curves[f"v(xdut.wl{r})"] = wordline(r, wl_off, extra)
    grid = set(np.linspace(0, T_END, 41))
    for pts in curves.values():
        grid.update(p[0] for p in pts)
    t = np.array(sorted(x for x in grid if 0 <= x <= T_END))
    out = {"time": t}
    for name, pts in curves.items():
        if name not in drop:
            out[name] = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return out


def run(path, vdd=VDD):
    return run_script(SCRIPT, path, "--vdd", vdd)


def measure(tmp_path, **kw):
    path = tmp_path / "energy_split.raw"
    write_raw(path, waves(**kw))
    rc, figures, err = run(path)
    assert rc == 0, err
    return figures


def assert_fails(tmp_path, path=None, **kw):
    if path is None:
        path = tmp_path / "energy_split.raw"
        write_raw(path, waves(**kw))
    rc, figures, err = run(path)
    assert rc != 0
    assert figures == {}
    assert err.strip()
    return err


# --- known answers ------------------------------------------------------------------------------

def test_each_block_is_its_own_charge_times_vdd(tmp_path):
    f = measure(tmp_path)
    for b in BLOCKS:
        assert f[f"e_{b}_pj"] == pytest.approx(1e12 * VDD * Q_READ[b], rel=1e-5), b
    expected_sum = 1e12 * VDD * sum(Q_READ.values())
    assert f["e_sum_pj"] == pytest.approx(expected_sum, rel=1e-5)
    assert f["e_total_pj"] == pytest.approx(expected_sum, rel=1e-5)
    assert abs(f["e_sum_error_pct"]) < 1e-3
    assert f["reads"] == 6


def test_bitline_swing_dip_and_wordline_time(tmp_path):
    f = measure(tmp_path)
    reads = range(6)
    mean_swing = np.mean([swing_v(m, c) for m in reads for c in range(16)])
    mean_dip = np.mean([dip_v(m, c) for m in reads for c in range(16)])
    assert f["bl_swing_mv"] == pytest.approx(1e3 * mean_swing, rel=1e-6)
    assert f["bl_high_dip_mv"] == pytest.approx(1e3 * mean_dip, rel=1e-6)
    assert f["wl_off_after_sae_ps"] == pytest.approx(450, rel=1e-6)


def test_a_later_wordline_fall_is_the_one_taken(tmp_path):
    # row 3's wordline pulses inside the read of row 1 (cycle 10) and falls 1000 ps after SAE:
    # that read counts 1000 ps, the others 450 ps
    f = measure(tmp_path, extra_fall=(3, 10, 1000 * PS))
    assert f["wl_off_after_sae_ps"] == pytest.approx((5 * 450 + 1000) / 6, rel=1e-6)


def test_a_dip_outside_the_measured_reads_is_left_out(tmp_path):
    assert measure(tmp_path, late_dip=1.7)["bl_swing_mv"] == pytest.approx(
        measure(tmp_path)["bl_swing_mv"], rel=1e-9)


def test_a_read_whose_wordline_never_falls_fails(tmp_path):
    assert "no wordline falls" in assert_fails(tmp_path, wl_off=20 * NS)


def test_blocks_in_another_order_follow_their_vectors(tmp_path):
    swapped = dict(Q_READ, ctrl=Q_READ["colio"], colio=Q_READ["ctrl"])
    f = measure(tmp_path, q_read=swapped)
    assert f["e_ctrl_pj"] == pytest.approx(1e12 * VDD * Q_READ["colio"], rel=1e-5)
    assert f["e_colio_pj"] == pytest.approx(1e12 * VDD * Q_READ["ctrl"], rel=1e-5)


def test_total_a_little_off_is_printed_signed(tmp_path):
    f = measure(tmp_path, total_scale=1.003)
    assert f["e_sum_error_pct"] == pytest.approx(100 * (1 / 1.003 - 1), rel=1e-3)
    f = measure(tmp_path, total_scale=0.997)
    assert f["e_sum_error_pct"] == pytest.approx(100 * (1 / 0.997 - 1), rel=1e-3)


# --- inputs that must fail ----------------------------------------------------------------------

def test_sum_off_the_total_fails(tmp_path):
    assert "differs" in assert_fails(tmp_path, total_scale=1.01)
    assert "differs" in assert_fails(tmp_path, total_scale=0.99)


def test_block_currents_of_the_wrong_sign_fail(tmp_path):
    # the blocks' figures turn negative and their sum no longer meets the one-supply total
    assert_fails(tmp_path, split_sign=-1.0)


def test_a_total_that_is_not_drawn_fails(tmp_path):
    assert "not positive" in assert_fails(tmp_path, total_scale=-1.0)


def test_wrong_count_of_measured_reads_fails(tmp_path):
    assert "measured reads" in assert_fails(tmp_path, measured=range(7, 12))
    assert "measured reads" in assert_fails(tmp_path, measured=range(6, 13))


def test_a_read_with_two_or_no_sae_rises_fails(tmp_path):
    counts = {k: 1 for k in read_words()}
    assert "2 SAE rises" in assert_fails(tmp_path, sae_counts={**counts, 9: 2})
    assert "0 SAE rises" in assert_fails(tmp_path, sae_counts={**counts, 12: 0})


def test_a_wrong_bit_fails(tmp_path):
    words = read_words()
    words[10] ^= 1 << 13
    assert "column 13" in assert_fails(tmp_path, blk_words=words)


def test_a_missing_vector_fails(tmp_path):
    for name in ("i(vsa)", "i(vdd)", "v(xblk.sae)", "v(qs7)", "v(mwin)", "v(xdut.blb3)", "v(xdut.wl9)"):
        assert_fails(tmp_path, drop=(name,))


def test_a_missing_or_cut_file_fails(tmp_path):
    assert_fails(tmp_path, path=tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    write_raw(path, waves())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 100])
    assert "cut short" in assert_fails(tmp_path, path=path)


# --- the bench's own files ----------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "tools"))
import gen_energy_split  # noqa: E402


def test_committed_deck_and_vectors_are_the_generators():
    assert (ROOT / "benches" / "energy_split.sp").read_text() == gen_energy_split.deck()
    assert (ROOT / "benches" / "energy_split.vec").read_text() == gen_energy_split.vec()


def test_vectors_make_the_reads_that_the_measure_expects():
    """The m-th cycle with MWIN high reads a row written with WORDS[m % 2], after a read of the
    other word, and the cycle after the last one exists (its rise ends the last measured read)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import energy_split_meas as meas
    cycles = gen_energy_split.cycles()
    memory, last_read = {}, None
    measured = []
    for k, (ce, we, addr, data, mwin) in enumerate(cycles):
        if ce and we:
            memory[addr] = data
            assert not mwin
        elif ce:
            if mwin:
                measured.append((k, memory[addr], last_read))
            last_read = memory[addr]
        else:
            assert not mwin
    assert len(measured) == meas.READS
    for m, (k, word, before) in enumerate(measured):
        assert word == meas.WORDS[m % 2], k
        assert before == word ^ 0xFFFF, k
    assert measured[-1][0] + 1 < len(cycles)
    assert gen_energy_split.T_END_NS > 15 + 10 * (measured[-1][0] + 1)
