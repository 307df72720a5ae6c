#!/usr/bin/env python3
"""model_fit: the split model's parameters from block benches, and the model against the
transistors of the whole macro, at the corner that signoff gives.

    python3 model/model_fit.py            (the command of the model_fit bench in signoff/nutick.toml)

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER;
writes the decks of benches/model/ into SIGNOFF_DIR with the header and the listed cells (among
them every kit cell that the decks use, each from its layout's extraction; a kit cell missing from
the netlist fails the run), and runs each in ngspice (one thread, one deck at a time):

  icell     I_cell(V_BL, V_WL) of a bitcell holding 0 (DC)
  icell_mm  the read current of 32 bitcells with device mismatch (DC): its sigma
  irbl      I_RBL(V_RBL, V_RWL) of the replica cells, and the detector's output on the same grid
  det       the detector's DC threshold on a fine grid, in a window around irbl's
  cbl       C_BL(V): charge of a bitline of 16 cells, column I/O and SA input over a staircase
  cwl       C_WB(V_WL), C_WBB(V_WL): the read cell's wordline coupling into BL and BLB
  crbl      C_RBL(V) at code 0 and with each load group joined (codes 1, 2, 4, 8), RBL and the
            group nodes driven together: C_RBL0, each group node's C_Gk and its switch's C_Jk
  itg       each group's transmission-gate current I_Gk(V_G, V_RBL) (DC)
  istage    each stage's output current from RBL to SAE (DC); the stages are found in the
            replica column's netlist
  cstage    C(V) of each stage's node, SAE with its 16 sense amplifiers
  cmiller   the input-to-output coupling C_m of each stage
  core      the whole macro (nutick_core, its control with it) in reads in use at codes 0, 8 and
            15, each after an access at 100 MHz (transistors): t0 and the wordline edges from the
            reads at code 0, every column's split in each read
  kick      the sense amplifier's kickback into BL and BLB by SAE's 50 % rise, against BL's level,
            on the replica column's SAE edge at codes 0, 8, 15, in a read that follows an access;
            a zero-input amplifier's integration time
  sa_noise  the sense amplifier's input-referred noise density (.noise), an estimate

then evaluates the model (model/nutick_model.py) and prints `name = number`:

  split_error_ratio        max over codes 0, 8, 15 of |model - transistors| / max(15 % of
                           transistors, 10 mV): the specification's row on the model
  worst_code               the code that sets it
  model_split_codeC_mv     the model's split at code C = 0, 8, 15 [mV]
  tran_split_codeC_mv      the whole macro's split at code C, least column of the worse row read
                           (transistors) [mV]
  model_t_sae_codeC_ps     the model's SAE 50 % rise at code C = 8, 15, from WL's 50 % rise [ps]
  tran_t_sae_codeC_ps      the whole macro's, the mean over the rows read [ps]
  t0_ps                    core, code 0: WL 50 % rise to SAE 50 % rise, the mean over the rows
                           read (the model's and the macro's at code 0) [ps]
  wl_rise_ps, rwl_advance_ps  core, code 0: WL's 10-90 % rise; how far RWL's 50 % comes before
                           WL's [ps]
  t_int_ps                 kick: SAE 50 % to a zero-input amplifier's SN at 3/4 VDD [ps]
  c_bl_ff, c_rbl0_ff, c_lsb_ff   line capacitances over the swing VDD to VDD - 0.3 V [fF]
  c_sae_ff, c_m_sae_ff     the SAE net over its whole swing; the last stage's coupling [fF]
  c_wb_ff, c_wbb_ff        the read cell's wordline coupling into BL and into BLB over WL's
                           whole rise [fF]
  kick_bl_codeC_fc         the kickback's charge by SAE's 50 % rise from BL, and from BLB
  kick_blb_codeC_fc        (kick_blb_...), with BL at half VDD, at code C = 0, 8, 15 [fC]
  replica_stages           stages from RBL to SAE found in the replica column
  i_cell_ua, i_rbl_ua      read current of one cell, and of the NREP replica cells, at VDD [uA]
  v_trip_v                 detector threshold on RBL, DC [V]
  sigma_icell_pct          cell read-current mismatch sigma at the corner [%]
  sa_noise_uv, ktc_uv      SA input-referred noise (estimate from .noise) and kT/C of BL-BLB [uV]
  p_fail_col, p_fail_worst read-failure probability at code 0, one column and worst of 16 (0 when
                           below the smallest double; log10_p_fail_col and _worst are printed too)
  first_clean_model        first clean code without mismatch (model)
  first_clean_mm_model     first clean code on a -3 sigma cell with the worst of 16 offsets (model)
  split_cal_mm_mv          split on that cell at its calibrated code, less the worst offset [mV]
and writes model_fit.json (the model's split at every code, the whole macro's, and the figures, for
model/plot_split.py) in SIGNOFF_DIR.

Any ngspice error, a missing measure or output, or a figure that can not be computed ends the run
with a message on standard error and a non-zero status; no figure is printed before all are known.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nutick_model as nm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
CELLS = ROOT / "cells"
# The kit cells that the decks use: each must be in signoff's netlist, simulated from the extraction
# of the kit's own layout (a [[cell]] entry with parasitics = "c" in signoff/nutick.toml), never
# from the kit's plain netlist. nutick_ctrl's cells, and the buffers that drive the decks' inputs.
KIT_CELLS = tuple(f"sky130_fd_sc_hd__{c}" for c in (
    "a21o_1", "and2_1", "and3_1", "buf_2", "buf_8", "clkbuf_2", "clkbuf_4", "clkdlybuf4s25_1",
    "clkdlybuf4s50_1", "dfxtp_1", "dlclkp_4", "inv_1", "or2_4"))
CORE_CODES = (0, 8, 15)
CORE_LEVELS = ("nutick_array", "nutick_ctrl", "nutick_core")   # not listed blocks: model_fit includes them
CORE_ROW_DATA = (0x5555, 0xAAAA)   # the core deck's array: even rows, odd rows
# The core deck's reads, one a CLK rise (row, code, measured): at each code row 1 first, the access
# that the measured reads of rows 0 and 1 follow
CORE_READS = tuple((row, code, row_measured) for code in CORE_CODES
                   for row, row_measured in ((1, False), (0, True), (1, True)))
CORE_FIRST_RISE = 1e-9             # [s] the core deck's first CLK rise ...
CORE_PERIOD = 10e-9                # ... and its period (100 MHz)
CORE_EDGE = 100e-12                # the requests' edges
CORE_TMAX = "10p"                  # the core deck's largest time step
COLUMNS = 16
GROUP_CODES = (1, 2, 4, 8)
MM_CELLS = 32                 # bitcells in the mismatch bench
KICK_LEVELS = 5               # levels of BL in the kickback bench (VDD down to 0) a code
KICK_READ = 10e-9             # [s] the kickback bench's measured read: its cycle's start ...
KICK_TMAX = "10p"             # ... and its largest time step
SWING_C = 0.3                 # the swing over which a printed capacitance is averaged [V]

# The sense amplifier's input offset sigma, typed in with the run that made it (transistors; no
# corner runs it in the model_fit bench, whose runs have no mismatch samples): make sa-offset-spread
# runs the row's bench sa_offset and sa_offset_replica on 120 samples each, 11.20 and 12.78 mV, and
# this is the sigma of the 240 together. The row's own 30 samples give 9.87 mV, a low draw; the
# model predicts read failures, so it takes the wider run. Rerun and retype it when
# cells/nutick_sa.spice changes.
SA_OFFSET_SIGMA_MV = 12.02
SA_OFFSET_RUN = ("make sa-offset-spread, 2026-12-26: sigma of 240 samples at tt (sa_offset and "
                 "sa_offset_replica, 120 each), nutick_sa with the 2.0 um input pair, the 2 um latch "
                 "pair and the 1.6 um tail")


class FitError(Exception):
    """An input that the figures can not be computed from."""


# --- the run's environment and the project's files -----------------------------------------------

def environment(env=os.environ):
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise FitError("not set: " + ", ".join(missing))
    out = {k: env[k] for k in need}
    for k in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            out[k] = float(env[k])
        except ValueError:
            raise FitError(f"{k} is not a number: {env[k]!r}")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(out[k]).is_file():
            raise FitError(f"{k}: no file {out[k]}")
    out["SIGNOFF_CORNER"] = env.get("SIGNOFF_CORNER", "")
    return out


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def wire_load(path, net, required=True):
    """The estimated wire capacitor on NET (to VSS) in a cell file: `C<name> NET VSS <value>`."""
    text = Path(path).read_text()
    found = re.findall(rf"^C\S*\s+{net}\s+VSS\s+(\S+)", text, re.M | re.I)
    if not found:
        if required:
            raise FitError(f"no wire load on {net} in {path}")
        return 0.0
    return spice_number(found[0])


def require_kit_cells(netlist_text, names=KIT_CELLS):
    """Fails unless the listed cells' netlist defines every kit cell that the decks use."""
    have = {n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    missing = [n for n in names if n.lower() not in have]
    if missing:
        raise FitError("not in the listed cells' netlist (each kit cell is simulated from its "
                       "layout's extraction): " + ", ".join(missing))


def core_subckts(texts):
    """The levels above the listed blocks (nutick_array, nutick_ctrl, nutick_core: {name: file
    text}) for the core deck, with nutick_core's .include lines dropped (signoff's netlist defines
    the blocks that they name)."""
    out = []
    for name, text in texts.items():
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I):
            raise FitError(f"no {name} subcircuit")
        out += [ln for ln in text.splitlines() if not ln.lower().startswith(".include")]
    return "\n".join(out) + "\n"


