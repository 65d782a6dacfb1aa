#!/usr/bin/env bash
# =====================================================================
# run.sh
# Stock ORFS flow of gotrim_fsm on sky130hd
# =====================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_DIR" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run_dir=$1

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# Run folder
root=$(realpath "$flow_dir/..")
case "$(realpath -m "$run_dir")/" in
    "$root/build/"*) ;;
    "$root/"*) fail "the run folder must lie under build/ or outside the repository" ;;
esac
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
rm -rf "$run_dir/logs" "$run_dir/objects" "$run_dir/reports" "$run_dir/results"

# Flow
# abc hangs under a long TMPDIR, and ORFS takes every core unless told.
export TMPDIR=/tmp
export WORK_HOME=$run_dir
export NUM_CORES=2

log="$run_dir/flow.log"
start=$(date +%s)
if ! make -C "$run_dir" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run_dir" NUM_CORES=2 \
        finish >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "the flow stopped, see $log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s, work in $run_dir"
