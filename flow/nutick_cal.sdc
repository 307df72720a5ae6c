# nutick_cal: timing constraints for the stock flow and for flow/run_flow.sh's sign-off timing.
# Times in ns, loads in pF (sky130hd Liberty units).
current_design nutick_cal

# CLK: 100 MHz, 50 % duty. The registers that feed the core and the status outputs switch at
# CLK fall; the compare registers capture Q at CLK rise.
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5 % derate on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven by a kit buffer; every output drives a core input register or a host
# register plus the wire across the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# Host request (HCE HWE HA HD): launched by the host's registers at CLK rise, held until the
# rise at which READY is high; it passes through the mux to the core, which captures it at the
# next CLK rise. The host's clock to output plus its wire: 2.0 ns at most, 0.3 ns at least.
set host_in [get_ports {HCE HWE HA[*] HD[*]}]
set_input_delay -max 2.0 -clock CLK $host_in
set_input_delay -min 0.3 -clock CLK $host_in

# Core read data Q: valid at most 5 ns after CLK rise (the specification's access time), compared
# at the next rise. It changes no earlier than 0.5 ns after a rise: the core's input registers,
# decoder, word line and replica detector come before the sense amplifier's latch.
set_input_delay -max 5.0 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 0.5 -clock CLK [get_ports {Q[*]}]

# To the core (CE WE A D RC): captured by the core's input registers at CLK rise. Set-up 0.5 ns
# (the access budget's 0.4 ns of registers, plus margin); hold 0.2 ns.
set to_core [get_ports {CE WE A[*] D[*] RC[*]}]
set_output_delay -max 0.5 -clock CLK $to_core
set_output_delay -min -0.2 -clock CLK $to_core

# Status to the host (READY CAL_FAIL CODE FIRST_CLEAN): sampled by the host's registers at CLK
# rise. The host's set-up plus its wire: 2.0 ns; its hold: 0.2 ns.
set status [get_ports {READY CAL_FAIL CODE[*] FIRST_CLEAN[*]}]
set_output_delay -max 2.0 -clock CLK $status
set_output_delay -min -0.2 -clock CLK $status

# RST_N and RECAL are asynchronous to CLK and enter through synchronisers clocked at CLK fall
# (RST_N also clears the first stage at once). They keep a bound on their wire to the first
# stage, half a period, and no hold check: the synchroniser resolves an edge in any phase.
set async_in [get_ports {RST_N RECAL}]
set_input_delay 0.0 -clock CLK $async_in
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