def core_ic(vdd, rows=16, columns=COLUMNS, data=CORE_ROW_DATA):
    """.ic continuation lines for the core's array: row r holds data[r % 2]; a bit of 1 is Q high
    (BL stays up, BLB falls)."""
    out = []
    for r in range(rows):
        for c in range(columns):
            bit = (data[r % 2] >> c) & 1
            q, qb = (f"{{vdd}}", "0") if bit else ("0", f"{{vdd}}")
            out.append(f"+ v(xdut.xarray.xr{r}c{c}.q)={q} v(xdut.xarray.xr{r}c{c}.qb)={qb}")
    return "\n".join(out)


def core_rise(k, first=CORE_FIRST_RISE, period=CORE_PERIOD):
    """The core deck's k-th CLK rise [s] (k from 0)."""
    return first + k * period


def core_request(vdd, reads=CORE_READS, edge=CORE_EDGE):
    """PWL sources for the core deck's requests: CE high, WE low, A the row and RC the code of each
    read, each command from the CLK fall before its rise (the first from time 0)."""
    def levels(row, code):
        return {"ce": 1, "we": 0, **{f"a{b}": row >> b & 1 for b in range(4)},
                **{f"rc{b}": code >> b & 1 for b in range(4)}}
    cmds = [levels(row, code) for row, code, _ in reads]
    out = []
    for name in cmds[0]:
        points = [(0.0, cmds[0][name])]
        for k in range(1, len(cmds)):
            if cmds[k][name] != cmds[k - 1][name]:
                t = core_rise(k) - CORE_PERIOD / 2
                points += [(t, cmds[k - 1][name]), (t + edge, cmds[k][name])]
        pwl = " ".join(f"{a:.6g} {b * vdd:.6g}" for a, b in points)
        out.append(f"V{name} {name}_s 0 PWL({pwl})")
    return "\n".join(out)


def core_read_lines(vdd, reads=CORE_READS, columns=COLUMNS):
    """The core deck's saves, and each measured read's measures and RESULT line: its wordline's and
    RWL's crossings, SAE's 50 % rise and every column's BL and BLB at it, each the first after the
    read's CLK rise."""
    vdd_50 = f"{vdd / 2:.6g}"
    rows = sorted({row for row, _, m in reads if m})
    saves = " ".join([f"v(xdut.wl{r})" for r in rows]
                     + [f"v(xdut.{n}{c})" for c in range(columns) for n in ("bl", "blb")])
    lines = []
    for k, (row, code, measured) in enumerate(reads):
        if not measured:
            continue
        td = f"td={core_rise(k):.6g}"
        echo = [f"RESULT read {k} row {row} code {code}"]
        for n, node in (("wl", f"wl{row}"), ("rwl", "rwl")):
            for l in EDGE_LEVELS:
                lines.append(f"meas tran {n}{l}_{k} when v(xdut.{node})={vdd * l / 100:.6g} "
                             f"rise=1 {td}")
                echo.append(f"{n}{l} $&{n}{l}_{k}")
        lines.append(f"meas tran tsae_{k} when v(xdut.sae)={vdd_50} rise=1 {td}")
        echo.append(f"tsae $&tsae_{k}")
        for c in range(columns):
            for n in ("bl", "blb"):
                lines.append(f"meas tran {n}{c}_{k} find v(xdut.{n}{c}) when v(xdut.sae)={vdd_50} "
                             f"rise=1 {td}")
                echo.append(f"{n}{c} $&{n}{c}_{k}")
        lines.append("echo " + " ".join(echo))
    return saves, "\n".join(lines)


