#!/bin/sh
# Sequencer through the OpenROAD flow

set -eu

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow}
case $run in
    /*) ;;
    *) run=$root/$run ;;
esac
work=$run/orfs
config=$root/flow/config.mk
[ -f "$config" ] || fail "run me from the project root (no flow/config.mk here)"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$@"
}

# Look up the flow's folders and corner files
variable() {
    orfs -s "print-$1" | sed -n "s|^$1: ||p"
}
results=$(variable RESULTS_DIR)
logs=$(variable LOG_DIR)
reports=$(variable REPORTS_DIR)
slow_lib=$(variable SLOW_LIB_FILES)
fast_lib=$(variable FAST_LIB_FILES)
[ -n "$results" ] && [ -n "$logs" ] && [ -n "$reports" ] || fail "the flow's Makefile gave no folders"
for file in "$slow_lib" "$fast_lib"; do
    [ -f "$file" ] || fail "missing Liberty file '$file'"
done

# Run the flow from an empty folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    orfs "$stage" >>"$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        fail "stage $stage (log $work/flow.log)"
    }
done
flow_seconds=$(($(date +%s) - start))
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "missing $file"
done

# Count the routing violations left by the detailed router
echo "flow: routing violations"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"
if [ -f "$reports/5_route_drc.rpt" ]; then
    listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
    [ "$listed" -eq "$violations" ] ||
        fail "the route log counts $violations violations but 5_route_drc.rpt lists $listed"
fi

# Time each corner on its own
figures=$work/figures.txt
: >"$figures"
for corner in slow fast; do
    if [ "$corner" = slow ]; then lib=$slow_lib; else lib=$fast_lib; fi
    for mode in budgets pins; do
        echo "flow: timing, $corner corner, $mode"
        log=$work/timing_${corner}_$mode.log
        TIMING_LIB=$lib TIMING_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc TIMING_MODE=$mode \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" >"$log" 2>&1 ||
            fail "openroad timing at the $corner corner (log $log)"
        if grep -q "^\[ERROR" "$log"; then
            fail "openroad reported an error (log $log)"
        fi
        sed -n "s/^figure \([a-z_0-9]*\) = \(-\{0,1\}[0-9][0-9.]*\)\$/$corner \1 \2/p" "$log" >>"$figures"
    done
done

# Take the worst of both corners
pick() {
    awk -v name="$1" -v rule="$2" '
        $2 == name { value = $3 + 0; if (!found || (rule == "min" && value < best) || (rule == "max" && value > best)) best = value; found++ }
        END { if (found != 2) exit 1; print best }' "$figures"
}
report() {
    value=$(pick "$1" "$2") || fail "figure $1 is missing at some corner (see $figures)"
    echo "$1 = $value"
}
report setup_slack_ns min
report hold_slack_ns min
echo "route_violations = $violations"
for port in wake rd pgm; do
    report "${port}_setup_ns" max
    report "${port}_hold_ns" max
done
report cells max
report core_area_um2 max
echo "flow_seconds = $flow_seconds"
