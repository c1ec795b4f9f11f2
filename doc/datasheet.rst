LITHE voltage reference
=======================

LITHE is a 1.200 V reference for the patch ADC of a wearable ECG chip, in IHP SG13G2. A
bandgap core runs for 4 ms of every 33 ms (by default), its output is sampled through a guarded
sample-and-hold onto a 40 pF MIM capacitor, and a two-stage Miller buffer drives the held
voltage onto VOUT. Between refreshes the core is off, so the IP draws about 3 uA on average
from a 2.7 to 3.6 V cell over 0 to 70 C. A sequencer on the 1.2 V always-on rail runs the
refresh from the chip's 1 kHz clock or from a relaxation oscillator of its own, every 33
cycles or, for less current, every 66, 132 or 264, and gives the test engineer a trim mode
and a hold screen.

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
   EN  ──┤  lithe_seq      14 lines     │ lithe_bandgap ├──────/\/\/\───────┐
   TM  ──┤  rtl/lithe_seq.sv  ──▶ 14 ×  └───────▲───────┘                   │ S1
   TRIM ─┤  complementary       lithe_ls        │ IB_BG          GUARD ──G──┤ MID
  CKSEL ─┤       ▲                              │                           │
   RI  ──┘       └── OSC ── lithe_osc ◀── IB_OSC┤ (OSCEN)                   │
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
CLK       input     VDDL           1 kHz refresh clock, 50 % duty, used while CKSEL is low;
                                   it must run three cycles after CKSEL rises, and may stop
                                   then
CKSEL     input     VDDL           low: CLK times the refresh; high: the internal timer
RI[1:0]   input     VDDL           refresh interval: 00 33 cycles, 01 66, 10 132, 11 264
EN        input     VDDL           high enables; low powers the IP down and resets the
                                   sequencer
TM[1:0]   input     VDDL           test mode
TRIM[5:0] input     VDDL           static trim code, 32 is the middle
VOUT      output    1.2 V          reference, for 20 to 200 pF of capacitive load. Its
                                   output stage sources at most its 1.6 uA bias (tt), so
                                   any DC or average draw must stay well below that
ATEST     output    analog         test output, high impedance in normal operation; read it
                                   with an input that draws under 5 nA and adds at most
                                   10 pF, because in TM=01 ATEST loads the bandgap's output
========= ========= ============== ==========================================================

Electrical characteristics
--------------------------

.. include:: electrical.rst

The droop and the pedestal are the worst deviation of HOLD from its level before S2 opens,
averaged over 1 us, because the output buffer passes nothing as short as the spike of a few
nanoseconds while S2's two halves turn off one after the other. That spike is listed apart.
The whole circuit's mismatch samples and the crossings of the specification's ranges are in
doc/corners.rst (``make corners``, ``make crossings``), which was last run before the bandgap
core was drawn and says so.

Trim reach
----------

``make reach`` runs 30 fixed-seed mismatch samples of the tc bench at each corner and gives
the spread of VOUT at code 32 and how far the trim reaches, in sigmas of VOUT at the end
codes, with the 95 % interval of each sigma (sweeps/trim_reach.py, extracted bandgap and hold
cores, the other blocks on the schematic).

========== ========= ==================== ================== ==================
Corner     VOUT at   sigma at code 32     reach up           reach down
           code 32   (95 % interval)      (sigmas)           (sigmas)
========== ========= ==================== ================== ==================
tt         1.1997 V  15.0 (12.0 to 20.2)  4.1 (3.1 to 5.2)   5.6 (4.2 to 7.0)
slow_cold  1.2061 V  15.0 (12.0 to 20.2)  4.5 (3.3 to 5.6)   5.1 (3.8 to 6.4)
fast_hot   1.1958 V  15.0 (11.9 to 20.2)  3.9 (2.9 to 4.9)   5.9 (4.4 to 7.4)
========== ========= ==================== ================== ==================

Sigma is in mV. The reach upwards is 3.9 sigma at fast_hot, and 2.9 to 3.1 sigma at the top
of sigma's interval, so about one part in 10,000 or more may not trim up to 1.200 V. With 100
samples at tt (``make spread``) the extracted core spreads by 14.1 mV (12.4 to 16.4 mV) and
its strip-level schematic by 12.3 mV (10.8 to 14.3 mV), which two equal spreads would give,
and almost all of it comes from the npn13G2 units (doc/design_notes.rst).

Refresh sequence and test modes
-------------------------------

All events are on edges of the selected clock, CLK or the internal timer. One refresh period
is 33 cycles, or 66, 132 or 264 as RI selects, and S2 stays open for all but one of them. S1
and G are never closed together or switched on the same edge, and S2 closes only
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
00    Normal refresh every 33, 66, 132 or 264 cycles, ATEST open.
01    Trim. A refresh starts at once and stays with the core on and S1 and S2 closed, so
      HOLD and VOUT follow the core, and ATEST carries VBG. Leaving TM=01 continues from
      cycle 3.