def stage_nodes(netlist_text, cell="nutick_replica", start="RBL", end="SAE", most=8):
    """The nodes from the replica bitline to SAE, stage by stage: the transistors whose gate is a
    node drive the next node (their common drain). Fails unless each step has one output node and
    the chain ends at SAE."""
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise FitError(f"no {cell} in the netlist")
    devices = []
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "Xx" and re.match(r"sky130_fd_pr__[np]fet", f[5], re.I):
            devices.append((f[1].upper(), f[2].upper()))          # drain, gate
    nodes, node = [], start.upper()
    while node != end.upper():
        outs = {d for d, g in devices if g == node and d != node}
        if len(outs) != 1 or len(nodes) >= most:
            raise FitError(f"{cell}: the stage after {node} drives {sorted(outs) or 'nothing'}")
        node = outs.pop()
        nodes.append(node)
    return nodes


def rest_levels(nodes, vdd):
    """Each stage node's level before a read: SAE low, the stages before it alternating."""
    return [0.0 if (len(nodes) - 1 - j) % 2 == 0 else vdd for j in range(len(nodes))]


def node_ref(inst, node):
    """A replica instance's node as the decks name it: its SAE pin's net, or an inner node."""
    return f"sae_{inst}" if node == "SAE" else f"{inst}.{node.lower()}"


def replica_line(inst):
    return f"{inst.upper()} vdd 0 pch_n rdacc rwl 0 0 0 0 rwlen_{inst} sae_{inst} nutick_replica"


def fill(template, tokens):
    text = template
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise FitError("deck tokens not filled: " + ", ".join(left))
    return text


def staircase(vdd, steps, hold, edge=20e-12):
    """PWL text for a staircase from VDD down to 0 in equal steps, each edge followed by a hold;
    the marks give each level with the time at which its edge starts and a time near its hold's
    end (a tenth of the hold before the next edge), and the waveform's end."""
    points, marks = [(0.0, vdd)], [(vdd, 0.0, 0.9 * hold)]
    t = hold
    for k in range(1, steps + 1):
        v = vdd * (1 - k / steps)
        points += [(t, vdd * (1 - (k - 1) / steps)), (t + edge, v)]
        marks.append((v, t, t + edge + 0.9 * hold))
        t += edge + hold
    pwl = " ".join(f"{a:.6g} {b:.6g}" for a, b in points)
    return pwl, marks, t


# --- ngspice --------------------------------------------------------------------------------------

ERROR_LINE = re.compile(r"error|fail|timestep too small|singular|not found|no such vector|abort",
                        re.I)
BENIGN = (
    # signoff's netlist carries a kit cell that two listed blocks use twice; ngspice keeps the first
    re.compile(r"^Warning: redefinition of \.subckt sky130_fd_sc_hd__\w+, ignored$"),
)


# ngspice's operating point: when dynamic gmin stepping fails it goes on to true gmin stepping, then
# source stepping; a failed stepping is no failure of the point if a later one in the same run of
# stepping messages completes before the next point's stepping starts. The texts are ngspice 45's
# own (its binary holds "Dynamic gmin", "True gmin", "spice3 gmin" and "source stepping failed",
# and each of them "completed", "Source" with a capital there).
STEPPING_KINDS = r"(Dynamic gmin|True gmin|spice3 gmin|[Ss]ource)"
STEPPING_FAILED = re.compile(rf"^(Warning|Note): {STEPPING_KINDS} stepping failed$")
STEPPING_DONE = re.compile(rf"^(Warning|Note): {STEPPING_KINDS} stepping completed$")
STEPPING_START = re.compile(r"^(Warning|Note): Starting dynamic gmin stepping$")
STEPPING_LINE = re.compile(r"^(Warning|Note): .*stepping")


def check_log(text, name):
    """Raise on any line of an ngspice log that reports an error or a failed measure."""
    lines = [line.strip() for line in text.splitlines()]
    bad = []
    for i, line in enumerate(lines):
        if not ERROR_LINE.search(line) or any(b.match(line) for b in BENIGN):
            continue
        if STEPPING_FAILED.match(line) and stepping_recovered(lines[i + 1:]):
            continue
        bad.append(line)
    if bad:
        raise FitError(f"{name}: ngspice reports: " + " | ".join(bad[:5]))


def stepping_recovered(after):
    """True when the stepping messages that follow a failed stepping include one that completed."""
    for line in after:
        if not STEPPING_LINE.match(line) or STEPPING_START.match(line):
            return False
        if STEPPING_DONE.match(line):
            return True
    return False


def run_ngspice(deck, workdir, name):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    r = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if r.returncode != 0:
        raise FitError(f"{name}: ngspice exit status {r.returncode}")
    check_log(log, name)
    return log


