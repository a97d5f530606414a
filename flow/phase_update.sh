#!/usr/bin/env bash
# phase_update through ORFS on sky130hd
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# ORFS steps are not safe to run in parallel, so a caller's make -j must not reach them
unset MAKEFLAGS MFLAGS MAKELEVEL
work=$root/build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$(nproc)")

# One openroad session on the routed database, output to its own log
routed() {
    rm -f "$2"
    if ! (cd "$work" && ROUTED_MODE=$1 ROUTED_OUT=$2 \
            "${orfs[@]}" run RUN_SCRIPT="$root/flow/routed.tcl" RUN_LOG_NAME_STEM="7_$1") \
            > "$work/7_$1.log" 2>&1; then
        tail -20 "$work/7_$1.log" >&2
        echo "phase_update.sh: openroad failed, see $work/7_$1.log" >&2
        exit 1
    fi
    test -s "$2" || { echo "phase_update.sh: $2 was not written" >&2; exit 1; }
}

case "${1:-}" in
build)
    rm -rf "$work"
    mkdir -p "$work"
    start=$(date +%s)
    if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
        tail -30 "$work/flow.log" >&2
        echo "phase_update.sh: the flow failed, see $work/flow.log" >&2
        exit 1
    fi
    echo "flow on $(nproc) cores: $(( $(date +%s) - start )) s" | tee "$work/wall_time.txt"
    routed skew "$work/routed_skew.inc"
    ;;
report)
    routed report "$work/figures.txt"
    cat "$work/figures.txt"
    ;;
*)
    echo "usage: flow/phase_update.sh build|report" >&2
    exit 2
    ;;
esac
