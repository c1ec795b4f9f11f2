# LITHE

LITHE is the voltage reference IP of a wearable ECG patch chip, in IHP SG13G2. A bandgap core
runs for 4 ms of every 33 ms; its output is sampled through a guarded sample-and-hold onto a
40 pF MIM capacitor, and a two-stage Miller buffer drives the held 1.2 V onto VOUT for the
patch ADC. The IP runs from a 2.7 to 3.6 V cell over 0 to 70 C and averages under 4.5 uA. A
sequencer on the 1.2 V always-on rail runs the refresh from a 1 kHz clock.

This is the first whole circuit: every analog block is a first-cut transistor circuit, and the
sequencer's RTL acts on it through ngspice's d_cosim under Icarus. The hold core is not drawn
yet, and the model, the sequencer's own bench and flow, the droop screen and the datasheet are
not built; signoff/pending lists them.

## Block diagram

```
 VDDL (1.2 V) domain                       VDD (2.7 to 3.6 V) domain

 CLK ──┐                              ┌───────────────┐ VBG   Rs 3 MOhm   VBGF
 EN  ──┤  lithe_seq      12 lines     │ lithe_bandgap ├──────/\/\/\───────┐
 TM  ──┤  rtl/lithe_seq.sv  ──▶ 12 ×  └───────▲───────┘                   │ S1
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

S1, S2 and G are T-gates (spice/lithe_hold.sp); the pMOS wells of S1 and S2 sit on GUARD.
spice/lithe_analog.sp joins the blocks and the twelve level shifters. One refresh period is 33
clock cycles: BG_EN rises at cycle 0, G opens at 1, S1 closes at 1 falling, S2 closes at 2 and
opens at 3, S1 opens at 3 falling, G closes and BG_EN falls at 4.

## Results

Every figure below is from the schematic (no block is drawn or extracted yet), run with
`signoff sim signoff/lithe.toml BENCH --corner CORNER`; the bench and corner name the run. A
whole `signoff run signoff/lithe.toml` from a clean clone (the CI job) gave the same figures
for every row at its corners. The
tc mismatch figure is the worst of ten fixed-seed samples at tt (`--samples 10`). tt is 3.0 V,
27 C; slow_cold is ss, 2.7 V, 0 C; fast_hot is ff, 3.6 V, 70 C.

| Row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typ, function: VOUT error after trim (whole) | 3 mV at tt, 12 mV | 1.11 mV | 1.27 mV | 2.03 mV |
| supply_current: average cell current (whole) | 4.5 uA at tt | 2.93 uA | 2.40 uA | 3.81 uA |
| refresh_step: VOUT step at a refresh (whole) | 2 mV | 0.61 mV | 0.55 mV | 0.72 mV |
| trim code found at 27 C (whole) | | 16 | 13 | 17 |
| settle: VOUT within 1 mV from EN (startup) | 5 ms | 0.87 ms | 1.05 ms | 0.70 ms |
| droop over a 32 ms hold at 70 C (droop) | 500 uV (stretch 150) | 39 uV | 68 uV | 108 uV |
| tc: box TC after one trim at 27 C (tc) | 100 ppm/C (stretch 40 at tt) | 3.7 ppm/C | 6.7 ppm/C | 6.4 ppm/C |
| tc_mismatch: worst of 10 samples at tt (tc) | 100 ppm/C | 34.2 ppm/C | | |
| phase_margin, worst of 20, 63, 200 pF (pm) | 55 deg | 68.0 deg | 70.8 deg | 65.0 deg |
| bandgap_pm (bgloop) | 55 deg | 70.5 deg | 73.2 deg | 67.1 deg |
| guard_pm (guardloop) | 55 deg | 90.2 deg | 90.2 deg | 90.1 deg |
| bandgap_start (bgstart) | 1 ms | 0.122 ms | 0.158 ms | 0.087 ms |
| bias_start (biasstart) | 1 ms | 0.002 ms | 0.002 ms | 0.002 ms |
| tm10_hold_shift, the project's own row (tm10) | 100 uV | 19.3 uV | 1.4 uV | 16.5 uV |

The noise and model_droop rows (model), and the logic_bench, logic_reset, flow_slack and
flow_route rows (sequencer bench and flow) have no bench yet and stand in signoff/pending.
The figures of a CI run are in build/signoff/lithe/report.json and its spec/table.md. The
whole bench's log lists each BG_EN pulse with its switch events in order, from cycle 0, and
VOUT at cycle 0 and cycle 4 of each refresh.

## Tools the project needs

- `signoff`, the project's sign-off command, which judges every row of
  signoff/lithe.limits.toml over the corners. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  signoff/pending, which is the list of what is not met or not built yet.
- ngspice 45 with OSDI and the d_cosim code model for Icarus (ivlng), Icarus Verilog 13, the
  IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make and Python 3 with the packages
  of requirements.txt.

## A fresh machine

```
bash .ci/run     # the main job: builds the RTL, prints signoff/pending, runs signoff run on every configuration, then the tests
make test        # the tests alone: the sequencer's Icarus test and the measurement tests
```

`make typ` runs the whole circuit at typical and prints the output error, the refresh step and
the supply current; `make corners` runs the whole, startup, tm10, droop and tc benches at every
corner, tc with its ten mismatch samples.

## Layout of the repository

- spice/: one block a file, hand-written SPICE subcircuits with the reason for each size.
- rtl/: the sequencer (lithe_seq.sv) and its d_cosim wrapper.
- benches/: ngspice decks and the command benches (whole, startup, tm10) with their
  measurement code (measure.py).
- signoff/: lithe.toml (benches and cells), lithe.limits.toml (the locked corners and rows),
  pending.
- tests/: the sequencer's Icarus test and the measurement tests.
- doc/: design_review.rst, design_notes.rst, screen.rst (the rule of the droop screen).
