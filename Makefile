# Nutick: build, main job and tests.
#   make             builds everything that is built from source (the d_cosim programs)
#   make march       the main job: the whole macro's march at the typical corner (signoff sim)
#   make test        the tests: build, the project's own tests, `signoff run` on each configuration
#                    in signoff/ (only SIGNOFF PASS is signed off), then the list of open items
#   make layout      draws the replica column (layout/nutick_replica.tcl, Magic) into build/layout/
#   make cosim       compiles the d_cosim tops for ngspice (Icarus, loaded through ivlng)
#   make logic-test  Icarus self-check of nutick_cal and the testers on a behavioural core
#   make cosim-smoke runs tests/cases/cosim_smoke.sp in ngspice against build/cosim/
#   make cal-logic   the cal_logic bench by hand: failures and reset_unknowns (Icarus)
#   make cal-flow    the cal_flow bench by hand: the stock flow in build/flow, slack and violations
#                    (NUM_CORES=2 make cal-flow to spare a shared machine)
#   make split-plot  the model_fit bench at the five corners (two at a time), then the datasheet
#                    figure docs/split_vs_code.png from their model_fit.json (needs matplotlib)
#   make march-mismatch  the march on fixed mismatch samples: MM_SAMPLES (3) samples from seed
#                    MM_SEED (1) at each of MM_CORNERS (tt,ss_cold), MM_JOBS (3) at a time, then
#                    model_fit at the same corners; prints each run's figures and the model's
#                    first clean code on a -3 sigma cell with the worst of 16 offsets
#   make weak        the weak-column case, a planted test fault: its core and offset deck in
#                    build/weak/ (tools/gen_weak.py) and its tester in build/cosim/nutick_weak.vvp
#   make weak-column the weak_column bench at tt (signoff sim)
#   make energy-split the energy_split bench at tt: each block's energy per read
#   make crossings   outside CI, once: each block's shortest bench (snm, sa_offset without mismatch,
#                    rowdec_check, replica_codes) and split_sweep at the crossings of
#                    benches/crossings.corners.toml
#                    (two at a time), through the scratch configuration build/crossings.toml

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

.PHONY: all march test unit signoff cosim layout weak weak-column logic-test cosim-smoke cal-logic cal-flow \
        split-plot march-mismatch energy-split crossings clean

all: cosim weak layout

march: cosim
	signoff sim signoff/nutick.toml march --corner tt

# The project's own tests: measurement scripts, the logic self-check, the d_cosim harness.
unit: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test
	$(MAKE) cosim-smoke

# Every configuration in signoff/ (the *.limits.toml files are included by them, not run alone),
# side by side, each run's output printed whole when it ends. The list of open items is printed
# whatever the verdicts; a failed verdict keeps its exit status.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := $(CONFIGS:signoff/%.toml=signoff-%)
signoff: cosim weak layout
	@status=0; $(MAKE) -j$(words $(RUNS)) --output-sync=target $(RUNS) || status=1; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

# The drawn replica column's configuration runs on two cores, beside the macro's on all of them.
SIGNOFF_JOBS_replica := -j 2
signoff-%:
	signoff run $(SIGNOFF_JOBS_$*) signoff/$*.toml

# The project's own tests (one core, about 1.5 minutes) run beside signoff's runs, which wait on
# nothing of theirs; each target's output is printed whole when it ends. Any failing fails.
test: cosim weak layout
	@status=0; $(MAKE) -j$$(( $(words $(RUNS)) + 1 )) --output-sync=target unit $(RUNS) || status=1; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

# The replica column's layout: Magic runs the script in build/layout, which writes the GDS and the
# flattened top cell's extraction (capacitance); tools/merge_parallel.py writes that netlist's
# parallel fingers as one instance each (nutick_replica.spice, the netlist that signoff/*.toml give
# as extracted). Nothing drawn is committed. A script error or a missing file fails.
LAYOUT := $(BUILD)/layout
layout: $(LAYOUT)/nutick_replica.spice

$(LAYOUT)/nutick_replica.spice: layout/nutick_replica.tcl tools/merge_parallel.py
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/nutick_replica.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -q '^nutick_replica: drawn' $(LAYOUT)/magic.log || { cat $(LAYOUT)/magic.log; exit 1; }
	test -s $(LAYOUT)/nutick_replica.gds
	$(PYTHON) tools/merge_parallel.py $(LAYOUT)/nutick_replica_fingers.spice $@

