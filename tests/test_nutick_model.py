"""Tests of the split model (model/nutick_model.py) and of model_fit's measures (model/model_fit.py):
the equations on known answers, the error-ratio figure on hand-made numbers, and missing or garbled
inputs, which must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_fit as mf  # noqa: E402
import nutick_model as nm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_fit"
VDD = 1.8
NREP = 8


def linear_model(i_cell=100e-6, c_bl=20e-15, c_rbl0=40e-15, c_lsb=6e-15, v_trip=0.9, t0=50e-12,
                 edge=None):
    """Constant currents and capacitances: the tracking relation's linear case."""
    edge = edge or nm.Edge.ramp(-2e-12, 2e-12, VDD)
    c_rbl = [nm.CapTable.constant(c_rbl0 + code * c_lsb, VDD) for code in range(16)]
    replica = nm.ThresholdReplica(i_rbl=nm.CurrentTable.constant(NREP * i_cell, VDD), c_rbl=c_rbl,
                                  v_trip=v_trip)
    return nm.SplitModel(vdd=VDD, i_cell=nm.CurrentTable.constant(i_cell, VDD),
                         c_bl=nm.CapTable.constant(c_bl, VDD), replica=replica, t0=t0, wl=edge,
                         rwl=edge)


# --- the model's equations -------------------------------------------------------------------------

def test_constant_current_gives_a_linear_split():
    m = linear_model()
    s = m.splits(range(16))
    # split(0) = I/C (t0 - t_start); the bitline starts at the wordline's foot, 2 ps before WL 50 %
    assert s[0] == pytest.approx(100e-6 / 20e-15 * (50e-12 + 2e-12), rel=1e-6)
    steps = np.diff([s[c] for c in range(16)])
    assert np.allclose(steps, steps[0], rtol=1e-6)


def test_step_is_dv_rbl_c_lsb_over_nrep_c_bl():
    m = linear_model(v_trip=0.9)
    s = m.splits([0, 1, 15])
    step = (VDD - 0.9) * 6e-15 / (NREP * 20e-15)          # 33.75 mV
    assert s[1] - s[0] == pytest.approx(step, rel=1e-6)
    assert s[15] - s[0] == pytest.approx(15 * step, rel=1e-6)


def test_doubling_c_bl_halves_the_split():
    a = linear_model(c_bl=20e-15).splits([0, 8, 15])
    b = linear_model(c_bl=40e-15).splits([0, 8, 15])
    for c in (0, 8, 15):
        assert b[c] == pytest.approx(a[c] / 2, rel=1e-6)


def test_later_code_means_later_sae_and_more_split():
    m = linear_model()
    t = m.t_sae([0, 1, 15])
    assert t[0] == pytest.approx(50e-12)
    assert t[1] > t[0] and t[15] > t[1]
    # dt_LSB = dV_RBL C_LSB / (NREP I_cell)
    assert t[1] - t[0] == pytest.approx(0.9 * 6e-15 / (NREP * 100e-6), rel=1e-6)


def test_wordline_ramp_gives_a_quadratic_start():
    # I = g V_WL, independent of V_BL; WL rises from 0 at -100 ps to VDD at +100 ps:
    # V_drop(t) = g VDD (t - t_foot)^2 / (2 T C) while the ramp lasts (T = 200 ps).
    g, c = 100e-6, 20e-15
    table = nm.CurrentTable([0.0, VDD], [0.0, VDD], np.array([[0.0, 0.0], [g * VDD, g * VDD]]))
    edge = nm.Edge.ramp(-100e-12, 100e-12, VDD)
    replica = nm.ThresholdReplica(i_rbl=nm.CurrentTable.constant(1e-3, VDD),
                                  c_rbl=[nm.CapTable.constant(50e-15, VDD)] * 16, v_trip=0.9)
    m = nm.SplitModel(vdd=VDD, i_cell=table, c_bl=nm.CapTable.constant(c, VDD), replica=replica,
                      t0=50e-12, wl=edge, rwl=edge)
    t, v = m.bitline(50e-12)
    drop = VDD - float(np.interp(50e-12, t, v))
    assert drop == pytest.approx(g * VDD * (150e-12) ** 2 / (2 * 200e-12 * c), rel=1e-4)


def test_current_falls_with_bitline_voltage_and_slows_the_fall():
    # a current that falls to 0 at 0 V: the split is less than the constant-current split
    table = nm.CurrentTable([0.0, VDD], [0.0, VDD], np.array([[0.0, 100e-6], [0.0, 100e-6]]))
    m = linear_model()
    lin = m.splits([15])[15]
    m.i_cell = table
    assert m.splits([15])[15] < lin


def coupled(c_wb=None, c_wbb=None, kick=None):
    m = linear_model()
    m.c_wb = None if c_wb is None else nm.CapTable.constant(c_wb, VDD)
    m.c_wbb = None if c_wbb is None else nm.CapTable.constant(c_wbb, VDD)
    m.kick = None if kick is None else nm.CodeKickback([0], [kick])
    return m


def test_equal_wordline_couplings_leave_the_split():
    # the couplings push both lines alike: no differential term, the split of the cell alone
    plain = linear_model().splits([0, 8, 15])
    both = coupled(c_wb=0.5e-15, c_wbb=0.5e-15).splits([0, 8, 15])
    for c in (0, 8, 15):
        assert both[c] == pytest.approx(plain[c], abs=1e-6)


def test_wordline_coupling_takes_c_wb_minus_c_wbb_over_c_bl_times_its_rise():
    # constant current: the split is less by (C_WB - C_WBB) VDD / C_BL once WL is up (2 ps after
    # WL 50 %, before t0): (1.0 - 0.25) fF x 1.8 V / 20 fF = 67.5 mV
    plain = linear_model().splits([0, 15])
    m = coupled(c_wb=1.0e-15, c_wbb=0.25e-15)
    s = m.splits([0, 15])
    for c in (0, 15):
        assert plain[c] - s[c] == pytest.approx(0.0675, rel=1e-4)
    # and it lifts each line: BL above the cell's own fall by 90 mV, BLB above VDD by 22.5 mV
    t, v_bl, v_blb = m.bitlines(50e-12)
    t0, v0 = linear_model().bitline(50e-12)
    assert v_bl[-1] - v0[-1] == pytest.approx(0.090, rel=1e-4)
    assert v_blb[-1] - VDD == pytest.approx(0.0225, rel=1e-4)


