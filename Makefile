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
#   make sa-offset-spread  outside CI: the offset row's bench and sa_offset_replica on 120 samples
#                    each (SPREAD_SAMPLES)
#   make sa-offset-edge    outside CI: the offset by bisection with SAE from the replica column and
#                    from the offset bench's buffer, on the same draw (benches/sa_offset_edge.toml)
#   make crossings   outside CI, once: each block's shortest bench (snm, sa_offset without mismatch,
#                    rowdec_check, replica_codes) and split_sweep at the crossings of
#                    benches/crossings.corners.toml (two at a time), through scratch configurations
#                    in build/; replica_codes and split_sweep also on copies of the project with
#                    every wire capacitance low and high at the two passives crossings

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
        split-plot march-mismatch sa-offset-spread sa-offset-edge energy-split crossings clean

all: cosim weak layout

# Every target that simulates the drawn replica column's extraction (signoff/nutick.toml names
# build/layout/nutick_replica.spice as nutick_replica's) depends on layout, and on cosim or weak
# where its deck loads their products, so that each runs from a fresh clone.
march: cosim layout
	signoff sim signoff/nutick.toml march --corner tt

# The project's own tests: measurement scripts, the logic self-check, the d_cosim harness.
unit: cosim
	nice -n 10 $(PYTHON) -m pytest -q tests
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

# The project's own tests (about 5 minutes, some of them on two cores) run beside signoff's runs,
# which wait on nothing of theirs, at a lower priority (nice), so that signoff's simulations, the
# longest path of CI, go first; each target's output is printed whole when it ends. Any failing
# fails.
test: cosim weak layout
	@status=0; $(MAKE) -j$$(( $(words $(RUNS)) + 1 )) --output-sync=target unit $(RUNS) || status=1; \
	echo "== open items (signoff/pending) =="; cat signoff/pending; exit $$status

# The replica column's layout: Magic runs the script in build/layout, which writes the GDS and the
# flattened top cell's extraction (capacitance); tools/merge_parallel.py writes that netlist's
# parallel fingers as one instance each (nutick_replica.spice, the netlist that signoff/*.toml give
# as extracted). Nothing drawn is committed. A script error or a missing file fails.
LAYOUT := $(BUILD)/layout
layout: $(LAYOUT)/nutick_replica.spice

$(LAYOUT)/nutick_replica.spice: layout/nutick_replica.tcl tools/merge_parallel.py tools/net_caps.py
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/nutick_replica.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -q '^nutick_replica: drawn' $(LAYOUT)/magic.log || { cat $(LAYOUT)/magic.log; exit 1; }
	test -s $(LAYOUT)/nutick_replica.gds
	$(PYTHON) tools/merge_parallel.py $(LAYOUT)/nutick_replica_fingers.spice $@
	$(PYTHON) tools/net_caps.py $@ RBL SAE RWL G0 G1 G2 G3
	$(PYTHON) tools/net_caps.py $(LAYOUT)/nutick_replica_rbl_run.spice RBL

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

weak-column: cosim weak layout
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
split-plot: layout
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
march-mismatch: cosim layout
	@status=0; signoff sim signoff/nutick.toml march_mm --corner $(MM_CORNERS) --samples $(MM_SAMPLES) \
	  --seed $(MM_SEED) -j $(MM_JOBS) --out $(MM_OUT) || status=1; \
	signoff sim signoff/nutick.toml model_fit --corner $(MM_CORNERS) -j $(MM_JOBS) --out $(MM_MODEL) \
	  || status=1; \
	echo "== march on mismatch samples, seeds $(MM_SEED)0001.. ($(MM_OUT)) =="; \
	$(PYTHON) tools/mm_report.py $(MM_OUT) --model $(MM_MODEL) || status=1; exit $$status
# The offset on more of the kit's mismatch (outside CI), at tt on SPREAD_SAMPLES samples each:
# the row's bench sa_offset (its first 30 samples are the row's) and sa_offset_replica (the
# amplifier first in its deck, so another draw); signoff prints each sigma against the row's limit.
SPREAD_SAMPLES ?= 120
sa-offset-spread: layout
	mkdir -p $(BUILD)/sa_edge
	$(PYTHON) tools/gen_sa_edge.py $(BUILD)/sa_edge/sa_offset_buffered.sp
	@status=0; \
	signoff sim signoff/nutick.toml sa_offset --corner tt --samples $(SPREAD_SAMPLES) -j 3 \
	  --out $(BUILD)/signoff/sa_offset_spread || status=1; \
	signoff sim benches/sa_offset_edge.toml sa_offset_replica --corner tt --samples $(SPREAD_SAMPLES) \
	  -j 3 --out $(BUILD)/signoff/sa_offset_spread_replica || status=1; exit $$status

