LITHE voltage reference
=======================

LITHE is a 1.200 V reference for the patch ADC of a wearable ECG chip, in IHP SG13G2. A
bandgap core runs for 4 ms of every 33 ms, its output is sampled through a guarded
sample-and-hold onto a 40 pF MIM capacitor, and a two-stage Miller buffer drives the held
voltage onto VOUT. Between refreshes the core is off, so the IP draws about 3 uA on average
from a 2.7 to 3.6 V cell over 0 to 70 C. A sequencer on the 1.2 V always-on rail runs the
refresh from a 1 kHz clock and gives the test engineer a trim mode and a hold screen.

During the hold a guard buffer copies HOLD onto the node between the two sampling switches
and onto their n-wells, so the inner switch sees almost no voltage across its channel or its
pMOS junctions and the held charge stays put. The HOLD-side n+ of the switch's nMOS half sits
in the substrate, so that one junction does see the full 1.2 V. Its leakage, with whatever
silicon adds, is what the production screen measures.

Every figure below names the run that made it and says whether it comes from the schematic, the
extracted hold and bandgap cores (the drawn lithe_hold and lithe_bandgap with every other block
on the schematic), or the model. Only the verdict of ``signoff``, whose last line is SIGNOFF
PASS when every row is met, signs the IP off.

Block diagram
-------------

::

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

Pins
----

========= ========= ============== ==========================================================
Pin       Direction Level          Function
========= ========= ============== ==========================================================
VDD       supply    2.7 to 3.6 V   cell supply
VSS       ground    0 V            ground and substrate
VDDL      supply    1.2 V ±10 %    always-on logic rail
CLK       input     VDDL           1 kHz refresh clock, 50 % duty
EN        input     VDDL           high enables; low powers the IP down and resets the
                                   sequencer
TM[1:0]   input     VDDL           test mode
TRIM[5:0] input     VDDL           static trim code, 32 is the middle
VOUT      output    1.2 V          reference, for 20 to 200 pF of load
ATEST     output    analog         test output, high impedance in normal operation; read it
                                   with an input that draws under 5 nA