def test_no_kickback_charge_leaves_the_split():
    plain = linear_model().splits([0, 15])
    zero = nm.Kickback([0.0, VDD], [0.0, 0.0], [0.0, 0.0])
    s = coupled(kick=zero).splits([0, 15])
    for c in (0, 15):
        assert s[c] == pytest.approx(plain[c], abs=1e-9)


def test_kickback_on_each_line_moves_the_split_its_own_way():
    # 2 fC from BLB over 20 fF: the split is 100 mV less; 2 fC from BL: 100 mV more
    plain = linear_model().splits([0])[0]
    on_blb = nm.Kickback([0.0, VDD], [0.0, 0.0], [2e-15, 2e-15])
    on_bl = nm.Kickback([0.0, VDD], [2e-15, 2e-15], [0.0, 0.0])
    assert coupled(kick=on_blb).splits([0])[0] == pytest.approx(plain - 0.100, rel=1e-6)
    assert coupled(kick=on_bl).splits([0])[0] == pytest.approx(plain + 0.100, rel=1e-6)


def test_kickback_follows_bl_level():
    k = nm.Kickback([0.0, 1.0, VDD], [0.0, 1e-15, 2e-15], [4e-15, 3e-15, 1e-15])
    assert k(0.5) == pytest.approx((0.5e-15, 3.5e-15))
    assert k(1.4) == pytest.approx((1.5e-15, 2e-15))


def test_kickback_between_codes_is_linear_in_the_code():
    a = nm.Kickback([0.0, VDD], [1e-15, 1e-15], [2e-15, 2e-15])
    b = nm.Kickback([0.0, VDD], [3e-15, 3e-15], [6e-15, 6e-15])
    k = nm.CodeKickback([0, 8], [a, b])
    assert k(4, 1.0) == pytest.approx((2e-15, 4e-15))
    assert k(15, 1.0) == pytest.approx((3e-15, 6e-15))          # held beyond the last code
    with pytest.raises(nm.ModelError):
        nm.CodeKickback([8, 0], [a, b])
    with pytest.raises(nm.ModelError):
        nm.CodeKickback([0, 8], [a])


@pytest.mark.parametrize("args", [([0.0, VDD], [0.0, float("nan")], [0.0, 0.0]),
                                  ([VDD, 0.0], [0.0, 0.0], [0.0, 0.0]),
                                  ([0.0, VDD], [0.0, 0.0], [0.0])])
def test_garbled_kickback_table_fails(args):
    with pytest.raises(nm.ModelError):
        nm.Kickback(*args)


def rail_stage(i0, c, w_switch):
    """An inverting stage: it pulls its node down with a current i0 while its input is above
    w_switch, up while below, and stops at the rails."""
    v = [0.0, 0.01, VDD - 0.01, VDD]
    down = [0.0, i0, i0, i0]
    up = [-i0, -i0, -i0, 0.0]
    w = [0.0, w_switch - 1e-3, w_switch + 1e-3, VDD]
    rows = [up, up, down, down]
    return nm.Stage(nm.CurrentTable(v, w, np.array(rows)), nm.CapTable.constant(c, VDD))


def switch_table(g):
    """A switch of conductance g: I = g (V_G - V_RBL) out of the group."""
    v = np.array([0.0, VDD])
    return nm.CurrentTable(v, v, g * (v[None, :] - v[:, None]))


def chain(g_switch, v_trip=0.9, c_rbl0=40e-15, c_unit=6e-15, i_rbl=800e-6, one_stage=False):
    groups = [nm.Stage(switch_table(g_switch * 2 ** k), nm.CapTable.constant(c_unit * 2 ** k, VDD))
              for k in range(4)]
    return nm.SenseChain(i_rbl=nm.CurrentTable.constant(i_rbl, VDD),
                         c_rbl0=nm.CapTable.constant(c_rbl0, VDD), groups=groups,
                         stages=[rail_stage(2e-3, 80e-15, v_trip)] if one_stage else
                         [rail_stage(200e-6, 10e-15, v_trip), rail_stage(500e-6, 20e-15, VDD / 2),
                          rail_stage(2e-3, 80e-15, VDD / 2)])


@pytest.mark.parametrize("one_stage", [True, False])
def test_chain_with_stiff_switches_follows_the_linear_relation(one_stage):
    # t_SAE(code) - t_SAE(0) = dV_RBL C_LSB code / I_RBL: 0.9 V x 6 fF / 800 uA = 6.75 ps a code
    edge = nm.Edge.ramp(-2e-12, 2e-12, VDD)
    ev = chain(g_switch=5e-3, one_stage=one_stage).events([0, 1, 8, 15], edge, VDD, edge.foot,
                                                          0.05e-12)
    for code in (1, 8, 15):
        assert ev[code] - ev[0] == pytest.approx(code * 6.75e-12, rel=0.03)


def test_chain_weak_switch_joins_late():
    # a group behind a weak switch has not given up its charge by the detector's threshold
    edge = nm.Edge.ramp(-2e-12, 2e-12, VDD)
    stiff = chain(g_switch=5e-3).events([0, 8], edge, VDD, edge.foot, 0.1e-12)
    weak = chain(g_switch=0.1e-3).events([0, 8], edge, VDD, edge.foot, 0.1e-12)
    assert weak[8] - weak[0] < 0.8 * (stiff[8] - stiff[0])


