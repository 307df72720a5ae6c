Nutick row decoder check: WL and RWL timing and decoding, 16 bitcells on every wordline
* Not a specification row. signoff supplies the models, .temp, .param vdd, the cells
* (nutick_rowdec, nutick_bitcell) and the kit's sky130_fd_sc_hd__buf_2.
*
* Stimulus: a 2 ns access each, 18 accesses. A3..A0 count 0..15, 0, 1 (changing 0.1 ns into the
* access, through buf_2 from 100 ps edges); WLEN and RWLEN rise together 0.7 ns in and fall
* 1.5 ns in, through buf_2 from 100 ps edges. Access 16 raises RWLEN alone (address 0),
* access 17 WLEN alone (address 1).
* Load: each WLi and RWL carries 16 nutick_bitcell (bitlines at vdd) and 8 fF of wire. The
* cells start from .nodeset in alternating states (a symmetric cell left alone would settle at
* its metastable point and draw crowbar current).
* Figures (worst over the accesses):
*   wl_rise_ps       10-90 % rise of the addressed WL
*   wl_fall_ps       90-10 % fall of the addressed WL
*   wlen_to_wl_ps    WLEN pin 50 % rise to addressed WL 50 % rise
*   wlen_to_wl_off_ps WLEN 50 % fall to WL 50 % fall
*   rwlen_to_rwl_ps  RWLEN 50 % rise to RWL 50 % rise
*   rwl_advance_min_ps  least advance of RWL's 50 % rise over the addressed WL's 50 % rise when
*                    both enables rise together (RWL is meant to rise first: nutick_rowdec's
*                    replica driver)
*   rwl_advance_max_ps  greatest such advance
*   wrong_rows       count of (access, wordline) where a WL not addressed, or RWL without
*                    RWLEN, rises above vdd/2; must be 0
*   missed_rows      count of accesses where the addressed WL (or RWL) stays below vdd/2; must be 0
*   unselected_max_mv highest level on any wordline that should stay low
vdd vdd 0 {vdd}
vss vss 0 0
* stimulus sources (ideal edges) into kit buffers
va0 a0s 0 pulse(0 {vdd} 2.1n 0.1n 0.1n 1.9n 4n)
va1 a1s 0 pulse(0 {vdd} 4.1n 0.1n 0.1n 3.9n 8n)
va2 a2s 0 pulse(0 {vdd} 8.1n 0.1n 0.1n 7.9n 16n)
va3 a3s 0 pulse(0 {vdd} 16.1n 0.1n 0.1n 15.9n 32n)
vwe wlens 0 pwl(0n {0} 0.7n {0} 0.8n {vdd} 1.5n {vdd} 1.6n {0} 2.7n {0} 2.8n {vdd} 3.5n {vdd} 3.6n {0} 4.7n {0} 4.8n {vdd} 5.5n {vdd} 5.6n {0} 6.7n {0} 6.8n {vdd} 7.5n {vdd} 7.6n {0} 8.7n {0} 8.8n {vdd} 9.5n {vdd} 9.6n {0} 10.7n {0} 10.8n {vdd} 11.5n {vdd} 11.6n {0} 12.7n {0} 12.8n {vdd} 13.5n {vdd} 13.6n {0} 14.7n {0} 14.8n {vdd} 15.5n {vdd} 15.6n {0} 16.7n {0} 16.8n {vdd} 17.5n {vdd} 17.6n {0} 18.7n {0} 18.8n {vdd} 19.5n {vdd} 19.6n {0} 20.7n {0} 20.8n {vdd} 21.5n {vdd} 21.6n {0} 22.7n {0} 22.8n {vdd} 23.5n {vdd} 23.6n {0} 24.7n {0} 24.8n {vdd} 25.5n {vdd} 25.6n {0} 26.7n {0} 26.8n {vdd} 27.5n {vdd} 27.6n {0} 28.7n {0} 28.8n {vdd} 29.5n {vdd} 29.6n {0} 30.7n {0} 30.8n {vdd} 31.5n {vdd} 31.6n {0} 34.7n {0} 34.8n {vdd} 35.5n {vdd} 35.6n {0})
vre rwlens 0 pwl(0n {0} 0.7n {0} 0.8n {vdd} 1.5n {vdd} 1.6n {0} 2.7n {0} 2.8n {vdd} 3.5n {vdd} 3.6n {0} 4.7n {0} 4.8n {vdd} 5.5n {vdd} 5.6n {0} 6.7n {0} 6.8n {vdd} 7.5n {vdd} 7.6n {0} 8.7n {0} 8.8n {vdd} 9.5n {vdd} 9.6n {0} 10.7n {0} 10.8n {vdd} 11.5n {vdd} 11.6n {0} 12.7n {0} 12.8n {vdd} 13.5n {vdd} 13.6n {0} 14.7n {0} 14.8n {vdd} 15.5n {vdd} 15.6n {0} 16.7n {0} 16.8n {vdd} 17.5n {vdd} 17.6n {0} 18.7n {0} 18.8n {vdd} 19.5n {vdd} 19.6n {0} 20.7n {0} 20.8n {vdd} 21.5n {vdd} 21.6n {0} 22.7n {0} 22.8n {vdd} 23.5n {vdd} 23.6n {0} 24.7n {0} 24.8n {vdd} 25.5n {vdd} 25.6n {0} 26.7n {0} 26.8n {vdd} 27.5n {vdd} 27.6n {0} 28.7n {0} 28.8n {vdd} 29.5n {vdd} 29.6n {0} 30.7n {0} 30.8n {vdd} 31.5n {vdd} 31.6n {0} 32.7n {0} 32.8n {vdd} 33.5n {vdd} 33.6n {0})
xb0 a0s vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xb1 a1s vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xb2 a2s vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
xb3 a3s vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
xbw wlens vss vss vdd vdd wlen sky130_fd_sc_hd__buf_2
xbr rwlens vss vss vdd vdd rwlen sky130_fd_sc_hd__buf_2
xdut vdd vss a0 a1 a2 a3 wlen rwlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl nutick_rowdec
* wordline loads
xwl0_c0 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c0.q)=0 v(xwl0_c0.qb)={vdd}
xwl0_c1 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c1.q)={vdd} v(xwl0_c1.qb)=0
xwl0_c2 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c2.q)=0 v(xwl0_c2.qb)={vdd}
xwl0_c3 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c3.q)={vdd} v(xwl0_c3.qb)=0
xwl0_c4 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c4.q)=0 v(xwl0_c4.qb)={vdd}
xwl0_c5 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c5.q)={vdd} v(xwl0_c5.qb)=0
xwl0_c6 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c6.q)=0 v(xwl0_c6.qb)={vdd}
xwl0_c7 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c7.q)={vdd} v(xwl0_c7.qb)=0
xwl0_c8 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c8.q)=0 v(xwl0_c8.qb)={vdd}
xwl0_c9 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c9.q)={vdd} v(xwl0_c9.qb)=0
xwl0_c10 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c10.q)=0 v(xwl0_c10.qb)={vdd}
xwl0_c11 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c11.q)={vdd} v(xwl0_c11.qb)=0
xwl0_c12 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c12.q)=0 v(xwl0_c12.qb)={vdd}
xwl0_c13 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c13.q)={vdd} v(xwl0_c13.qb)=0
xwl0_c14 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c14.q)=0 v(xwl0_c14.qb)={vdd}
xwl0_c15 vdd vss vdd vdd wl0 nutick_bitcell
.nodeset v(xwl0_c15.q)={vdd} v(xwl0_c15.qb)=0
cw_wl0 wl0 0 8f
xwl1_c0 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c0.q)=0 v(xwl1_c0.qb)={vdd}
xwl1_c1 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c1.q)={vdd} v(xwl1_c1.qb)=0
xwl1_c2 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c2.q)=0 v(xwl1_c2.qb)={vdd}
xwl1_c3 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c3.q)={vdd} v(xwl1_c3.qb)=0
xwl1_c4 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c4.q)=0 v(xwl1_c4.qb)={vdd}
xwl1_c5 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c5.q)={vdd} v(xwl1_c5.qb)=0
xwl1_c6 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c6.q)=0 v(xwl1_c6.qb)={vdd}
xwl1_c7 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c7.q)={vdd} v(xwl1_c7.qb)=0
xwl1_c8 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c8.q)=0 v(xwl1_c8.qb)={vdd}
xwl1_c9 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c9.q)={vdd} v(xwl1_c9.qb)=0
xwl1_c10 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c10.q)=0 v(xwl1_c10.qb)={vdd}
xwl1_c11 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c11.q)={vdd} v(xwl1_c11.qb)=0
xwl1_c12 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c12.q)=0 v(xwl1_c12.qb)={vdd}
xwl1_c13 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c13.q)={vdd} v(xwl1_c13.qb)=0
xwl1_c14 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c14.q)=0 v(xwl1_c14.qb)={vdd}
xwl1_c15 vdd vss vdd vdd wl1 nutick_bitcell
.nodeset v(xwl1_c15.q)={vdd} v(xwl1_c15.qb)=0
cw_wl1 wl1 0 8f
xwl2_c0 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c0.q)=0 v(xwl2_c0.qb)={vdd}
xwl2_c1 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c1.q)={vdd} v(xwl2_c1.qb)=0
xwl2_c2 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c2.q)=0 v(xwl2_c2.qb)={vdd}
xwl2_c3 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c3.q)={vdd} v(xwl2_c3.qb)=0
xwl2_c4 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c4.q)=0 v(xwl2_c4.qb)={vdd}
xwl2_c5 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c5.q)={vdd} v(xwl2_c5.qb)=0
xwl2_c6 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c6.q)=0 v(xwl2_c6.qb)={vdd}
xwl2_c7 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c7.q)={vdd} v(xwl2_c7.qb)=0
xwl2_c8 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c8.q)=0 v(xwl2_c8.qb)={vdd}
xwl2_c9 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c9.q)={vdd} v(xwl2_c9.qb)=0
xwl2_c10 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c10.q)=0 v(xwl2_c10.qb)={vdd}
xwl2_c11 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c11.q)={vdd} v(xwl2_c11.qb)=0
xwl2_c12 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c12.q)=0 v(xwl2_c12.qb)={vdd}
xwl2_c13 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c13.q)={vdd} v(xwl2_c13.qb)=0
xwl2_c14 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c14.q)=0 v(xwl2_c14.qb)={vdd}
xwl2_c15 vdd vss vdd vdd wl2 nutick_bitcell
.nodeset v(xwl2_c15.q)={vdd} v(xwl2_c15.qb)=0
cw_wl2 wl2 0 8f
xwl3_c0 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c0.q)=0 v(xwl3_c0.qb)={vdd}
xwl3_c1 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c1.q)={vdd} v(xwl3_c1.qb)=0
xwl3_c2 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c2.q)=0 v(xwl3_c2.qb)={vdd}
xwl3_c3 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c3.q)={vdd} v(xwl3_c3.qb)=0
xwl3_c4 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c4.q)=0 v(xwl3_c4.qb)={vdd}
xwl3_c5 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c5.q)={vdd} v(xwl3_c5.qb)=0
xwl3_c6 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c6.q)=0 v(xwl3_c6.qb)={vdd}
xwl3_c7 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c7.q)={vdd} v(xwl3_c7.qb)=0
xwl3_c8 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c8.q)=0 v(xwl3_c8.qb)={vdd}
xwl3_c9 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c9.q)={vdd} v(xwl3_c9.qb)=0
xwl3_c10 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c10.q)=0 v(xwl3_c10.qb)={vdd}
xwl3_c11 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c11.q)={vdd} v(xwl3_c11.qb)=0
xwl3_c12 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c12.q)=0 v(xwl3_c12.qb)={vdd}
xwl3_c13 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c13.q)={vdd} v(xwl3_c13.qb)=0
xwl3_c14 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c14.q)=0 v(xwl3_c14.qb)={vdd}
xwl3_c15 vdd vss vdd vdd wl3 nutick_bitcell
.nodeset v(xwl3_c15.q)={vdd} v(xwl3_c15.qb)=0
cw_wl3 wl3 0 8f
xwl4_c0 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c0.q)=0 v(xwl4_c0.qb)={vdd}
xwl4_c1 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c1.q)={vdd} v(xwl4_c1.qb)=0
xwl4_c2 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c2.q)=0 v(xwl4_c2.qb)={vdd}
xwl4_c3 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c3.q)={vdd} v(xwl4_c3.qb)=0
xwl4_c4 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c4.q)=0 v(xwl4_c4.qb)={vdd}
xwl4_c5 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c5.q)={vdd} v(xwl4_c5.qb)=0
xwl4_c6 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c6.q)=0 v(xwl4_c6.qb)={vdd}
xwl4_c7 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c7.q)={vdd} v(xwl4_c7.qb)=0
xwl4_c8 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c8.q)=0 v(xwl4_c8.qb)={vdd}
xwl4_c9 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c9.q)={vdd} v(xwl4_c9.qb)=0
xwl4_c10 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c10.q)=0 v(xwl4_c10.qb)={vdd}
xwl4_c11 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c11.q)={vdd} v(xwl4_c11.qb)=0
xwl4_c12 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c12.q)=0 v(xwl4_c12.qb)={vdd}
xwl4_c13 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c13.q)={vdd} v(xwl4_c13.qb)=0
xwl4_c14 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c14.q)=0 v(xwl4_c14.qb)={vdd}
xwl4_c15 vdd vss vdd vdd wl4 nutick_bitcell
.nodeset v(xwl4_c15.q)={vdd} v(xwl4_c15.qb)=0
cw_wl4 wl4 0 8f
xwl5_c0 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c0.q)=0 v(xwl5_c0.qb)={vdd}
xwl5_c1 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c1.q)={vdd} v(xwl5_c1.qb)=0
xwl5_c2 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c2.q)=0 v(xwl5_c2.qb)={vdd}
xwl5_c3 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c3.q)={vdd} v(xwl5_c3.qb)=0
xwl5_c4 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c4.q)=0 v(xwl5_c4.qb)={vdd}
xwl5_c5 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c5.q)={vdd} v(xwl5_c5.qb)=0
xwl5_c6 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c6.q)=0 v(xwl5_c6.qb)={vdd}
xwl5_c7 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c7.q)={vdd} v(xwl5_c7.qb)=0
xwl5_c8 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c8.q)=0 v(xwl5_c8.qb)={vdd}
xwl5_c9 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c9.q)={vdd} v(xwl5_c9.qb)=0
xwl5_c10 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c10.q)=0 v(xwl5_c10.qb)={vdd}
xwl5_c11 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c11.q)={vdd} v(xwl5_c11.qb)=0
xwl5_c12 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c12.q)=0 v(xwl5_c12.qb)={vdd}
xwl5_c13 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c13.q)={vdd} v(xwl5_c13.qb)=0
xwl5_c14 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c14.q)=0 v(xwl5_c14.qb)={vdd}
xwl5_c15 vdd vss vdd vdd wl5 nutick_bitcell
.nodeset v(xwl5_c15.q)={vdd} v(xwl5_c15.qb)=0
cw_wl5 wl5 0 8f
xwl6_c0 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c0.q)=0 v(xwl6_c0.qb)={vdd}
xwl6_c1 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c1.q)={vdd} v(xwl6_c1.qb)=0
xwl6_c2 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c2.q)=0 v(xwl6_c2.qb)={vdd}
xwl6_c3 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c3.q)={vdd} v(xwl6_c3.qb)=0
xwl6_c4 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c4.q)=0 v(xwl6_c4.qb)={vdd}
xwl6_c5 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c5.q)={vdd} v(xwl6_c5.qb)=0
xwl6_c6 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c6.q)=0 v(xwl6_c6.qb)={vdd}
xwl6_c7 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c7.q)={vdd} v(xwl6_c7.qb)=0
xwl6_c8 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c8.q)=0 v(xwl6_c8.qb)={vdd}
xwl6_c9 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c9.q)={vdd} v(xwl6_c9.qb)=0
xwl6_c10 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c10.q)=0 v(xwl6_c10.qb)={vdd}
xwl6_c11 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c11.q)={vdd} v(xwl6_c11.qb)=0
xwl6_c12 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c12.q)=0 v(xwl6_c12.qb)={vdd}
xwl6_c13 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c13.q)={vdd} v(xwl6_c13.qb)=0
xwl6_c14 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c14.q)=0 v(xwl6_c14.qb)={vdd}
xwl6_c15 vdd vss vdd vdd wl6 nutick_bitcell
.nodeset v(xwl6_c15.q)={vdd} v(xwl6_c15.qb)=0
cw_wl6 wl6 0 8f
xwl7_c0 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c0.q)=0 v(xwl7_c0.qb)={vdd}
xwl7_c1 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c1.q)={vdd} v(xwl7_c1.qb)=0
xwl7_c2 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c2.q)=0 v(xwl7_c2.qb)={vdd}
xwl7_c3 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c3.q)={vdd} v(xwl7_c3.qb)=0
xwl7_c4 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c4.q)=0 v(xwl7_c4.qb)={vdd}
xwl7_c5 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c5.q)={vdd} v(xwl7_c5.qb)=0
xwl7_c6 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c6.q)=0 v(xwl7_c6.qb)={vdd}
xwl7_c7 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c7.q)={vdd} v(xwl7_c7.qb)=0
xwl7_c8 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c8.q)=0 v(xwl7_c8.qb)={vdd}
xwl7_c9 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c9.q)={vdd} v(xwl7_c9.qb)=0
xwl7_c10 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c10.q)=0 v(xwl7_c10.qb)={vdd}
xwl7_c11 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c11.q)={vdd} v(xwl7_c11.qb)=0
xwl7_c12 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c12.q)=0 v(xwl7_c12.qb)={vdd}
xwl7_c13 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c13.q)={vdd} v(xwl7_c13.qb)=0
xwl7_c14 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c14.q)=0 v(xwl7_c14.qb)={vdd}
xwl7_c15 vdd vss vdd vdd wl7 nutick_bitcell
.nodeset v(xwl7_c15.q)={vdd} v(xwl7_c15.qb)=0
cw_wl7 wl7 0 8f
xwl8_c0 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c0.q)=0 v(xwl8_c0.qb)={vdd}
xwl8_c1 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c1.q)={vdd} v(xwl8_c1.qb)=0
xwl8_c2 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c2.q)=0 v(xwl8_c2.qb)={vdd}
xwl8_c3 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c3.q)={vdd} v(xwl8_c3.qb)=0
xwl8_c4 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c4.q)=0 v(xwl8_c4.qb)={vdd}
xwl8_c5 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c5.q)={vdd} v(xwl8_c5.qb)=0
xwl8_c6 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c6.q)=0 v(xwl8_c6.qb)={vdd}
xwl8_c7 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c7.q)={vdd} v(xwl8_c7.qb)=0
xwl8_c8 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c8.q)=0 v(xwl8_c8.qb)={vdd}
xwl8_c9 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c9.q)={vdd} v(xwl8_c9.qb)=0
xwl8_c10 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c10.q)=0 v(xwl8_c10.qb)={vdd}
xwl8_c11 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c11.q)={vdd} v(xwl8_c11.qb)=0
xwl8_c12 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c12.q)=0 v(xwl8_c12.qb)={vdd}
xwl8_c13 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c13.q)={vdd} v(xwl8_c13.qb)=0
xwl8_c14 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c14.q)=0 v(xwl8_c14.qb)={vdd}
xwl8_c15 vdd vss vdd vdd wl8 nutick_bitcell
.nodeset v(xwl8_c15.q)={vdd} v(xwl8_c15.qb)=0
cw_wl8 wl8 0 8f
xwl9_c0 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c0.q)=0 v(xwl9_c0.qb)={vdd}
xwl9_c1 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c1.q)={vdd} v(xwl9_c1.qb)=0
xwl9_c2 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c2.q)=0 v(xwl9_c2.qb)={vdd}
xwl9_c3 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c3.q)={vdd} v(xwl9_c3.qb)=0
xwl9_c4 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c4.q)=0 v(xwl9_c4.qb)={vdd}
xwl9_c5 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c5.q)={vdd} v(xwl9_c5.qb)=0
xwl9_c6 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c6.q)=0 v(xwl9_c6.qb)={vdd}
xwl9_c7 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c7.q)={vdd} v(xwl9_c7.qb)=0
xwl9_c8 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c8.q)=0 v(xwl9_c8.qb)={vdd}
xwl9_c9 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c9.q)={vdd} v(xwl9_c9.qb)=0
xwl9_c10 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c10.q)=0 v(xwl9_c10.qb)={vdd}
xwl9_c11 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c11.q)={vdd} v(xwl9_c11.qb)=0
xwl9_c12 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c12.q)=0 v(xwl9_c12.qb)={vdd}
xwl9_c13 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c13.q)={vdd} v(xwl9_c13.qb)=0
xwl9_c14 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c14.q)=0 v(xwl9_c14.qb)={vdd}
xwl9_c15 vdd vss vdd vdd wl9 nutick_bitcell
.nodeset v(xwl9_c15.q)={vdd} v(xwl9_c15.qb)=0
cw_wl9 wl9 0 8f
xwl10_c0 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c0.q)=0 v(xwl10_c0.qb)={vdd}
xwl10_c1 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c1.q)={vdd} v(xwl10_c1.qb)=0
xwl10_c2 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c2.q)=0 v(xwl10_c2.qb)={vdd}
xwl10_c3 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c3.q)={vdd} v(xwl10_c3.qb)=0
xwl10_c4 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c4.q)=0 v(xwl10_c4.qb)={vdd}
xwl10_c5 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c5.q)={vdd} v(xwl10_c5.qb)=0
xwl10_c6 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c6.q)=0 v(xwl10_c6.qb)={vdd}
xwl10_c7 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c7.q)={vdd} v(xwl10_c7.qb)=0
xwl10_c8 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c8.q)=0 v(xwl10_c8.qb)={vdd}
xwl10_c9 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c9.q)={vdd} v(xwl10_c9.qb)=0
xwl10_c10 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c10.q)=0 v(xwl10_c10.qb)={vdd}
xwl10_c11 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c11.q)={vdd} v(xwl10_c11.qb)=0
xwl10_c12 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c12.q)=0 v(xwl10_c12.qb)={vdd}
xwl10_c13 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c13.q)={vdd} v(xwl10_c13.qb)=0
xwl10_c14 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c14.q)=0 v(xwl10_c14.qb)={vdd}
xwl10_c15 vdd vss vdd vdd wl10 nutick_bitcell
.nodeset v(xwl10_c15.q)={vdd} v(xwl10_c15.qb)=0
cw_wl10 wl10 0 8f
xwl11_c0 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c0.q)=0 v(xwl11_c0.qb)={vdd}
xwl11_c1 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c1.q)={vdd} v(xwl11_c1.qb)=0
xwl11_c2 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c2.q)=0 v(xwl11_c2.qb)={vdd}
xwl11_c3 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c3.q)={vdd} v(xwl11_c3.qb)=0
xwl11_c4 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c4.q)=0 v(xwl11_c4.qb)={vdd}
xwl11_c5 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c5.q)={vdd} v(xwl11_c5.qb)=0
xwl11_c6 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c6.q)=0 v(xwl11_c6.qb)={vdd}
xwl11_c7 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c7.q)={vdd} v(xwl11_c7.qb)=0
xwl11_c8 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c8.q)=0 v(xwl11_c8.qb)={vdd}
xwl11_c9 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c9.q)={vdd} v(xwl11_c9.qb)=0
xwl11_c10 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c10.q)=0 v(xwl11_c10.qb)={vdd}
xwl11_c11 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c11.q)={vdd} v(xwl11_c11.qb)=0
xwl11_c12 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c12.q)=0 v(xwl11_c12.qb)={vdd}
xwl11_c13 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c13.q)={vdd} v(xwl11_c13.qb)=0
xwl11_c14 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c14.q)=0 v(xwl11_c14.qb)={vdd}
xwl11_c15 vdd vss vdd vdd wl11 nutick_bitcell
.nodeset v(xwl11_c15.q)={vdd} v(xwl11_c15.qb)=0
cw_wl11 wl11 0 8f
xwl12_c0 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c0.q)=0 v(xwl12_c0.qb)={vdd}
xwl12_c1 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c1.q)={vdd} v(xwl12_c1.qb)=0
xwl12_c2 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c2.q)=0 v(xwl12_c2.qb)={vdd}
xwl12_c3 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c3.q)={vdd} v(xwl12_c3.qb)=0
xwl12_c4 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c4.q)=0 v(xwl12_c4.qb)={vdd}
xwl12_c5 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c5.q)={vdd} v(xwl12_c5.qb)=0
xwl12_c6 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c6.q)=0 v(xwl12_c6.qb)={vdd}
xwl12_c7 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c7.q)={vdd} v(xwl12_c7.qb)=0
xwl12_c8 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c8.q)=0 v(xwl12_c8.qb)={vdd}
xwl12_c9 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c9.q)={vdd} v(xwl12_c9.qb)=0
xwl12_c10 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c10.q)=0 v(xwl12_c10.qb)={vdd}
xwl12_c11 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c11.q)={vdd} v(xwl12_c11.qb)=0
xwl12_c12 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c12.q)=0 v(xwl12_c12.qb)={vdd}
xwl12_c13 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c13.q)={vdd} v(xwl12_c13.qb)=0
xwl12_c14 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c14.q)=0 v(xwl12_c14.qb)={vdd}
xwl12_c15 vdd vss vdd vdd wl12 nutick_bitcell
.nodeset v(xwl12_c15.q)={vdd} v(xwl12_c15.qb)=0
cw_wl12 wl12 0 8f
xwl13_c0 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c0.q)=0 v(xwl13_c0.qb)={vdd}
xwl13_c1 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c1.q)={vdd} v(xwl13_c1.qb)=0
xwl13_c2 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c2.q)=0 v(xwl13_c2.qb)={vdd}
xwl13_c3 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c3.q)={vdd} v(xwl13_c3.qb)=0
xwl13_c4 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c4.q)=0 v(xwl13_c4.qb)={vdd}
xwl13_c5 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c5.q)={vdd} v(xwl13_c5.qb)=0
xwl13_c6 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c6.q)=0 v(xwl13_c6.qb)={vdd}
xwl13_c7 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c7.q)={vdd} v(xwl13_c7.qb)=0
xwl13_c8 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c8.q)=0 v(xwl13_c8.qb)={vdd}
xwl13_c9 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c9.q)={vdd} v(xwl13_c9.qb)=0
xwl13_c10 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c10.q)=0 v(xwl13_c10.qb)={vdd}
xwl13_c11 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c11.q)={vdd} v(xwl13_c11.qb)=0
xwl13_c12 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c12.q)=0 v(xwl13_c12.qb)={vdd}
xwl13_c13 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c13.q)={vdd} v(xwl13_c13.qb)=0
xwl13_c14 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c14.q)=0 v(xwl13_c14.qb)={vdd}
xwl13_c15 vdd vss vdd vdd wl13 nutick_bitcell
.nodeset v(xwl13_c15.q)={vdd} v(xwl13_c15.qb)=0
cw_wl13 wl13 0 8f
xwl14_c0 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c0.q)=0 v(xwl14_c0.qb)={vdd}
xwl14_c1 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c1.q)={vdd} v(xwl14_c1.qb)=0
xwl14_c2 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c2.q)=0 v(xwl14_c2.qb)={vdd}
xwl14_c3 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c3.q)={vdd} v(xwl14_c3.qb)=0
xwl14_c4 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c4.q)=0 v(xwl14_c4.qb)={vdd}
xwl14_c5 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c5.q)={vdd} v(xwl14_c5.qb)=0
xwl14_c6 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c6.q)=0 v(xwl14_c6.qb)={vdd}
xwl14_c7 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c7.q)={vdd} v(xwl14_c7.qb)=0
xwl14_c8 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c8.q)=0 v(xwl14_c8.qb)={vdd}
xwl14_c9 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c9.q)={vdd} v(xwl14_c9.qb)=0
xwl14_c10 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c10.q)=0 v(xwl14_c10.qb)={vdd}
xwl14_c11 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c11.q)={vdd} v(xwl14_c11.qb)=0
xwl14_c12 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c12.q)=0 v(xwl14_c12.qb)={vdd}
xwl14_c13 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c13.q)={vdd} v(xwl14_c13.qb)=0
xwl14_c14 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c14.q)=0 v(xwl14_c14.qb)={vdd}
xwl14_c15 vdd vss vdd vdd wl14 nutick_bitcell
.nodeset v(xwl14_c15.q)={vdd} v(xwl14_c15.qb)=0
cw_wl14 wl14 0 8f
xwl15_c0 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c0.q)=0 v(xwl15_c0.qb)={vdd}
xwl15_c1 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c1.q)={vdd} v(xwl15_c1.qb)=0
xwl15_c2 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c2.q)=0 v(xwl15_c2.qb)={vdd}
xwl15_c3 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c3.q)={vdd} v(xwl15_c3.qb)=0
xwl15_c4 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c4.q)=0 v(xwl15_c4.qb)={vdd}
xwl15_c5 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c5.q)={vdd} v(xwl15_c5.qb)=0
xwl15_c6 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c6.q)=0 v(xwl15_c6.qb)={vdd}
xwl15_c7 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c7.q)={vdd} v(xwl15_c7.qb)=0
xwl15_c8 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c8.q)=0 v(xwl15_c8.qb)={vdd}
xwl15_c9 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c9.q)={vdd} v(xwl15_c9.qb)=0
xwl15_c10 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c10.q)=0 v(xwl15_c10.qb)={vdd}
xwl15_c11 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c11.q)={vdd} v(xwl15_c11.qb)=0
xwl15_c12 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c12.q)=0 v(xwl15_c12.qb)={vdd}
xwl15_c13 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c13.q)={vdd} v(xwl15_c13.qb)=0
xwl15_c14 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c14.q)=0 v(xwl15_c14.qb)={vdd}
xwl15_c15 vdd vss vdd vdd wl15 nutick_bitcell
.nodeset v(xwl15_c15.q)={vdd} v(xwl15_c15.qb)=0
cw_wl15 wl15 0 8f
xrwl_c0 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c0.q)=0 v(xrwl_c0.qb)={vdd}
xrwl_c1 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c1.q)={vdd} v(xrwl_c1.qb)=0
xrwl_c2 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c2.q)=0 v(xrwl_c2.qb)={vdd}
xrwl_c3 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c3.q)={vdd} v(xrwl_c3.qb)=0
xrwl_c4 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c4.q)=0 v(xrwl_c4.qb)={vdd}
xrwl_c5 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c5.q)={vdd} v(xrwl_c5.qb)=0
xrwl_c6 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c6.q)=0 v(xrwl_c6.qb)={vdd}
xrwl_c7 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c7.q)={vdd} v(xrwl_c7.qb)=0
xrwl_c8 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c8.q)=0 v(xrwl_c8.qb)={vdd}
xrwl_c9 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c9.q)={vdd} v(xrwl_c9.qb)=0
xrwl_c10 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c10.q)=0 v(xrwl_c10.qb)={vdd}
xrwl_c11 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c11.q)={vdd} v(xrwl_c11.qb)=0
xrwl_c12 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c12.q)=0 v(xrwl_c12.qb)={vdd}
xrwl_c13 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c13.q)={vdd} v(xrwl_c13.qb)=0
xrwl_c14 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c14.q)=0 v(xrwl_c14.qb)={vdd}
xrwl_c15 vdd vss vdd vdd rwl nutick_bitcell
.nodeset v(xrwl_c15.q)={vdd} v(xrwl_c15.qb)=0
cw_rwl rwl 0 8f
.save v(vdd) v(wlen) v(rwlen) v(a0) v(a1) v(a2) v(a3) v(rwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
set num_threads=1
tran 5p 37n
linearize
let vh = v(vdd)[0]/2
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
set vhs = "$&vh"
set v10s = "$&v10"
set v90s = "$&v90"
let wl_rise = 0
let wl_fall = 0
let d_on = 0
let d_off = 0
let rd_on = 0
let adv_min = 1
let adv_max = -1
let wrong = 0
let missed = 0
let unsel = 0
let k = 0
while k < 18
  let t0 = k*2n
  let i1 = floor((t0 + 0.6n)/5p)
  let i2 = floor((t0 + 1.98n)/5p)
  let addr = k - 16*floor(k/16)
  let wlon = 1
  if k = 16
    let wlon = 0
  end
  let rwlon = 1
  if k = 17
    let rwlon = 0
  end
  let j = 0
  while j < 16
    set js = "$&j"
    let mx = vecmax(v(wl$js)[i1,i2])
    if j = addr & wlon = 1
      if mx < vh
        let missed = missed + 1
      end
    else
      if mx > vh
        let wrong = wrong + 1
      end
      if mx > unsel
        let unsel = mx
      end
    end
    let j = j + 1
  end
  let mx = vecmax(v(rwl)[i1,i2])
  if rwlon = 1
    if mx < vh
      let missed = missed + 1
    end
  else
    if mx > vh
      let wrong = wrong + 1
    end
    if mx > unsel
      let unsel = mx
    end
  end
  set ts = "$&t0"
  if wlon = 1
    set js = "$&addr"
    meas tran m_r trig v(wl$js) val=$v10s rise=1 td=$ts targ v(wl$js) val=$v90s rise=1 td=$ts
    meas tran m_f trig v(wl$js) val=$v90s fall=1 td=$ts targ v(wl$js) val=$v10s fall=1 td=$ts
    meas tran m_d trig v(wlen) val=$vhs rise=1 td=$ts targ v(wl$js) val=$vhs rise=1 td=$ts
    meas tran m_o trig v(wlen) val=$vhs fall=1 td=$ts targ v(wl$js) val=$vhs fall=1 td=$ts
    let wl_rise = max(wl_rise, m_r)
    let wl_fall = max(wl_fall, m_f)
    let d_on = max(d_on, m_d)
    let d_off = max(d_off, m_o)
  end
  if rwlon = 1
    meas tran m_rd trig v(rwlen) val=$vhs rise=1 td=$ts targ v(rwl) val=$vhs rise=1 td=$ts
    let rd_on = max(rd_on, m_rd)
    if wlon = 1
      let adv_min = min(adv_min, m_d - m_rd)
      let adv_max = max(adv_max, m_d - m_rd)
    end
  end
  let k = k + 1
end
let wl_rise_ps = wl_rise*1e12
let wl_fall_ps = wl_fall*1e12
let wlen_to_wl_ps = d_on*1e12
let wlen_to_wl_off_ps = d_off*1e12
let rwlen_to_rwl_ps = rd_on*1e12
let rwl_advance_min_ps = adv_min*1e12
let rwl_advance_max_ps = adv_max*1e12
let wrong_rows = wrong
let missed_rows = missed
let unselected_max_mv = unsel*1000
echo wl_rise_ps = $&wl_rise_ps
echo wl_fall_ps = $&wl_fall_ps
echo wlen_to_wl_ps = $&wlen_to_wl_ps
echo wlen_to_wl_off_ps = $&wlen_to_wl_off_ps
echo rwlen_to_rwl_ps = $&rwlen_to_rwl_ps
echo rwl_advance_min_ps = $&rwl_advance_min_ps
echo rwl_advance_max_ps = $&rwl_advance_max_ps
echo wrong_rows = $&wrong_rows
echo missed_rows = $&missed_rows
echo unselected_max_mv = $&unselected_max_mv
.endc
.end
