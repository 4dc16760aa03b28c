#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  --  lane logic through the stock ORFS flow
# ----------------------------------------------------------------------------

set -eu
cd "$(dirname "$0")/.."

# "check" stops after the constraint check on the synthesised netlist
stage=${1:-all}
case "$stage" in
    all|check) ;;
    *) echo "flow: unknown stage $stage; the stages are all and check" >&2; exit 2 ;;
esac

root=$(pwd)
work=build/flow
results=$work/results/asap7/rx_logic/base
# The sign-off sets OMP_NUM_THREADS=1 for its simulators, which nproc obeys,
# so the count is taken without it; the CPU affinity still holds.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS nproc)}

rm -rf "$work"
mkdir -p "$work"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        NUM_CORES="$cores" "$@"
}

libraries() {
    orfs --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}

# Timing of one corner alone: FLOW_ODB, FLOW_LIBS, FLOW_SDC, FLOW_SPEF
corner_check() {
    FLOW_LIBS=$(libraries "$1") FLOW_SDC="$root/flow/rx_logic.sdc" \
        openroad -no_init -no_splash -exit "$root/flow/check.tcl"
}

start=$(date +%s)

# ============================================================================
# Synthesis and the constraint check
# ============================================================================

orfs synth > "$work/synth.log" 2>&1 || { tail -20 "$work/synth.log"; echo "flow: synthesis failed" >&2; exit 1; }

# A missing constraint stops the run here rather than after routing
if ! FLOW_ODB="$results/1_synth.odb" FLOW_PROPAGATED=0 FLOW_SPEF="" \
        corner_check SLOW_LIB_FILES > "$work/check_synth.log" 2>&1; then
    grep -v "STA-1212" "$work/check_synth.log" | tail -40
    echo "flow: constraints incomplete on the synthesised netlist" >&2
    exit 1
fi
if [ "$stage" = check ]; then
    echo "flow: constraints complete on the synthesised netlist"
    exit 0
fi

# ============================================================================
# Floorplan to GDS
# ============================================================================

orfs finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: ORFS failed" >&2; exit 1; }

for file in 6_final.odb 6_final.gds 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: $results/$file missing" >&2
        exit 1
    fi
done

# ============================================================================
# Each corner alone
# ============================================================================

for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    if ! FLOW_ODB="$results/6_final.odb" FLOW_PROPAGATED=1 FLOW_SPEF="$results/6_final.spef" \
            corner_check "${upper}_LIB_FILES" > "$work/timing_$corner.log" 2>&1; then
        grep -v "STA-1212" "$work/timing_$corner.log" | tail -40
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
done

# ============================================================================
# Run time
# ============================================================================

# times gives the CPU of the script and of every process it waited for
{
    echo "threads $cores"
    echo "wall_seconds $(($(date +%s) - start))"
    times
} > "$work/run_times.txt"
