Plan change: an internal timer and a long hold
==============================================

LITHE gets a relaxation oscillator of its own as the refresh timer, selected by a pin in place
of the chip's 1 kHz CLK, and static pins that lengthen the hold between refreshes from 33 to
66, 132 or 264 cycles. S2's closed time, the refresh itself, Ch (16 cap_cmim units, 40 pF) and
the TM modes stay as they are. This page gives the changed ports, the oscillator, the clock
switch, the intervals and what each costs. It was reviewed before it was built (T1 onward in
doc/design_review.rst), and the points below carry those fixes.

Ports of the IP after the change
--------------------------------

========== ========= ======= ===================================================================
Port       Direction Level   Function
========== ========= ======= ===================================================================
CLK        input     VDDL    1 kHz refresh clock, 50 % duty, used while CKSEL is low; it may stop
                             while CKSEL is high
CKSEL      input     VDDL    new: low selects CLK, high the internal timer
RI[1:0]    input     VDDL    new: refresh interval, 00 33 cycles (default), 01 66, 10 132, 11 264
========== ========= ======= ===================================================================

All other ports are as before. CKSEL and RI are static pins. They may change while the IP
runs, and the sequencer takes them through synchronisers as described below.

Inside the IP, lithe_analog gains the VDDL supply (for the oscillator's output stage), an input
pair OSCEN/OSCENB from the sequencer through a fourteenth lithe_ls, and an output OSC at VDDL
level to the sequencer. lithe_bias gains an output IB_OSC.

The oscillator
--------------

lithe_osc runs from the cell supply with sg13_hv MOS, because the specification's device set
is hv MOS, rppd and cap_cmim, and at VDDL = 1.08 V an hv comparator with its input near VSS has
no headroom at slow_cold. Its current is counted in the cell current. It takes its bias from
lithe_bias, which runs whenever EN is high, because a self-biased reference of its own at a few
nA would need a resistor of more than 10 MOhm.

Topology. lithe_bias sinks IB_OSC, an eighth of its unit current (95 nA / 8 = 12 nA at tt),
through the same cascode and low-drain arrangement as its other outputs. In lithe_osc a pMOS
diode takes IB_OSC, and pMOS copies feed

- a reference leg, 12 nA into an rppd resistor RREF of 8 times the length of the bias's own
  XR1 (4.9 MOhm), so VREF = 12 nA x 4.9 MOhm = 58 mV, which is the bias's PTAT drop across XR1,
- two ramp capacitors CA and CB (cap_cmim, 8.6 pF each), charged alternately by a 1 nA copy
  (1:12), while the other one is held at VSS by an nMOS switch,
- two comparators with pMOS input pairs (the ramps run from 0 to 58 mV), one per ramp, with
  about 2 nA tails and current-starved second stages, so that their slow edges draw no crowbar
  current,
- an SR latch of current-starved hv NOR gates, which swaps the ramps when the charging ramp
  crosses VREF, and a regenerative stage on VDDL that gives OSC at VDDL level with edges of at
  most 2.5 ns, the transition limit of the kit's standard cells. A plain hv inverter on VDDL fed
  from the starved latch gives edges of 110 to 260 ns, during which the clock switch could pass
  a runt pulse.

Each half period is CA VREF / IRAMP plus the comparator's delay. VREF = IREF RREF and
IRAMP = IREF / 12 come from the same current, so the bias's PTAT temperature law drops out and

   f = 1 / (2 (12 C RREF + t_d)) = 1 / (2 (12 x 8.6 pF x 4.9 MOhm + t_d))

which is 0.98 kHz at tt for t_d = 5 us. Each current-starved stage at about 1 nA needs several
microseconds to swing, and the first stage's ramp overdrive adds about 30 us, so t_d will be 20
to 50 us. CA and CB are sized from the simulated t_d. Because t_d scales with 1/I and so with R,
it adds little to the corner spread. The period follows R C alone. The locked corners move
rppd and cap_cmim together by 10 % each (wcs at slow_cold, bcs at fast_hot), so R C spreads by
+21 % and -19 %, and f by -17 % and +23 % from passives alone. rppd's TC1 of 170 ppm/C moves f by
+0.5 % at 0 C and -0.7 % at 70 C. The comparator's delay grows at slow_cold. With tt placed at
0.97 to 1.0 kHz, the frequency stays within 25 % of 1 kHz at every corner. Mismatch adds to
this. The 1:12 copy and the comparator pairs are sized so that each contributes at most 5 % at
3 sigma (a unit of at least 70 um2 for the copy, 45 um2 for each input device), and the
frequency row gets ten fixed-seed mismatch samples at tt. The aim of 10 % can't
be reached by an untrimmed R C timer on these corners, and no trim is added, so the datasheet
states the corner spread as it is.

Start-up. While OSCEN is low the latch is held with CA charging from 0 V and CB at VSS, and
the reference leg is off. lithe_bias settles within a few microseconds of EN (biasstart bench),
and the first ramp takes half a period, so the first OSC edge comes 0.5 to 0.9 ms after EN, and
the oscillator runs within 1 ms of enable.

Current at tt, 3.0 V, from the cell: diode leg 12 nA, reference leg 12 nA, ramp 1 nA,
comparators 2 x 3 nA, latch and output leakage under 1 nA, about 32 nA against the row of
100 nA and the aim of 30 nA. The oscillator is off while CKSEL is low.

Rows of the project's own, on benches/osc.sp (lithe_bias and lithe_osc, EN stepped, the output
loaded by the sequencer's input): frequency within 25 % of 1 kHz at every corner and in ten
mismatch samples, average cell current at most 100 nA at tt, first OSC edge within 1 ms of EN
and OSC's edges within 2.5 ns at every corner. IB_OSC gets a cascode bias of its own, as IB_BG
has, so that OSCEN switching the leg on and off does not kick the guard's and the buffer's
bias through a shared VCASC. A design run
(make osc) sweeps 0 to 70 C and 2.7 to 3.6 V at tt for the datasheet's plot.

The clock switch
----------------

The sequencer's flops run from one clock, SEQCLK, made from CLK and OSC by a glitch-free switch
in rtl/lithe_seq.sv. Each source has an enable flop pair that samples its request on that
clock's falling edge, and a source is requested only while the other source's enable is low:

   want_clk = !CKSEL and !osc_meta and !osc_on,   want_osc = CKSEL and !clk_meta and !clk_on
   SEQCLK = (CLK and clk_on) or (OSC and osc_on)

where each source's request passes two flops (meta, then on) on its own falling edge. A source
is requested only while both flops of the other are empty, because a request left in the
other's first flop (CKSEL high for a few ms and then low again, before that flop's clock
stopped) would otherwise enable both at once.