# The SAE edge's share in the offset (outside CI): benches/sa_offset_edge.toml, the offset by
# bisection with SAE from the replica column and from sa_offset's buffer, 30 samples each at tt on
# the same draw of the amplifier.
sa-offset-edge: layout
	mkdir -p $(BUILD)/sa_edge
	$(PYTHON) tools/gen_sa_edge.py $(BUILD)/sa_edge/sa_offset_buffered.sp
	signoff sim benches/sa_offset_edge.toml sa_offset_replica sa_offset_buffered --corner tt -j 3 \
	  --out $(BUILD)/signoff/sa_offset_edge

energy-split: layout
	signoff sim signoff/nutick.toml energy_split --corner tt --out $(BUILD)/signoff/energy_split

# The crossings: scratch configurations that include the project's (and so the locked limits, each
# row judged at these corners too) and add the corners of benches/crossings.corners.toml: one on
# signoff/nutick.toml for the macro's benches, one on signoff/replica.toml for replica_codes. Every
# bench runs whatever fails; a missed row or a failed run keeps its exit status.
# The kit's res and cap corners leave Magic's extracted capacitors as they are, so the passives
# crossings also run on copies of the project in build/wires_low and build/wires_high with every
# wire capacitance scaled (tools/scale_caps.py): the drawn column's extraction and the schematics'
# wire estimates (nutick_array's bitlines and wordlines, nutick_core's SAE, nutick_ctrl's PCH_N
# and WEN, nutick_rowdec's enable), low (x WIRE_LOW) at x_ss_cold_rc_low and high (x WIRE_HIGH)
# at x_ff_hot_rc_high.
CROSS_CONFIG  := $(BUILD)/crossings.toml
CROSS_REPLICA := $(BUILD)/crossings_replica.toml
CROSS_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.corners.toml | paste -sd, -)
EXTRACTED     := build/layout/nutick_replica.spice
WIRE_LOW      ?= 0.85
WIRE_HIGH     ?= 1.15
WIRE_CELLS    := nutick_array nutick_core nutick_ctrl nutick_rowdec
crossings: layout
	mkdir -p $(BUILD)
	for pair in nutick:$(CROSS_CONFIG) replica:$(CROSS_REPLICA); do \
	  { echo '# Generated by make crossings; not a configuration of the project.'; \
	    echo "include = \"signoff/$${pair%%:*}.toml\""; echo; cat benches/crossings.corners.toml; } \
	    > $${pair#*:}; done
	for w in low:$(WIRE_LOW) high:$(WIRE_HIGH); do \
	  d=$(BUILD)/wires_$${w%%:*}; rm -rf $$d && mkdir -p $$d/build/layout || exit 1; \
	  cp -r cells benches signoff tools $$d/ && cp $(BUILD)/layout/nutick_replica.gds $$d/build/layout/ \
	    || exit 1; \
	  $(PYTHON) tools/scale_caps.py $(EXTRACTED) $$d/$(EXTRACTED) $${w#*:} || exit 1; \
	  for c in $(WIRE_CELLS); do \
	    $(PYTHON) tools/scale_caps.py cells/$$c.spice $$d/cells/$$c.spice $${w#*:} || exit 1; done; \
	  for cfg in nutick replica; do \
	    { echo "# Generated by make crossings: every wire capacitance x $${w#*:}; not a configuration of the project."; \
	      echo "include = \"signoff/$$cfg.toml\""; echo; cat benches/crossings.corners.toml; } \
	      > $$d/crossings_$$cfg.toml; done; done
	@test -n "$(CROSS_CORNERS)" || { echo "no corner in benches/crossings.corners.toml"; exit 1; }
	@status=0; \
	signoff sim $(CROSS_CONFIG) snm sa_offset rowdec_check --corner $(CROSS_CORNERS) --samples 0 \
	  -j 2 --out $(BUILD)/signoff/crossings || status=1; \
	signoff sim $(CROSS_REPLICA) replica_codes --corner $(CROSS_CORNERS) \
	  -j 2 --out $(BUILD)/signoff/crossings_replica || status=1; \
	signoff sim $(CROSS_CONFIG) split_sweep --corner $(CROSS_CORNERS) \
	  -j 2 --out $(BUILD)/signoff/crossings_split_sweep || status=1; \
	for w in low:x_ss_cold_rc_low high:x_ff_hot_rc_high; do \
	  ( cd $(BUILD)/wires_$${w%%:*} && \
	    signoff sim crossings_replica.toml replica_codes --corner $${w#*:} -j 1 \
	      --out $(CURDIR)/$(BUILD)/signoff/crossings_replica_wires_$${w%%:*} && \
	    signoff sim crossings_nutick.toml split_sweep --corner $${w#*:} -j 1 \
	      --out $(CURDIR)/$(BUILD)/signoff/crossings_split_sweep_wires_$${w%%:*} ) || status=1; done; \
	exit $$status

clean:
	rm -rf $(BUILD)