def test_chain_coupling_moves_the_output_with_its_input():
    # no stage current; the detector's C_m is half its C: DET follows RBL's slope at half the rate,
    # in the same direction (a falling RBL pulls DET down through the gate-drain capacitance), and
    # loads RBL back: 40 fF dV_R - 5 fF dV_D = -800 uA dt, so dV_R/dt = -800 uA / 37.5 fF
    c = chain(g_switch=5e-3)
    zero = nm.CurrentTable.constant(0.0, VDD)
    c.stages[0] = nm.Stage(zero, nm.CapTable.constant(10e-15, VDD),
                           nm.CapTable.constant(5e-15, VDD))
    c.stages[1] = nm.Stage(zero, nm.CapTable.constant(20e-15, VDD))
    edge = nm.Edge.ramp(-2e-12, 2e-12, VDD)
    y = np.array([[1.2, VDD, VDD, VDD, VDD, 0.3, VDD, 0.0]])
    dy = c.derivatives(10e-12, y, np.zeros((1, 4)), edge)
    assert dy[0, 0] == pytest.approx(-800e-6 / 37.5e-15)
    assert dy[0, 5] == pytest.approx(0.5 * dy[0, 0])
    assert dy[0, 6] == 0.0                            # no coupling given: none


def test_chain_switch_share_on_rbl_slows_only_the_joined_codes():
    # with stiff switches each joined unit adds its 6 fF and, through C_J, 2 fF more on RBL's own
    # side: t_SAE(code) - t_SAE(0) = 0.9 V x 8 fF code / 800 uA = 9 ps a code (6.75 without C_J)
    edge = nm.Edge.ramp(-2e-12, 2e-12, VDD)
    c = chain(g_switch=5e-3, one_stage=True)
    c.joins = [nm.ChargeDifference([0.0, VDD], [0.0, 2e-15 * 2 ** k * VDD]) for k in range(4)]
    ev = c.events([0, 1, 8, 15], edge, VDD, edge.foot, 0.05e-12)
    for code in (1, 8, 15):
        assert ev[code] - ev[0] == pytest.approx(code * 9e-12, rel=0.03)
    # RBL's capacitance at a state: C_RBL0 plus the joined groups' C_J, nothing for the others
    y = np.array([[1.2, 1.2, 1.2, 1.2, 1.2, 0.0]] * 2)      # groups at RBL: no switch current
    bits = np.array([[0, 0, 0, 0], [1, 0, 1, 0]], dtype=float)
    c.stages[0] = nm.Stage(nm.CurrentTable.constant(0.0, VDD), nm.CapTable.constant(80e-15, VDD))
    dy = c.derivatives(10e-12, y, bits, edge)
    assert dy[0, 0] == pytest.approx(-800e-6 / 40e-15)
    assert dy[1, 0] == pytest.approx(-800e-6 / 50e-15)


def test_charge_difference_keeps_its_sign():
    d = nm.ChargeDifference([1.8, 0.0, 0.9], [-9e-15, 0.0, 0.9e-15])
    assert d(0.45) == pytest.approx(1e-15)
    assert d(1.35) == pytest.approx(-11e-15)
    assert d.average(0.0, 1.8) == pytest.approx(-5e-15)


def test_edge_crossings_must_be_in_order():
    with pytest.raises(nm.ModelError):
        nm.Edge([1e-12, 0.5e-12], [0.2, 1.0], VDD)
    with pytest.raises(nm.ModelError):
        nm.Edge([0.0, 1e-12], [0.2, float("nan")], VDD)


def test_cap_table_from_charge():
    t = nm.CapTable([0.0, 0.9, 1.8], [0.0, 18e-15, 45e-15])
    assert t(0.45) == pytest.approx(20e-15)
    assert t(1.35) == pytest.approx(30e-15)
    assert t.average(0.0, 1.8) == pytest.approx(25e-15)
    with pytest.raises(nm.ModelError):
        nm.CapTable([0.0, 1.8], [0.0, -1e-15])          # charge falling with voltage: a sign slip


def test_code_capacitances_add_the_joined_groups():
    lv = [0.0, VDD]
    c0 = nm.CapTable(lv, [0.0, 30e-15 * VDD])
    groups = [nm.CapTable(lv, [0.0, (30e-15 + u * 6e-15) * VDD]) for u in (1, 2, 4, 8)]
    caps = nm.code_capacitances(c0, groups)
    for code in (0, 5, 10, 15):
        assert caps[code].average(0, VDD) == pytest.approx(30e-15 + code * 6e-15)
    assert nm.c_lsb_fit(c0, groups, 0.0, VDD) == pytest.approx(6e-15)


# --- noise and failure -----------------------------------------------------------------------------

def test_ktc():
    assert nm.ktc_sigma(27.0, 25e-15) == pytest.approx(
        math.sqrt(2 * 1.380649e-23 * 300.15 / 25e-15), rel=1e-9)    # 575 uV
    assert nm.ktc_sigma(27.0, 25e-15) == pytest.approx(575.6e-6, rel=1e-3)


def test_white_noise_through_an_integrator():
    f = np.logspace(3, 14, 4000)
    s = np.full_like(f, 20e-9)
    t = 100e-12
    # S / sqrt(2 T) = 20 nV/rtHz x sqrt(5 GHz) = 1.414 mV
    assert nm.sa_noise_sigma(f, s, t) == pytest.approx(20e-9 / math.sqrt(2 * t), rel=0.02)
    assert nm.sa_noise_sigma(f, s, 2 * t) == pytest.approx(20e-9 / math.sqrt(4 * t), rel=0.02)
    with pytest.raises(nm.ModelError):
        nm.sa_noise_sigma(f, np.where(f > 1e9, np.nan, s), t)


