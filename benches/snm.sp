Nutick bitcell static noise margins: read SNM, hold SNM, write margin
* signoff supplies the models, .temp and .param vdd, and the nutick_bitcell subcircuit.
*
* Method (two half-cell DC sweeps in 45-degree rotated coordinates, Seevinck 1987):
* the butterfly is plotted with x = V(Q), y = V(QB). Curve B is QB = fB(Q), taken from
* instance xrb whose Q is forced (its QB is free); curve A is Q = fA(QB), taken from xra whose
* QB is forced. For each rotated coordinate u = (x - y)/sqrt2 the forcing sources put both
* instances on the line x - y = sqrt2*u, and the signed side of the largest square whose
* diagonal corners lie on the two curves there is
*     side(u) = V(xra.Q) - V(xrb.QB) - sqrt2*u
* side < 0 in the lobe around the Q = 0 state (x < y), side > 0 in the lobe around Q = 1.
* The lobes are delimited by the three zero crossings of side(u) (two stable points and the
* metastable one); a cell with fewer than three crossings is not bistable and its SNM measures
* fail, so no SNM is printed. SNM = min over the two lobes of the largest |side|.
* The sweep runs a little past both corners so that the hold-mode stable points (on the
* corners) are crossings inside the sweep. u is swept normalised: u = un * vdd/sqrt2.
*
* Write margin: instance xw stores a 1 (Q high), WL and BLB at vdd, and BL ramps from vdd to
* 0 in 200 ns; write_margin_mv is V(BL) when Q falls through QB (larger is easier to write).

* read: both bitlines and WL at vdd
vdd  vdd 0 {vdd}
vss  vss 0 0
vun  un  0 0
xra  vdd vss vdd vdd vdd nutick_bitcell
xrb  vdd vss vdd vdd vdd nutick_bitcell
bra  xra.qb 0 v = v(xra.q) - v(un)*{vdd}
brb  xrb.q  0 v = v(un)*{vdd} + v(xrb.qb)
* hold: WL at 0, bitlines at vdd
xha  vdd vss vdd vdd vss nutick_bitcell
xhb  vdd vss vdd vdd vss nutick_bitcell
bha  xha.qb 0 v = v(xha.q) - v(un)*{vdd}
bhb  xhb.q  0 v = v(un)*{vdd} + v(xhb.qb)
* write: BL ramps down against a stored 1
vbl  blw 0 pwl(0 {vdd} 5n {vdd} 205n 0)
xw   vdd vss blw vdd vdd nutick_bitcell
.ic v(xw.q)={vdd} v(xw.qb)=0

.control
set num_threads=1
dc vun -1.1 1.1 0.0005
* signed side of the square, in volts (un*vdd = sqrt2*u)
let rside = v(xra.q) - v(xrb.qb) - v(un)*v(vdd)
let hside = v(xha.q) - v(xhb.qb) - v(un)*v(vdd)
let rneg = -rside
let hneg = -hside
* stable points: the first and the last zero crossing of side(u); the metastable crossing(s)
* between them split the two lobes (near a symmetric metastable point side(u) may wiggle
* through zero a few times by microvolts, so the lobes are taken by sign, not by crossing count)
meas dc r_ufirst when rside=0 cross=1
meas dc r_ulast when rside=0 cross=LAST
meas dc h_ufirst when hside=0 cross=1
meas dc h_ulast when hside=0 cross=LAST
* lobe 0 holds the Q = 0 state (side < 0), lobe 1 the Q = 1 state (side > 0)
let read_bistable = 0
if r_ulast - r_ufirst > 0.01
  meas dc r_lobe0 max rneg from=$&r_ufirst to=$&r_ulast
  meas dc r_lobe1 max rside from=$&r_ufirst to=$&r_ulast
  if r_lobe0 > 0.001 & r_lobe1 > 0.001
    let read_bistable = 1
  end
end
let hold_bistable = 0
if h_ulast - h_ufirst > 0.01
  meas dc h_lobe0 max hneg from=$&h_ufirst to=$&h_ulast
  meas dc h_lobe1 max hside from=$&h_ufirst to=$&h_ulast
  if h_lobe0 > 0.001 & h_lobe1 > 0.001
    let hold_bistable = 1
  end
end
* a cell that is not bistable prints no SNM (the row then fails as missing) and bistable = 0
echo read_bistable = $&read_bistable
echo hold_bistable = $&hold_bistable
if read_bistable > 0.5
  let read_snm_mv = 1000*min(r_lobe0, r_lobe1)
  let read_lobe0_mv = 1000*r_lobe0
  let read_lobe1_mv = 1000*r_lobe1
  echo read_snm_mv = $&read_snm_mv
  echo read_lobe0_mv = $&read_lobe0_mv
  echo read_lobe1_mv = $&read_lobe1_mv
end
if hold_bistable > 0.5
  let hold_snm_mv = 1000*min(h_lobe0, h_lobe1)
  echo hold_snm_mv = $&hold_snm_mv
end
tran 0.05n 210n
let dqw = v(xw.q) - v(xw.qb)
meas tran w_tflip when dqw=0 fall=1
meas tran w_blflip find v(blw) at=$&w_tflip
let write_margin_mv = 1000*w_blflip
echo write_margin_mv = $&write_margin_mv
.endc
.end
