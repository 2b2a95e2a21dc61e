#!/bin/sh
# Build the co-simulation logic
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
build="${1:-$root/build/cosim}"
mkdir -p "$build"

echo "compiling loop_top into $build/loop_top.vvp"
iverilog -g2012 -Wall -s loop_top -o "$build/loop_top.vvp" \
    "$root/rtl/kielo_ctrl.sv" "$root/benches/loop_top.sv"

echo "copying tb_cosim.sp and a one-thread .spiceinit into $build"
cp "$root/benches/tb_cosim.sp" "$build/"
echo "set num_threads=1" > "$build/.spiceinit"