def test_failure_probability():
    assert nm.p_fail_column(0.03, 0.01, 0.0) == pytest.approx(1.3499e-3, rel=1e-3)   # 3 sigma
    assert nm.p_fail_column(0.05, 0.03, 0.04) == pytest.approx(0.158655, rel=1e-4)  # 1 sigma
    p = 1e-6
    assert nm.p_fail_worst(p) == pytest.approx(16 * p, rel=1e-4)
    assert nm.p_fail_worst(0.5) == pytest.approx(1 - 0.5 ** 16)
    assert nm.log10_q(7.9) == pytest.approx(math.log10(nm.q_function(7.9)), abs=1e-3)
    assert nm.log10_q(8.1) == pytest.approx(math.log10(nm.q_function(8.1)), abs=1e-3)
    assert nm.log10_q(40.0) < -300


def test_worst_of_offsets():
    assert nm.worst_of_offsets(1.0, columns=1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-4)
    rng = np.random.default_rng(1)
    mc = np.abs(rng.standard_normal((200000, 16))).max(axis=1).mean()
    assert nm.worst_of_offsets(0.007) == pytest.approx(0.007 * mc, rel=5e-3)


def test_first_clean():
    splits = {0: 0.020, 1: 0.050, 2: 0.080, 3: 0.110}
    assert nm.first_clean(splits, 0.06) == 2
    assert nm.first_clean(splits, 0.2) == 16


# --- the error-ratio figure --------------------------------------------------------------------------

def test_error_ratio_worst_code_first_and_last():
    tran = {0: 100.0, 8: 400.0, 15: 700.0}
    first = {0: 112.0, 8: 410.0, 15: 690.0}          # code 0: 12/15 = 0.8; 8: 10/60; 15: 10/105
    last = {0: 101.0, 8: 410.0, 15: 784.0}           # code 15: 84/105 = 0.8
    assert nm.split_error_ratio(first, tran) == (pytest.approx(0.8), 0)
    assert nm.split_error_ratio(last, tran) == (pytest.approx(0.8), 15)


def test_error_ratio_floor_against_fifteen_percent():
    # 15 % of 40 mV is 6 mV, under the 10 mV floor: 8 mV of error is 0.8
    assert nm.split_error_ratio({0: 48.0, 8: 400.0, 15: 700.0},
                                {0: 40.0, 8: 400.0, 15: 700.0})[0] == pytest.approx(0.8)
    # 15 % of 200 mV is 30 mV, over the floor: 24 mV of error is 0.8, either sign
    assert nm.split_error_ratio({0: 176.0, 8: 400.0, 15: 700.0},
                                {0: 200.0, 8: 400.0, 15: 700.0})[0] == pytest.approx(0.8)


def test_error_ratio_missing_or_nan_fails():
    tran = {0: 100.0, 8: 400.0, 15: 700.0}
    with pytest.raises(nm.ModelError):
        nm.split_error_ratio({0: 100.0, 8: 400.0}, tran)
    with pytest.raises(nm.ModelError):
        nm.split_error_ratio({0: 100.0, 8: float("nan"), 15: 700.0}, tran)


# --- model_fit's measures ----------------------------------------------------------------------------

MEASURED = [(k, row, code) for k, (row, code, m) in enumerate(mf.CORE_READS) if m]


def core_line(read, row, code, wl50=1.6e-9, tsae=1.7e-9, bl=None, blb=None):
    """A RESULT line as the core deck prints it: the wordline's and RWL's edges 20 ps apart around
    wl50 (RWL 100 ps earlier), SAE at tsae, and each column's lines (default: no split)."""
    bl = bl or [VDD] * mf.COLUMNS
    blb = blb or [VDD] * mf.COLUMNS
    f = ["RESULT", "read", str(read), "row", str(row), "code", str(code)]
    for n, t50 in (("wl", wl50), ("rwl", wl50 - 100e-12)):
        for k, lev in enumerate(mf.EDGE_LEVELS):
            f += [f"{n}{lev}", f"{t50 + (k - 2) * 20e-12:.6E}"]
    f += ["tsae", f"{tsae:.6E}"]
    for c in range(mf.COLUMNS):
        f += [f"bl{c}", f"{bl[c]:.6g}", f"blb{c}", f"{blb[c]:.6g}"]
    return " ".join(f)


def checkerboard_lines(split, row=0, column=None, column_split=None):
    """Row 0 holds 0x5555: an even column (bit 1) keeps BL up, an odd one keeps BLB up; row 1 holds
    0xAAAA, the inverse. Every column split by `split`, the one given by `column_split`."""
    bl, blb = [], []
    for c in range(mf.COLUMNS):
        s = column_split if c == column else split
        lo, hi = VDD - s, VDD
        one = (c + row) % 2 == 0
        bl.append(hi if one else lo)
        blb.append(lo if one else hi)
    return bl, blb


def core_text(split=0.2, splits=None, t0=None):
    """RESULT lines of every measured read, each read at `split` (or splits[read]) and SAE 100 ps
    after WL (or t0[read] after it)."""
    out = []
    for k, row, code in MEASURED:
        s = splits[k] if splits and k in splits else split
        d = t0[k] if t0 and k in t0 else 100e-12
        bl, blb = checkerboard_lines(s, row)
        out.append(core_line(k, row, code, wl50=1.6e-9 + k * 1e-8, tsae=1.6e-9 + k * 1e-8 + d,
                             bl=bl, blb=blb))
    return "\n".join(out)


def test_core_sequence_reads_each_code_after_an_access():
    # every measured read follows a read at its own code; each code reads rows 0 and 1
    reads = mf.CORE_READS
    assert not reads[0][2]
    for k, (row, code, measured) in enumerate(reads):
        if measured:
            assert reads[k - 1][1] == code
    for code in mf.CORE_CODES:
        assert sorted(row for _, row, c in MEASURED if c == code) == [0, 1]


def test_core_log_parses():
    res = mf.parse_core((CASES / "core_tt.log").read_text())
    assert sorted(res) == [k for k, _, _ in MEASURED]
    for r in res.values():
        assert r["tsae"] > r["wl50"] > r["rwl50"]          # RWL ahead of WL, SAE after both
    wl, rwl = mf.edges(mf.reads_at(res, 0), VDD)
    assert wl(0.0) == pytest.approx(0.9)
    assert rwl.foot < wl.foot
    # the worse row's split grows with the code in this run, and SAE comes later
    s = [mf.worse_split(res, c) for c in (0, 8, 15)]
    assert 0 < s[0] < s[1] < s[2]
    t = [mf.sae_delay(mf.reads_at(res, c)) for c in (0, 8, 15)]
    assert 0 < t[0] < t[1] < t[2]


