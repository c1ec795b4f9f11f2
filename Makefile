# LITHE build and checks
PYTHON ?= python3
# simulations at once in the longer sweeps (model, corners, crossings, reach)
JOBS ?= 3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl gds flow typ corners crossings long osc reach spread model screen plots test signoff pending datasheet clean

all: rtl gds flow

rtl: build/rtl/lithe_seq_cosim.so

# sequencer for ngspice's d_cosim, verilated by ngspice's vlnggen
# vlnggen names the library after the first source ending in .v, hence the link, and it exits
# with status 0 even when Verilator fails, hence the test. --x-initial-edge lets EN, low from
# time zero, reset the sequencer at once, as an event-driven simulator does.
build/rtl/lithe_seq_cosim.so: rtl/lithe_seq_cosim.sv rtl/lithe_seq.sv
	rm -rf $@ build/rtl/lithe_seq_cosim_obj_dir
	mkdir -p build/rtl
	ln -sf ../../rtl/lithe_seq_cosim.sv build/rtl/lithe_seq_cosim.v
	cd build/rtl && ngspice -b vlnggen -- -sv -Wno-ASCRANGE --x-initial-edge \
		--top-module lithe_seq_cosim lithe_seq_cosim.v ../../rtl/lithe_seq.sv > vlnggen.log 2>&1
	test -s $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }

# sequencer through the kit's OpenROAD flow into build/flow, timed at slow and fast
flow: build/flow/timing_fast.rpt

