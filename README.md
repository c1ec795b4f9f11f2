# LITHE

LITHE is the 1.2 V voltage reference IP of a wearable ECG patch chip, in IHP SG13G2: a
duty-cycled bandgap core, a guarded sample-and-hold onto 40 pF and a Miller output buffer,
run by a sequencer on the 1.2 V always-on rail from the chip's 1 kHz clock or from a relaxation
oscillator of its own, with a refresh every 33, 66, 132 or 264 cycles. doc/datasheet.rst is the integrator's
datasheet, with the block diagram, the electrical table and the integration notes.

This repository holds the design and its checks. Every analog block is a hand-written
transistor circuit in spice/, and the sequencer's RTL acts on it in ngspice through d_cosim as
a Verilator library. The hold core lithe_hold and the bandgap core lithe_bandgap are drawn from
the kit's device generators (layout/), and every bench that holds them simulates their
extracted netlists, while the guard and output buffers, the bias, the test mux, the level
shifters and the oscillator are simulated from their schematics. A Python model of noise and droop is checked
against the transistors, the sequencer has a self-checking bench and goes through the kit's
OpenROAD flow, and a production droop screen reads the hold on the tester.

S1, S2 and G are T-gates (spice/lithe_hold.sp), and the pMOS wells of S1 and S2 sit on GUARD,
so during the hold the inner switch S2 has almost no voltage across its channel and its pMOS
junctions. The HOLD-side n+ of its nMOS half sits in the substrate and sees the full 1.2 V,
and its leakage is what the production screen measures.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | cell supply |
| VSS | ground | 0 V | ground and substrate |
| VDDL | supply | 1.2 V ±10 % | always-on logic rail |
| CLK | input | VDDL | 1 kHz refresh clock, 50 % duty, used while CKSEL is low; it may stop once it has run three cycles after CKSEL rises |
| CKSEL | input | VDDL | low: CLK times the refresh; high: the internal timer (0.80 to 1.20 kHz over the corners) |
| RI[1:0] | input | VDDL | refresh interval: 00 33 cycles, 01 66, 10 132, 11 264 |
| EN | input | VDDL | high enables; low powers the IP down and resets the sequencer |
| TM[1:0] | input | VDDL | test mode, see below |
| TRIM[5:0] | input | VDDL | static trim code, 32 is the middle, about 2.4 mV a step |
| VOUT | output | 1.2 V | reference to the ADC, for 20 to 200 pF of capacitive load. Its output stage sources at most its 1.6 uA bias (tt), so any DC or average draw must stay well below that |
| ATEST | output | analog | test output, high impedance in normal operation; read it with an input that draws under 5 nA and adds at most 10 pF, because in TM=01 ATEST loads the bandgap's output |

## Refresh sequence

All events are on edges of the selected clock, CLK or the internal timer. One refresh period
is 33 cycles by default, or 66, 132 or 264 as RI selects, and S2 stays open for all but one
of them. The refresh itself (cycles 0 to 4) is the same in every interval.

| Cycle | Edge | Event |
|---|---|---|
| 0 | rising | BG_EN high, the core starts |
| 1 | rising | G opens |
| 1 | falling | S1 closes, MID moves to VBGF |
| 2 | rising | S2 closes, HOLD settles through Rs (tau about 240 us) |
| 3 | rising | S2 opens, the hold begins |
| 3 | falling | S1 opens |
| 4 | rising | G closes, BG_EN low |

| TM | Mode |
|---|---|
| 00 | normal refresh every 33, 66, 132 or 264 cycles (RI) |
| 01 | trim: core on, S1 and S2 closed, G open, VBG on ATEST |
| 10 | hold screen: refresh inhibited for 256 cycles in every interval, GUARD (the held voltage) on ATEST after a precharge from VBG; leaving it refreshes at once |
| 11 | reserved, behaves as 00 |

EN low resets the sequencer into START (S1 and S2 closed), which lasts until three cycles
after EN has passed a two-stage synchroniser. The sequencer's clock comes from a glitch-free
switch: the selected source is enabled at its second falling edge, the old one released at
its own, and no phase of the sequencer's clock is shorter than the same phase of its sources.
So S2 first opens about 6.5 cycles after EN. RI and TM pass synchronisers, and RI is taken at
the start of each refresh, so the hold that follows START ends at cycle 32 in every interval. The production screen runs on CLK (doc/screen.rst).

## Corners

| Corner | MOS | Resistors, MIM, npn13G2 | VDD | VDDL | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.0 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 2.7 V | 1.08 V | 0 C |
| fast_hot | ff | bcs | 3.6 V | 1.32 V | 70 C |

The droop rows run at 70 C at every corner. `make crossings` adds fast and hot at 2.7 V,
slow MOS with fast passives and the reverse, sf and fs at 3.6 V with VDDL at 1.08 V, and sf
and ss at 3.6 V and 0 C with VDDL at 1.08 V for the level shifters, and runs the whole circuit
and tm10 at the two fast crossings (doc/corners.rst).

