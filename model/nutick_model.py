"""Nutick bitline split model: split against replica code, supply and temperature.

The model follows "Nutick architecture", section "The tracking relation". In its linear form, with
C_BL the data bitline, I_cell the read current, C_RBL0 the replica bitline at code 0, C_LSB the load
that one code adds, NREP the replica cells and dV_RBL the replica bitline's drop to the detector:

    split(code) = dV_RBL (C_RBL0 + code C_LSB) / (NREP C_BL) + (I_cell / C_BL) t_d

The model keeps the relation's structure but takes its code-0 term as one measured time
("Nutick design review of the plan", finding R9), and integrates both bitlines with their measured
currents and capacitances instead of the linear form, because a data bitline falls to a few hundred
mV at high codes, where the access device leaves saturation:

  time base      t = 0 at WL's 50 % rise. V_WL(t) and V_RWL(t) are the whole macro's wordline and replica
                 wordline as measured at the same corner, code 0, in reads that follow an access as
                 reads in use do: their crossings of 10, 30, 50, 70, 90 and 97 % of VDD, linear
                 between (the architecture's "One cycle" has them rise together from identical
                 drivers; the macro shows how far they do).
  data bitline   C_BL(V_BL) dV_BL/dt   = -I_cell(V_BL, V_WL(t)) + C_WB(V_WL) dV_WL/dt
                 C_BL(V_BLB) dV_BLB/dt = C_WBB(V_WL) dV_WL/dt,     V_BL(start) = V_BLB(start) = VDD
                 C_WB and C_WBB are the read cell's wordline coupling into BL (the access device's
                 gate over the channel that the cell's 0 opens) and into BLB (the other access
                 device's overlap; QB is high and it stays off), each measured with its line held
                 at VDD: while WL rises, it pushes both lines up, BL by more, and so takes from the
                 split what the cell's current alone would give. Both lines start at VDD; the
                 precharge's release lifts them alike and the split does not see it.
  replica        dV_RBL/dt = -I_RBL(V_RBL, V_RWL(t)) / C_RBL(code, V_RBL),  V_RBL(start) = VDD
                 C_RBL(code, V) = C_RBL0(V) + sum_i bit_i(code) C_group_i(V)
                 t_event(code): V_RBL reaches the detector's DC threshold V_trip
                 (ThresholdReplica, the linear relation's picture). A group that joins RBL with a
                 lag behind its transmission gate, and a detector that slows while RBL stays up
                 (both seen on the transistors at ss_cold), are outside that picture, so the model follows
                 the replica column node by node (SenseChain): RBL, each joined group through its
                 switch, and each stage from the detector to SAE, each from its measured I(V), C(V)
                 and input coupling; t_event(code) is SAE's 50 % rise in that chain.
  sense enable   t_SAE(code) = t0 + t_event(code) - t_event(0)
                 t0 is measured from WL's 50 % rise to SAE's 50 % rise at the sense amplifiers in
                 the whole macro at the same corner, code 0, in those reads; the detector and SAE
                 buffer delay t_d is inside it, and each code adds replica time only.
                 In the linear case each code adds dt_LSB = dV_RBL C_LSB / (NREP I_cell_rbl).
  kickback       as SAE rises the sense amplifier's tail falls and its input pair pulls charge out of
                 both lines; by SAE's 50 % rise it has taken Q_K(V_BL) from BL and Q_KB(V_BL) from
                 BLB (one tail: BLB's share grows as BL falls), each measured with the lines held,
                 BLB at VDD, on SAE's own edge at codes 0, 8 and 15 in a read that follows an
                 access (the tail starts where the low phase after a read leaves it; SAE rises more
                 slowly as the code grows, so the tail has fallen further by its 50 % rise), linear
                 in the code between them:
                 V_BL'  = V_BL(t_SAE)  - Q_K(V_BL(t_SAE)) / C_BL(V_BL(t_SAE))
                 V_BLB' = V_BLB(t_SAE) - Q_KB(V_BL(t_SAE)) / C_BL(V_BLB(t_SAE))
  split          split(code) = V_BLB' - V_BL', at t_SAE(code)
                 Linear case (no coupling): step = dV_RBL C_LSB / (NREP C_BL), the architecture's
                 step. With constant couplings the split is less by (C_WB - C_WBB) dV_WL / C_BL,
                 dV_WL the wordline's rise by t_SAE.

Noise and failure ("Nutick architecture", section "Budgets", the noise line; "Nutick design review
of the plan", finding R7):

  kT/C           sigma_kTC^2 = 2 k T / C_BL           (BL and BLB each sample kT/C at precharge off)
  SA noise       sigma_SA^2 = integral S_in(f) sinc^2(f T_int) df, S_in from an ngspice .noise run at
                 the amplifier's integration bias, T_int its integration time: an ESTIMATE, since
                 ngspice has no periodic noise analysis and its devices are silent in transient.
  noise          sigma_n = sqrt(sigma_SA^2 + sigma_kTC^2)
  read failure   P_col = P(offset + noise > split) = Q(split / sqrt(sigma_os^2 + sigma_n^2))
                 P_16  = 1 - (1 - P_col)^16                 (the worst of the 16 columns)
  mismatch       a -3 sigma cell: I_cell scaled by (1 - 3 sigma_I / I); the worst of 16 offsets:
                 os_16 = E[max of 16 |N(0, sigma_os)|]
  first clean    first code whose split exceeds os + 3 sigma_n, with os = 0 and the nominal cell
                 (first_clean), and with os_16 on a -3 sigma cell (first_clean_mm); the calibrated
                 code is first clean + 4 (capped at 15).

Model error ("Nutick specification", section "Rows", the model's row):
    split_error_ratio = max over codes 0, 8, 15 of |model - transistors| / max(0.15 |transistors|, 10 mV)
"""

