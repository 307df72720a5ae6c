sa_offset: nutick_sa input offset by bisection on floating data-column lines, SAE as the core gives it
* One nutick_sa on a data column built as in the core (design review W5): 16 nutick_bitcell with
* their wordlines low, holding data (even rows 0, odd rows 1), one nutick_colio precharging both
* lines from PCH_N in the low phase (WEN and DIN low), and nutick_array's 7.36 fF wire estimate on
* each line. A trial starts from the operating point (lines precharged, SAE low, the amplifier
* reset) and runs one read cycle at 100 MHz: PCH_N lets go at ~0.3 ns, two pfet switches join BL to
* VDD + d/2 and BLB to VDD - d/2 (d = BL - BLB) from 0.4 to ~1.2 ns and open, so the lines float
* when SAE rises (50 % at ~1.56 ns at tt) and the amplifier decides on what they hold; Q at the
* trial's end, 3 ns, is the decision (Q > VDD/2 is a 1). The offset is bisected:
*   a trial at d = -80 mV must read 0 and one at +80 mV must read 1, or no offset is printed;
*   10 halvings of [-80, +80] mV then leave an interval of 0.16 mV that holds the flip, and
*   offset_mv is its middle; positive offset means the amplifier needs BL above BLB by that much
*   to output 1.
* Trials at d = +10 and +25 mV give resolve_ps_10 and _25 (SAE at VDD/2 to the first StrongARM
* output at VDD/2). A +100 mV trial runs on into a second and a third cycle: resolve_ps_100 and
* sae_rise_ps; a bitline pin's input capacitance (BLB's -50 mV step, SAE low); the SAE pin's
* (the second rise); the amplifier's own supply energy over its second whole cycle, when Q already
* holds the 1 that it reads (sa_energy_fj), and the energy that it takes from the bitlines in that
* cycle, which the precharge pays (sa_bl_energy_fj). A last trial is a read: the switches set
* d = 0, row 0's wordline rises ~25 ps before SAE's 50 % point at tt (a fixed time, so earlier or
* later against SAE at other corners) and BL falls while SAE rises; Q must read 0 (read_q_ok = 1).
* read_split_mv is the bitlines' split (BLB - BL) at SAE's VDD/2 crossing; split_held_err_mv the
* split of the amplifier's held inputs (BLBI - BLI) when SAED crosses VDD/2, as the tail starts,
* less read_split_mv; split_err_mv the held inputs' split when SN and RN part by VDD/2, less
* read_split_mv (the floating gates' split changes once the tail fires, so this one is not the
* split decided on; it is printed as the plan defines it).
* signoff supplies the models, the temperature, the parameter vdd, the cells and, for samples, the
* mismatch, which stays the same in every trial. The amplifier comes first in the deck, so that
* its mismatch draw does not depend on the devices around it. A trial takes ~0.7 s of CPU at tt,
* a run ~13 s.

* --- The amplifier, loaded as in the core: 10 fF on Q; its supply through a probe ---
XDUT vdda vss blp blbp saep q nutick_sa
CQ q vss 10f
* the lower of the StrongARM's two outputs, for the resolve time, and their difference
BMIN smin vss V=min(v(xdut.sn),v(xdut.rn))
BDIF sdif vss V=abs(v(xdut.sn)-v(xdut.rn))
* the bitlines' split and the held inputs' split, as a read of row 0 (BL falls) signs them
BSPL dline vss V=v(blb)-v(bl)
BSPH dheld vss V=v(xdut.blbi)-v(xdut.bli)

VDD vdd 0 {vdd}
VSS vss 0 0
VSAV vdd vdda 0

* --- SAE: the core's timing, from a real driver ---
* Clock 100 MHz; SAE rises ~1.5 ns after the clock's rise and falls with the clock's fall (5 ns):
* high ~3.5 ns, as in the core (SAE stays high until the clock falls). The source has 100 ps
* edges and drives a two-inverter buffer (2/4 um, then 3/6 um) sized for the edge that the core's
* replica detector gives SAE today, 142-153 ps 10-90 % at tt (sa_offset_replica): ~140 ps here at
* tt. The isolation pfets sample the bitlines on this edge, so its rate sets where on it the held
* split is taken. CSAE stands for the other 15 amplifiers on the net (15 x 3.6 fF, the SAE pin's
* charge per rise over VDD, cin_sae_ff at tt) plus 20 fF of wire across 16 columns.
VSRC saesrc vss PULSE(0 {vdd} 1.4n 100p 100p 3.5n 10n)
XB1P saeb saesrc vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1N saeb saesrc vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P sae  saeb   vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB2N sae  saeb   vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
CSAE sae vss 74f
* zero-volt probe: the SAE pin's current
VSAEI sae saep 0