========= ========= ============== ==========================================================

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/lithe.toml`` on this tree (S: schematic blocks with
the extracted hold and bandgap cores), from ``signoff run signoff/lithe_hold.toml`` (H), from
``make corners`` with five fixed-seed mismatch samples of the whole circuit at each corner (M),
from ``make crossings`` (X, doc/corners.rst), and from the model bench (model). Typical is tt
(tt MOS and passives, 3.0 V, 27 C). Minimum and maximum are over tt, slow_cold (ss, wcs, 2.7 V,
0 C) and fast_hot (ff, bcs, 3.6 V, 70 C). Droop and leakage figures are at 70 C at each corner
unless the row says otherwise. The droop is set by a spike of about 1 ns while S2's two halves
turn off. HOLD ends the hold within 8 uV of its level before S2 opened at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 14 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run and source
   * - Output voltage error from 1.200 V after the trim at 27 C, two refreshes
     - 0.04
     - 0.04
     - 1.03
     - mV
     - 3 at tt, 12
     - whole, S
   * - The same over 15 mismatch samples
     - 0.15
     -
     - 1.68
     - mV
     - 12
     - whole, M
   * - Box TC over 0 to 70 C after one trim at 27 C
     - 4.4
     - 7.0
     - 7.0
     - ppm/C
     - 100 (40 at tt, stretch)
     - tc, S
   * - The same, worst of 10 mismatch samples at tt, and of 10 at each of the eight crossings
     - 3.9
     -
     - 10.1 and 14.0
     - ppm/C
     - 100
     - tc, S and X (X ran the schematic core)
   * - Average supply current from VDD, whole circuit
     - 2.35
     - 2.86
     - 3.70
     - uA
     - 4.5 at tt
     - whole, S (the limit holds at tt)
   * - Output step at a refresh, peak
     - 0.006
     - 0.011
     - 0.023
     - mV
     - 2
     - whole, S
   * - The same over 15 mismatch samples
     - 0.006
     -
     - 0.023
     - mV
     - 2
     - whole, M
   * - Droop of HOLD over a 32 ms hold with the pedestal, worst deviation from the level before S2 opens, 70 C
     - 14.6
     - 18.6
     - 25.3
     - uV
     - 500 (150 stretch)
     - droop, extracted core, S and H
   * - The same, ten mismatch samples at tt
     - 18.3
     -
     - 18.9
     - uV
     - 500 (the project's own)
     - droop, extracted core, S
   * - Pedestal, worst deviation over the 2 ms after S2 opens, 70 C
     - 14.6
     - 18.6
     - 25.3
     - uV
     - 50 (the project's own)
     - droop, extracted core, S and H
   * - The droop from the model, max(abs(Q_peak), abs(Q_S2), abs(Q_S2 + I_leak T)) / Ch
     - 12.6
     - 15.8
     - 20.9
     - uV
     -
     - model (agreement 0.10 to 0.22 against 1)
   * - Droop over a 224 ms hold at 27 C, model and extracted
     - 12.2 and 14.3
     - 15.4 and 18.2
     - 20.3 and 24.6
     - uV
     -
     - model (agreement 0.49 to 0.58 against 1, floor 2 uV)
   * - Leakage into HOLD at 70 C, and at 27 C
     - -1.27 and -0.20
     - -1.15 and -0.18
     - -1.07 and -0.17
     - fA
     -
     - model, extracted core
   * - HOLD shift for a 0.3 V step of VDD during a hold, from 1 ms after each edge
     - 7.6
     - 9.2
     - 27.7
     - uV
     - 10 (the project's own, missed at fast_hot)
     - supply, S
   * - VOUT kick at the edges of that step, for about 1 ms
     - 0.88
     - 0.89
     - 1.00
     - mV
     -
     - supply, S
   * - Output noise, 0.1 to 10 Hz, estimate
     - 24.9
     - 26.4
     - 28.7
     - uVrms
     - 40
     - model, from .noise and kT/C with aliasing
   * - Settling from EN to within 1 mV of the final value
     - 1.43
     - 1.75
     - 2.11
     - ms
     - 5
     - startup, S
   * - Output buffer phase margin, 20 to 200 pF load
     - 64.0
     - 67.1
     - 109.3
     - deg
     - 55
     - pm, S (worst at 200 pF)
   * - Bandgap loop phase margin, with and without the ATEST load
     - 59.8
     - 63.7
     - 66.7
     - deg
     - 55
     - bgloop, S
   * - Guard follower phase margin, heaviest load
     - 90.2
     - 90.3
     - 90.3
     - deg
     - 55
     - guardloop, S
   * - Bandgap start from BG_EN to within 0.5 mV
     - 0.051
     - 0.066
     - 0.081
     - ms
     - 1
     - bgstart, S
   * - Bias start from EN to within 2 %
     - 0.002
     - 0.002
     - 0.002
     - ms
     - 1
     - biasstart, S
   * - Trim step at VOUT (mean, and the largest nominal step)
     - 2.40
     - 2.40
     - 2.45
     - mV
     - 2.5
     - tc, S
   * - Trim range, code 0 to code 63 at tt
     - 1.123
     -
     - 1.274
     - V
     -
     - tc, S
   * - Buffer offset, and its drift over 0 to 70 C
     - -0.053
     - -0.040
     - -0.033
     - mV
     -
     - model (drift -0.012 to -0.013 mV)
   * - HOLD shift from a TM=10 entry
     - 0.8
     - 1.6
     - 3.1
     - uV
     - 100 (the project's own)
     - tm10, S
   * - Hold capacitance Ch, extracted
     - 36.6
     - 40.6
     - 44.6
     - pF
     -
     - model, extracted core
   * - Sequencer: failed checks, unknown outputs after reset
     -
     - 0, 0
     -
     -
     - 0, 0
     - logic (Icarus, 18.4 million checks)
   * - Sequencer: worst slack at slow and fast with a 5 % derate, routing violations
     -
     - 0.115, 0
     -
     - ns
     - at least 0, 0
     - flow (OpenROAD, routed)

Trim reach
----------

``make reach`` runs 30 fixed-seed mismatch samples of the tc bench at each corner and gives
the spread of VOUT at code 32 and how far the trim reaches, in sigmas of VOUT at the end
codes, with the 95 % interval of each sigma (sweeps/trim_reach.py, extracted bandgap core,
the other blocks on the schematic).

========== ========= ==================== ================== ==================
Corner     VOUT at   sigma at code 32     reach up           reach down
           code 32   (95 % interval)      (sigmas)           (sigmas)
========== ========= ==================== ================== ==================
tt         1.1996 V  16.4 (13.0 to 22.0)  3.8 (2.8 to 4.8)   5.0 (3.7 to 6.3)
slow_cold  1.2060 V  16.4 (13.1 to 22.1)  4.1 (3.1 to 5.2)   4.6 (3.4 to 5.8)
fast_hot   1.1958 V  16.4 (13.1 to 22.1)  3.6 (2.7 to 4.5)   5.3 (4.0 to 6.7)
========== ========= ==================== ================== ==================

Sigma is in mV. On the extracted core the reach upwards is under 4 sigma at tt and fast_hot
(3.8 and 3.6 sigma), and at the top of sigma's interval it is 2.8 to 3.1 sigma, so about one
part in 10,000 or more may not trim up to 1.200 V. The schematic core gave 12.8 mV and 5.1,
5.5 and 4.8 sigma; the cause of the difference is not analysed yet (doc/design_notes.rst).

Refresh sequence and test modes
-------------------------------

All events are on CLK edges. One refresh period is 33 cycles, and S2 stays open for 32 of
them. S1 and G are never closed together or switched on the same edge, and S2 closes only
after S1 has been closed for half a cycle.

===== ======= ==============================================================
Cycle Edge    Event
===== ======= ==============================================================
0     rising  BG_EN high, the core starts
1     rising  G opens
1     falling S1 closes, MID moves to VBGF
2     rising  S2 closes, HOLD settles through Rs (tau about 240 us)
3     rising  S2 opens, the hold begins
3     falling S1 opens
4     rising  G closes, BG_EN low
===== ======= ==============================================================

===== ==================================================================================
TM    Mode
===== ==================================================================================
00    Normal refresh every 33 cycles, ATEST open.
01    Trim. A refresh starts at once and stays with the core on and S1 and S2 closed, so
      HOLD and VOUT follow the core, and ATEST carries VBG. Leaving TM=01 continues from
      cycle 3.
10    Hold screen. A refresh starts at once, precharges ATEST from VBG, and then GUARD, the
      held voltage, takes ATEST over. Refresh is then inhibited for 256 cycles, so the hold
      lasts 256 ms. Leaving TM=10 opens ATEST at the next refresh.
11    Reserved, behaves as 00.
===== ==================================================================================

TM passes a two-stage synchroniser and is taken only when two successive samples agree,
four rising edges after it changes. A refresh that has not reached cycle 2 runs on in the
normal order whatever TM does. EN low resets the sequencer at once into START, with S1 and S2
closed so that HOLD follows the core from the moment EN rises; START ends three cycles after
EN has passed its own two-stage synchroniser, and S2 first opens 4 to 5 ms after EN.

Trim procedure
--------------

TRIM shorts binary segments of the core's PTAT resistors, so one trim at 27 C corrects the
level and the PTAT spread of the diodes together. A step is about 2.4 mV at VOUT and the 64
codes span about 1.12 to 1.27 V at tt.

1. Hold the part at 27 C with EN high and TM=01. ATEST then carries VBG and VOUT follows the
   core within about 2 ms of each code change (Rs and Ch settle in 1.4 ms).
2. Step TRIM through the codes, or search them, and read VOUT with the ADC's load in place.
3. Keep the code whose VOUT lies nearest 1.200 V and program it into the static TRIM pins.
4. Return TM to 00. The first refresh after that restores the normal sequence.

In simulation the search over all 64 codes at 27 C leaves a residual of at most half a step,
1.2 mV, and the TC figures below are taken after exactly that one trim.

Integration
-----------

The hold core lithe_hold is drawn (layout/lithe_hold.tcl, ``make gds``), 175.6 by 186.6 um,
and ships a LEF abstract (build/layout/lithe_hold.lef, Magic's ``lef write``) that obstructs
every metal over the whole cell. Its array and switches lie under a TopMetal2 shield of VSS
strips inside a TopMetal1 VSS ring, so chip wiring may pass over the cell but not through it.
Without the shield a TopMetal2 line across the array coupled 14.7 fF into HOLD, and one
1.2 V edge on it moved HOLD by 440 uV. Metal, active and poly fill are blocked over the cell.
On its own the cell is 85 % TopMetal1 and 91 % Metal5 (the MIM plates), so the chip's fill must
balance the density around it.

The bandgap core lithe_bandgap is drawn too (layout/lithe_bandgap.tcl, ``make gds``), 258.5 by
351.8 um, with a LEF abstract (build/layout/lithe_bandgap.lef) that obstructs Metal1 to
Metal5 over the cell and TopMetal1 over the Miller capacitor. Its pins are on Metal5 at the
bottom edge, and TRIM0 to TRIM5 are pins with no connection inside the core, as its schematic
has them. The core holds no charge between refreshes, so it has no shield, and chip wiring may
cross it on TopMetal1 beside the capacitor and on TopMetal2. Metal fill is blocked over the
cell, which keeps it off the matched npn13G2 and rppd arrays.

Every pin of the hold core but VSS leaves at the bottom edge. HOLD comes out on Metal2 between
two GUARD lines.
The wire from there to the buffer and guard inputs, drawn with those blocks, must keep GUARD
beside it, so that what couples into HOLD outside the cell follows the held voltage. ATEST may
float in normal operation.

Droop screen
------------

The kit's models show almost no leakage into HOLD, so silicon leakage is caught by the
production screen of doc/screen.rst. It reads the leakage of the one junction on HOLD that
the guard does not bootstrap, with whatever silicon adds. Two readings of ATEST are taken
8 ms and 232 ms into a TM=10 hold at 70 C (or at 27 C with a factor of 19.7 on the
leakage), scaled to a 32 ms hold, and a 50 uV pedestal allowance is added, against the 500 uV
droop limit. The pedestal row holds the drawn core to that allowance. ``make screen
START=a.csv END=b.csv`` runs it on the tester's files and prints a pass or fail line a part.
ATEST must read from 0.6 to 1.8 V, and any other reading stops the screen with no verdict.

Plots
-----

Each plot is made by its script in doc/plots from the run that its caption names
(``make plots``). The layout is drawn by layout/lithe_hold.tcl and plotted by layout/plot.py.

.. figure:: plots/vout_temperature.png

   VOUT against temperature after one trim at 27 C at the three corners (tc bench, schematic
   blocks with the extracted hold core).

.. figure:: plots/refresh.png

   The first refresh after START at tt (whole bench): BG_EN, S1, S2 and G, and HOLD and VOUT
   against their value at cycle 0.

.. figure:: plots/buffer_loop.png

   Loop gain and phase of the output buffer at 20 and 200 pF at tt (pm bench, schematic).

.. figure:: plots/noise_spectrum.png

   Modelled output noise spectrum at tt, held and folded (model bench).

.. figure:: lithe_hold.png

   The drawn hold core: the 4 by 4 cap_cmim array with its VSS ring, and the switches below
   it, enlarged on the right.