import math
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
ERROR_CODES = (0, 8, 15)
ERROR_REL = 0.15         # the specification: within 15 % ...
ERROR_FLOOR_V = 0.010    # ... or 10 mV, whichever is larger
GUARD_CODES = 4          # the calibration adds four codes of guard
COLUMNS = 16
MAX_CODE = 15


class ModelError(Exception):
    """A parameter or table that the model can not be evaluated with."""


def _finite(name, *values):
    for v in values:
        arr = np.asarray(v, dtype=float)
        if arr.size == 0 or not np.all(np.isfinite(arr)):
            raise ModelError(f"{name}: not a finite number")


# --- tables from the block benches ---------------------------------------------------------------

@dataclass
class CurrentTable:
    """I(V_line, V_wl) on a grid: v (n,) and w (m,) increasing, i (m, n) in amperes, positive when
    the cells discharge the line. Bilinear between grid points, held at the edges."""
    v: np.ndarray
    w: np.ndarray
    i: np.ndarray

    def __post_init__(self):
        self.v = np.asarray(self.v, dtype=float)
        self.w = np.asarray(self.w, dtype=float)
        self.i = np.asarray(self.i, dtype=float)
        _finite("current table", self.v, self.w, self.i)
        if self.i.shape != (self.w.size, self.v.size):
            raise ModelError("current table: shape does not match its axes")
        if self.v.size < 2 or self.w.size < 2:
            raise ModelError("current table: fewer than two points on an axis")
        if np.any(np.diff(self.v) <= 0) or np.any(np.diff(self.w) <= 0):
            raise ModelError("current table: axes not increasing")

    def __call__(self, v, w):
        """Bilinear in (v, w); scalars or arrays of one shape."""
        v = np.clip(v, self.v[0], self.v[-1])
        w = np.clip(w, self.w[0], self.w[-1])
        jv = np.clip(np.searchsorted(self.v, v) - 1, 0, self.v.size - 2)
        jw = np.clip(np.searchsorted(self.w, w) - 1, 0, self.w.size - 2)
        fv = (v - self.v[jv]) / (self.v[jv + 1] - self.v[jv])
        fw = (w - self.w[jw]) / (self.w[jw + 1] - self.w[jw])
        i0 = self.i[jw, jv] + fv * (self.i[jw, jv + 1] - self.i[jw, jv])
        i1 = self.i[jw + 1, jv] + fv * (self.i[jw + 1, jv + 1] - self.i[jw + 1, jv])
        out = i0 + fw * (i1 - i0)
        return float(out) if np.ndim(out) == 0 else out

    def scaled(self, factor):
        return CurrentTable(self.v, self.w, self.i * factor)

    @classmethod
    def constant(cls, current, vmax):
        """A line current that does not depend on either voltage (tests, hand checks)."""
        return cls([0.0, vmax], [0.0, vmax], np.full((2, 2), float(current)))


