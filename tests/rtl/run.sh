#!/bin/sh
# Sequencer testbench under Icarus, run from the project root
set -e
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/lithe_seq_tb.vvp tests/rtl/lithe_seq_tb.sv rtl/lithe_seq.sv
vvp -n build/rtl/lithe_seq_tb.vvp