def test_core_hand_made_lines_known_answer():
    res = mf.parse_core(core_text(0.2))
    assert len(mf.reads_at(res, 8)) == 2
    assert 1e12 * mf.sae_delay(mf.reads_at(res, 8)) == pytest.approx(100.0, abs=1e-3)
    assert mf.worse_split(res, 8) == pytest.approx(0.2, abs=1e-9)


def test_timing_is_the_mean_of_the_rows_read():
    k0 = [k for k, _, code in MEASURED if code == 0]
    res = mf.parse_core(core_text(t0={k0[0]: 40e-12, k0[1]: 80e-12}))
    assert 1e12 * mf.sae_delay(mf.reads_at(res, 0)) == pytest.approx(60.0, abs=1e-3)
    wl, rwl = mf.edges(mf.reads_at(res, 0), VDD)
    assert wl(0.0) == pytest.approx(0.9)
    assert wl(-40e-12) == pytest.approx(0.18)            # the 10 % crossing, 40 ps before 50 %
    assert rwl(-100e-12) == pytest.approx(0.9)           # RWL's 50 %, 100 ps ahead


def test_worse_split_takes_the_worse_row_in_both_orders():
    k8 = [k for k, _, code in MEASURED if code == 8]
    for a, b in ((0.3, 0.25), (0.25, 0.3)):
        res = mf.parse_core(core_text(0.5, splits={k8[0]: a, k8[1]: b}))
        assert mf.worse_split(res, 8) == pytest.approx(0.25, abs=1e-9)
        assert mf.worse_split(res, 0) == pytest.approx(0.5, abs=1e-9)


def test_least_split_takes_the_least_column_the_sign_and_the_row_data():
    # one column split less than the others, even and odd in turn: the least is that column's
    for row in (0, 1):
        for column in (3, 10):
            bl, blb = checkerboard_lines(0.3, row, column, 0.12)
            r = mf.parse_core(core_line(1, row, 0, wl50=11.6e-9, tsae=11.7e-9, bl=bl, blb=blb),
                              reads=((1, 0, False), (row, 0, True)))
            assert mf.least_split(r[1]) == pytest.approx(0.12, abs=1e-9)
    # a column read the wrong way (BL and BLB swapped) gives a negative split
    bl, blb = checkerboard_lines(0.3)
    bl[4], blb[4] = blb[4], bl[4]
    r = mf.parse_core(core_line(1, 0, 0, wl50=11.6e-9, tsae=11.7e-9, bl=bl, blb=blb),
                      reads=mf.CORE_READS[:2])
    assert mf.least_split(r[1]) == pytest.approx(-0.3, abs=1e-9)
    # row 1's lines taken with row 0's data read every column the wrong way
    bl, blb = checkerboard_lines(0.3, 1)
    r = mf.parse_core(core_line(1, 0, 0, wl50=11.6e-9, tsae=11.7e-9, bl=bl, blb=blb),
                      reads=mf.CORE_READS[:2])
    assert mf.least_split(r[1]) == pytest.approx(-0.3, abs=1e-9)
    assert mf.least_split(r[1], data=mf.CORE_ROW_DATA[1]) == pytest.approx(0.3, abs=1e-9)


def test_core_log_with_a_read_missing_fails():
    text = (CASES / "core_tt.log").read_text()
    k = MEASURED[3][0]
    lines = [ln for ln in text.splitlines() if not ln.startswith(f"RESULT read {k} ")]
    with pytest.raises(mf.FitError, match="no result for reads"):
        mf.parse_core("\n".join(lines))


def test_core_log_with_a_read_out_of_its_sequence_or_twice_fails():
    text = (CASES / "core_tt.log").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT read "))
    f = line.split()
    f[4] = str(1 - int(f[4]))                            # the other row
    with pytest.raises(mf.FitError, match="not in the sequence"):
        mf.parse_core(text.replace(line, " ".join(f)))
    f = line.split()
    f[6] = "9"                                            # a code the deck does not read
    with pytest.raises(mf.FitError, match="not in the sequence"):
        mf.parse_core(text.replace(line, " ".join(f)))
    with pytest.raises(mf.FitError, match="twice"):
        mf.parse_core(text + "\n" + line)


@pytest.mark.parametrize("bad", ["nan", "inf", "", "1.2.3"])
def test_core_log_with_a_garbled_value_fails(bad):
    text = (CASES / "core_tt.log").read_text()
    line = [ln for ln in text.splitlines() if ln.startswith("RESULT read ")][-1]
    f = line.split()
    f[f.index("blb7") + 1] = bad
    bad_line = " ".join(x for x in f if x != "")
    with pytest.raises(mf.FitError):
        mf.parse_core(text.replace(line, bad_line))


def test_core_log_with_a_column_missing_fails():
    text = (CASES / "core_tt.log").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT read "))
    f = line.split()
    k = f.index("bl15")
    with pytest.raises(mf.FitError, match="garbled"):
        mf.parse_core(text.replace(line, " ".join(f[:k] + f[k + 2:])))


def test_core_sae_before_wordline_fails():
    k8 = [k for k, _, code in MEASURED if code == 8][0]
    with pytest.raises(mf.FitError, match="SAE before WL"):
        mf.parse_core(core_text(t0={k8: -10e-12}))


