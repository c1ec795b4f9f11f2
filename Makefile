# LITHE build and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl typ corners test signoff pending clean

all: rtl

rtl: build/rtl/lithe_seq.vvp

build/rtl/lithe_seq.vvp: rtl/lithe_seq_cosim.sv rtl/lithe_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/lithe_seq_cosim.sv rtl/lithe_seq.sv

# whole circuit at typical: output error, refresh step, supply current
typ: deps rtl
	signoff sim signoff/lithe.toml whole --corner tt

# Python packages of the benches and tests
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# every corner of the whole-circuit, start-up, tm10, droop and tc benches, with the tc
# bench's ten fixed-seed mismatch samples; reports in build/corners
corners: deps rtl
	signoff sim signoff/lithe.toml whole startup tm10 droop tc -j 2 --out build/corners

test: deps rtl
	sh tests/rtl/run.sh
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