10    Hold screen. A refresh starts at once, precharges ATEST from VBG, and then GUARD, the
      held voltage, takes ATEST over. Refresh is then inhibited for 256 cycles, so the hold
      lasts 256 cycles in every interval. Leaving TM=10 starts a refresh at once, which
      opens ATEST.
11    Reserved, behaves as 00.
===== ==================================================================================

TM passes a two-stage synchroniser and is taken only when two successive samples agree,
four rising edges after it changes. A refresh that has not reached cycle 2 runs on in the
normal order whatever TM does. EN low resets the sequencer at once into START, with S1 and S2
closed so that HOLD follows the core from the moment EN rises; START ends three cycles after
EN has passed its own two-stage synchroniser, and S2 first opens about 6.5 cycles after EN.

The sequencer's clock comes from a glitch-free switch. Each source has two enable flops on its
own falling edge, and a source is enabled only while both flops of the other are empty, so the
switch passes only whole pulses, and no phase of the sequencer's clock is shorter than the same
phase of its sources. A switch leaves the clock low for 1 to 4 ms (logic bench). If the old
clock stops before it is released, a counter clears it after four periods of the new one.
CKSEL high enables the oscillator, which runs until it has been released. RI passes a
synchroniser as TM does and is taken at the start of each refresh, so a hold has one length,
and the hold that follows START ends at cycle 32 in every interval.

Internal timer and long hold
----------------------------

The internal timer lithe_osc is a relaxation oscillator on the cell supply, biased by an
eighth of a lithe_bias unit (13 nA at tt). Two 7.6 pF cap_cmim ramps are charged in turn by a
twelfth of that current and compared with the drop of the same current across an rppd
resistor eight times the bias's own, so the period follows R C alone. A regenerative stage on
VDDL gives the sequencer edges of about 1 ns. It runs only while CKSEL is high (or until the
switch has released it), and with CKSEL low it draws under 1 nA. The bias's leg for it costs
25 nA at all times.

The kit's rppd and cap_cmim corners move together by 10 % each, so the untrimmed frequency
spreads by about 20 % either way, more than the 10 % that a trim-free design could aim for.
Runs of ``signoff sim signoff/lithe.toml osc`` on the schematic give:

========================= ======= ========= ========
Figure                    tt      slow_cold fast_hot
========================= ======= ========= ========
Frequency (kHz)           0.971   0.800     1.201
First edge after enable   0.49 ms 0.63 ms   0.36 ms
Current from VDD (nA)     32.3    26.3      42.0
Current from VDDL (nA)    1.7     0.8       3.0
Duty (%)                  50.0    50.0      50.0
========================= ======= ========= ========

Ten mismatch samples at tt lie 0.5 to 6.5 % from 1 kHz. Over 0 to 70 C and 2.7 to 3.6 V at tt
the frequency moves by +1.8 % and -0.8 % (``make osc``, plotted below). A hold is counted in
cycles of the timer, so on the timer every interval lasts 0.83 to 1.25 times as long as on
CLK. The production screen must run on CLK.

RI lengthens the hold and cuts the core's share of the current, from 2.91 uA at 33 cycles to
2.31 uA at 264 on CLK at tt, with the same refresh step of 0.010 mV (the internal timer adds
about 33 nA). The table below comes from ``make long`` (its runs are named in it). The droop is the worst deviation of HOLD over the
hold at 70 C. The model and the droop benches agree, and the simulated droop stays far inside
500 uV at 264 cycles, but the models carry almost no leakage. In silicon the droop budget
allows 100 fA into HOLD, which over 263 ms gives 660 uV and the pedestal allowance, beyond the
500 uV of the specification. A part for the long hold must leak under 68 fA at 70 C on CLK
(263 ms on 40 pF) and under 47 fA on the timer at its slowest (351 ms on the 36.6 pF of bcs
cap_cmim). ``make screen HOLD=264`` (or ``HOLD=352`` for the timer) screens for it.

.. include:: intervals.rst

The specification's noise figure is judged at 33 cycles. At longer intervals more of the
held noise and of the core's folded flicker falls in the 0.1 to 10 Hz band, and the model's
estimate rises by about 4 uVrms. From 132 cycles on, the refresh rate (7.6 and 3.8 Hz) lies in
that band too, so the droop's sawtooth is a tone at the refresh rate. With the simulated
leakage the tone is a few uVrms or less, and at the 100 fA allowance it reaches 73 uVrms at 132
cycles and 163 uVrms at 264, above the 40 uVrms of the noise row. Where the ADC's band matters,
use 33 or 66 cycles, or screen parts for the leakage that the tone allows.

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

