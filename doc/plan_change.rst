Plan change after the first circuit
===================================

The first whole circuit met its rows on the schematic, but three of its figures did not stand
for what they claimed. This page states what changes in the plan, with the numbers behind
each change. The refresh sequence, the modes and Ch (16 cap_cmim units, 40 pF) stay as they
were. Everything not named here is unchanged. The change was reviewed before it was built
(X3 to X7 in doc/design_review.rst), and the points below already carry those fixes. The
figures of the built design are in doc/design_notes.rst.

Trim range against the diode mismatch
-------------------------------------

The kit gives every npn13G2 instance its own emitter area with 10 % sigma, whatever its Nx.
In the first core Q1 was one instance and Q2 eight. At tt the core's operating point is
VBE(Q1) = 0.666 V, top node 0.772 V, VBG 1.2006 V, with R1 = 55 kOhm (dVBE = 55 mV at 1 uA),
R2 = 106 kOhm, Ra = 153 kOhm and Rb = 1 MOhm. An error d in dVBE (from the area of Q1 or of
the Q2 group) moves VBG by

   d [(1 + R2/R1)(1 + Ra/Rb) + 2 Ra/R1] = 8.9 d

The last term is there because Ra carries the PTAT current of both branches on top of Rb's
current. A 10 % area error is d = VT ln(1.1), about 2.5 mV, so Q1 alone gives 22 mV sigma at
VBG and the Q2 group 7.8 mV, 23.6 mV together. That agrees with the 28.9 mV sigma measured in
30 fixed-seed samples with the npn13G2 alone mismatched. The first plan had left out the
2 Ra/R1 term and the Q2 group.

Changes:

- Q1 becomes 4 unit instances in parallel and Q2 32 unit instances (ratio 1:8 kept, Nx = 1,
  no m=), placed as one 6 by 6 common-centroid array. The area sigma of the Q1 group falls to
  5 % and of the Q2 group to 1.8 %, so the diode part of the VBG spread falls to about 12 mV
  sigma, and with the MOS and rppd parts (3.0 and 1.7 mV) to about 12.5 mV.
- The 4:32 array runs Q1 at a quarter of its former current density, so VBE1 falls by about
  36 mV. The fixed part of R2 grows to bring code 32 back to 1.200 V at tt, set from a coretc
  run of the new array.
- TRIM widens from 5 to 6 bits, TRIM[5:0], with an LSB of 2.4 mV at VBG. Each upper branch
  resistor R2 gets one more binary segment (32 LSB). Every segment is lengthened by its
  switch's on-resistance less its contacts, so the carries step by one LSB, and the segments
  are 2 um wide so that a mismatch between the two halves of a segment moves a carry less.
  The 64 codes span about -77 mV to +75 mV around code 32, the new middle code. Four sigma of
  the spread is 50 to 64 mV, and the nominal code moves by up to 3 codes between the
  corners.
- The sequencer passes TRIM[5:0] through as before, so it gives 13 complementary pairs (26
  lines) to 13 level shifters. The d_cosim wrapper has 10 inputs and 26 outputs.
- The trim search of the whole and tc benches runs over 64 codes.

Ports of the IP after the change:

========== ========= ======= ==================================================
Port       Direction Level   Function
========== ========= ======= ==================================================
TRIM[5:0]  input     VDDL    static trim code, 32 is the middle (was TRIM[4:0], 16)
========== ========= ======= ==================================================

All other ports are as before.

Noise
-----

Hand .noise runs of the core at code 16 with 40 pF on the filter output give 45.6 uV from
0.1 Hz to 10 MHz at fast_hot, a density of 0.69 uV/sqrt(Hz) at 1 kHz and 8.2 uV/sqrt(Hz) at
1 Hz, and the largest contributions come from the amplifier's input pair and mirror (white and
flicker), then R1, Rs (the kT/C part), R2 and the trim segments. Sampled at 30.3 Hz and held,
the in-band estimate is 35 uV for the core and Ch, and about 37 uV with 10 uV of buffer noise,
against the plan's budget of 30 uV and the specification's 40 uV.

Changes:

- Rs rises from 3 MOhm to 6 MOhm, so tau = Rs Ch is 240 us and the white-noise bandwidth of
  the sample, 1/(4 Rs Ch), halves to 1.04 kHz. S2 is closed for one cycle (1 ms), which is
  4.2 tau, so the previous sample keeps a weight of exp(-4.2) = 1.5 % in the new one. In START
  S2 is closed from EN until cycle 3 of START, at least 4 ms, or 17 tau, so the first sample
  settles fully. With wcs rppd (+15 %) tau is 280 us and the weight 2.8 %.
- The amplifier's input pair grows by a quarter, to 4500 um2, for lower flicker noise. The in-band estimate must be at most 30 uV at every corner, with
  the buffer's own noise included.

Refresh disturbance at BG_EN
----------------------------

When BG_EN rises, the core's bias input IB_BG jumps from 0 V (where the lithe_bias output
transistor sat in triode) to about VDD - 0.8 V, and its drain-gate capacitance kicks NBIAS,
which lithe_guard and lithe_buffer share. GUARD moves by 14 mV and VOUT by 0.4 mV. While the
core is off, its bias current is now steered into a dummy diode-connected pMOS of the same
size as the core's own bias diode, so IB_BG stays between VDD - 0.8 V and VDD. This costs
100 nA for 29 of 33 ms, 88 nA on average. Because IB_BG still swings by up to 0.8 V when the
core's own diode, held at VDD while off, takes over, the lithe_bias output that feeds the
core is cascoded too, from a 25 nA bias branch.

Current budget at 3.0 V, 27 C, typical: 3.14 uA as planned, plus 0.09 uA for the steered bias
and 0.03 uA for the cascode bias, is 3.26 uA against 4.5 uA.

Droop measurement
-----------------

A 32 ms transient of a floating 40 pF node at 1.2 V drifted with the integrator's step and
method by up to 130 uV. The node sits at 1.2 V, where the solver's relative tolerance and the
floating-point resolution of the node voltage (and of the 55 mOhm series resistor inside each
cap_cmim) leave charge errors of that size. The droop bench now places its ground at the held
level: the bench's VSS is a source at -1.2 V and the core's model source is at 0 V, so HOLD
sits near 0 V. At tt, 70 C this gives 0.40 uV with gear at 20, 10 and 5 us and 0.39 and 0.36 uV
with trap at 20 and 10 us. The droop row is judged on this bench, schematic now and extracted
once lithe_hold is drawn.