build/flow/timing_fast.rpt: rtl/lithe_seq.sv $(wildcard flow/*)
	sh flow/run.sh || { rm -f $@; exit 1; }

# whole circuit at typical: output error, refresh step, supply current
# signoff prints its figures at the end, so the bench's own log is followed meanwhile.
typ: deps rtl gds
	@rm -rf build/typ
	@signoff sim signoff/lithe.toml whole --corner tt --out build/typ > build/typ.txt 2>&1 & \
	sim=$$!; log=build/typ/spec/whole/tt/command.log; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	[ -f $$log ] && tail -n +1 --pid=$$sim -f $$log | grep --line-buffered -v '^bg_en pulse'; \
	wait $$sim; status=$$?; echo; cat build/typ.txt; \
	echo "signoff labels every row of signoff/lithe.toml \"on the schematic\". This run simulated" \
		"$$(cd build/typ/netlists && ls *.spice | grep -v schematic | sed 's/.spice$$//' | xargs)" \
		"from their extracted layouts (build/typ/netlists)."; exit $$status

# Python packages of the benches and tests
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# every corner of the whole-circuit, start-up, tm10, droop and tc benches, with five
# fixed-seed mismatch samples of the whole circuit at each corner and the tc bench's ten at
# tt; the figures go into doc/corners.rst
corners: deps rtl gds
	-signoff sim sweeps/corners.toml whole startup tm10 droop tc -j $(JOBS) --out build/corners
	$(PYTHON) sweeps/corners_doc.py corners

# each block's shortest bench at the crossings of the specification's ranges, and the whole
# circuit at the two fast ones, run once
CROSSINGS := slow_cold,fast_hot_low,ss_bcs,ff_wcs,sf_wide,fs_wide,sf_cold_wide,ss_cold_wide
crossings: deps rtl gds
	-signoff sim sweeps/crossings.toml biasstart bgstart bgloop pm guardloop droop seqtest tc \
		--corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks
	-signoff sim sweeps/crossings.toml whole tm10 --corner fast_hot_low,ff_wcs -j $(JOBS) \
		--out build/crossings/whole
	$(PYTHON) sweeps/corners_doc.py crossings

# the whole circuit at tt at the intervals of 66, 132 and 264 cycles on CLK, and the datasheet's
# table and plot of current, droop and noise against the interval, with make model's runs at tt
long: deps rtl gds
	-signoff sim signoff/lithe.toml whole whole_66 whole_132 whole_264 model droop droop_long --samples 0 \
		--corner tt -j $(JOBS) --out build/long
	$(PYTHON) doc/plots/intervals.py build/long

# the internal timer over 0, 27 and 70 C and 2.7 to 3.6 V at tt, and doc/plots/oscillator.png
OSC_POINTS := t0_v27,t0_v30,t0_v33,t0_v36,t27_v27,t27_v30,t27_v33,t27_v36,t70_v27,t70_v30,t70_v33,t70_v36
osc: deps
	signoff sim sweeps/osc.toml osc --corner $(OSC_POINTS) --samples 0 -j $(JOBS) --out build/osc
	$(PYTHON) doc/plots/oscillator.py build/osc

# spread of VOUT at code 32 and the trim's reach in sigmas, 30 samples of the tc bench a corner
reach: deps
	signoff sim signoff/lithe.toml tc --corner tt,slow_cold,fast_hot --samples 30 -j $(JOBS) --out build/reach
	$(PYTHON) sweeps/trim_reach.py build/reach

# spread of VOUT at code 32 on the extracted core and on its strip-level schematic, 100
# fixed-seed samples of the tc bench at tt each
spread: deps gds
	signoff sim signoff/lithe_bandgap.toml tc --corner tt --samples 100 -j $(JOBS) --out build/spread/extracted
	signoff sim signoff/lithe_bandgap.toml tc --corner tt --samples 100 -j $(JOBS) --schematic \
		--out build/spread/schematic
	$(PYTHON) sweeps/trim_reach.py --spread build/spread/extracted build/spread/schematic

# the model at every corner beside the whole bench's figures
model: deps rtl gds
	signoff sim signoff/lithe.toml model whole -j $(JOBS) --out build/model
	$(PYTHON) model/table.py build/model

# datasheet plots in doc/plots, each from its bench runs in build/plots
plots: deps rtl gds
	signoff sim signoff/lithe.toml tc --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/plots/tc
	signoff sim signoff/lithe.toml pm whole model --corner tt -j 2 --out build/plots/tt
	$(PYTHON) doc/plots/vout_temperature.py build/plots/tc
	$(PYTHON) doc/plots/refresh.py build/plots/tt
	$(PYTHON) doc/plots/buffer_loop.py build/plots/tt
	$(PYTHON) doc/plots/noise_spectrum.py build/plots/tt

# the production droop screen: make screen START=a.csv END=b.csv [HOLD=264]
# make ends every failed recipe with its own status 2, so the screen's status (0 pass, 1 a part
# failed, 2 no verdict) is printed as its last line; python3 -m screen returns it as it is.
screen:
	@test -n "$(START)" -a -n "$(END)" || { echo "usage: make screen START=a.csv END=b.csv"; exit 2; }
	@$(PYTHON) -m screen $(if $(HOLD),--hold $(HOLD)) $(START) $(END); status=$$?; \
	case $$status in 0) verdict="every part passed" ;; 1) verdict="a part FAILED" ;; \
	*) verdict="no verdict" ;; esac; echo "screen status $$status: $$verdict"; exit $$status

test: deps rtl
	sh tests/rtl/run.sh
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# the datasheet's electrical table from the reports of make signoff (or CI) in build/signoff
datasheet:
	$(PYTHON) doc/electrical.py

# hold and bandgap cores with their LEF abstracts, drawn from their scripts into build/layout,
# and the bandgap core's netlist for the benches; make layout runs the two cores' own sign-off
# (DRC, LVS, the LEF check and their rows on the extracted netlists at every corner), and make
# pictures plots them into doc
gds: build/layout/lithe_hold.gds build/layout/lithe_bandgap.spice

build/layout/lithe_hold.gds build/layout/lithe_hold.lef build/layout/lithe_bandgap.gds \
build/layout/lithe_bandgap.lef build/layout/lithe_bandgap.spice &: layout/lithe_hold.tcl \
		layout/lithe_bandgap.tcl layout/cover.tcl layout/draw.sh layout/extblock.py layout/reduce.py \
		spice/lithe_bandgap.sp
	sh layout/draw.sh

.PHONY: layout pictures abut
layout: gds
	signoff run signoff/lithe_hold.toml --out build/layout/signoff/lithe_hold
	signoff run signoff/lithe_bandgap.toml --out build/layout/signoff/lithe_bandgap
	@for core in lithe_hold lithe_bandgap; do \
		echo "== $$core, extracted (build/layout/signoff/$$core/spec/values.csv)"; \
		cat build/layout/signoff/$$core/spec/values.csv; done

pictures: gds
	$(PYTHON) layout/plot.py

# each drawn core's margin inside its outline, and the kit's DRC of four copies abutted 2 by 2
abut: gds
	$(PYTHON) layout/abut.py build/abut build/layout/lithe_bandgap.gds build/layout/lithe_hold.gds

clean:
	rm -rf build
