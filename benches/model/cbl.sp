model_fit block bench: capacitance of a data bitline against its voltage
* Part of the model_fit bench; model/model_fit.py writes it into the run's folder with @HEADER@,
* @NETLIST@, @VDD@, @C_BL_WIRE@ (the array's estimated bitline wire load, read from
* cells/nutick_array.spice) and the staircase @STAIRS@ filled in.
*
* One data bitline as in the core: 16 cells with their wordlines low (cell r holds r % 2, as the
* march's rows alternate), the column's precharge, equaliser and write driver off (PCH_N at VDD, WEN
* low), one sense amplifier's input with SAE low, and the wire. BLB is held at VDD. The source VST
* steps BL down from VDD to 0 in equal steps, each held until the line has settled; the charge that
* it delivers through the probe VP, integrated by model/model_fit.py from the written waveform, gives
* Q(V) and C_BL(V) = dQ/dV. Written to cbl.txt (time, V(BL), I(VP)).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vss vss 0 0
VBLB blb 0 {vdd}
VST bls 0 PWL(@STAIRS@)
VP bls blp 0
Xc0 vdd vss blp blb vss nutick_bitcell
Xc1 vdd vss blp blb vss nutick_bitcell
Xc2 vdd vss blp blb vss nutick_bitcell
Xc3 vdd vss blp blb vss nutick_bitcell
Xc4 vdd vss blp blb vss nutick_bitcell
Xc5 vdd vss blp blb vss nutick_bitcell
Xc6 vdd vss blp blb vss nutick_bitcell
Xc7 vdd vss blp blb vss nutick_bitcell
Xc8 vdd vss blp blb vss nutick_bitcell
Xc9 vdd vss blp blb vss nutick_bitcell
Xc10 vdd vss blp blb vss nutick_bitcell
Xc11 vdd vss blp blb vss nutick_bitcell
Xc12 vdd vss blp blb vss nutick_bitcell
Xc13 vdd vss blp blb vss nutick_bitcell
Xc14 vdd vss blp blb vss nutick_bitcell
Xc15 vdd vss blp blb vss nutick_bitcell
Cbl blp vss @C_BL_WIRE@
Xcol vdd vss blp blb vdd vss vss nutick_colio
Xsa vdd vss blp blb vss q nutick_sa
Cq q vss 10f
.ic
+ v(xc0.q)=0 v(xc0.qb)={vdd}
+ v(xc1.q)={vdd} v(xc1.qb)=0
+ v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)=0 v(xc4.qb)={vdd}
+ v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)=0 v(xc6.qb)={vdd}
+ v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)={vdd} v(xc9.qb)=0
+ v(xc10.q)=0 v(xc10.qb)={vdd}
+ v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)=0 v(xc12.qb)={vdd}
+ v(xc13.q)={vdd} v(xc13.qb)=0
+ v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(blp) i(VP)
tran 1p @TSTOP@ 0 2p
wrdata cbl.txt v(blp) i(VP)
.endc
.end
