# Nutick: build, main job and tests.
#   make             builds everything that is built from source (the d_cosim programs)
#   make march       the main job: the whole macro's march at the typical corner (signoff sim)
#   make test        the tests: build, the project's own tests, `signoff run` on each configuration
#                    in signoff/ (only SIGNOFF PASS is signed off), then the list of open items
#   make cosim       compiles the d_cosim tops for ngspice (Icarus, loaded through ivlng)
#   make logic-test  Icarus self-check of nutick_cal and the testers on a behavioural core
#   make cosim-smoke runs tests/cases/cosim_smoke.sp in ngspice against build/cosim/
#   make cal-logic   the cal_logic bench by hand: failures and reset_unknowns (Icarus)
#   make cal-flow    the cal_flow bench by hand: the stock flow in build/flow, slack and violations
#                    (NUM_CORES=2 make cal-flow to spare a shared machine)
#   make split-plot  the model_fit bench at the five corners (two at a time), then the datasheet
#                    figure docs/split_vs_code.png from their model_fit.json (needs matplotlib)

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

.PHONY: all march test unit signoff cosim logic-test cosim-smoke cal-logic cal-flow split-plot clean

all: cosim

march: cosim
	signoff sim signoff/nutick.toml march --corner tt

# The project's own tests: measurement scripts, the logic self-check, the d_cosim harness.
unit: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test
	$(MAKE) cosim-smoke

# Every configuration in signoff/ (the *.limits.toml files are included by them, not run alone).
# The list of open items is printed whatever the verdict; the verdict's exit status is kept.
signoff: cosim
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

test: unit signoff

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

SPLIT_OUT := $(BUILD)/signoff/model_fit_corners
# The figure is drawn from whatever corners ran; a missed row or a failed run keeps its exit status.
split-plot:
	@status=0; signoff sim signoff/nutick.toml model_fit --corner tt,ss_cold,ff_hot,sf_hot,fs_cold \
	  -j 2 --out $(SPLIT_OUT) || status=1; \
	$(PYTHON) model/plot_split.py $(SPLIT_OUT)/spec/model_fit/*/model_fit.json \
	  -o docs/split_vs_code.png || status=1; exit $$status

clean:
	rm -rf $(BUILD)
