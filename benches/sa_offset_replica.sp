sa_offset_replica: nutick_sa input offset by bisection, SAE fired by the replica column as in the core
* Outside CI (make sa-offset-edge): the offset row's bench, sa_offset, fires SAE from a source
* through a two-inverter buffer (~80 ps); this deck fires it from the replica column, as the core
* does (~150 ps), and make sa-offset-edge runs it beside a copy with sa_offset's buffer in place of
* the replica column (tools/gen_sa_edge.py), on the same mismatch draw of the amplifier.
* One nutick_sa. Its inputs sit at VDD, the precharge level, plus and minus half of a held
* difference d = BL - BLB. A trial starts from the operating point (SAE low, the amplifier reset,
* the replica column precharged) and runs one read cycle: the replica column fires SAE and the
* amplifier decides; Q at the trial's end, 4.5 ns, is the decision (Q > VDD/2 is a 1). The offset
* is bisected:
*   a trial at d = -80 mV must read 0 and one at +80 mV must read 1, or no offset is printed;
*   10 halvings of [-80, +80] mV then leave an interval of 0.16 mV that holds the flip, and
*   offset_mv is its middle; positive offset means the amplifier needs BL above BLB by that much
*   to output 1.
* Three more trials at d = +10, +25 and +100 mV give resolve_ps_10, _25 and _100 (SAE at VDD/2 to
* the first StrongARM output at VDD/2) and sae_rise_ps (SAE's 10-90 % rise, +100 mV trial). The
* +100 mV trial runs on into the next cycle: in the low phase d steps to 0 (BL falls 50 mV), which
* gives the BL pin's input capacitance, and the next SAE rise gives the SAE pin's.
* signoff supplies the models, the temperature, the parameter vdd, the cells (nutick_replica as its
* drawn column's extraction) and, for samples, the mismatch, which stays the same in every trial.
* The amplifier comes first in the deck, so that its mismatch draw does not depend on the devices of
* the blocks that fire SAE. A trial of one cycle from the operating point takes ~0.7 s of CPU at
* tt; sa_offset's 160-cycle ramp took 98 s a sample with SAE from the replica column.

* --- The amplifier, loaded as in the core: 10 fF on Q ---
XDUT vdd vss blp blb saep q nutick_sa
CQ q vss 10f
* the lower of the StrongARM's two outputs, for the resolve time
BMIN smin vss V=min(v(xdut.sn),v(xdut.rn))

VDD vdd 0 {vdd}
VSS vss 0 0

* --- SAE: fired by the replica column at the calibrated code, as in the core (tools/gen_sa_edge.py
* replaces this section, to the inputs' heading, with sa_offset's) ---
* The product's own SAE edge: nutick_replica (in signoff/nutick.toml its drawn column's
* extraction) at code 4, the calibrated code at tt (first clean code 0 plus the guard of four), its
* RWL from nutick_rwldrv, PCH_N from a buf_8 and RDACC from a buf_2 as in replica_codes. Each
* 10 ns cycle (100 MHz): the precharge lets go at 0.6 ns, RDACC rises at 1.0 ns, and the detector
* raises SAE ~0.5 ns later (code 4's delay, replica_codes); RDACC falls at 4.5 ns (the clock's
* fall) and the precharge returns at 5.1 ns, when RBL's recovery drops SAE (~5.3 ns): SAE high
* ~3.7 ns, as in the core. The code pins are tied: RCR2 high, the others low.
Vpch pchs vss PULSE(0 {vdd} 0.5n 100p 100p 4.4n 10n)
Vacc accs vss PULSE(0 {vdd} 0.9n 100p 100p 3.4n 10n)
Xbpch pchs vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_8
Xbacc accs vss vss vdd vdd rdacc sky130_fd_sc_hd__buf_2
Xrep vdd vss pch_n rdacc rwl vss vss vdd vss rwlen sae nutick_replica
Xrwl vdd vss rwlen rwl nutick_rwldrv
* SAE's load besides this amplifier, as nutick_core has it: nutick_ctrl's inverter and a21o on
* SAE, the SAE wire (10 fF, nutick_core's estimate) and the other 15 amplifiers' SAE pins, 15 x
* 4.2 fF (cin_sae_ff below, the pin's charge per rise over VDD at tt) = 63 fF.
Xis sae vss vss vdd vdd saen sky130_fd_sc_hd__inv_1
Xwl rdacc saen vss vss vss vdd vdd wlen sky130_fd_sc_hd__a21o_1
CSAE sae vss 73f
* zero-volt probe: the SAE pin's current
VSAEI sae saep 0

* --- Inputs: common mode VDD, difference d held by each trial ---
* d = dset; in the last trial it steps by dstep at 8.4 ns, in the low phase (SAE fell ~5.3 ns and
* rises again ~11.5 ns).
.param dset = 0
.param dstep = 0
VD d vss PWL(0 {dset} 8.4n {dset} 8.45n {dset+dstep})
EBL blsrc vdd d vss 0.5
EBLB blbsrc vdd d vss -0.5
* Source impedance: each bitline is 20 kOhm into 20 fF (cells, column I/O drains and wire; the
* amplifier's own gate adds the rest of the ~25 fF line). tau = 0.4 ns: the line settles between
* reads yet holds the amplifier's kickback during a decision as a floating bitline does.
RBL blsrc bl 20k
RBLB blbsrc blb 20k
CBL bl vss 20f
CBLB blb vss 20f
* zero-volt probe: the BL pin's current
VBLI bl blp 0

.control
set num_threads=1
* the search: the bracket and its halvings. Comparisons are written lt and gt: ngspice's control
* language takes < and > as redirections.
let d_lo = -0.08
let d_hi = 0.08
let halvings = 10
* every vector kept from one trial to the next is made here, before the first analysis, so that it
* lives in the constants' plot and not in one trial's
let half = 0
let q_at_lo = 0
let q_at_hi = 0
let bracket_ok = 0
let n = 0
let d_mid = 0
let q_mid = 0
let offset = 0

* one trial at the bracket's low end, one at its high end
alterparam dset = $&d_lo
reset
tran 5p 4.5n 0 20p
let q_at_lo = v(q)[length(v(q))-1]
let half = v(vdd)[0]/2
alterparam dset = $&d_hi
reset
tran 5p 4.5n 0 20p
let q_at_hi = v(q)[length(v(q))-1]
echo "bisection bracket: d from $&d_lo to $&d_hi V, Q $&q_at_lo and $&q_at_hi V"
let bracket_ok = (q_at_lo lt half) and (q_at_hi gt half)

if bracket_ok
  let n = 0
  while n lt halvings
    let d_mid = (d_lo + d_hi)/2
    alterparam dset = $&d_mid
    reset
    tran 5p 4.5n 0 20p
    let q_mid = v(q)[length(v(q))-1]
    echo "bisection trial $&n: d $&d_mid V, Q $&q_mid V"
    if q_mid gt half
      let d_hi = d_mid
    else
      let d_lo = d_mid
    end
    let n = n + 1
  end
  let offset = 1000*(d_lo + d_hi)/2
  echo "offset_mv = $&offset"
else
  echo "sa_offset: the bracket does not hold the flip; no offset"
end

* resolve times at +10 and +25 mV
alterparam dset = 0.01
reset
tran 5p 4.5n 0 20p
meas tran ts10 WHEN v(sae)=$&half RISE=1
meas tran tr10 WHEN v(smin)=$&half FALL=1
let resolve_ps_10 = 1e12*(tr10 - ts10)
echo "resolve_ps_10 = $&resolve_ps_10"
alterparam dset = 0.025
reset
tran 5p 4.5n 0 20p
meas tran ts25 WHEN v(sae)=$&half RISE=1
meas tran tr25 WHEN v(smin)=$&half FALL=1
let resolve_ps_25 = 1e12*(tr25 - ts25)
echo "resolve_ps_25 = $&resolve_ps_25"

* +100 mV, then BL 50 mV down in the low phase, then the next SAE rise
alterparam dset = 0.1
alterparam dstep = -0.1
reset
tran 5p 14.5n 0 20p
meas tran ts100 WHEN v(sae)=$&half RISE=1
meas tran tr100 WHEN v(smin)=$&half FALL=1
let resolve_ps_100 = 1e12*(tr100 - ts100)
echo "resolve_ps_100 = $&resolve_ps_100"
let v10 = 0.2*half
let v90 = 1.8*half
meas tran sae_rise_s TRIG v(sae) VAL=$&v10 RISE=1 TARG v(sae) VAL=$&v90 RISE=1
let sae_rise_ps = 1e12*sae_rise_s
echo "sae_rise_ps = $&sae_rise_ps"
* the BL pin: charge of the step from 8.3 ns (3 ns after SAE fell) to 11.1 ns (before SAE rises
* again) over the pin's swing; the SAE pin: charge of the rise from 11.1 to 14.0 ns over VDD
meas tran qbl INTEG i(vbli) FROM=8.3n TO=11.1n
meas tran vbl0 FIND v(blp) AT=8.3n
meas tran vbl1 FIND v(blp) AT=11.1n
let cin_bl_ff = 1e15*qbl/(vbl1 - vbl0)
echo "cin_bl_ff = $&cin_bl_ff"
meas tran qsae INTEG i(vsaei) FROM=11.1n TO=14.0n
let cin_sae_ff = 1e15*qsae/(2*half)
echo "cin_sae_ff = $&cin_sae_ff"
.endc
.end
