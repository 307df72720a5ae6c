sa_offset: nutick_sa input offset from a slow differential ramp at the core's SAE timing
* One nutick_sa. Its inputs sit at VDD, the precharge level, and BL - BLB ramps slowly from
* -40 mV to +40 mV over 160 SAE cycles (0.5 mV a cycle, 100 MHz). Q goes from 0 to 1 at the
* first cycle whose input exceeds the offset:
*   offset_mv = BL - BLB at which the decision flips, less half a step; positive offset means
*   the amplifier needs BL above BLB by that much to output 1.
* Three more cycles at +10, +25 and +100 mV give resolve_ps_10, _25 and _100 (SAE rise to the
* first StrongARM output at VDD/2), then a -50 mV step with SAE low gives the BL pin's input
* capacitance; the charge of one SAE rise gives the SAE pin's.
* signoff supplies the models, the temperature, the parameter vdd and, for samples, the mismatch.

VDD vdd 0 {vdd}
VSS vss 0 0

* --- SAE: the core's timing, from a real driver ---
* Clock 100 MHz; SAE rises ~1.5 ns after the clock's rise and falls with the clock's fall (5 ns):
* high ~3.5 ns, as in the core (SAE stays high until the clock falls). The source has 100 ps
* edges and drives a two-inverter buffer like the core's shared SAE buffer (2/4 um, then
* 10/20 um: SAE 10-90 % in ~80 ps at tt, ~100 ps at ss_cold). CSAE stands for the other 15
* amplifiers on the net (15 x ~4.5 fF, the SAE pin's charge per rise over VDD) plus 20 fF of wire
* across 16 columns.
VSRC saesrc vss PULSE(0 {vdd} 1.4n 100p 100p 3.5n 10n)
XB1P saeb saesrc vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1N saeb saesrc vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P sae  saeb   vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2N sae  saeb   vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
CSAE sae vss 88f
* zero-volt probe: the SAE pin's current
VSAEI sae saep 0

* --- Inputs: common mode VDD, difference from the ramp ---
* d = BL - BLB: -40 mV at 0, +40 mV at 1.6 us (0.05 mV/ns); then +10, +25, +100 mV for one cycle
* each, set 0.5 ns after SAE falls, and 0 from 1.6386 us on (SAE low from 1.6350 to 1.6415 us).
VD d vss PWL(0 -0.04 1.6u 0.04 1.6055u 0.04 1.6056u 0.01 1.6155u 0.01 1.6156u 0.025
+ 1.6255u 0.025 1.6256u 0.1 1.6385u 0.1 1.6386u 0 1.7u 0)
EBL blsrc vdd d vss 0.5
EBLB blbsrc vdd d vss -0.5
* Source impedance: each bitline is 20 kOhm into 20 fF (cells, column I/O drains and wire; the
* amplifier's own gate adds the rest of the ~25 fF line). tau = 0.4 ns: the line follows the
* ramp yet holds the amplifier's kickback during a decision as a floating bitline does.
RBL blsrc bl 20k
RBLB blbsrc blb 20k
CBL bl vss 20f
CBLB blb vss 20f
* zero-volt probe: the BL pin's current
VBLI bl blp 0

* --- The amplifier, loaded as in the core: 10 fF on Q ---
XDUT vdd vss blp blb saep q nutick_sa
CQ q vss 10f
* the lower of the StrongARM's two outputs, for the resolve time
BMIN smin vss V=min(v(xdut.sn),v(xdut.rn))

.tran 5p 1.66u 0 20p

* Offset. Q must be low once the first decisions (d near -40 mV) are made; its first rise after
* 30 ns is the flip. Its SAE cycle k is counted from the first SAE rise; the input at that rise
* is d_k, the one before it d_k - 0.5 mV, so the threshold lies between and is d_k - 0.25 mV.
.meas tran tsae1 WHEN v(sae)='vdd/2' RISE=1
.meas tran qstart FIND v(q) AT=30n
.meas tran tflip WHEN v(q)='vdd/2' RISE=1 TD=30n
.meas tran kflip param='floor((tflip-tsae1)/10n)'
.meas tran offset_mv param='1000*(-0.04+0.05e6*(tsae1+kflip*10n))-0.25'
.meas tran qend FIND v(q) AT=1.599u

* Resolve time against the input: SAE at VDD/2 to the first StrongARM output (SN or RN) at VDD/2.
.meas tran ts10 WHEN v(sae)='vdd/2' RISE=1 TD=1.6100u
.meas tran tr10 WHEN v(smin)='vdd/2' FALL=1 TD=1.6100u
.meas tran resolve_ps_10 param='1e12*(tr10-ts10)'
.meas tran ts25 WHEN v(sae)='vdd/2' RISE=1 TD=1.6200u
.meas tran tr25 WHEN v(smin)='vdd/2' FALL=1 TD=1.6200u
.meas tran resolve_ps_25 param='1e12*(tr25-ts25)'
.meas tran ts100 WHEN v(sae)='vdd/2' RISE=1 TD=1.6300u
.meas tran tr100 WHEN v(smin)='vdd/2' FALL=1 TD=1.6300u
.meas tran resolve_ps_100 param='1e12*(tr100-ts100)'
* SAE's 10-90 % rise, from the buffer above
.meas tran sae_rise_ps_s TRIG v(sae) VAL='0.1*vdd' RISE=1 TD=1.6300u TARG v(sae) VAL='0.9*vdd' RISE=1 TD=1.6300u
.meas tran sae_rise_ps param='1e12*sae_rise_ps_s'

* Input capacitance, the load that the amplifier puts on a bitline while SAE is low. BL pin: charge
* of the -50 mV step at 1.6386 us over the pin's swing, from 1.6380 us (SAE fell at 1.6350 us; its
* kick has decayed over 7 tau) to 1.6412 us, before the next SAE rise. SAE pin: charge of one rise
* over VDD.
.meas tran qbl INTEG i(vbli) FROM=1.6380u TO=1.6412u
.meas tran vbl0 FIND v(blp) AT=1.6380u
.meas tran vbl1 FIND v(blp) AT=1.6412u
.meas tran cin_bl_ff param='1e15*qbl/(vbl1-vbl0)'
.meas tran qsae INTEG i(vsaei) FROM=1.6412u TO=1.6440u
.meas tran cin_sae_ff param='1e15*qsae/vdd'
.end
