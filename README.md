# LITHE

LITHE is the voltage reference IP of a wearable ECG patch chip, in IHP SG13G2. A bandgap core
runs for 4 ms of every 33 ms, its output is sampled through a guarded sample-and-hold onto a
40 pF MIM capacitor, and a two-stage Miller buffer drives the held 1.2 V onto VOUT for the
patch ADC. The IP runs from a 2.7 to 3.6 V cell over 0 to 70 C and averages under 4.5 uA. A
sequencer on the 1.2 V always-on rail runs the refresh from a 1 kHz clock.

Every analog block is a hand-written transistor circuit in spice/, the sequencer's RTL acts on
it through ngspice's d_cosim under Icarus, and the hold core lithe_hold is drawn from the
kit's device generators (layout/lithe_hold.tcl, doc/lithe_hold.png) and simulated from its
extracted netlist. A Python model of noise and droop is checked against the transistors, the
sequencer has a self-checking bench and goes through the kit's OpenROAD flow, and a production
droop screen reads the hold on the tester. doc/datasheet.rst is the integrator's datasheet.

## Block diagram

```
 VDDL (1.2 V) domain                       VDD (2.7 to 3.6 V) domain

 CLK ──┐                              ┌───────────────┐ VBG   Rs 6 MOhm   VBGF
 EN  ──┤  lithe_seq      13 lines     │ lithe_bandgap ├──────/\/\/\───────┐
 TM  ──┤  rtl/lithe_seq.sv  ──▶ 13 ×  └───────▲───────┘                   │ S1
 TRIM ─┘  complementary       lithe_ls        │ IB_BG          GUARD ──G──┤ MID
                                       ┌──────┴──────┐                    │ S2
                                       │ lithe_bias  │        HOLD ───────┴── Ch 40 pF
                                       └──┬───────┬──┘          │
                                   IB_GD  │       │ IB_BUF      │
                                          ▼       ▼             │
                             lithe_guard (HOLD→GUARD)   lithe_buffer (HOLD→VOUT) ──▶ VOUT
                                          │
                             lithe_mux ──▶ ATEST  (GUARD in TM=10, VBG in TM=01)
```

S1, S2 and G are T-gates (spice/lithe_hold.sp), and the pMOS wells of S1 and S2 sit on GUARD,
so during the hold the inner switch S2 has almost no voltage across its channel or junctions.
spice/lithe_analog.sp joins the blocks and the thirteen level shifters.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | cell supply |
| VSS | ground | 0 V | ground and substrate |
| VDDL | supply | 1.2 V ±10 % | always-on logic rail |
| CLK | input | VDDL | 1 kHz refresh clock, 50 % duty |
| EN | input | VDDL | high enables; low powers the IP down and resets the sequencer |
| TM[1:0] | input | VDDL | test mode, see below |
| TRIM[5:0] | input | VDDL | static trim code, 32 is the middle, about 2.4 mV a step |
| VOUT | output | 1.2 V | reference to the ADC, 20 to 200 pF |
| ATEST | output | analog | test output, high impedance in normal operation; read it with an input that draws under 5 nA |

## Refresh sequence

All events are on CLK edges. One refresh period is 33 cycles, and S2 stays open for 32 of
them.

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
| 00 | normal refresh every 33 cycles |
| 01 | trim: core on, S1 and S2 closed, G open, VBG on ATEST |
| 10 | hold screen: refresh inhibited for 256 cycles, GUARD (the held voltage) on ATEST after a precharge from VBG |
| 11 | reserved, behaves as 00 |

EN low resets the sequencer into START (S1 and S2 closed), which lasts until three cycles
after EN has passed a two-stage synchroniser.

## Corners

| Corner | MOS | Resistors, MIM, npn13G2 | VDD | VDDL | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.0 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 2.7 V | 1.08 V | 0 C |
| fast_hot | ff | bcs | 3.6 V | 1.32 V | 70 C |

The droop rows run at 70 C at every corner. `make crossings` adds fast and hot at 2.7 V,
slow MOS with fast passives and the reverse, and sf and fs at 3.6 V with VDDL at 1.08 V
(doc/corners.rst).

## Results

Figures from `signoff run signoff/lithe.toml` on this tree (build/signoff/lithe/spec, from a
CI-like run before landing), with every block on the schematic except the hold core, which is
simulated from its extracted layout. doc/datasheet.rst gives them as minimum, typical and
maximum with the mismatch runs. The tc_mismatch figure is the worst of ten fixed-seed
samples at tt. Each row is judged by signoff, whose last line is the verdict; only SIGNOFF
PASS is signed off.