## Results

The last clean-clone CI (commit ae4ea4b, 17.5 minutes on 8 cores with nothing else running,
against the 30 that CI aims at) ended SIGNOFF PASS on all three configurations:
signoff/lithe_hold.toml and signoff/lithe_bandgap.toml (zero DRC errors, an LVS match, the LEF
check and their rows on the extracted netlists), and signoff/lithe.toml with 36 of 36 rows met
at every corner, with both drawn cores extracted and every other block schematic, and every
planted fault caught. Only SIGNOFF PASS is signed off. signoff/pending still lists the guard,
the buffer and the bias, whose locked limits for their drawn blocks have no configuration yet.
doc/electrical.rst, the datasheet's electrical table, is written from these runs by
`make datasheet`, with minimum, typical and maximum and the netlists of each run.

| Row (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| function, refresh_step (whole) | met | met | met |
| function_typ, supply_current (whole) | met | | |
| settle (startup) | met | met | met |
| droop, droop_stretch, pedestal (droop, extracted core) | met | met | met |
| droop_mismatch, ten samples (droop, extracted core) | met | | |
| supply_hold_shift, the project's own (supply) | met | met | met |
| tc (tc) | met | met | met |
| tc_stretch, tc_mismatch, ten samples (tc) | met | | |
| phase_margin, bandgap_pm, guard_pm (pm, bgloop, guardloop) | met | met | met |
| bandgap_start, bias_start (bgstart, biasstart) | met | met | met |
| tm10_hold_shift, the project's own (tm10) | met, 2.04 uV | met, 1.10 uV | met, 3.79 uV |
| noise, model_droop, model_droop_long, model_droop_264, the last the project's own (model) | met | met | met |
| droop_long, droop_long_timer, the project's own (droop_long, extracted core) | met | met | met |
| osc_frequency, osc_start, osc_edge, the project's own (osc) | met | met | met |
| osc_current, osc_frequency_mismatch with ten samples, the project's own (osc) | met | | |
| timer_function, timer_refresh_step, the project's own (whole_osc) | met | met | met |
| timer_function_typ, timer_supply_current, the project's own (whole_osc) | met | | |
| logic_bench, logic_reset, flow_slack, flow_route (logic, flow) | met | | |

The droop, supply, whole, startup and tm10 benches put node 0 at the held level, because a
floating 40 pF node at 1.2 V drifts in ngspice by 0.1 to 20 mV a hold for numerical reasons,
and the whole-circuit decks set gmin to 1 fS so that it pulls no floating node towards that
level (doc/design_notes.rst).

## Benches

Each bench is named in signoff/lithe.toml (or signoff/lithe_hold.toml and
signoff/lithe_bandgap.toml) and runs with
`signoff sim signoff/lithe.toml BENCH --corner tt`. A change to a block goes with a run of the
benches that hold it.

| Bench | File | What it runs and measures | Rows |
|---|---|---|---|
| whole | benches/whole.py | trim search, then 77 ms of the whole circuit and sequencer from EN on CLK: output error, refresh step, supply current | function_typ, function, supply_current, refresh_step |
| whole_osc | benches/whole.py --timer --refreshes 1 | the same on the internal timer with CLK held low, over START and one refresh, the current over one whole period | timer_function_typ, timer_function, timer_supply_current, timer_refresh_step |
| whole_66, whole_132, whole_264 | benches/whole.py --interval N | the same on CLK at the longer intervals over START and two refreshes, at tt (make long) | none |
| osc | benches/osc.sp | the bias and the oscillator from enable: frequency, start, edges, duty, current | osc_frequency, osc_current, osc_start, osc_edge, osc_frequency_mismatch |
| startup | benches/startup.py | the whole circuit from EN at two phases against CLK: settling | settle |
| tm10 | benches/tm10.py | TM=10 entered mid-hold, from TM=01 and in cycles 0 to 2: HOLD shift | tm10_hold_shift |
| droop | benches/droop.sp, held.py | the hold core with its drivers over a 32 ms hold at 70 C: droop and pedestal of HOLD averaged over 1 us, and the spike at S2's opening apart | droop, droop_stretch, droop_mismatch, pedestal |
| droop_long | benches/droop_long.py | the droop bench over 352 ms at 70 C, judged over 264 ms (the longest hold on CLK) and 352 ms (on the timer at 0.75 kHz) | droop_long, droop_long_timer |
| supply | benches/supply.sp | the same circuit with a 0.3 V step of VDD during the hold: HOLD shift | supply_hold_shift |
| tc | benches/tc.sp | core, hold and buffer in the TM=01 state over 0 to 70 C after a trim at 27 C | tc, tc_mismatch, tc_stretch |
| pm, bgloop, guardloop | benches/pm.sp, bgloop.sp, guardloop.sp | loop gain of the buffer, the core and the guard | phase_margin, bandgap_pm, guard_pm |
| bgstart, biasstart | benches/bgstart.sp, biasstart.sp | start-up of the core and of the bias | bandgap_start, bias_start |
| model | benches/model.py | noise from .noise at each interval, and HOLD at the end of a hold from runs of lithe_hold alone, against the droop bench at 32 ms and 70 C, 224 ms and 27 C, and 264 ms and 70 C | noise, model_droop, model_droop_long, model_droop_264 |
| logic | benches/logic.py | the sequencer's self-checking bench and reset test in Icarus | logic_bench, logic_reset |
| flow | benches/flow.py | the sequencer through the kit's OpenROAD flow | flow_slack, flow_route |
| coretc, corenoise, seqtest | benches/*.sp | design runs of the core and of the sequencer through the level shifters | none |

## Tools the project needs

- `signoff`, the project's sign-off command, which judges every row of the limits files over
  the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on signoff/pending, the list of what is not met or
  not built yet.
- ngspice 45 with OSDI, the d_cosim code model and its vlnggen script, Verilator 5.046, Icarus Verilog 13,
  Magic, netgen and KLayout, Yosys and OpenROAD with the stock flow under /opt/orfs/flow
  (or `$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make and
  Python 3 with the packages of requirements.txt.

## A fresh machine

```
make typ         # the main job: the whole circuit at typical, with the trim search, each refresh, the output error, the refresh step and the supply current
make test        # the tests: the sequencer's Icarus benches and the Python tests
```

`bash .ci/run` is what CI runs: it builds the RTL and the two drawn cores, prints
signoff/pending, runs `signoff run` on every configuration and then `make test`.

`make typ` runs the whole circuit at typical and prints the trim search, each
refresh, the output error, the refresh step and the supply current, and names the netlists
that were extracted. `make layout` draws the hold and bandgap cores with their LEF abstracts,
runs their own sign-off (DRC, LVS, the LEF check, and the droop and pedestal rows or the tc
row on the extracted netlists) and prints their figures. `make abut` checks each core's
margin inside its outline and runs the kit's DRC on copies of it abutted on every side, and
`make pictures` plots both cores into doc. `make model` runs the model at every corner and
prints its terms beside the whole bench's figures. `make long` runs the whole circuit at tt at
every interval with the model and both droop benches, and writes doc/intervals.rst and
doc/plots/intervals.png. `make osc` runs the oscillator over 0 to 70 C and 2.7 to 3.6 V at tt and
plots doc/plots/oscillator.png. `make screen START=a.csv END=b.csv [HOLD=264]` runs the
production droop screen (doc/screen.rst). `make datasheet` writes doc/electrical.rst from the
reports of `make signoff` or CI. `make corners` and `make crossings` run the longer sweeps and
write doc/corners.rst, `make reach` prints the trim's reach in sigmas from 30 mismatch samples
a corner, `make spread` compares the spread of the extracted bandgap core with its
schematic's, and `make plots` remakes the datasheet's plots. JOBS sets how many simulations
the sweeps and the model run at once (3 by default).

## Layout of the repository

- spice/: one block a file (lithe_osc.sp is the refresh timer), hand-written SPICE subcircuits with the reason for each size.
  Every MOS carries junction areas of W x 0.34 um and perimeters of 2 (W + 0.34 um).
- rtl/: the sequencer (lithe_seq.sv) and its d_cosim wrapper.
- layout/: the Magic scripts that draw lithe_hold and lithe_bandgap, their run script
  (draw.sh), the EXTBlock step for the rppd strips (extblock.py), the reduction of the bandgap
  core's extraction for the benches (reduce.py), the margin and abutment check (abut.py), the
  count of the core resistors' gaps and centroids (strips.py) and the plots of
  doc/lithe_hold.png and doc/lithe_bandgap.png.
- benches/: ngspice decks, the droop bench's held figures (held.py) and the command benches
  (whole, startup, tm10, model, logic, flow); benches/lithe/ holds their shared deck assembly, stimulus and measurement code.
- model/: the model of noise and droop, and the table of make model.
- screen/: the production droop screen.
- flow/: the sequencer's run through the kit's OpenROAD flow.
- signoff/: lithe.toml, lithe_hold.toml and lithe_bandgap.toml (benches and cells), their
  locked limits files, and pending.
- sweeps/: the configurations of make corners, make crossings and make osc, the writer of
  doc/corners.rst, and the trim-reach and spread tables of make reach and make spread.
- tests/: the sequencer's Icarus benches, the Python tests, the screen's test files
  (tests/cases), the planted faults, and the test-wire runs over both drawn cores
  (tests/wires).
- doc/: datasheet.rst with its electrical table (electrical.rst, written by electrical.py) and
  its plots (doc/plots, each with its script), design_review.rst, design_notes.rst,
  plan_change.rst and plan_timer.rst (the plans' changes), intervals.rst, corners.rst, screen.rst and the pictures of the drawn cores.