@dataclass
class CapTable:
    """C(V) of a line from its charge at a staircase of levels: levels (n,) in volts and charge
    (n,) in coulombs, any order. C between two adjacent levels is dQ/dV, placed at their middle;
    linear between middles, held beyond."""
    levels: np.ndarray
    charge: np.ndarray
    vmid: np.ndarray = field(init=False)
    c: np.ndarray = field(init=False)

    def __post_init__(self):
        lv = np.asarray(self.levels, dtype=float)
        q = np.asarray(self.charge, dtype=float)
        _finite("capacitance table", lv, q)
        if lv.shape != q.shape or lv.size < 2:
            raise ModelError("capacitance table: needs two or more levels, each with its charge")
        order = np.argsort(lv)
        lv, q = lv[order], q[order]
        dv = np.diff(lv)
        if np.any(dv <= 0):
            raise ModelError("capacitance table: repeated level")
        self.levels, self.charge = lv, q
        self.vmid, self.c = slopes(lv, q)
        if np.any(self.c <= 0):
            raise ModelError("capacitance table: charge does not grow with voltage")

    def __call__(self, v):
        out = np.interp(v, self.vmid, self.c)
        return float(out) if np.ndim(out) == 0 else out

    def charge_at(self, v):
        """Q(V), linear between levels, continued with the end steps' C beyond them."""
        v = np.asarray(v, dtype=float)
        q = np.interp(v, self.levels, self.charge)
        q = np.where(v < self.levels[0], self.charge[0] + self.c[0] * (v - self.levels[0]), q)
        return np.where(v > self.levels[-1],
                        self.charge[-1] + self.c[-1] * (v - self.levels[-1]), q)

    def average(self, v0, v1):
        """Charge between two levels over their difference (a step's capacitance)."""
        q = np.interp([v0, v1], self.levels, self.charge)
        return float((q[1] - q[0]) / (v1 - v0))

    @classmethod
    def constant(cls, c, vmax):
        return cls([0.0, vmax], [0.0, c * vmax])

    def plus(self, other):
        """Two loads on one line (the same levels)."""
        if self.levels.shape != other.levels.shape or not np.allclose(self.levels, other.levels):
            raise ModelError("capacitance tables on different levels")
        return CapTable(self.levels, self.charge + other.charge)

    def minus(self, other):
        if self.levels.shape != other.levels.shape or not np.allclose(self.levels, other.levels):
            raise ModelError("capacitance tables on different levels")
        return ChargeDifference(self.levels, self.charge - other.charge)


def slopes(levels, charge):
    """dQ/dV between adjacent levels (increasing), and the middles where it is placed."""
    return 0.5 * (levels[1:] + levels[:-1]), np.diff(charge) / np.diff(levels)


class ChargeDifference:
    """A group's added charge: the difference of two line tables (may be near zero somewhere, or
    below it). Levels in any order, as CapTable."""

    def __init__(self, levels, charge):
        lv, q = np.asarray(levels, dtype=float), np.asarray(charge, dtype=float)
        _finite("charge difference", lv, q)
        if lv.shape != q.shape or lv.size < 2 or np.unique(lv).size != lv.size:
            raise ModelError("charge difference: needs two or more distinct levels, each with its charge")
        order = np.argsort(lv)
        self.levels, self.charge = lv[order], q[order]
        self._vmid, self._c = slopes(self.levels, self.charge)

    def average(self, v0, v1):
        q = np.interp([v0, v1], self.levels, self.charge)
        return float((q[1] - q[0]) / (v1 - v0))

    def __call__(self, v):
        """dQ/dV between adjacent levels, placed at their middle, linear between, held beyond
        (as CapTable, but of either sign)."""
        out = np.interp(v, self._vmid, self._c)
        return float(out) if np.ndim(out) == 0 else out


