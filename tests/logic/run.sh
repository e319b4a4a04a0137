#!/bin/bash
# Controller logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build"

# Compile the controller with its testbench
echo "compiling wake_ctrl and its testbench"
iverilog -g2012 -Wall -o "$build/tb_wake_ctrl.vvp" "$root/rtl/wake_ctrl.sv" "$root/tests/logic/tb_wake_ctrl.sv"

# Run it and keep its log
echo "running the logic bench"
status=0
vvp -n "$build/tb_wake_ctrl.vvp" | tee "$build/tb_wake_ctrl.log" || status=$?

# A bench that stopped early prints no summary
if [ "$status" -ne 0 ] || ! grep -q '^failures = ' "$build/tb_wake_ctrl.log" || ! grep -q '^unknown_outputs = ' "$build/tb_wake_ctrl.log"; then
    echo "the logic bench did not run to its end" >&2
    exit 1
fi