Both drawn cores ship a LEF abstract written by Magic's ``lef write`` (``make gds``, in
build/layout) that obstructs every metal from Metal1 to TopMetal2 over the whole cell, so chip
wiring must go around them. Every layer of each core stays at least its own spacing rule inside
the outline, 2 um for most layers and 5 um for TopMetal2, so a neighbour may abut the abstract
on any side. ``make abut`` shows it with the kit's DRC of four copies of each core abutted
two by two.

The hold core lithe_hold (layout/lithe_hold.tcl) is 185.6 by 196.6 um. Its array and switches
lie under a TopMetal2 shield of VSS strips inside a TopMetal1 VSS ring. Without the shield a
TopMetal2 line across the array coupled 14.7 fF into HOLD, and one 1.2 V edge on it moved HOLD
by 440 uV. Every pin leaves at the bottom edge, and HOLD comes out on Metal2 between two GUARD
lines. The wire from there to the buffer and guard inputs must keep GUARD beside it, so that
what couples into HOLD outside the cell follows the held voltage. On its own the cell is 85 %
TopMetal1 and 91 % Metal5 (the MIM plates), so the chip's fill must balance the density around
it.

The bandgap core lithe_bandgap (layout/lithe_bandgap.tcl) is 262 by 356 um. VBG, VBGF, the
core node x and the amplifier's input pair lie under a VSS lid of TopMetal1 strips and
TopMetal2 strips. During a sample VBGF sits on the 40 pF hold, so before the lid a TopMetal1
wire along the VBGF riser coupled 9.9 fF into it, and one 1.2 V edge on that wire moved HOLD by
291 uV, still 55 uV 400 us later (tests/wires, extracted test copies, tt). VDD and VSS are
TopMetal2 straps across the bottom of the cell, reachable from either side. The signal pins
(EN, ENB, IB, TRIMB0 to TRIMB5, VBG and VBGF) are on Metal5 at the bottom edge, at least 2 um
apart, and are reached from below the cell. Metal fill is blocked over both cores, which keeps
it off the matched npn13G2 and rppd arrays and the MIM array. ATEST may float in normal
operation.

Droop screen
------------

The kit's models show almost no leakage into HOLD, so silicon leakage is caught by the
production screen of doc/screen.rst. It reads the leakage of the one junction on HOLD that
the guard does not bootstrap, with whatever silicon adds. Two readings of ATEST are taken
8 ms and 232 ms into a TM=10 hold at 70 C (or at 27 C with a factor of 19.7 on the
leakage), scaled to a 32 ms hold, and a 50 uV pedestal allowance is added, against the 500 uV
droop limit. The pedestal row holds the drawn core to that allowance. ``make screen
START=a.csv END=b.csv`` runs it on the tester's files and prints a pass or fail line a part.
The screen runs with CKSEL low and CLK at 1 kHz, because on the timer the 256-cycle hold may end
before the second reading. ``HOLD=264`` scales the leakage to the long hold in place of 32 ms.
ATEST must read from 0.6 to 1.8 V, and any other reading stops the screen with no verdict.

Plots
-----

Each plot is made by its script in doc/plots from the run that its caption names
(``make plots``). The drawn cores are plotted by layout/plot.py (``make pictures``).

.. figure:: plots/vout_temperature.png

   VOUT against temperature after one trim at 27 C at the three corners (tc bench, extracted
   bandgap and hold cores, other blocks schematic).

.. figure:: plots/refresh.png

   The first refresh after START at tt (whole bench, extracted bandgap and hold cores): BG_EN,
   S1, S2 and G, and HOLD and VOUT against their value at cycle 0. The spikes on HOLD come at the
   switch edges.

.. figure:: plots/oscillator.png

   The internal timer's frequency against VDD at 0, 27 and 70 C, tt process and typical
   passives (osc bench, schematic, make osc).

.. figure:: plots/intervals.png

   Cell current, droop at 70 C, and noise with the droop's tone against the refresh interval at
   tt (make long: whole-circuit runs with the extracted cores, the model, and the droop benches
   on the extracted hold core).

.. figure:: plots/buffer_loop.png

   Loop gain and phase of the output buffer at 20 and 200 pF at tt (pm bench, schematic).

.. figure:: plots/noise_spectrum.png

   Modelled output noise spectrum at tt, held and folded (model bench).

.. figure:: lithe_hold.png

   The drawn hold core: the 4 by 4 cap_cmim array with its VSS ring, and the switches below
   it, enlarged on the right.

.. figure:: lithe_bandgap.png

   The drawn bandgap core with its VSS lid of TopMetal1 and TopMetal2 strips (left) and with
   the lid hidden (right), from build/layout/lithe_bandgap.gds.