def test_core_read_outside_its_cycle_fails():
    # SAE 6 ns after WL: past the CLK fall, the next read's edge (a read that never fired)
    k8 = [k for k, _, code in MEASURED if code == 8][0]
    with pytest.raises(mf.FitError, match="outside its cycle"):
        mf.parse_core(core_text(t0={k8: 6e-9}))
    # a wordline edge before the read's own CLK rise
    text = core_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(f"RESULT read {k8} "))
    f = line.split()
    f[f.index("wl10") + 1] = f"{mf.core_rise(k8) - 1e-12:.6E}"
    with pytest.raises(mf.FitError, match="wl10 of read"):
        mf.parse_core(text.replace(line, " ".join(f)))


def test_core_request_presents_each_command_at_the_fall_before_its_rise():
    lines = {ln.split()[0]: ln for ln in mf.core_request(VDD).splitlines()}
    assert sorted(lines) == sorted(["Vce", "Vwe"] + [f"Va{b}" for b in range(4)]
                                   + [f"Vrc{b}" for b in range(4)])

    def level(name, t):
        nums = [float(x) for x in lines[name].split("PWL(")[1].rstrip(")").split()]
        return float(np.interp(t, nums[0::2], nums[1::2]))

    for k, (row, code, _) in enumerate(mf.CORE_READS):
        rise = mf.core_rise(k)
        assert rise == pytest.approx(1e-9 + k * 10e-9)
        for t in (rise - 4.8e-9, rise, rise + 4.8e-9):   # held half a cycle either side
            assert level("Vce", t) == pytest.approx(VDD)
            assert level("Vwe", t) == pytest.approx(0.0)
            assert level("Va0", t) == pytest.approx(VDD * (row & 1))
            assert level("Vrc3", t) == pytest.approx(VDD * (code >> 3 & 1))
            assert level("Vrc0", t) == pytest.approx(VDD * (code & 1))


def test_core_read_lines_measure_each_read_after_its_rise():
    saves, meas = mf.core_read_lines(VDD)
    assert "v(xdut.wl0)" in saves and "v(xdut.wl1)" in saves and "v(xdut.blb15)" in saves
    lines = meas.splitlines()
    echoes = [ln for ln in lines if ln.startswith("echo RESULT")]
    assert len(echoes) == len(MEASURED)
    per_read = 2 * len(mf.EDGE_LEVELS) + 1 + 2 * mf.COLUMNS
    assert len(lines) == len(MEASURED) * (per_read + 1)
    k, row, _ = MEASURED[0]
    assert f"meas tran wl50_{k} when v(xdut.wl{row})=0.9 rise=1 td={mf.core_rise(k):.6g}" in lines
    assert (f"meas tran blb15_{k} find v(xdut.blb15) when v(xdut.sae)=0.9 rise=1 "
            f"td={mf.core_rise(k):.6g}") in lines


def test_core_ic():
    ic = mf.core_ic(VDD).splitlines()
    assert len(ic) == 256
    # row 0 holds 0x5555: column 0's bit is 1 (Q high), column 1's is 0; row 1 the inverse
    assert "v(xdut.xarray.xr0c0.q)={vdd} v(xdut.xarray.xr0c0.qb)=0" in ic[0]
    assert "v(xdut.xarray.xr0c1.q)=0 " in ic[1]
    assert "v(xdut.xarray.xr1c0.q)=0 " in ic[16]


def test_crossing_interpolates_each_edge_and_fails_without_one():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert mf.crossing(t, v, 0.25, "rise") == pytest.approx(0.25)
    assert mf.crossing(t, v, 0.25, "fall") == pytest.approx(2.75)
    with pytest.raises(mf.FitError):
        mf.crossing(t, v, 1.5, "rise")


def test_core_levels_drop_includes_and_need_their_subcircuits():
    out = mf.core_subckts({"nutick_array": ".subckt nutick_array A\n.ends\n",
                           "nutick_core": ".include nutick_sa.spice\n.subckt nutick_core B\n.ends\n"})
    assert ".include" not in out and ".subckt nutick_core B" in out
    with pytest.raises(mf.FitError, match="nutick_core"):
        mf.core_subckts({"nutick_core": ".include x.spice\n"})


def test_failed_measure_log_fails():
    log = (CASES / "failed_measure.log").read_text()
    with pytest.raises(mf.FitError, match="ngspice reports"):
        mf.check_log(log, "case")


def test_benign_warning_passes():
    mf.check_log("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n"
                 "Note: Simulation executed from .control section\n", "case")
    with pytest.raises(mf.FitError):
        mf.check_log("doAnalyses: TRAN:  Timestep too small\n", "case")