* --- Inputs: the data column, its precharge, and the switches that set d ---
* d = dset, held through the trial.
.param dset = 0
VD dsrc vss {dset}
EBL blset vdd dsrc vss 0.5
EBLB blbset vdd dsrc vss -0.5
* The switches: 0.84/0.15 um pfets from the sources to the lines (~3 kOhm: the ~25 fF line
* settles in ~10 time constants while they are on). Their gate is driven from a bench source that
* swings from 0 to VDD + 0.3 V, so that a line above VDD stays cut off, with 100 ps edges: on from
* 0.4 ns, off from 1.1 to 1.2 ns, 0.35 ns before SAE's 50 % point. Body at the same VDD + 0.3 V.
VSWH swh 0 {vdd+0.3}
VSW swg vss PULSE({vdd+0.3} 0 0.3n 100p 100p 0.7n 10n)
XSW1 bl  swg blset  swh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSW2 blb swg blbset swh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PCH_N as the core gives it (a buf_8 from the clock): a source with 100 ps edges through a
* 2/1 um then 8/4 um inverter pair; precharge off from ~0.3 ns to ~5.3 ns of each cycle, and
* 40 fF for the other 15 columns' precharge gates and PCH_N's wire.
VPCH pchsrc vss PULSE(0 {vdd} 0.15n 100p 100p 4.9n 10n)
XP1P pchb pchsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1N pchb pchsrc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P pch_n pchb  vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2N pch_n pchb  vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPCH pch_n vss 40f
* the column: I/O (WEN and DIN low), 16 cells, wire
XCOL vdd vss bl blb pch_n vss vss nutick_colio
XC0  vdd vss bl blb wl0 nutick_bitcell
XC1  vdd vss bl blb vss nutick_bitcell
XC2  vdd vss bl blb vss nutick_bitcell
XC3  vdd vss bl blb vss nutick_bitcell
XC4  vdd vss bl blb vss nutick_bitcell
XC5  vdd vss bl blb vss nutick_bitcell
XC6  vdd vss bl blb vss nutick_bitcell
XC7  vdd vss bl blb vss nutick_bitcell
XC8  vdd vss bl blb vss nutick_bitcell
XC9  vdd vss bl blb vss nutick_bitcell
XC10 vdd vss bl blb vss nutick_bitcell
XC11 vdd vss bl blb vss nutick_bitcell
XC12 vdd vss bl blb vss nutick_bitcell
XC13 vdd vss bl blb vss nutick_bitcell
XC14 vdd vss bl blb vss nutick_bitcell
XC15 vdd vss bl blb vss nutick_bitcell
CWBL  bl  vss 7.36f
CWBLB blb vss 7.36f
* the cells' data: even rows hold 0 (Q low), odd rows 1
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)=0
* Row 0's wordline, high in the read trial alone (wlon = 1): a source with 50 ps edges through an
* inverter (2/1 um); WL0 reaches VDD/2 ~25 ps before SAE's 50 % point at tt.
.param wlon = 0
VWL wlsrc vss PWL(0 {vdd} 1.50n {vdd} 1.55n {vdd*(1-wlon)})
XW1P wl0 wlsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1N wl0 wlsrc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* zero-volt probes: the BL and BLB pins' currents
VBLI bl blp 0
VBLBI blb blbp 0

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
tran 5p 3n 0 20p
let q_at_lo = v(q)[length(v(q))-1]
let half = v(vdd)[0]/2
alterparam dset = $&d_hi
reset
tran 5p 3n 0 20p
let q_at_hi = v(q)[length(v(q))-1]
echo "bisection bracket: d from $&d_lo to $&d_hi V, Q $&q_at_lo and $&q_at_hi V"
let bracket_ok = (q_at_lo lt half) and (q_at_hi gt half)