Each enable changes only while its own clock is low, so the gated clock shows only whole high
pulses, and between the last pulse of one clock and the first of the other SEQCLK stays low for
at least one low phase of each. No pulse shorter than half a period of the slower clock reaches
a flop.

- EN low clears both enables, the sequencer state and OSCEN at once. When EN rises, the selected
  source enables at its second falling edge, and the reset synchroniser then counts two rising
  edges of SEQCLK as before. With CKSEL high the IP therefore starts with CLK stopped.
- OSCEN = EN and (CKSEL or osc_meta or osc_on). The oscillator keeps running after CKSEL falls
  until both of its flops are empty, so it never stops in the middle of a pulse that SEQCLK
  still passes, and never stops with a request left in its first flop.
- The switch needs the old clock to run for two more falling edges. CLK must therefore run for
  at least three cycles after CKSEL rises. If it stops earlier, a counter in the new source's
  domain clears the old source's flops after four periods of the new source without its
  release, and the switch completes. At that point the old clock is static, so the clear can
  only end a pulse that has already lasted four periods. The same holds in the other direction
  if the oscillator were to stop.
- A switch in the middle of a refresh delays the refresh's remaining edges by the switch's gap
  (two to three periods), which lengthens that refresh's S2 or core-on time by the same and
  leaves the order of events unchanged.

The refresh interval
--------------------

RI[1:0] passes a two-stage synchroniser and is taken once two successive samples agree, as TM
is. The sequencer latches it when a refresh begins (cycle 0), so one hold has one length. A hold
lasts 33 x 2^RI - 1 cycles (32, 65, 131 or 263) with S2 open, the refresh stays cycles 0 to 4 as
in the table of the sequence, and TM=10 keeps its 256-cycle inhibit in every interval, so the
production screen's readings mean the same in every mode on CLK. TM=01 is unchanged. Leaving
TM=10 while GUARD is on ATEST starts a refresh at once, as it does today, whatever the interval,
so that SEL1 opens within a cycle and ATEST is high impedance again.