cosim: $(COSIM)/nutick_march.vvp $(COSIM)/nutick_recal.vvp

# One root module a file: ivlng takes the first top-level module as the d_cosim device.
$(COSIM)/nutick_march.vvp: $(MARCH_SRC) | $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s nutick_march_cosim -o $@ $(MARCH_SRC)

$(COSIM)/nutick_recal.vvp: $(RECAL_SRC) | $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s nutick_recal_cosim -o $@ $(RECAL_SRC)

$(COSIM):
	mkdir -p $@

# The weak-column case (a planted test fault): the core with one column's weak sense amplifier and
# the offset deck of that amplifier, typed from the product files as they stand; the march tester
# built for the rows that the bench marches.
WEAK      := $(BUILD)/weak
WEAK_ROWS  = $(shell $(PYTHON) tools/gen_weak.py --rows)

weak: $(WEAK)/nutick_core_weak.spice $(WEAK)/sa_offset_weak.sp $(COSIM)/nutick_weak.vvp

# one run of the script writes both files
$(WEAK)/nutick_core_weak.spice: tools/gen_weak.py cells/nutick_core.spice benches/sa_offset.sp \
                                tests/cases/nutick_sa_weak.spice
	$(PYTHON) tools/gen_weak.py --out $(WEAK)

$(WEAK)/sa_offset_weak.sp: $(WEAK)/nutick_core_weak.spice
	@test -f $@ || $(PYTHON) tools/gen_weak.py --out $(WEAK)

$(COSIM)/nutick_weak.vvp: $(MARCH_SRC) tools/gen_weak.py | $(COSIM)
	$(IVERILOG) $(IVFLAGS) -s nutick_march_cosim -Pnutick_march_cosim.ROWS=$(WEAK_ROWS) -o $@ $(MARCH_SRC)

weak-column: cosim weak
	signoff sim signoff/nutick.toml weak_column --corner tt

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

# The march on fixed mismatch samples (the kit's statistical models through signoff's samples; the
# sample seeds are MM_SEED x 10000 + 1 .. MM_SAMPLES, and signoff sim takes 2 samples or more).
# Every run and the model are printed, failures too; a run that failed or could not be read keeps
# the exit status.
MM_CORNERS ?= tt,ss_cold
MM_SAMPLES ?= 3
MM_SEED    ?= 1
MM_JOBS    ?= 3
MM_OUT     := $(BUILD)/signoff/march_mismatch
MM_MODEL   := $(BUILD)/signoff/march_mismatch_model
march-mismatch: cosim
	@status=0; signoff sim signoff/nutick.toml march_mm --corner $(MM_CORNERS) --samples $(MM_SAMPLES) \
	  --seed $(MM_SEED) -j $(MM_JOBS) --out $(MM_OUT) || status=1; \
	signoff sim signoff/nutick.toml model_fit --corner $(MM_CORNERS) -j $(MM_JOBS) --out $(MM_MODEL) \
	  || status=1; \
	echo "== march on mismatch samples, seeds $(MM_SEED)0001.. ($(MM_OUT)) =="; \
	$(PYTHON) tools/mm_report.py $(MM_OUT) --model $(MM_MODEL) || status=1; exit $$status
energy-split:
	signoff sim signoff/nutick.toml energy_split --corner tt --out $(BUILD)/signoff/energy_split

# The crossings: a scratch configuration that includes the project's (and so the locked limits, each
# row judged at these corners too) and adds the corners of benches/crossings.corners.toml. Every
# bench runs whatever fails; a missed row or a failed run keeps its exit status.
CROSS_CONFIG  := $(BUILD)/crossings.toml
CROSS_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.corners.toml | paste -sd, -)
crossings:
	mkdir -p $(BUILD)
	{ echo '# Generated by make crossings; not a configuration of the project.'; \
	  echo 'include = "signoff/nutick.toml"'; echo; cat benches/crossings.corners.toml; } > $(CROSS_CONFIG)
	@test -n "$(CROSS_CORNERS)" || { echo "no corner in benches/crossings.corners.toml"; exit 1; }
	@status=0; \
	signoff sim $(CROSS_CONFIG) snm sa_offset rowdec_check replica_codes --corner $(CROSS_CORNERS) --samples 0 \
	  -j 2 --out $(BUILD)/signoff/crossings || status=1; \
	signoff sim $(CROSS_CONFIG) split_sweep --corner $(CROSS_CORNERS) \
	  -j 2 --out $(BUILD)/signoff/crossings_split_sweep || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