def test_operating_point_stepping_that_recovers_passes_and_one_that_does_not_fails():
    head = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    # model_fit at ff_hot (CI of 2026-12-26): true gmin stepping completed the point
    mf.check_log(head + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
                 "RESULT code 15 tsae 1.26E-09\n", "case")
    # true gmin failed too, source stepping completed
    mf.check_log(head + "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n", "case")
    # spice3 gmin stepping completed it
    mf.check_log(head + "Note: Starting spice3 gmin stepping\nNote: spice3 gmin stepping completed\n",
                 "case")
    # nothing completed (ngspice 45 writes "source stepping failed" in lower case)
    with pytest.raises(mf.FitError, match="Dynamic gmin stepping failed"):
        mf.check_log(head + "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                     "Note: Starting source stepping\nWarning: source stepping failed\n", "case")
    # two points' messages abut: the first point never completed, the second did
    with pytest.raises(mf.FitError, match="source stepping failed"):
        mf.check_log(head + "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                     "Note: Starting source stepping\nWarning: source stepping failed\n"
                     + head + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n",
                     "case")
    # a completion that comes after other output belongs to another point
    with pytest.raises(mf.FitError):
        mf.check_log(head + "RESULT code 0 tsae 1.1E-09\nNote: True gmin stepping completed\n", "case")
    # the log ends after the failure
    with pytest.raises(mf.FitError):
        mf.check_log(head, "case")


def test_wrdata_missing_column_and_nan(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text(" v-sweep i(vbl) v(wl)\n 0 -1e-6 0\n 0.1 -2e-6 0\n 0.2 -3e-6 0\n")
    d = mf.read_wrdata(p, ["i(vbl)", "v(wl)"])
    assert d["i(vbl)"][2] == -3e-6
    with pytest.raises(mf.FitError, match="no column"):
        mf.read_wrdata(p, ["i(vrbl)"])
    p.write_text(" v-sweep i(vbl) v(wl)\n 0 -1e-6 0\n 0.1 nan 0\n 0.2 -3e-6 0\n")
    with pytest.raises(mf.FitError, match="finite"):
        mf.read_wrdata(p, ["i(vbl)"])
    with pytest.raises(mf.FitError, match="no output"):
        mf.read_wrdata(tmp_path / "none.txt", ["i(vbl)"])


def test_current_table_sign_and_shape():
    v = np.tile([0.0, 0.9, 1.8], 2)
    w = np.repeat([0.0, 1.8], 3)
    i_src = -(10e-6 * v + 100e-6 * w)                 # the source supplies the cell: negative
    t = mf.current_table(v, i_src, w)
    assert t(1.8, 1.8) == pytest.approx(198e-6)
    assert t(0.9, 0.9) == pytest.approx(9e-6 + 90e-6)
    with pytest.raises(mf.FitError):
        mf.current_table(v[:-1], i_src[:-1], w[:-1])


def staircase_wave(vdd):
    """model_fit's six-step staircase to vdd, sampled finely: (t, v, marks)."""
    pwl, marks, t_end = mf.staircase(vdd, 6, 0.3e-9)
    pts = np.array(pwl.split(), dtype=float).reshape(-1, 2)
    t = np.linspace(0, t_end, 200001)
    return t, np.interp(t, pts[:, 0], pts[:, 1]), marks


def test_charge_table_recovers_c_and_removes_the_leak():
    c, leak, vdd = 25e-15, 50e-9, 1.8
    t, v, marks = staircase_wave(vdd)
    i = c * np.gradient(v, t) - leak                 # into the line; a leak drains it
    table = mf.charge_table(t, v, i, marks)
    assert table.average(0.0, vdd) == pytest.approx(c, rel=1e-3)
    with pytest.raises(nm.ModelError):
        mf.charge_table(t, v, -i, marks)             # the probe's sign swapped


def test_coupling_table_recovers_c_m_and_removes_the_cell_current():
    # the probe carries C_m |dV_WL/dt| into the held line while WL falls, and the cell's DC
    # current g V_WL all the time; the table gives C_m back, the DC current taken off
    cm, g, vdd = 0.5e-15, 50e-6, 1.8
    t, v, marks = staircase_wave(vdd)
    i = -cm * np.gradient(v, t) + g * v
    v_dc = np.linspace(0, vdd, 37)
    table = mf.coupling_table(t, v, i, marks, v_dc, g * v_dc)
    assert table.average(0.0, vdd) == pytest.approx(cm, rel=1e-3)
    with pytest.raises(nm.ModelError):
        mf.coupling_table(t, v, -cm * np.gradient(v, t) * -1 + g * v, marks, v_dc, g * v_dc)
    with pytest.raises(mf.FitError):
        mf.coupling_table(t, v, i, marks, v_dc[::-1], g * v_dc[::-1])   # a garbled DC sweep


def sae_waveform(t_rise=1e-9, vdd=1.8):
    t = np.linspace(0, 2e-9, 20001)
    return t, np.clip((t - t_rise) / 0.1e-9 + 0.5, 0.0, 1.0) * vdd


def test_kick_charge_up_to_sae_half():
    # BL's source gives 1 uA and BLB's 3 uA from 0.5 ns: by SAE's 50 % rise at 1 ns, 0.5 fC and
    # 1.5 fC, each in its own place
    t, sae = sae_waveform()
    i_bl = np.where(t > 0.5e-9, -1e-6, 0.0)
    i_blb = np.where(t > 0.5e-9, -3e-6, 0.0)
    q_bl, q_blb = mf.kick_charge(t, sae, i_bl, i_blb, 1.8)
    assert q_bl == pytest.approx(0.5e-15, rel=1e-3)
    assert q_blb == pytest.approx(1.5e-15, rel=1e-3)
    q_bl, q_blb = mf.kick_charge(t, sae, i_blb, i_bl, 1.8)
    assert (q_bl, q_blb) == pytest.approx((1.5e-15, 0.5e-15), rel=1e-3)


def test_kick_charge_without_one_sae_rise_fails():
    t, sae = sae_waveform()
    zero = np.zeros_like(t)
    with pytest.raises(mf.FitError):
        mf.kick_charge(t, np.zeros_like(t), zero, zero, 1.8)              # SAE never rises
    with pytest.raises(mf.FitError):
        mf.kick_charge(t, sae[::-1], zero, zero, 1.8)                     # SAE falls instead
    twice = sae.copy()
    twice[(t > 1.5e-9) & (t < 1.7e-9)] = 0.0
    with pytest.raises(mf.FitError):
        mf.kick_charge(t, twice, zero, zero, 1.8)                         # SAE rises twice


def test_kick_runs_write_the_measured_read_and_stop_after_it():
    runs = mf.kick_runs([1.8, 0.9], (0, 8), "13n", 1.8).splitlines()
    trans = [ln for ln in runs if ln.startswith("tran ")]
    stops = [ln for ln in runs if ln.startswith("stop ")]
    assert len(trans) == len(stops) == 4
    # saved from the measured read's cycle on, so that the first read's SAE edge is not in the data
    assert all(ln == f"tran 2p 13n {mf.KICK_READ:.6g} {mf.KICK_TMAX}" for ln in trans)
    # the stop waits for the measured read: the first read's SAE and SN meet it too
    assert all(ln.startswith(f"stop when time > {mf.KICK_READ:.6g} when v(sae) > 1.62 ")
               and ln.endswith("when v(xsa1.sn) < 1.35") for ln in stops)
    assert "alterparam code=8" in runs and "alterparam vkbl=0.9" in runs
    assert "wrdata kick_8_1.txt v(sae) i(VKB) i(VKBB) v(xsa1.sn)" in runs


def test_detector_threshold():
    v = np.linspace(0, 1.8, 181)
    det = 1.8 / (1 + np.exp((v - 0.95) / 0.02))       # falls as RBL rises
    assert mf.threshold(v, det, 0.9) == pytest.approx(0.95, abs=1e-3)
    with pytest.raises(mf.FitError):
        mf.threshold(v, np.full_like(v, 1.8), 0.9)


def test_tokens_and_wire_loads(tmp_path):
    assert mf.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(mf.FitError):
        mf.fill("a @X@ @Y@", {"X": 1})
    p = tmp_path / "cell.spice"
    p.write_text(".subckt a VSS BL0\nCbl0 BL0 VSS 6f\n.ends\n")
    assert mf.wire_load(p, "BL0") == pytest.approx(6e-15)
    assert mf.wire_load(p, "WL0", required=False) == 0.0
    with pytest.raises(mf.FitError):
        mf.wire_load(p, "SAE")


def test_kit_cells_must_come_from_the_netlist():
    net = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    mf.require_kit_cells(net, names=("sky130_fd_sc_hd__inv_1",))
    with pytest.raises(mf.FitError, match="buf_8"):
        mf.require_kit_cells(net, names=("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8"))


def test_environment_must_be_complete(tmp_path):
    with pytest.raises(mf.FitError, match="not set"):
        mf.environment({"SIGNOFF_VDD": "1.8"})
    h = tmp_path / "h.spice"
    h.write_text("*")
    env = {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(h), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "x", "SIGNOFF_TEMP": "27"}
    with pytest.raises(mf.FitError, match="not a number"):
        mf.environment(env)


def test_a_failing_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    # a netlist without the cells: ngspice reports the unknown subcircuit and the bench exits 1
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                 "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(k, str(v))
    assert mf.main() == 1
    out = capsys.readouterr()
    assert out.out == ""                              # no figure printed
    assert "model_fit:" in out.err


REPLICA_ONE = """.subckt nutick_replica VDD VSS PCH_N RDACC RWL RCR0 RCR1 RCR2 RCR3 RWLEN SAE
XA0 RBL RWL q0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XS2N SAE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XS2P SAE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XID SAE VSS VSS VDD VDD DETN sky130_fd_sc_hd__inv_1
.ends nutick_replica
"""


def test_stage_nodes_follow_the_netlist():
    assert mf.stage_nodes(REPLICA_ONE) == ["SAE"]
    three = REPLICA_ONE.replace("XS2N SAE RBL", "XDN DET RBL").replace("XS2P SAE RBL", "XDP DET RBL")
    three = three.replace("XID", "XS1N SAEB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                          "XS1P SAEB DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                          "XS3N SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXID", 1)
    assert mf.stage_nodes(three) == ["DET", "SAEB", "SAE"]
    assert mf.rest_levels(["DET", "SAEB", "SAE"], VDD) == [0.0, VDD, 0.0]
    with pytest.raises(mf.FitError):                  # RBL drives two nodes
        mf.stage_nodes(REPLICA_ONE.replace("XS2P SAE RBL", "XS2P OTHER RBL"))
    with pytest.raises(mf.FitError):                  # no path to SAE
        mf.stage_nodes(REPLICA_ONE.replace(" RBL VSS VSS", " RWL VSS VSS").replace(
            " RBL VDD VDD", " RWL VDD VDD"))
    with pytest.raises(mf.FitError):
        mf.stage_nodes("* no replica here\n")


def test_charge_difference_garbled_fails():
    for levels, charge in (([0.0, 0.9], [0.0]), ([0.9, 0.9], [0.0, 1e-15]),
                           ([0.0, 0.9], [0.0, float("nan")]), ([0.9], [0.0])):
        with pytest.raises(nm.ModelError):
            nm.ChargeDifference(levels, charge)


def test_splits_with_given_sense_times_match_and_must_cover_the_codes():
    m = linear_model()
    ts = m.t_sae(range(16))
    assert m.splits(range(16), t_sae=ts) == m.splits(range(16))
    weak = m.splits(range(16), cell_factor=0.9, t_sae=ts)
    assert weak == m.splits(range(16), cell_factor=0.9)
    with pytest.raises(nm.ModelError):
        m.splits(range(16), t_sae={0: ts[0]})


def test_detector_window_known_answer():
    # tt: coarse step VDD/60 = 30 mV, fine step VDD/1800 = 1 mV: two coarse steps either side
    lo, hi = mf.det_window(1.0079, 1.8, 0.03, 0.001)
    assert (lo, hi) == (pytest.approx(0.948, abs=1e-12), pytest.approx(1.068, abs=1e-12))
    # the window's points lie on the fine grid from 0 (k * 0.9 mV at 1.62 V)
    lo, hi = mf.det_window(0.7, 1.62, 0.027, 0.0009)
    assert lo / 0.0009 == pytest.approx(round(lo / 0.0009), abs=1e-6)
    assert hi - lo == pytest.approx(120 * 0.0009, abs=1e-12)


def test_detector_window_clipped_to_the_sweep():
    assert mf.det_window(0.01, 1.8, 0.03, 0.001) == (0, pytest.approx(0.07, abs=1e-12))
    assert mf.det_window(1.79, 1.8, 0.03, 0.001) == (pytest.approx(1.73, abs=1e-12),
                                                      pytest.approx(1.8, abs=1e-12))


@pytest.mark.parametrize("args", [
    (1.0, 1.8, 0.001, 0.03),      # coarse and fine steps swapped
    (1.0, 1.8, 0.03, 0.0),        # no fine step
    (-0.1, 1.8, 0.03, 0.001),     # a threshold below 0
    (1.9, 1.8, 0.03, 0.001),      # a threshold above VDD
    (float("nan"), 1.8, 0.03, 0.001),
])
def test_detector_window_bad_input_fails(args):
    with pytest.raises(mf.FitError):
        mf.det_window(*args)

