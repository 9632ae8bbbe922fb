#!/bin/bash
# Build and run one logic testbench (bash tb/run.sh sar_bench failures)

set -euo pipefail

bench=$1
figure=$2
work=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$work"

# Compile the RTL with the testbench
echo "$bench: compiling with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -Wall -o "$work/$bench.vvp" -s "$bench" rtl/prescaler_cal.sv "tb/$bench.sv"

# Simulate, and fail if the figure was never printed
vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
if ! grep -q "^$figure = [0-9]" "$work/$bench.log"; then
    echo "$bench: the run printed no $figure"
    exit 1
fi