# --- the model -----------------------------------------------------------------------------------

@dataclass
class Edge:
    """A wordline's rise as measured: the times (s) at which it crosses the given levels (V),
    linear between them; below the first level it continues with the first segment's slope down to
    0 V, above the last with the last segment's slope up to VDD, where it stays."""
    times: np.ndarray
    levels: np.ndarray
    vdd: float

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.levels = np.asarray(self.levels, dtype=float)
        _finite("wordline edge", self.times, self.levels, self.vdd)
        if self.times.size < 2 or self.times.shape != self.levels.shape:
            raise ModelError("wordline edge: needs two or more crossings")
        if np.any(np.diff(self.times) <= 0) or np.any(np.diff(self.levels) <= 0):
            raise ModelError("wordline edge: crossings out of order")
        if not (0 < self.levels[0] and self.levels[-1] < self.vdd):
            raise ModelError("wordline edge: levels outside the supply")
        s0 = (self.levels[1] - self.levels[0]) / (self.times[1] - self.times[0])
        s1 = (self.levels[-1] - self.levels[-2]) / (self.times[-1] - self.times[-2])
        self.foot = self.times[0] - self.levels[0] / s0
        self.top = self.times[-1] + (self.vdd - self.levels[-1]) / s1
        self._t = np.concatenate([[self.foot], self.times, [self.top]])
        self._v = np.concatenate([[0.0], self.levels, [self.vdd]])

    def __call__(self, t):
        return float(np.interp(t, self._t, self._v))

    @classmethod
    def ramp(cls, t_foot, t_top, vdd):
        """A straight rise from 0 V at t_foot to VDD at t_top (tests, hand checks)."""
        return cls([t_foot + 0.25 * (t_top - t_foot), t_foot + 0.75 * (t_top - t_foot)],
                   [0.25 * vdd, 0.75 * vdd], vdd)


@dataclass
class Kickback:
    """The sense amplifier's kickback by SAE's 50 % rise against BL's level (BLB at VDD): v (n,)
    increasing, q_bl and q_blb (n,) the charge in coulombs taken from BL and from BLB, positive
    when it pulls the line down. Linear between levels, held beyond."""
    v: np.ndarray
    q_bl: np.ndarray
    q_blb: np.ndarray

    def __post_init__(self):
        self.v, self.q_bl, self.q_blb = (np.asarray(a, dtype=float)
                                         for a in (self.v, self.q_bl, self.q_blb))
        _finite("kickback table", self.v, self.q_bl, self.q_blb)
        if self.v.size < 2 or self.q_bl.shape != self.v.shape or self.q_blb.shape != self.v.shape:
            raise ModelError("kickback table: needs two or more levels, each with both charges")
        if np.any(np.diff(self.v) <= 0):
            raise ModelError("kickback table: levels not increasing")

    def __call__(self, v_bl):
        """(Q_K, Q_KB) at BL's level."""
        return float(np.interp(v_bl, self.v, self.q_bl)), float(np.interp(v_bl, self.v, self.q_blb))


@dataclass
class CodeKickback:
    """Kickback tables measured at some codes (SAE's edge slows as the code grows): codes
    increasing, one Kickback a code; linear in the code between them, held beyond."""
    codes: list
    tables: list

    def __post_init__(self):
        if not self.codes or len(self.codes) != len(self.tables):
            raise ModelError("kickback: one table a code")
        if any(b <= a for a, b in zip(self.codes, self.codes[1:])):
            raise ModelError("kickback: codes not increasing")

    def __call__(self, code, v_bl):
        """(Q_K, Q_KB) at the code and BL's level."""
        q = np.array([t(v_bl) for t in self.tables])
        return (float(np.interp(code, self.codes, q[:, 0])),
                float(np.interp(code, self.codes, q[:, 1])))