The screen must run on CLK at 1 kHz (CKSEL low). On the internal timer the 256-cycle TM=10 hold
lasts 205 to 341 ms, so the second reading, 232 ms after S2 opens, can fall after the next
refresh and pass a leaky part, and the tester cannot see when S2 opens.

What each interval costs, from the figures of the signed-off IP at tt (whole: 2.99 uA, of which
0.69 uA is the core's refresh share; droop bench: pedestal and about 1 fA of simulated leakage).
Each figure in the datasheet will come from its own run.

========= ============ ============== ================= ==================================
Cycles    Refresh rate Cell current   Droop, simulated  Droop with 100 fA in silicon
========= ============ ============== ================= ==================================
33        30.3 Hz      2.99 uA        8 uV              130 uV
66        15.2 Hz      2.64 uA        9 uV              210 uV
132       7.6 Hz       2.47 uA        11 uV             380 uV
264       3.8 Hz       2.38 uA        15 uV             710 uV
========= ============ ============== ================= ==================================

The internal timer adds about 32 nA to each current. The 100 fA of the silicon column is the
leakage allowance of the droop budget. At 264 cycles it exceeds 500 uV, so the long hold is
guaranteed only for parts that leak under 68 fA at 70 C ((500 - 50) uV x 40 pF / 264 ms), and
the screen gains an option that scales its leakage reading to a given hold in place of 32 ms.

On the internal timer a hold is counted in cycles of OSC, so its length in ms follows the
oscillator. At the frequency row's floor of 0.75 kHz, 263 cycles last 351 ms, and with Ch at
bcs (36.6 pF) a part must leak under 47 fA for 500 uV. The long-hold droop is therefore also
judged at 352 ms, from the same transient as the 264 ms row, and the datasheet gives the
leakage limit for both clocks.

Noise. The model's estimate takes the refresh period as a parameter, so the held white noise
and the folded flicker are computed at each interval. A longer period puts more of the held
spectrum (white up to half the refresh rate) in the 0.1 to 10 Hz band and folds more images of
the core's flicker, so the estimate rises with the interval. The specification's noise row stays
judged at 33 cycles. From 132 cycles on, the refresh rate lies inside the band, and the droop's
sawtooth (peak to peak d) is a tone at that rate with rms d / (pi sqrt(2)) in its fundamental,
and at 264 cycles a second harmonic at 7.6 Hz of half that. With the simulated droop this is
2 to 4 uV, and with a droop near the screen's limit it would exceed the noise row, so the
datasheet gives the tone beside the noise for both.

Rows, benches and faults
------------------------

- osc: the oscillator rows above, at every corner (current at tt).
- whole_osc (benches/whole_osc.py): the whole circuit on the internal timer with CLK held low,
  trimmed as whole is, from EN through START and two refreshes, at every corner, with the
  function and refresh_step limits at every corner and the supply_current limit at tt as rows
  of the project's own.
- droop_long: the droop bench with a 352 ms hold at 70 C on the extracted hold core at every
  corner, judged over its first 264 ms (the row of the long mode on CLK) and over the whole
  352 ms (the longest hold on the internal timer), each at most 500 uV, and the model's figure
  at 264 ms against it within 30 % or 20 uV.
- A 264-cycle run of the whole circuit at tt (make long) gives the current and the refresh step
  of the long mode, recorded with its failures. At about four times the length of whole it does
  not fit in CI.
- The logic bench and the reset test cover the switch at every phase of both clocks, EN and the
  mode pins changing mid-refresh, TM=01 and TM=10 from each interval, and each interval's count.
  The flow times SEQCLK from both sources. The bench also stops CLK after 0, 1 and 2 falling
  edges following a CKSEL rise, and asserts that the switch completes.
- A planted slip in the oscillator, caught by the frequency or start-up row.

CPU time of CI
--------------

The last clean-clone CI took 24.5 to 25.5 minutes, of which 22.5 were signoff/lithe.toml's rows.
whole_osc at three corners and droop_long (three 355 ms runs for the convergence check; a
267 ms run at tt took 100 s alone) add to that, and the whole CI run is timed again once all
is built. What it took, and what was changed to fit, is in doc/design_notes.rst.