| Row (bench) | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ, function: VOUT error after trim (whole) | 3 mV at tt, 12 mV | 0.06 mV | 1.04 mV | 0.63 mV | met |
| supply_current: average cell current (whole) | 4.5 uA at tt | 2.99 uA | | | met |
| refresh_step: VOUT step at a refresh (whole) | 2 mV | 0.011 mV | 0.013 mV | 0.024 mV | met |
| trim code found at 27 C (whole) | | 32 | 29 | 34 | |
| settle: VOUT within 1 mV from EN (startup) | 5 ms | 1.74 ms | 2.09 ms | 1.42 ms | met |
| droop: 32 ms hold at 70 C, extracted core (droop) | 500 uV | 5.7 uV | 7.1 uV | 0.3 uV | met |
| droop_stretch | 150 uV | 5.7 uV | 7.1 uV | 0.3 uV | met (stretch) |
| tc: box TC after one trim at 27 C (tc) | 100 ppm/C | 5.4 ppm/C | 7.8 ppm/C | 3.5 ppm/C | met |
| tc_mismatch: worst of 10 samples at tt (tc) | 100 ppm/C | 9.9 ppm/C | | | met |
| tc_stretch | 40 ppm/C at tt | 5.4 ppm/C | | | met (stretch) |
| phase_margin, worst of 20, 63, 200 pF (pm) | 55 deg | 68.0 deg | 70.8 deg | 65.0 deg | met |
| bandgap_pm (bgloop) | 55 deg | 66.1 deg | 69.0 deg | 62.3 deg | met |
| guard_pm (guardloop) | 55 deg | 90.2 deg | 90.2 deg | 90.1 deg | met |
| bandgap_start (bgstart) | 1 ms | 0.059 ms | 0.069 ms | 0.045 ms | met |
| bias_start (biasstart) | 1 ms | 0.002 ms | 0.002 ms | 0.002 ms | met |
| tm10_hold_shift, the project's own row (tm10) | 100 uV | 3.4 uV | 2.6 uV | 6.1 uV | met |
| noise, 0.1 to 10 Hz, estimate (model) | 40 uV | 26.5 uV | 25.0 uV | 28.8 uV | met |
| model_droop: agreement with the extracted droop (model) | 1 | 0.005 | 0.003 | 0.010 | met |
| logic_bench, logic_reset: failed checks, unknowns (logic) | 0, 0 | 0, 0 | | | met |
| flow_slack, flow_route: slack, violations (flow) | 0 ns, 0 | 0.115 ns, 0 | | | met |

The model's figures are estimates from block runs (doc/datasheet.rst has the parts). The logic
bench makes 18.4 million checks over eight seeds, and the flow times the routed sequencer at
the slow and fast Liberty corners with a 5 % derate. `signoff run signoff/lithe_hold.toml` judges the drawn core alone: zero
DRC errors, an LVS match and the droop row on its extracted netlist, with SIGNOFF PASS. The
droop, whole, startup and tm10 benches put their ground at the held level, because a floating
40 pF node at 1.2 V drifts in ngspice by 0.1 to 20 mV a hold for numerical reasons
(doc/design_notes.rst). The longer sweeps are in doc/corners.rst.

## Tools the project needs

- `signoff`, the project's sign-off command, which judges every row of the limits files over
  the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on signoff/pending, the list of what is not met or
  not built yet.
- ngspice 45 with OSDI and the d_cosim code model for Icarus (ivlng), Icarus Verilog 13,
  Magic, netgen and KLayout, Yosys and OpenROAD with the stock flow under /opt/orfs/flow
  (or `$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make and
  Python 3 with the packages of requirements.txt.

## A fresh machine

```
bash .ci/run     # the main job: builds the RTL and the hold core's layout, prints signoff/pending, runs signoff run on every configuration, then the tests
make test        # the tests alone: the sequencer's Icarus benches and the Python tests
```

`make typ` runs the whole circuit at typical and prints the trim search, each refresh as it
is judged, the output error, the refresh step and the supply current. `make layout` draws the
hold core, extracts it and runs DRC, LVS and the droop bench on it. `make model` runs the
model at every corner and prints its terms beside the whole bench's figures. `make screen
START=a.csv END=b.csv` runs the production droop screen (doc/screen.rst). `make corners` and
`make crossings` run the longer sweeps and write doc/corners.rst, and `make plots` remakes the
datasheet's plots.

## Layout of the repository

- spice/: one block a file, hand-written SPICE subcircuits with the reason for each size.
- rtl/: the sequencer (lithe_seq.sv) and its d_cosim wrapper.
- layout/: the Magic script that draws lithe_hold, its run script and the plot of doc/lithe_hold.png.
- benches/: ngspice decks and the command benches (whole, startup, tm10, model, logic,
  flow); benches/lithe/ holds their shared deck assembly, stimulus and measurement code.
- model/: the model of noise and droop, and the table of make model.
- screen/: the production droop screen.
- flow/: the sequencer's run through the kit's OpenROAD flow.
- signoff/: lithe.toml and lithe_hold.toml (benches and cells), their locked limits files, and
  pending.
- sweeps/: the configurations of make corners and make crossings and the writer of
  doc/corners.rst.
- tests/: the sequencer's Icarus benches, the Python tests, the screen's test files
  (tests/cases) and the planted faults.
- doc/: datasheet.rst with its plots (doc/plots, each with its script), design_review.rst,
  design_notes.rst, plan_change.rst, corners.rst, screen.rst and the drawn hold core.