@dataclass
class Stage:
    """A node driven by a stage: C(V) dV/dt = -I(V, V_in) + C_m(V_in) dV_in/dt, I positive when it
    discharges the node (a pull-down), negative when it charges it; C is the node's capacitance
    with the input held (C_m included), C_m the coupling from the input (gate-drain), none if
    not given."""
    i: CurrentTable
    c: CapTable
    cm: CapTable = None

    def couple(self, v_in):
        return 0.0 if self.cm is None else self.cm(v_in)


@dataclass
class ThresholdReplica:
    """The replica bitline alone, its event the detector's DC threshold (the linear relation's
    picture): dV_RBL/dt = -I_RBL(V_RBL, V_RWL) / C_RBL(code, V_RBL), event at V_RBL = V_trip."""
    i_rbl: CurrentTable
    c_rbl: list                 # CapTable a code, 0..15
    v_trip: float

    def events(self, codes, rwl, vdd, t_start, dt):
        if not 0 < self.v_trip < vdd:
            raise ModelError("detector threshold outside the supply")
        out = {}
        for code in codes:
            cap = self.c_rbl[code]
            t, v = t_start, vdd
            for _ in range(10_000_000):
                v_next = rk4(lambda tt, vv: -self.i_rbl(vv, rwl(tt)) / cap(vv), t, v, dt)
                if v_next <= self.v_trip:
                    out[code] = t + dt * (v - self.v_trip) / (v - v_next)
                    break
                if v_next >= v and t > rwl.top:
                    raise ModelError(f"replica bitline stalls above the threshold at code {code}")
                t, v = t + dt, v_next
            else:
                raise ModelError(f"replica bitline never reaches the threshold at code {code}")
        return out


