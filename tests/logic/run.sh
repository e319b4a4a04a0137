#!/bin/bash
# Controller logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "logic: SIGNOFF_DIR is not set" >&2
    exit 1
fi
work="$SIGNOFF_DIR/logic"
mkdir -p "$work"

# Run one testbench and demand its summary line
run_bench() {
    local name=$1 summary=$2
    echo "logic: compiling wake_ctrl with $name"
    iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/wake_ctrl.sv" "$root/tests/logic/$name.sv"
    echo "logic: running $name"
    local status=0
    (cd "$work" && timeout 120 vvp -n "$name.vvp") > "$work/$name.log" 2>&1 || status=$?
    grep -v '^VCD info' "$work/$name.log" || true
    if [ "$status" -ne 0 ] || ! grep -q "^$summary = [0-9]*$" "$work/$name.log" || ! grep -q '\$finish called' "$work/$name.log"; then
        echo "logic: $name did not run to its end (exit $status)" >&2
        exit 1
    fi
}

run_bench tb_wake_ctrl failures
run_bench tb_reset unknown_outputs
