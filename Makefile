# LITHE build and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl typ test signoff pending clean

all: rtl

rtl: build/rtl/lithe_seq.vvp

build/rtl/lithe_seq.vvp: rtl/lithe_seq_cosim.sv rtl/lithe_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/lithe_seq_cosim.sv rtl/lithe_seq.sv

# whole circuit at typical: output error, refresh step, supply current
typ: rtl
	signoff sim signoff/lithe.toml whole --corner tt

test: rtl
	sh tests/rtl/run.sh
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