@dataclass
class SenseChain:
    """The replica column from RWL to SAE, node by node (the replica column's schematic):

        RBL       dV_R/dt  = -(I_RBL(V_R, V_RWL) - sum_k b_k(code) I_Gk(V_Gk, V_R)) / C_RBL(code, V_R)
                  C_RBL(code, V) = C_RBL0(V) + sum_k b_k(code) C_Jk(V), C_RBL0 with every group
                  floating at VDD behind its switch (RBL's coupling to each group's node counts),
                  C_Jk the share of group k's switched-on channel that sits on RBL less that
                  coupling, which a joined group follows
        group k   dV_Gk/dt = -I_Gk(V_Gk, V_R) / C_Gk(V_Gk)  (joined: b_k = 1; else it stays at VDD)
        stage j   C_j dV_j/dt = -I_j(V_j, V_in) + C_mj(V_in) dV_in/dt + C_m(j+1) dV_(j+1)/dt,
                  V_in the node before it (RBL for the detector); the last stage's node is SAE;
                  RBL's own equation has the detector's C_m1 dV_1/dt term too

    I_Gk is the current that leaves group k through its transmission gate into RBL; each current
    comes from a DC sweep, each C from a charge staircase with the stage's input held, and each
    coupling C_m (the stage's gate-drain capacitance, which the moving input drives into its
    output) from a charge staircase on the input with the output held; C_Gk and C_Jk from a
    staircase that drives RBL and the joined group's node together, so that no node lags behind a
    switch while it is measured, the other groups floating as in a read. The event is SAE's 50 %
    rise. A group behind its switch joins RBL with a lag, and a detector slows when RBL stays
    above 0 V; the DC-threshold picture (ThresholdReplica) misses both."""
    i_rbl: CurrentTable
    c_rbl0: CapTable
    groups: list                # Stage a group (i: I_Gk(V_Gk, V_R)), groups 0..3
    stages: list                # Stage a node from the detector's output to SAE
    joins: list = None          # C_Jk(V_R) a group (callable, either sign); none if not given
    t_max: float = 50e-9

    def derivatives(self, t, y, bits, rwl):
        """dy/dt of the state y (one row a code: V_R, V_G0..3, then each stage's node); bits (one
        row a code) says which groups are joined. RBL and the stage nodes are coupled through each
        stage's C_m both ways, so their slopes solve one small linear system a code:
            C_j dV_j/dt - C_mj dV_(j-1)/dt - C_m(j+1) dV_(j+1)/dt = -I_j
        with each C_j taken with its neighbours held (C_m included)."""
        n = y.shape[0]
        vr, vg = y[:, 0], y[:, 1:5]
        dy = np.zeros_like(y)
        i_g = np.column_stack([self.groups[k].i(vg[:, k], vr) for k in range(4)]) * bits
        v_rwl = np.full(n, rwl(t))
        for k in range(4):
            dy[:, 1 + k] = -i_g[:, k] / self.groups[k].c(vg[:, k])
        m = 1 + len(self.stages)
        volts = [vr] + [y[:, 5 + j] for j in range(len(self.stages))]
        a = np.zeros((n, m, m))
        b = np.zeros((n, m))
        a[:, 0, 0] = self.c_rbl0(vr)
        if self.joins is not None:
            for k in range(4):
                a[:, 0, 0] += bits[:, k] * self.joins[k](vr)
        b[:, 0] = -(self.i_rbl(vr, v_rwl) - i_g.sum(axis=1))
        for j, st in enumerate(self.stages, start=1):
            v, v_in = volts[j], volts[j - 1]
            cm = st.couple(v_in) * np.ones(n)
            a[:, j, j] = st.c(v)
            a[:, j, j - 1] -= cm
            a[:, j - 1, j] -= cm
            b[:, j] = -st.i(v, v_in)
        slopes = np.linalg.solve(a, b[:, :, None])[:, :, 0]
        dy[:, 0] = slopes[:, 0]
        dy[:, 5:] = slopes[:, 1:]
        return dy

    def events(self, codes, rwl, vdd, t_start, dt):
        if not self.stages:
            raise ModelError("the replica column has no stage from RBL to SAE")
        codes = np.array(list(codes))
        bits = np.array([[code >> k & 1 for k in range(4)] for code in codes], dtype=float)
        n, m = codes.size, 5 + len(self.stages)

        def rhs(t, y):
            return self.derivatives(t, y, bits, rwl)

        # at rest RBL and the groups are at VDD and the stages alternate low, high, ..., SAE low
        y = np.zeros((n, m))
        y[:, 0:5] = vdd
        for j in range(len(self.stages)):
            y[:, 5 + j] = 0.0 if (len(self.stages) - 1 - j) % 2 == 0 else vdd
        settle = np.array([0.0] * 5 + [1.0] * len(self.stages))
        for _ in range(20000):
            y_next = rk4(lambda tt, yy: rhs(t_start, yy) * settle, t_start, y, dt)
            if np.max(np.abs(y_next - y)) < 1e-7:
                break
            y = y_next
        else:
            raise ModelError("the detector and SAE buffer do not settle before the read")
        level, last = vdd / 2, m - 1
        if np.any(y[:, last] >= level):
            raise ModelError("SAE is high before the read")
        out, t = {}, t_start
        while len(out) < n:
            if t - t_start > self.t_max:
                raise ModelError("SAE never rises at codes "
                                 + str([int(c) for c in codes if int(c) not in out]))
            y_next = rk4(rhs, t, y, dt)
            for j in np.nonzero((y[:, last] < level) & (y_next[:, last] >= level))[0]:
                code = int(codes[j])
                if code not in out:
                    out[code] = t + dt * (level - y[j, last]) / (y_next[j, last] - y[j, last])
            t, y = t + dt, y_next
        return out


def rk4(f, t, y, h):
    k1 = f(t, y)
    k2 = f(t + h / 2, y + h / 2 * k1)
    k3 = f(t + h / 2, y + h / 2 * k2)
    k4 = f(t + h, y + h * k3)
    return y + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)


