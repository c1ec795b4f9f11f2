#!/bin/sh
# Sequencer testbenches under Icarus, run from the project root
set -e
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/lithe_seq_tb.vvp tests/rtl/lithe_seq_tb.sv rtl/lithe_seq.sv
vvp -n build/rtl/lithe_seq_tb.vvp

# a short run of the randomised bench; benches/logic.py runs the full one for sign-off
iverilog -g2012 -Wall -o build/rtl/lithe_seq_bench.vvp tests/rtl/lithe_seq_model.sv \
    tests/rtl/lithe_seq_bench.sv rtl/lithe_seq.sv
vvp -n build/rtl/lithe_seq_bench.vvp +seeds=2 +cycles=5000

iverilog -g2012 -Wall -o build/rtl/lithe_seq_reset.vvp tests/rtl/lithe_seq_reset.sv rtl/lithe_seq.sv
vvp -n build/rtl/lithe_seq_reset.vvp
