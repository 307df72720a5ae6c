* Test case for benches/snm.sp: a behavioural nutick_bitcell made of two identical ideal
* piecewise-linear inverters (rail to rail at vdd = 1.8 V: output 1.8 V below 0.6 V in,
* falling linearly to 0 V at 1.2 V in). WL and the bitlines do nothing, so read = hold.
* Known answer, by hand: the largest square in either lobe has its lower-left corner at
* (0, 1.2) on one curve and its upper-right corner at (0.6, 1.8) on the other: 600 mV.
* Each inverter drives its node through 1 kohm so the bench can force Q or QB.
.subckt nutick_bitcell VDD VSS BL BLB WL
bqa qa 0 v = pwl(v(qb), 0,1.8, 0.6,1.8, 1.2,0, 1.8,0)
ra  qa q 1k
bqb qbb 0 v = pwl(v(q), 0,1.8, 0.6,1.8, 1.2,0, 1.8,0)
rb  qbb qb 1k
.ends nutick_bitcell