@dataclass
class SplitModel:
    """The split of one corner. Times in seconds from WL's 50 % rise, voltages in volts."""
    vdd: float
    i_cell: CurrentTable        # data cell holding 0: I(V_BL, V_WL)
    c_bl: CapTable              # data bitline
    replica: object             # SenseChain, or ThresholdReplica for the linear picture
    t0: float                   # macro: WL 50 % to SAE 50 % at code 0
    wl: Edge                    # macro: WL0's rise
    rwl: Edge                   # macro: RWL's rise
    c_wb: CapTable = None       # wordline coupling into BL, cell holding 0 (none if not given)
    c_wbb: CapTable = None      # wordline coupling into BLB, the same cell (none if not given)
    kick: CodeKickback = None   # the sense amplifier's kickback by SAE's 50 % rise (none if not)
    dt: float = 0.05e-12        # integration step of the bitline
    dt_replica: float = 0.1e-12

    def __post_init__(self):
        _finite("model parameters", self.vdd, self.t0, self.dt)
        if self.t0 <= 0:
            raise ModelError("t0 must be positive: SAE rises after WL")

    @property
    def t_start(self):
        """The earlier foot of the two wordlines: no cell conducts before."""
        return min(self.wl.foot, self.rwl.foot)

    def bitlines(self, t_end, i_cell=None):
        """V_BL and V_BLB on a time grid from the wordlines' foot to t_end: (t, v_bl, v_blb)."""
        table = i_cell or self.i_cell
        n = int(math.ceil((t_end - self.t_start) / self.dt)) + 1
        if n < 2 or n > 10_000_000:
            raise ModelError("bitline: time span out of range")
        t = self.t_start + self.dt * np.arange(n)
        y = np.empty((n, 2))
        y[0] = self.vdd

        # the cell's current by RK4; the wordline's push, C_WB(V_WL) dV_WL, as the step's change of
        # the coupling charge Q_WB(V_WL(t)), exact across the edge's corners
        f = lambda tt, vv: -table(vv, self.wl(tt)) / self.c_bl(vv)  # noqa: E731
        w = np.array([self.wl(tt) for tt in t])
        dq = [np.zeros(n - 1) if c is None else np.diff(c.charge_at(w))
              for c in (self.c_wb, self.c_wbb)]
        for k in range(1, n):
            v = rk4(f, t[k - 1], y[k - 1, 0], self.dt)
            y[k, 0] = v + dq[0][k - 1] / self.c_bl(v)
            y[k, 1] = y[k - 1, 1] + dq[1][k - 1] / self.c_bl(y[k - 1, 1])
        return t, y[:, 0], y[:, 1]

    def bitline(self, t_end, i_cell=None):
        """V_BL on a time grid from the wordlines' foot to t_end: (t, v)."""
        t, v, _ = self.bitlines(t_end, i_cell)
        return t, v

    def t_sae(self, codes):
        """t_SAE(code) = t0 + t_event(code) - t_event(0)."""
        codes = sorted(set(codes) | {0})
        ev = self.replica.events(codes, self.rwl, self.vdd, self.t_start, self.dt_replica)
        return {c: self.t0 + ev[c] - ev[0] for c in codes}

    def splits(self, codes=range(MAX_CODE + 1), cell_factor=1.0, t_sae=None):
        """split(code) in volts, for a cell whose current is cell_factor times the table's. t_sae,
        the result of t_sae() for these codes, may be given: the replica's events do not depend on
        the data cell, so a caller that takes splits for several cells integrates them once."""
        codes = list(codes)
        ts = self.t_sae(codes) if t_sae is None else t_sae
        if any(c not in ts for c in codes):
            raise ModelError("splits: t_SAE not given for every code")
        table = self.i_cell if cell_factor == 1.0 else self.i_cell.scaled(cell_factor)
        t, v, vb = self.bitlines(max(ts.values()) + 2 * self.dt, table)
        out = {}
        for c in codes:
            v_bl, v_blb = float(np.interp(ts[c], t, v)), float(np.interp(ts[c], t, vb))
            if self.kick is not None:
                q_bl, q_blb = self.kick(c, v_bl)
                v_bl, v_blb = v_bl - q_bl / self.c_bl(v_bl), v_blb - q_blb / self.c_bl(v_blb)
            out[c] = v_blb - v_bl
        return out


def code_capacitances(c_rbl0, groups):
    """C_RBL(code) for codes 0..15 from the code-0 table and the four group tables, each measured
    with that group alone joined (codes 1, 2, 4, 8): C(code) = C_RBL0 + sum of the joined groups'
    additions."""
    if len(groups) != 4:
        raise ModelError("replica capacitance: four groups")
    out = []
    for code in range(MAX_CODE + 1):
        q = c_rbl0.charge.copy()
        for bit, g in enumerate(groups):
            if code >> bit & 1:
                q = q + (g.charge - c_rbl0.charge)
        out.append(CapTable(c_rbl0.levels, q))
    return out


