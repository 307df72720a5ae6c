Nutick bitcell characterisation: read current, bitline and wordline loads, bitline leakage
* signoff supplies the models, .temp, .param vdd and the nutick_bitcell subcircuit.
* Not a specification row: figures for the blocks around the cell (rowdec WL load, colio and
* replica C_BL budget, split time).
*   iread_ua     BL and BLB at vdd, WL at vdd, the cell reading 0 (Q = 0): current out of BL
*   ileak_na     BL at vdd, WL at 0, the cell holding Q = 0: leakage out of BL (one cell)
*   c_bl_ff      small-signal capacitance into BL at vdd with WL at 0 (drain of the access
*                device, junction and overlap; the cell holding Q = 1 or 0 makes little odds)
*   c_wl_ff      charge into WL over a full 0 -> vdd swing, over vdd (two access gates, with
*                the cell reading 0 and the bitlines at vdd)
*   t_split_ps   time for 25 fF at vdd to fall 100 mV at iread (C dV / I)
vdd  vdd 0 {vdd}
vss  vss 0 0
* read current
vbr  blr 0 {vdd}
xr   vdd vss blr vdd vdd nutick_bitcell
* leakage and BL capacitance (WL off)
vbk  blk 0 dc {vdd} ac 1
xk   vdd vss blk vdd vss nutick_bitcell
* wordline charge
vwl  wlc 0 pwl(0 0 1n 0 1.1n {vdd})
xc   vdd vss vdd vdd wlc nutick_bitcell
.nodeset v(xr.q)=0 v(xr.qb)={vdd} v(xk.q)=0 v(xk.qb)={vdd} v(xc.q)=0 v(xc.qb)={vdd}
.control
set num_threads=1
op
let iread_ua = -1e6*i(vbr)
let ileak_na = -1e9*i(vbk)
let t_split_ps = 1e12*25e-15*0.1/(1e-6*iread_ua)
echo iread_ua = $&iread_ua
echo ileak_na = $&ileak_na
echo t_split_ps = $&t_split_ps
ac lin 1 1e6 1e6
let c_bl_ff = 1e15*imag(-i(vbk))/(2*pi*1e6)
echo c_bl_ff = $&c_bl_ff
tran 1p 4n
let iwl = -i(vwl)
meas tran c_qwl integ iwl from=0.5n to=4n
let c_wl_ff = 1e15*c_qwl/v(vdd)[0]
echo c_wl_ff = $&c_wl_ff
.endc
.end
