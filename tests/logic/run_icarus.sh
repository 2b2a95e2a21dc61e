#!/bin/sh
# Run the control logic testbench under Icarus
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
build="${1:-$(mktemp -d)}"
mkdir -p "$build"

echo "compiling kielo_ctrl and its testbench"
iverilog -g2012 -Wall -o "$build/tb_kielo_ctrl.vvp" \
    "$root/rtl/kielo_ctrl.sv" "$root/tests/logic/tb_kielo_ctrl.sv"

echo "running the testbench in $build"
cd "$build"
vvp -n tb_kielo_ctrl.vvp | tee tb_kielo_ctrl.log

# Fail unless the summary shows no failure
grep -q '^[0-9]* passed, 0 failed$' tb_kielo_ctrl.log