def read_wrdata(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames; the first column is
    the scale. Every named column must be there and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no output {path.name}")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise FitError(f"{path.name}: too short")
    head = [h.lower() for h in lines[0]]
    rows = []
    for ln in lines[1:]:
        if len(ln) != len(head):
            raise FitError(f"{path.name}: a line with {len(ln)} fields under {len(head)} names")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise FitError(f"{path.name}: not a number in {' '.join(ln)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name}: a value that is not finite")
    out = {"scale": data[:, 0]}
    for c in columns:
        if c.lower() not in head:
            raise FitError(f"{path.name}: no column {c}")
        out[c] = data[:, head.index(c.lower())]
    return out


EDGE_LEVELS = (10, 30, 50, 70, 90, 97)          # % of VDD, the wordline crossings the core prints
RESULT_KEYS = tuple(f"{n}{l}" for n in ("wl", "rwl") for l in EDGE_LEVELS) + ("tsae",) + \
    tuple(f"{n}{c}" for c in range(COLUMNS) for n in ("bl", "blb"))


def parse_core(log, reads=CORE_READS):
    """The core deck's RESULT lines: {read: {key: value}} for each measured read, with its row and
    code; each read once, as the deck's sequence has it, every key in its place and a finite
    number, the edges in order, SAE after WL."""
    want_reads = {k: (row, code) for k, (row, code, m) in enumerate(reads) if m}
    out = {}
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        f = line.split()
        if len(f) != 7 + 2 * len(RESULT_KEYS) or (f[1], f[3], f[5]) != ("read", "row", "code"):
            raise FitError(f"core: garbled line {line[:80]!r}")
        try:
            k, row, code = int(f[2]), int(f[4]), int(f[6])
        except ValueError:
            raise FitError(f"core: read, row and code {f[2]!r} {f[4]!r} {f[6]!r}")
        if want_reads.get(k) != (row, code):
            raise FitError(f"core: read {k} of row {row} at code {code} is not in the sequence")
        vals = {"row": row, "code": code}
        for j, want in enumerate(RESULT_KEYS):
            key, text = f[7 + 2 * j], f[8 + 2 * j]
            if key != want:
                raise FitError(f"core: {key} in place of {want}")
            try:
                vals[key] = float(text)
            except ValueError:
                raise FitError(f"core: {key} of read {k} is {text!r}")
            if not math.isfinite(vals[key]):
                raise FitError(f"core: {key} of read {k} is not finite")
        if k in out:
            raise FitError(f"core: read {k} twice")
        out[k] = vals
    missing = [k for k in want_reads if k not in out]
    if missing:
        raise FitError(f"core: no result for reads {missing}")
    for k, r in out.items():
        for n in ("wl", "rwl"):
            t = [r[f"{n}{l}"] for l in EDGE_LEVELS]
            if any(b <= a for a, b in zip(t, t[1:])):
                raise FitError(f"core: {n} crossings out of order in read {k}")
        if not r["tsae"] > r["wl50"]:
            raise FitError(f"core: SAE before WL in read {k}")
        # each crossing in its own read's high phase: a read whose SAE never fired would otherwise
        # take the next read's edges
        lo, hi = core_rise(k), core_rise(k) + CORE_PERIOD / 2
        late = [key for key in RESULT_KEYS[:2 * len(EDGE_LEVELS) + 1] if not lo < r[key] < hi]
        if late:
            raise FitError(f"core: {', '.join(late)} of read {k} outside its cycle's high phase")
    return out


def reads_at(core, code):
    """The measured reads at a code; fails where there is none."""
    found = [r for _, r in sorted(core.items()) if r["code"] == code]
    if not found:
        raise FitError(f"core: no read at code {code}")
    return found


def least_split(result, data=None, columns=COLUMNS):
    """The least column's split in a core result [V]: (V(BL) - V(BLB)) x (+1 where the row's bit
    is 1, else -1), the smallest over the columns, as split_sweep takes it; a column read the
    wrong way gives a negative split. The row's data is the array's (CORE_ROW_DATA) unless given."""
    if data is None:
        data = CORE_ROW_DATA[result["row"] % 2]
    return min((result[f"bl{c}"] - result[f"blb{c}"]) * (1 if (data >> c) & 1 else -1)
               for c in range(columns))


def worse_split(core, code):
    """The least column's split of the worse row read at a code [V]."""
    return min(least_split(r) for r in reads_at(core, code))


def crossing(t, v, level, edge):
    """The first time at which v crosses level on the given edge ("rise" or "fall"), linearly
    interpolated; fails when it never does."""
    t, v = np.asarray(t), np.asarray(v)
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    if idx.size == 0:
        raise FitError(f"no {edge} through {level:.4g} V")
    k = idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def edges(results, vdd):
    """WL's and RWL's rises from core results, in time from the wordline's 50 % crossing, each
    crossing the mean over the results."""
    levels = [vdd * l / 100 for l in EDGE_LEVELS]
    return tuple(nm.Edge([float(np.mean([r[f"{n}{l}"] - r["wl50"] for r in results]))
                          for l in EDGE_LEVELS], levels, vdd)
                 for n in ("wl", "rwl"))


def sae_delay(results):
    """SAE's 50 % rise less the wordline's, the mean over core results [s]."""
    return float(np.mean([r["tsae"] - r["wl50"] for r in results]))


def parse_branch_prints(log, n):
    """Lines `vblK#branch = value` of the mismatch bench: the K = 0..n-1 currents."""
    got = {}
    for m in re.finditer(r"^vbl(\d+)#branch\s*=\s*(\S+)\s*$", log, re.M | re.I):
        try:
            got[int(m.group(1))] = float(m.group(2))
        except ValueError:
            raise FitError(f"mismatch bench: {m.group(0)!r}")
    if sorted(got) != list(range(n)):
        raise FitError(f"mismatch bench: {len(got)} of {n} cells printed")
    vals = np.array([got[k] for k in range(n)])
    if not np.all(np.isfinite(vals)):
        raise FitError("mismatch bench: a current that is not finite")
    return vals


# --- fits ----------------------------------------------------------------------------------------

def current_table(v_line, i_source, v_wl):
    """CurrentTable from a nested DC sweep (line voltage inner, wordline voltage outer); the
    source's current is negative while it supplies the cells, so I = -I(source)."""
    v_line, i_source, v_wl = map(np.asarray, (v_line, i_source, v_wl))
    levels = []
    for w in v_wl:
        if not levels or abs(w - levels[-1]) > 1e-9:
            levels.append(w)
    n = v_line.size // len(levels)
    if n * len(levels) != v_line.size or n < 2:
        raise FitError("DC sweep: the inner sweep is not of one length")
    vv = v_line.reshape(len(levels), n)
    if not np.allclose(vv, vv[0]):
        raise FitError("DC sweep: inner sweeps on different points")
    return nm.CurrentTable(vv[0], np.array(levels), -i_source.reshape(len(levels), n))


def charge_table(t, v, i, marks, leak=True):
    """Q(V) from a staircase: each step's charge is the integral of the probe current from its
    edge to the end of its hold, less the leak that flows at the end of the hold (none taken off
    with leak=False, for a current from which the caller has taken it)."""
    t, v, i = map(np.asarray, (t, v, i))
    levels, charge, q = [], [], 0.0
    for k, (level, t_edge, t_end) in enumerate(marks):
        if t_end > t[-1] + 1e-15:
            raise FitError("staircase: the waveform ends before the last hold")
        v_end = float(np.interp(t_end, t, v))
        if abs(v_end - level) > 1e-3:
            raise FitError(f"staircase: the line sits at {v_end:.4f} V, not {level:.4f} V")
        if k > 0:
            sel = (t >= t_edge) & (t <= t_end)
            tt = np.concatenate([[t_edge], t[sel], [t_end]])
            ii = np.interp(tt, t, i) - (float(np.interp(t_end, t, i)) if leak else 0.0)
            q += float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
        levels.append(level)
        charge.append(q)
    return nm.CapTable(levels, charge)


def coupling_table(t, v, i, marks, v_dc, i_dc):
    """The coupling C(V) = -dQ/dV between a staircase input and a held line: Q is the charge that
    the line's probe gives it, each step's the integral from its edge to the end of its hold of the
    probe current less the DC current at the input's level at that instant (i_dc against v_dc, a
    DC sweep of the same deck). The probe gives the line charge while the input falls, so Q falls
    with the input's voltage and C is positive."""
    t, v, i, v_dc, i_dc = map(np.asarray, (t, v, i, v_dc, i_dc))
    if v_dc.size < 2 or v_dc.shape != i_dc.shape or np.any(np.diff(v_dc) <= 0):
        raise FitError("coupling: the DC sweep is not increasing or not of one length")
    if v.min() < v_dc[0] - 1e-3 or v.max() > v_dc[-1] + 1e-3:
        raise FitError("coupling: the staircase leaves the DC sweep's range")
    return charge_table(t, v, -(i - np.interp(v, v_dc, i_dc)), marks, leak=False)


def kick_runs(levels, codes, tstop, vdd, t_read=KICK_READ):
    """The kickback bench's control lines: one transient a code and level of BL, written to
    kick_C_K.txt from the measured read's cycle (t_read) on, each stopped at its first point after
    t_read with SAE past 90 % of VDD and the zero-input amplifier 1's SN below 3/4 VDD (all at
    once; tstop where they never meet): every charge and crossing that model_fit reads comes
    before it."""
    return "\n".join(f"alterparam code={c}\nalterparam vkbl={v:.6g}\nreset\ndelete all\n"
                     f"save v(sae) i(VKB) i(VKBB) v(xsa1.sn)\n"
                     f"stop when time > {t_read:.6g} when v(sae) > {0.9 * vdd:.6g} "
                     f"when v(xsa1.sn) < {0.75 * vdd:.6g}\n"
                     f"tran 2p {tstop} {t_read:.6g} {KICK_TMAX}\n"
                     f"wrdata kick_{c}_{k}.txt v(sae) i(VKB) i(VKBB) v(xsa1.sn)"
                     for c in codes for k, v in enumerate(levels))


def kick_charge(t, sae, i_bl, i_blb, vdd):
    """The charge that each held input gives up to SAE's 50 % rise, from the waveform's start:
    Q = -integral of the source's current (a source's current is negative while it supplies its
    line). SAE must rise through VDD/2 once."""
    t, sae, i_bl, i_blb = map(np.asarray, (t, sae, i_bl, i_blb))
    up = np.nonzero((sae[:-1] < vdd / 2) & (sae[1:] >= vdd / 2))[0]
    down = np.nonzero((sae[:-1] >= vdd / 2) & (sae[1:] < vdd / 2))[0]
    if up.size != 1 or down.size != 0 or sae[0] >= vdd / 2:
        raise FitError(f"kickback: SAE rises through VDD/2 {up.size} times and falls "
                       f"{down.size} times")
    k = up[0]
    t_sae = t[k] + (vdd / 2 - sae[k]) * (t[k + 1] - t[k]) / (sae[k + 1] - sae[k])
    sel = t <= t_sae
    out = []
    for i in (i_bl, i_blb):
        tt = np.concatenate([t[sel], [t_sae]])
        ii = np.concatenate([i[sel], [np.interp(t_sae, t, i)]])
        out.append(-float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return tuple(out)


def threshold(v, out, level):
    """The input at which the output crosses level, linearly interpolated; exactly one crossing
    (the detector's threshold: DET against V_RBL)."""
    v, out = np.asarray(v), np.asarray(out)
    idx = np.nonzero(np.diff(np.sign(out - level)) != 0)[0]
    if idx.size != 1:
        raise FitError(f"detector: {idx.size} crossings of VDD/2 in its sweep")
    k = idx[0]
    return float(v[k] + (level - out[k]) * (v[k + 1] - v[k]) / (out[k + 1] - out[k]))


def det_window(v_coarse, vdd, coarse_step, fine_step, coarse_steps=2):
    """The fine sweep's window around a threshold found on the coarse grid: the points k * fine_step
    from 0 to VDD within coarse_steps coarse steps of it either side (a crossing lies within one
    coarse step of its interpolated value), clipped to 0 and the last point at or below VDD, so that
    the window's points are those of a fine sweep over the whole range."""
    if not (fine_step > 0 and coarse_step >= fine_step and 0 <= v_coarse <= vdd):
        raise FitError(f"detector window: threshold {v_coarse} V, steps {coarse_step} and "
                       f"{fine_step} V, VDD {vdd} V")
    k_max = math.floor(vdd / fine_step + 1e-9)
    k = round(v_coarse / fine_step)
    n = math.ceil(coarse_steps * coarse_step / fine_step - 1e-9)
    return max(0, k - n) * fine_step, min(k_max, k + n) * fine_step


# --- the bench ------------------------------------------------------------------------------------

def run(env):
    vdd, temp, work = env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    if SA_OFFSET_SIGMA_MV is None:
        raise FitError("no recorded sense-amplifier offset sigma")
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    require_kit_cells(netlist_text)
    (work / "core.spice").write_text(core_subckts(
        {n: (CELLS / f"{n}.spice").read_text() for n in CORE_LEVELS}))

    c_bl_wire = wire_load(CELLS / "nutick_array.spice", "BL0")
    c_sae_wire = wire_load(CELLS / "nutick_core.spice", "SAE")
    c_wl_wire = wire_load(CELLS / "nutick_array.spice", "WL0", required=False)
    base = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "VDD": f"{vdd:g}",
            "BL_STEP": f"{vdd / 60:.6g}", "WL_STEP": f"{vdd / 36:.6g}",
            "DET_STEP": f"{vdd / 1800:.6g}"}

    def deck(name, **extra):
        return fill((BENCHES / f"{name}.sp").read_text(), {**base, **extra})

    # read currents
    run_ngspice(deck("icell"), work, "icell")
    d = read_wrdata(work / "icell.txt", ["i(vbl)", "v(wl)"])
    i_cell = current_table(d["scale"], d["i(vbl)"], d["v(wl)"])
    stages = stage_nodes(netlist_text)
    rest = rest_levels(stages, vdd)
    det_ref = "sae" if stages[0] == "SAE" else f"xrep.{stages[0].lower()}"
    run_ngspice(deck("irbl", DET_NODE=det_ref), work, "irbl")
    d = read_wrdata(work / "irbl.txt", ["i(vrbl)", "v(rwl)"])
    i_rbl = current_table(d["scale"], d["i(vrbl)"], d["v(rwl)"])
    # the detector's threshold: on irbl's coarse grid over the whole range, then on the fine grid
    # in a window around it (deck det)
    d = read_wrdata(work / "det_coarse.txt", [f"v({det_ref})"])
    lo, hi = det_window(threshold(d["scale"], d[f"v({det_ref})"], vdd / 2), vdd,
                        float(base["BL_STEP"]), float(base["DET_STEP"]))
    run_ngspice(deck("det", DET_NODE=det_ref, DET_LO=f"{lo:.10g}", DET_HI=f"{hi:.10g}"), work,
                "det")
    d = read_wrdata(work / "det.txt", [f"v({det_ref})"])
    v_trip = threshold(d["scale"], d[f"v({det_ref})"], vdd / 2)

    # cell mismatch
    cells = "\n".join(f"VBL{k} bl{k} 0 {{vdd}}\nXC{k} vdd 0 bl{k} vdd wl nutick_bitcell\n"
                      f".nodeset v(xc{k}.q)=0 v(xc{k}.qb)={{vdd}}" for k in range(MM_CELLS))
    prints = "\n".join(f"print vbl{k}#branch" for k in range(MM_CELLS))
    log = run_ngspice(deck("icell_mm", CELLS=cells, PRINTS=prints, N=MM_CELLS), work, "icell_mm")
    i_mm = -parse_branch_prints(log, MM_CELLS)
    sigma_rel = float(np.std(i_mm, ddof=1) / np.mean(i_mm))

    # capacitances
    pwl, marks, t_end = staircase(vdd, 18, 0.3e-9)
    run_ngspice(deck("cbl", C_BL_WIRE=f"{c_bl_wire:.6g}", STAIRS=pwl,
                     TSTOP=f"{t_end + 0.05e-9:.6g}"), work, "cbl")
    d = read_wrdata(work / "cbl.txt", ["v(blp)", "i(vp)"])
    c_bl = charge_table(d["scale"], d["v(blp)"], d["i(vp)"], marks)
    run_ngspice(deck("cwl", STAIRS=pwl, TSTOP=f"{t_end + 0.05e-9:.6g}"), work, "cwl")
    d = read_wrdata(work / "cwl.txt", ["v(wl)", "i(vpb)", "i(vpbb)"])
    d_dc = read_wrdata(work / "cwl_dc.txt", ["i(vpb)", "i(vpbb)"])
    c_wb, c_wbb = (coupling_table(d["scale"], d["v(wl)"], d[p], marks, d_dc["scale"], d_dc[p])
                   for p in ("i(vpb)", "i(vpbb)"))
    pwl, marks, t_end = staircase(vdd, 18, 0.6e-9)
    run_ngspice(deck("crbl", STAIRS=pwl, TSTOP=f"{t_end + 0.05e-9:.6g}",
                     HOLD=f"VHOLD {det_ref} 0 {rest[0]:g}"), work, "crbl")
    # RBL and the joined group's node are driven together, the other groups float at VDD as in a
    # read: RBL's probe gives C_RBL0 at code 0 (its coupling to every group's node in it) and, with
    # group k's switch on (code 2^k), C_RBL0 plus C_Jk (C_Jk less that group's coupling, which it
    # follows once joined); group k's probe gives C_Gk
    probes = ["v(xrep.rbl)", "i(vp)"] + [f"i(vpg{k})" for k in range(4)]
    tables, c_groups = {}, []
    for code in (0,) + GROUP_CODES:
        d = read_wrdata(work / f"crbl_{code}.txt", probes)
        tables[code] = charge_table(d["scale"], d["v(xrep.rbl)"], d["i(vp)"], marks)
        if code:
            k = GROUP_CODES.index(code)
            c_groups.append(charge_table(d["scale"], d["v(xrep.rbl)"], d[f"i(vpg{k})"], marks))
    levels = tables[0].levels
    joins = [nm.ChargeDifference(levels, tables[c].charge - tables[0].charge) for c in GROUP_CODES]
    # the line's whole charge with group k joined (RBL, its share of the switch and the group)
    groups = [nm.CapTable(levels, tables[c].charge + g.charge)
              for c, g in zip(GROUP_CODES, c_groups)]

    # the replica column's switches, detector and SAE buffer
    run_ngspice(deck("itg"), work, "itg")
    d = read_wrdata(work / "itg.txt", [f"i(vg{k})" for k in range(4)] + ["v(xrep.rbl)"])
    i_tg = [current_table(d["scale"], d[f"i(vg{k})"], d["v(xrep.rbl)"]) for k in range(4)]
    # each stage from RBL to SAE: DC currents, node capacitance, input coupling
    n_st = len(stages)
    ins = ["RBL"] + stages[:-1]
    inst, sweeps = [], []
    for j, (vin, vout) in enumerate(zip(ins, stages)):
        x = f"xs{j}"
        if vin != "RBL":
            inst.append(f"VR{j} {x}.rbl 0 {{vdd}}")
        inst += [f"VIN{j} {node_ref(x, vin)} 0 {{vdd}}", f"VOUT{j} {node_ref(x, vout)} 0 0",
                 replica_line(x)]
        sweeps += [f"dc VOUT{j} 0 {vdd:g} {vdd / 36:.6g} VIN{j} 0 {vdd:g} {vdd / 36:.6g}",
                   f"wrdata istage{j}.txt i(VOUT{j}) v({node_ref(x, vin)})"]
    run_ngspice(deck("istage", INSTANCES="\n".join(inst), SWEEPS="\n".join(sweeps)), work,
                "istage")
    stage_i = []
    for j, vin in enumerate(ins):
        src, vref = f"i(vout{j})", f"v({node_ref(f'xs{j}', vin)})"
        d = read_wrdata(work / f"istage{j}.txt", [src, vref])
        stage_i.append(current_table(d["scale"], d[src], d[vref]))

    pwl, marks, t_end = staircase(vdd, 18, 0.3e-9)
    inst, vecs = [], ["v(st)"]
    for j, (vin, vout) in enumerate(zip(ins, stages)):
        x = f"xc{j}"
        if vin != "RBL":
            inst.append(f"VR{j} {x}.rbl 0 {{vdd}}")
        level_in = vdd if vin == "RBL" else rest[j - 1]
        inst += [f"VIN{j} {node_ref(x, vin)} 0 {level_in:g}", f"VP{j} st {node_ref(x, vout)} 0"]
        if j + 1 < n_st:
            inst.append(f"VNX{j} {node_ref(x, stages[j + 1])} 0 {rest[j + 1]:g}")
        inst.append(replica_line(x))
        if vout == "SAE":
            inst += [f"Csae{j} sae_{x} 0 {c_sae_wire:.6g}",
                     f"Xisae{j} sae_{x} 0 0 vdd vdd saen{j} sky130_fd_sc_hd__inv_1"]
            inst += [f"Xsa{j}_{c} vdd 0 vdd vdd sae_{x} q{j}_{c} nutick_sa\nCq{j}_{c} q{j}_{c} 0 10f"
                     for c in range(16)]
        vecs.append(f"i(VP{j})")
    run_ngspice(deck("cstage", C_SAE_WIRE=f"{c_sae_wire:.6g}", STAIRS=pwl,
                     TSTOP=f"{t_end + 0.05e-9:.6g}", INSTANCES="\n".join(inst),
                     VECTORS=" ".join(vecs)), work, "cstage")
    d = read_wrdata(work / "cstage.txt", [v.lower() for v in vecs])
    c_stage = [charge_table(d["scale"], d["v(st)"], d[f"i(vp{j})"], marks) for j in range(n_st)]

    inst, vecs = [], ["v(st)"]
    for j, (vin, vout) in enumerate(zip(ins, stages)):
        x = f"xm{j}"
        if vin != "RBL":
            inst.append(f"VR{j} {x}.rbl 0 {{vdd}}")
        inst += [f"VIN{j} {node_ref(x, vin)} st 0", f"VP{j} mid {node_ref(x, vout)} 0",
                 replica_line(x)]
        vecs.append(f"i(VP{j})")
    run_ngspice(deck("cmiller", STAIRS=pwl, TSTOP=f"{t_end + 0.05e-9:.6g}",
                     INSTANCES="\n".join(inst), VECTORS=" ".join(vecs)), work, "cmiller")
    d = read_wrdata(work / "cmiller.txt", [v.lower() for v in vecs])
    # the held output takes C_m |dV_in| from its probe while the input falls: C_m = -dQ/dV_in
    cm = [charge_table(d["scale"], d["v(st)"], -d[f"i(vp{j})"], marks) for j in range(n_st)]
    chain = nm.SenseChain(i_rbl=i_rbl, c_rbl0=tables[0],
                          groups=[nm.Stage(i_tg[k], c_groups[k]) for k in range(4)],
                          stages=[nm.Stage(stage_i[j], c_stage[j], cm[j]) for j in range(n_st)],
                          joins=joins)

    # the whole macro in reads in use at codes 0, 8 and 15 (transistors), to 5 ns past the last
    # read's CLK rise at most: the access opens about 1.4 ns after a CLK rise at the slowest corner,
    # SAE comes within about 1.1 ns of WL at code 15 and cuts WL within 0.6 ns more; the run stops
    # once every crossing it measures is behind it (the deck says how), and a measure not reached
    # fails.
    saves, measures = core_read_lines(vdd)
    t_last = core_rise(len(CORE_READS) - 1)
    log = run_ngspice(deck("core", CORE="core.spice", IC=core_ic(vdd), REQUEST=core_request(vdd),
                           SAVES=saves, MEASURES=measures, T_LAST=f"{t_last:.6g}",
                           ROW_LAST=CORE_READS[-1][0], TSTOP=f"{t_last + 5e-9:.6g}",
                           TMAX=CORE_TMAX,
                           **{f"VDD_{l}": f"{vdd * l / 100:.6g}" for l in EDGE_LEVELS}),
                      work, "core")
    core = parse_core(log)
    # the model's timing from the reads at code 0 (the mean of the rows read)
    c0 = reads_at(core, 0)

    # the sense amplifier's kickback on SAE's edge at each of those codes (the replica column and
    # its SAE net with 16 amplifiers, driven from buffers), and the zero-input amplifier's
    # integration time on the code-0 edge, in a read that follows an access; each run to 13 ns at
    # most (it stops once the measured read's SAE is past 90 % and the zero-input amplifier's SN is
    # past 3/4 VDD), its waveform written from the measured read's cycle on
    levels = [vdd * k / (KICK_LEVELS - 1) for k in range(KICK_LEVELS - 1, -1, -1)]
    run_ngspice(deck("kick", C_WL_WIRE=f"{c_wl_wire:.6g}", C_SAE_WIRE=f"{c_sae_wire:.6g}",
                     RUNS=kick_runs(levels, CORE_CODES, "13n", vdd)), work, "kick")
    kick_tables = []
    for c in CORE_CODES:
        q_kick = []
        for k in range(KICK_LEVELS):
            d = read_wrdata(work / f"kick_{c}_{k}.txt", ["v(sae)", "i(vkb)", "i(vkbb)"])
            q_kick.append(kick_charge(d["scale"], d["v(sae)"], d["i(vkb)"], d["i(vkbb)"], vdd))
        q_kick = np.array(q_kick)[::-1]
        kick_tables.append(nm.Kickback(levels[::-1], q_kick[:, 0], q_kick[:, 1]))
    kick = nm.CodeKickback(list(CORE_CODES), kick_tables)
    d = read_wrdata(work / f"kick_{CORE_CODES[0]}_0.txt", ["v(sae)", "v(xsa1.sn)"])
    t_int = (crossing(d["scale"], d["v(xsa1.sn)"], 0.75 * vdd, "fall")
             - crossing(d["scale"], d["v(sae)"], vdd / 2, "rise"))
    if t_int <= 0:
        raise FitError("kickback: the zero-input amplifier's SN falls before SAE rises")
    t0 = sae_delay(c0)
    wl, rwl = edges(c0, vdd)
    tran_mv = {c: 1e3 * worse_split(core, c) for c in CORE_CODES}
    tran_t_sae = {c: sae_delay(reads_at(core, c)) for c in CORE_CODES[1:]}

    # sense-amplifier noise (estimate)
    run_ngspice(deck("sa_noise"), work, "sa_noise")
    d = read_wrdata(work / "sa_noise.txt", ["inoise_spectrum"])
    sa_noise = nm.sa_noise_sigma(d["scale"], d["inoise_spectrum"], t_int)

    # the model
    model = nm.SplitModel(vdd=vdd, i_cell=i_cell, c_bl=c_bl, replica=chain, t0=t0, wl=wl, rwl=rwl,
                          c_wb=c_wb, c_wbb=c_wbb, kick=kick)
    all_codes = range(nm.MAX_CODE + 1)
    t_sae = model.t_sae(all_codes)            # the replica's events, for both cells below
    split = model.splits(all_codes, t_sae=t_sae)
    model_mv = {c: 1e3 * split[c] for c in all_codes}
    ratio, worst_code = nm.split_error_ratio(model_mv, tran_mv)

    ktc = nm.ktc_sigma(temp, c_bl.average(vdd - SWING_C, vdd))
    sigma_n = math.hypot(sa_noise, ktc)
    sigma_os = SA_OFFSET_SIGMA_MV * 1e-3
    p_col = nm.p_fail_column(split[0], sigma_os, sigma_n)
    p16 = nm.p_fail_worst(p_col)
    first = nm.first_clean(split, 3 * sigma_n)
    os16 = nm.worst_of_offsets(sigma_os)
    weak = model.splits(all_codes, cell_factor=1 - 3 * sigma_rel, t_sae=t_sae)
    first_mm = nm.first_clean(weak, os16 + 3 * sigma_n)
    cal_mm = min(first_mm + nm.GUARD_CODES, nm.MAX_CODE)
    split_cal_mm = weak[cal_mm] - os16

    c_rbl0 = tables[0].average(vdd - SWING_C, vdd)
    c_lsb = nm.c_lsb_fit(tables[0], groups, vdd - SWING_C, vdd)
    figures = {
        "split_error_ratio": ratio,
        "worst_code": worst_code,
        **{f"model_split_code{c}_mv": model_mv[c] for c in CORE_CODES},
        **{f"tran_split_code{c}_mv": tran_mv[c] for c in CORE_CODES},
        "t0_ps": 1e12 * t0,
        **{f"model_t_sae_code{c}_ps": 1e12 * t_sae[c] for c in CORE_CODES[1:]},
        **{f"tran_t_sae_code{c}_ps": 1e12 * tran_t_sae[c] for c in CORE_CODES[1:]},
        "wl_rise_ps": 1e12 * float(np.mean([r["wl90"] - r["wl10"] for r in c0])),
        "rwl_advance_ps": 1e12 * float(np.mean([r["wl50"] - r["rwl50"] for r in c0])),
        "t_int_ps": 1e12 * t_int,
        "c_bl_ff": 1e15 * c_bl.average(vdd - SWING_C, vdd),
        "c_rbl0_ff": 1e15 * c_rbl0,
        "c_lsb_ff": 1e15 * c_lsb,
        "c_sae_ff": 1e15 * c_stage[-1].average(0.0, vdd),
        "c_m_sae_ff": 1e15 * cm[-1].average(0.0, vdd),
        "c_wb_ff": 1e15 * c_wb.average(0.0, vdd),
        "c_wbb_ff": 1e15 * c_wbb.average(0.0, vdd),
        **{f"kick_bl_code{c}_fc": 1e15 * kick(c, vdd / 2)[0] for c in CORE_CODES},
        **{f"kick_blb_code{c}_fc": 1e15 * kick(c, vdd / 2)[1] for c in CORE_CODES},
        "replica_stages": n_st,
        "i_cell_ua": 1e6 * i_cell(vdd, vdd),
        "i_rbl_ua": 1e6 * i_rbl(vdd, vdd),
        "v_trip_v": v_trip,
        "sigma_icell_pct": 100 * sigma_rel,
        "sa_noise_uv": 1e6 * sa_noise,
        "ktc_uv": 1e6 * ktc,
        "p_fail_col": p_col,
        "p_fail_worst": p16,
        "log10_p_fail_col": nm.log10_q(split[0] / math.hypot(sigma_os, sigma_n)),
        "log10_p_fail_worst": (math.log10(p16) if p16 > 0 else
                               nm.log10_q(split[0] / math.hypot(sigma_os, sigma_n))
                               + math.log10(nm.COLUMNS)),
        "first_clean_model": first,
        "first_clean_mm_model": first_mm,
        "split_cal_mm_mv": 1e3 * split_cal_mm,
    }
    for k, v in figures.items():
        if not math.isfinite(v):
            raise FitError(f"{k} is not finite")
    params = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp,
              "model_mv": [model_mv[c] for c in all_codes],
              "tran_mv": {str(c): tran_mv[c] for c in CORE_CODES},
              "sa_offset_sigma_mv": SA_OFFSET_SIGMA_MV, "sa_offset_run": SA_OFFSET_RUN,
              "figures": figures}
    (work / "model_fit.json").write_text(json.dumps(params, indent=1))
    return figures


def main():
    try:
        figures = run(environment())
    except (FitError, nm.ModelError, OSError) as e:
        print(f"model_fit: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
