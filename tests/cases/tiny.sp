* tiny: the reference binary raw file of the raw reader in benches/nutick_meas.py
*
* Writes tiny.raw in the folder it runs in (the tests copy it to a temporary folder): the vector
* names and the layout that ngspice writes for the benches' kind of write line, a node at the top,
* two nodes inside an instance named xdut and the current of a supply source. The tests run it
* each time and keep no raw file; an RC stands in for the core.
Vdd vdd 0 1.8
Rl vdd 0 1k
Vclk clk 0 PULSE(0 1.8 1n 100p 100p 1.9n 4n)
Xdut clk tiny_rc
.subckt tiny_rc c
R1 c sae 1k
C1 sae 0 10f
R2 sae bl0 1k
C2 bl0 0 10f
.ends
.control
set num_threads=1
tran 200p 4n
write tiny.raw v(clk) v(xdut.sae) v(xdut.bl0) i(vdd)
.endc
.end
