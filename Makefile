# Nutick: build and self-check targets of the calibration logic.
#   make cosim       compiles the d_cosim tops for ngspice (Icarus, loaded through ivlng)
#   make logic-test  Icarus self-check of nutick_cal and the testers on a behavioural core
#   make cosim-smoke runs tests/cases/cosim_smoke.sp in ngspice against build/cosim/
#   make cal-logic   the cal_logic bench by hand: failures and reset_unknowns (Icarus)
#   make cal-flow    the cal_flow bench by hand: the stock flow in build/flow, slack and violations
#                    (NUM_CORES=2 make cal-flow to spare a shared machine)

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
PYTHON   ?= python3
IVFLAGS  := -g2012 -Wall -Wno-timescale

BUILD    := build
COSIM    := $(BUILD)/cosim

CAL_SRC   := rtl/nutick_cal.sv rtl/nutick_cal_cosim.sv
MARCH_SRC := $(CAL_SRC) tb/nutick_march_tester.sv tb/nutick_march_cosim.sv
RECAL_SRC := $(CAL_SRC) tb/nutick_recal_tester.sv tb/nutick_recal_cosim.sv

.PHONY: cosim logic-test cosim-smoke cal-logic cal-flow clean

cosim: $(COSIM)/nutick_march.vvp $(COSIM)/nutick_recal.vvp

# One root module a file: ivlng takes the first top-level module as the d_cosim device.
$(COSIM)/nutick_march.vvp: $(MARCH_SRC) | $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s nutick_march_cosim -o $@ $(MARCH_SRC)

$(COSIM)/nutick_recal.vvp: $(RECAL_SRC) | $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s nutick_recal_cosim -o $@ $(RECAL_SRC)

$(COSIM):
	mkdir -p $@

logic-test:
	$(PYTHON) tb/logic_test.py --build $(BUILD)/logic

# Passes only when the deck prints ready_fall_seen = 1 (a d_cosim that failed to load leaves its
# outputs at 0 and fails the deck's checks).
cosim-smoke: cosim
	cd tests/cases && $(NGSPICE) -b cosim_smoke.sp > ../../$(BUILD)/cosim_smoke.log 2>&1
	grep -E '^(ready_fall_seen|ready_rise_ns) = ' $(BUILD)/cosim_smoke.log
	grep -q '^ready_fall_seen = 1$$' $(BUILD)/cosim_smoke.log

cal-logic:
	$(PYTHON) tb/cal_logic.py

cal-flow:
	bash flow/run_flow.sh

clean:
	rm -rf $(BUILD)