if bracket_ok
  let n = 0
  while n lt halvings
    let d_mid = (d_lo + d_hi)/2
    alterparam dset = $&d_mid
    reset
    tran 5p 3n 0 20p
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
tran 5p 3n 0 20p
meas tran ts10 WHEN v(sae)=$&half RISE=1
meas tran tr10 WHEN v(smin)=$&half FALL=1
let resolve_ps_10 = 1e12*(tr10 - ts10)
echo "resolve_ps_10 = $&resolve_ps_10"
alterparam dset = 0.025
reset
tran 5p 3n 0 20p
meas tran ts25 WHEN v(sae)=$&half RISE=1
meas tran tr25 WHEN v(smin)=$&half FALL=1
let resolve_ps_25 = 1e12*(tr25 - ts25)
echo "resolve_ps_25 = $&resolve_ps_25"

* +100 mV for two cycles and the start of a third
alterparam dset = 0.1
reset
tran 5p 21.5n 0 20p
meas tran ts100 WHEN v(sae)=$&half RISE=1
meas tran tr100 WHEN v(smin)=$&half FALL=1
let resolve_ps_100 = 1e12*(tr100 - ts100)
echo "resolve_ps_100 = $&resolve_ps_100"
let v10 = 0.2*half
let v90 = 1.8*half
meas tran sae_rise_s TRIG v(sae) VAL=$&v10 RISE=1 TARG v(sae) VAL=$&v90 RISE=1
let sae_rise_ps = 1e12*sae_rise_s
echo "sae_rise_ps = $&sae_rise_ps"
* a bitline pin: charge of the switch's step on BLB, -50 mV from the precharge level as a read
* moves a line, from 0.2 ns (the precharge still on) to 1.3 ns (the switch open, SAE not yet
* rising) over the pin's swing; the SAE pin: charge of the second rise, from 11.1 to 14.0 ns, over
* VDD
meas tran qbl INTEG i(vblbi) FROM=0.2n TO=1.3n
meas tran vbl0 FIND v(blbp) AT=0.2n
meas tran vbl1 FIND v(blbp) AT=1.3n
let cin_bl_ff = 1e15*qbl/(vbl1 - vbl0)
echo "cin_bl_ff = $&cin_bl_ff"
meas tran qsae INTEG i(vsaei) FROM=11.1n TO=14.0n
let cin_sae_ff = 1e15*qsae/(2*half)
echo "cin_sae_ff = $&cin_sae_ff"
* energy of the second whole cycle (the first one sets Q from the operating point's state): the
* amplifier's supply from 11.3 to 21.3 ns (SAE's rise, its fall at 15 ns and the reset, up to the
* next rise); the net charge into its BL and BLB pins from 10.2 to 20.2 ns (the lines precharged
* at both ends), which the precharge pays at VDD
meas tran qsav INTEG i(vsav) FROM=11.3n TO=21.3n
let sa_energy_fj = 1e15*2*half*qsav
echo "sa_energy_fj = $&sa_energy_fj"
meas tran qpbl INTEG i(vbli) FROM=10.2n TO=20.2n
meas tran qpblb INTEG i(vblbi) FROM=10.2n TO=20.2n
let sa_bl_energy_fj = 1e15*2*half*(qpbl + qpblb)
echo "sa_bl_energy_fj = $&sa_bl_energy_fj"

* the read of row 0 (it holds 0: BL falls, Q must fall)
alterparam dset = 0
alterparam wlon = 1
reset
tran 5p 3n 0 2p
let read_q = v(q)[length(v(q))-1]
let read_q_ok = read_q lt half
echo "read_q_ok = $&read_q_ok"
meas tran dsae FIND v(dline) WHEN v(sae)=$&half RISE=1
meas tran dhold FIND v(dheld) WHEN v(xdut.saed)=$&half RISE=1
meas tran dpart FIND v(dheld) WHEN v(sdif)=$&half RISE=1
let read_split_mv = 1000*dsae
echo "read_split_mv = $&read_split_mv"
let split_held_err_mv = 1000*(dhold - dsae)
echo "split_held_err_mv = $&split_held_err_mv"
let split_err_mv = 1000*(dpart - dsae)
echo "split_err_mv = $&split_err_mv"
.endc
.end
