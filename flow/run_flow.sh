#!/usr/bin/env bash
# nutick_cal through the stock OpenROAD flow on sky130hd, then timing of the final database at
# each Liberty corner alone and the route checks. Prints setup_slack_ns, hold_slack_ns and
# route_violations, each parsed from a named report by flow/flow_reports.py; exits non-zero when
# a step fails or a report is missing or unparsed. Works in build/flow, which it empties first.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BUILD=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp                        # Yosys's abc hangs under a long TMPDIR
export NUM_CORES=${NUM_CORES:-$(nproc)}
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIB/sky130_fd_sc_hd__ss_100C_1v60.lib   # as in flow/config.mk
FAST_LIB=$LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib

rm -rf "$BUILD"
mkdir -p "$BUILD"
# The stock flow runs its steps in order: it must not take a job server or -j from a make that
# called this script (make test runs the tests beside signoff with -j2; the flow then stopped on a
# missing floorplan SDC).
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$BUILD" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$BUILD" NUTICK_ROOT="$ROOT" finish > "$BUILD/flow.log" 2>&1; then
    tail -n 40 "$BUILD/flow.log" >&2
    echo "run_flow: the stock flow failed; see build/flow/flow.log" >&2
    exit 1
fi

RESULTS=$BUILD/results/sky130hd/nutick_cal/base
REPORTS=$BUILD/reports/sky130hd/nutick_cal/base
OUT=$BUILD/signoff
mkdir -p "$OUT"

# Timing of the final database with one corner loaded at a time, parasitics from the flow's
# extraction, clocks propagated, the committed SDC read afresh.
for corner in slow fast; do
    lib=$SLOW_LIB; [ "$corner" = fast ] && lib=$FAST_LIB
    cat > "$OUT/sta_$corner.tcl" <<TCL
read_db $RESULTS/6_final.odb
read_liberty $lib
read_sdc $ROOT/flow/nutick_cal.sdc
set_propagated_clock [all_clocks]
read_spef $RESULTS/6_final.spef
puts "corner $corner [file tail $lib]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
TCL
    openroad -no_init -no_splash -exit "$OUT/sta_$corner.tcl" > "$OUT/sta_$corner.rpt" 2>&1 || {
        tail -n 20 "$OUT/sta_$corner.rpt" >&2; echo "run_flow: timing at $corner failed" >&2; exit 1; }
done

# Antenna check of the final database.
cat > "$OUT/antenna.tcl" <<TCL
read_db $RESULTS/6_final.odb
check_antennas -verbose
TCL
openroad -no_init -no_splash -exit "$OUT/antenna.tcl" > "$OUT/antenna.rpt" 2>&1 || {
    tail -n 20 "$OUT/antenna.rpt" >&2; echo "run_flow: antenna check failed" >&2; exit 1; }

python3 "$ROOT/flow/flow_reports.py" \
    --sta-slow "$OUT/sta_slow.rpt" --sta-fast "$OUT/sta_fast.rpt" \
    --drc "$REPORTS/5_route_drc.rpt" --route-log "$BUILD/logs/sky130hd/nutick_cal/base/5_2_route.log" \
    --antenna "$OUT/antenna.rpt"
