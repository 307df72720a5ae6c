* Test case for benches/snm.sp: a behavioural nutick_bitcell with two different ideal
* piecewise-linear inverters (vdd = 1.8 V). The Q-side inverter (input QB, output Q) falls
* from 1.8 V at 0.3 V in to 0 V at 0.9 V in; the QB-side inverter (input Q, output QB) falls
* from 1.8 V at 0.7 V in to 0 V at 1.3 V in.
* Known answers, by hand, in the plane x = V(Q), y = V(QB), with both slopes k = 3:
*   lobe 0 (the Q = 0 state, upper left): lower-left corner at (0, 0.9) where the Q-side curve
*     leaves x = 0, upper-right corner (s, 0.9 + s) on the falling part of the QB-side curve,
*     0.9 + s = 1.8 - 3 (s - 0.7), so s = 750 mV (moving the corner down the other slope only
*     shrinks it: s = 0.75 - 2t);
*   lobe 1 (the Q = 1 state, lower right): lower-left (1.3, 0), upper-right (1.3 + s, s) on the
*     Q-side curve, 1.3 + s = 1.8 - 3 (s - 0.3), so s = 350 mV;
*   SNM = 350 mV. Swapping the lobes or halving/doubling any of them is caught.
.subckt nutick_bitcell VDD VSS BL BLB WL
bqa qa 0 v = pwl(v(qb), 0,1.8, 0.3,1.8, 0.9,0, 1.8,0)
ra  qa q 1k
bqb qbb 0 v = pwl(v(q), 0,1.8, 0.7,1.8, 1.3,0, 1.8,0)
rb  qbb qb 1k
.ends nutick_bitcell
