#!/usr/bin/env bash
# ==============================================================================
# run.sh  step_ctrl through ORFS, timed at slow and fast
# ==============================================================================

# "run.sh figures" only reads the reports of an earlier run in SIGNOFF_DIR.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$out/orfs
base=sky130hd/step_ctrl/base
results=$work/results/$base
export TMPDIR=/tmp

fail() { echo "run.sh: $*" >&2; exit 1; }

# Two cores by default, because the block is small and the other sign-off runs
# share the machine.
orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" VASHI_ROOT="$root" \
        NUM_CORES="${NUM_CORES:-2}" "$@"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

run_flow() {
    rm -rf "$work"
    mkdir -p "$work"
    orfs finish > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; fail "the flow failed (flow.log)"; }
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# One session for each corner on the routed database and its parasitics. The
# SPEF is read again after the SDC, because a load set after it is otherwise
# timed wrongly.
time_corner() {
    local corner=$1 key=${1^^}_LIB_FILES liberty
    liberty=$(orfs print-$key | sed -n "s/^$key: *//p")
    [[ -f $liberty ]] || fail "no $corner Liberty ($liberty)"
    cat > "$out/timing_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $root/flow/step_ctrl.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose > $out/check_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[\$net isSpecial]} continue
    if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] < 2} continue
    if {[\$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets \$unrouted"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
TCL
    openroad -no_init -no_splash -exit "$out/timing_$corner.tcl" > "$out/timing_$corner.log" 2>&1 \
        || fail "timing failed at $corner (timing_$corner.log)"
    [[ -f $out/check_$corner.rpt && ! -s $out/check_$corner.rpt ]] \
        || fail "the constraints leave paths untimed at $corner (check_$corner.rpt)"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

# the one value after a label that must occur exactly once in a file
value() {
    local file=$1 label=$2 found
    [[ -f $file ]] || fail "missing $file"
    found=$(awk -v label="$label" '$1 == label { print $2 }' "$file")
    [[ $(grep -c . <<< "$found") -eq 1 && $found =~ $number ]] || fail "no single $label in $file"
    echo "$found"
}

worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

report_figures() {
    local drc=$work/reports/$base/5_route_drc.rpt listed metric unrouted
    local setup_slow setup_fast hold_slow hold_fast

    # The router's report must agree with its metric, so that a truncated or
    # unreadable report is never taken for a clean one.
    [[ -f $drc ]] || fail "missing $drc"
    listed=$(grep -c '^violation type:' "$drc" || true)
    metric=$(sed -n 's/^\s*"detailedroute__route__drc_errors": *\([0-9]*\),\?$/\1/p' \
        "$work/logs/$base/5_2_route.json" 2>/dev/null || true)
    [[ $metric =~ ^[0-9]+$ && $metric -eq $listed ]] \
        || fail "the DRC report lists $listed violations, the route metrics '$metric'"

    unrouted=$(value "$out/timing_slow.log" unrouted_nets)
    [[ $unrouted =~ ^[0-9]+$ ]] || fail "unrouted_nets is not a count"

    setup_slow=$(value "$out/timing_slow.log" setup_slack)
    setup_fast=$(value "$out/timing_fast.log" setup_slack)
    hold_slow=$(value "$out/timing_slow.log" hold_slack)
    hold_fast=$(value "$out/timing_fast.log" hold_slack)

    echo "route_violations = $((listed + unrouted))"
    echo "setup_slack_ns = $(worse "$setup_slow" "$setup_fast")"
    echo "hold_slack_ns = $(worse "$hold_slow" "$hold_fast")"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

if [[ ${1:-} != figures ]]; then
    run_flow
    time_corner slow
    time_corner fast
fi
report_figures
