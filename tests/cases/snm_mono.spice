* Test case for benches/snm.sp: a behavioural nutick_bitcell that is NOT bistable. Both
* inverters have a gain of 0.64 (< 1): output 1.8 V below 0.2 V in, falling linearly to
* 0.9 V at 1.6 V in. The two curves cross once, so the bench must print no positive SNM
* (it prints read_bistable = 0 and no read_snm_mv).
.subckt nutick_bitcell VDD VSS BL BLB WL
bqa qa 0 v = pwl(v(qb), 0,1.8, 0.2,1.8, 1.6,0.9, 1.8,0.9)
ra  qa q 1k
bqb qbb 0 v = pwl(v(q), 0,1.8, 0.2,1.8, 1.6,0.9, 1.8,0.9)
rb  qbb qb 1k
.ends nutick_bitcell
