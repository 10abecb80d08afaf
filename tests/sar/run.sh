#!/usr/bin/env bash
# SAR testbench runner
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/sar
mkdir -p "$build"

# Compile with the testbench first so that its timescale covers the RTL
echo "compiling the faglo_sar testbench with iverilog"
iverilog -g2012 -Wall -Wno-timescale -o "$build/faglo_sar_tb.vvp" \
    "$root/tests/sar/faglo_sar_tb.sv" "$root/rtl/faglo_sar.sv"

# Run
echo "running the testbench"
vvp -n "$build/faglo_sar_tb.vvp" | tee "$build/faglo_sar_tb.log"

# Judge by the summary line, which is missing if the run died
summary=$(tail -n 1 "$build/faglo_sar_tb.log")
if ! [[ $summary =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
    echo "faglo_sar testbench failed" >&2
    exit 1
fi