def c_lsb_fit(c_rbl0, groups, v0, v1):
    """C_LSB by least squares over the groups' added step capacitance (group i holds 2^i units)."""
    units = np.array([1.0, 2.0, 4.0, 8.0])
    added = np.array([g.average(v0, v1) - c_rbl0.average(v0, v1) for g in groups])
    return float(np.dot(units, added) / np.dot(units, units))


# --- noise and failure ---------------------------------------------------------------------------

def ktc_sigma(temp_c, c_bl):
    """sqrt(2 k T / C_BL): BL and BLB each keep the kT/C of their precharge."""
    _finite("kT/C", temp_c, c_bl)
    if c_bl <= 0:
        raise ModelError("kT/C: capacitance must be positive")
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / c_bl)


def sa_noise_sigma(freq, density, t_int):
    """Input-referred rms noise of an integrating sense amplifier (an estimate): the input-referred
    density density(f) [V/sqrt(Hz)] weighted by the integrator's |sinc(f T_int)|^2 and integrated
    over the analysed band (trapezoidal on the given points). A white density S gives S^2/(2 T)."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float)
    _finite("sense-amplifier noise", f, s, t_int)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0) or t_int <= 0:
        raise ModelError("sense-amplifier noise: needs increasing frequencies and T_int > 0")
    w = np.sinc(f * t_int) ** 2
    y = s ** 2 * w
    return math.sqrt(float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f))))


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def log10_q(x):
    """log10 Q(x), also where Q(x) is below the smallest double: the asymptotic series
    Q(x) = phi(x) / x (1 - 1/x^2 + 3/x^4) for x > 8 (relative error under 1e-4 there)."""
    if x < 8:
        return math.log10(q_function(x))
    ln_q = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x**2 + 3 / x**4)
    return ln_q / math.log(10)


def p_fail_column(split, sigma_offset, sigma_noise):
    """P(offset + noise > split) for one column, offset and noise Gaussian with zero mean."""
    _finite("read failure", split, sigma_offset, sigma_noise)
    sigma = math.hypot(sigma_offset, sigma_noise)
    if sigma <= 0:
        raise ModelError("read failure: zero spread")
    return q_function(split / sigma)


def p_fail_worst(p_column, columns=COLUMNS):
    """The probability that at least one of the columns fails: 1 - (1 - P_col)^columns."""
    return -math.expm1(columns * math.log1p(-p_column)) if p_column < 1 else 1.0


def worst_of_offsets(sigma_offset, columns=COLUMNS):
    """E[max over the columns of |offset|], offsets N(0, sigma): integral of 1 - F(x)^n over x > 0
    with F(x) = erf(x / (sigma sqrt 2))."""
    x = np.linspace(0.0, 10.0, 20001)
    f = np.array([math.erf(v / math.sqrt(2)) for v in x]) ** columns
    return sigma_offset * float(np.sum(0.5 * ((1 - f[1:]) + (1 - f[:-1])) * np.diff(x)))


def first_clean(splits, threshold):
    """The first code whose split exceeds the threshold; 16 where none does."""
    for code in sorted(splits):
        if splits[code] > threshold:
            return code
    return MAX_CODE + 1


# --- the model's error against the transistors ----------------------------------------------------

def split_error_ratio(model_mv, tran_mv, codes=ERROR_CODES):
    """max over codes of |model - tran| / max(15 % of |tran|, 10 mV); inputs in mV by code.
    Returns (ratio, the code that sets it)."""
    worst, worst_code = None, None
    for code in codes:
        if code not in model_mv or code not in tran_mv:
            raise ModelError(f"split error: no split at code {code}")
        m, t = float(model_mv[code]), float(tran_mv[code])
        _finite(f"split at code {code}", m, t)
        r = abs(m - t) / max(ERROR_REL * abs(t), ERROR_FLOOR_V * 1e3)
        if worst is None or r > worst:
            worst, worst_code = r, code
    return worst, worst_code
