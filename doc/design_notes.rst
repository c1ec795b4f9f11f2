Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures name the run
that gave them. All are schematic runs unless said otherwise.

Core zero-TC point
------------------

Before anything else was sized, the Kuijk core was run alone at tt and code 16 over 0 to 70 C
(``signoff sim signoff/lithe.toml coretc --corner tt``). The plain core, closed by an ideal
loop in the testbench, has its zero-TC point at 34.07 C and 1.0430 V, with a slope of
3.05 uV/C at 27 C. The divider above the top node was set to a gain of 1.1505 (Ra 153 kOhm,
Rb 1 MOhm), so the finished cell has its zero-TC point at 34.07 C and 1.2007 V at VBG, inside
27 +- 10 C and well inside the trim range (1160.7 mV at code 0 to 1237.9 mV at code 31).
At fast_hot the cell's zero-TC point moves to 6.2 C (1.1968 V). At slow_cold the plain core has
no zero-TC point between 0 and 70 C (slope 22 uV/C at 27 C), and the coretc run stops there on
purpose. The one trim at 27 C takes out most of that slope, as the tc runs show.

With the 4:32 diode array and the six-bit trim (below) the same run at code 32 puts the
cell's zero-TC point at 28.8 C and 1.2000 V (slope +0.88 uV/C at 27 C), and the plain core's at
38.8 C and 1.0436 V, a gain of 1.1499. The plain core's point sits 10 C above the cell's
because about 5 um of PTAT resistor differs between them. At fast_hot the cell's point is at
1.75 C, and at slow_cold there is still none between 0 and 70 C.

Bandgap
-------

Input pair offset.
   The first input pair (30u/20u) ran in strong inversion against a mirror with a gm ratio of
   0.7, which gave about 0.8 mV sigma. A weak-inversion pair with a mirror at 0.3 V overdrive
   brought it to 0.14 mV sigma (20 seeds, MOS mismatch only, scratch run).

Pair headroom at fast_hot.
   With the pair's body tied to its source, the pair had only 0.15 V of drain-source voltage
   at fast_hot and its offset jumped to 142 uV. The body now goes to VDD, which raises the tail
   by about 0.5 V, and the offset drift is under 8 uV.

Divider current in R2.
   Ra carries the core current as well as its own, so it adds PTAT resistance rather than a
   pure gain. R2 is shortened by 2 Ra / G and the zero-TC point is tuned in the coretc run on
   the cell itself.

Flicker noise.
   The first 900 um2 pair gave 15 uV/sqrt(Hz) at 1 Hz. Four times the area gave 7.8, but the
   lower mirror pole cut the margin at fast_hot to 56 degrees. A 400 kOhm nulling resistor
   brought it back to 67 degrees.

Zero state of the ideal loop.
   The ideal loop of the coretc testbench had a zero-current solution, where the npn13G2
   self-heating model returned NaN and the operating point failed. The testbench amplifier now
   rests at 0.75 V with no input, so no zero state exists.

Slow settling tail.
   VBG settled with a tail of time constant Rs Ch, because the loop gain is low near 1 kHz.
   Cutting Cc from 6 pF to 3 pF took bgstart from 0.22 ms to 0.12 ms.

Bias, guard and buffer
----------------------

Bias zero state.
   The operating point can land on the bias's zero state, because its start-up node has no DC
   pull-up. Every DC and AC testbench checks a supply current and stops if it is too low.

Bias start with EN already high.
   With EN high while VDD ramps, the bias did not start at slow_cold, since the start-up node
   is only charged while EN is low. A 96 fF cap_cmim from VDD to the start-up node fixed it.
   It now starts at all three corners with 100 us and 10 ms supply ramps.

Guard bias unconnected.
   The guard's IB port was left open because the internal net had another name, so the guard
   drew no current. The net was renamed to IB.

Buffer margin at 200 pF.
   The first compensation gave 49 degrees at 200 pF. A larger nulling resistor fixed it, once
   we noticed that the rppd length is (b+1) l in the kit's model. Longer mirror devices, tried
   for noise, cost 2 to 10 degrees, so the mirror is narrow and long.

Sequencer and level shifter
---------------------------

Vector bit order in d_cosim.
   d_cosim puts the first node of its list on the most significant bit of a Verilog vector.
   The wrapper declares its vectors ``[0:9]`` and ``[0:25]``, so bit i is the i-th node.

Clock through an unknown level.
   An adc_bridge with separate low and high thresholds can pass an unknown level on a CLK edge,
   which Verilog counts as two edges. Both thresholds are set to VDDL/2.

Cosim CPU time.
   A 2 us step made 70 ms of seqtest take about 2 minutes. The testbench runs with a 20 us step,
   which gives the same figures in about 26 s.

Level shifter skew.
   OUT leads OUTB by about 4.5 ns, because the node pulled up through the weak pMOS lags the
   node pulled down. It is left as it is, far inside the half-cycle gaps between events.

Whole circuit
-------------

Cosim time reversal at EN.
   When EN rises, every line and every block switches at once, and ngspice rejected a step
   after Icarus had already advanced, which Icarus reported as a time reversal of 0.85 ns. The
   sequencer now runs under Verilator (below, R27), which keeps no time of its own, so no
   reversal occurs and the tolerance for them is gone.

Droop testbench tolerance.
   With abstol at 1e-15 the droop testbench took over ten minutes of CPU. Only reltol and vntol
   are tightened now (1e-5 and 1e-7), and at tt, 70 C, the droop is 39 uV with reltol at 1e-4,
   1e-5 and 1e-6 alike, in about 5 s.

TC testbench vectors.
   A control-block loop of operating points lost its vectors at each new analysis, since ngspice
   keeps them in the plot of the analysis that made them. The trim search is now one DC sweep
   of a code voltage that drives the trim lines, and the chosen code is carried to the
   temperature sweep in a control variable.

Droop testbench sanity check.
   The droop testbench stopped with an error when HOLD ended below 1.0 V, so a hold that
   charged and then drooped by 0.4 V (the S2 pMOS gate on S2 in place of S2B, tt, 70 C) gave
   no figure at all. The check now reads HOLD just before S2 opens, and any later loss is
   printed as droop and judged: 418269 uV for that wiring, 39 uV for the design
   (``signoff sim signoff/lithe.toml droop --corner tt``).

TM=10 shift counted the refresh's own transients.
   The tm10 figure first took the largest move of HOLD from the mode change up to the next
   S2 closing and after the last S2 opening, and compared each refresh with VBG alone. At
   fast_hot its five cases read 95 to 106 uV against the 100 uV of the tm10_hold_shift row,
   yet in the case that enters mid-hold the TM=10 refresh leaves HOLD only 7 uV from VBG
   (``signoff sim signoff/lithe.toml tm10 --corner fast_hot``). Almost all of it was the
   transient that every refresh puts on HOLD when BG_EN rises (+110 uV) and falls
   (-95 uV), which dies away within about 5 ms and is there in a TM=00 run as well. It reaches
   VOUT and is judged by the refresh_step row; it is not caused by the mode entry. The
   figure now judges HOLD from the change to the next BG_EN rising edge, each refresh's error
   less that of a normal refresh in a TM=00 reference run at the same corner, and HOLD at the
   end of the run, 5.5 ms after BG_EN last falls, against HOLD after the last S2 opening.
   The source of the BG_EN-edge transient has not been traced yet.

Trim range under mismatch.
   Ten fixed-seed mismatch samples of the tc bench at tt
   (``signoff sim signoff/lithe.toml tc --corner tt --samples 10``) chose trim codes from 0
   to 24, and two samples sat at code 0. One of them still reads 1.2127 V at 27 C, 12.7 mV
   from 1.200 V, so the trim range of about +-38 mV does not cover the core's spread (about
   9 codes, or 22 mV, sigma). Its TC is 34 ppm/C, inside the tc_mismatch row. The source of the
   spread has not been analysed yet; the mismatch runs of the whole circuit come next.

After the first circuit
-----------------------

Droop was integration error (R12).
   The first droop testbench ran a 32 ms transient of HOLD floating at 1.2 V, and its figure
   followed the integrator (39, 70 and 3 uV with gear at 20, 10 and 5 us, 132, 77 and 92 uV
   with trap at tt, 70 C), whatever reltol. The node sits 1.2 V from the solver's ground, and
   each cap_cmim has a 55 mOhm series resistor to an inner node, so the resolution of those
   node voltages leaves charge errors of that size. An operating point of the hold state shows
   the same thing: the current into a source on HOLD read -71, +87 and -41 fA for HOLD at
   1.2000, 1.1987 and 1.2100 V at fast_hot, with reltol 1e-8 and abstol 1e-18 changing
   nothing, while the S2 devices themselves carried about 1 fA. The droop testbench now puts
   its ground at the held level (VSS at -1.2 V, the core's source at 0 V), so HOLD floats near
   0 V. It runs each hold three times (gear at 20 and 10 us, trap at 20 us) and prints how far
   the figure moves. At 70 C, on the schematic without wire loads,
   ``signoff sim signoff/lithe.toml droop --schematic`` gave:

   ========== ========= ========== ============ ==========
   Corner     droop     pedestal   half step    trap
   ========== ========= ========== ============ ==========
   tt         1.34 uV   -0.40 uV   0.008 uV     0.089 uV
   slow_cold  1.33 uV   +2.25 uV   0.0001 uV    0.145 uV
   fast_hot   9.53 uV   -8.45 uV   0.0001 uV    0.132 uV
   ========== ========= ========== ============ ==========

   On the extracted hold core (``signoff run signoff/lithe.toml``, build/signoff/lithe):

   ========== ========= ========== ============ ==========
   Corner     droop     pedestal   half step    trap
   ========== ========= ========== ============ ==========
   tt         5.71 uV   +6.65 uV   0.001 uV     0.34 uV
   slow_cold  7.08 uV   +8.00 uV   0.006 uV     0.24 uV
   fast_hot   0.32 uV   +1.33 uV   0.0004 uV    0.03 uV
   ========== ========= ========== ============ ==========

   The droop is now the pedestal with about 1 fA of junction leakage, as the plan expected
   from the kit's models. The 94 fA found earlier at fast_hot with VBGF at 0 V was the same
   resolution error, not a device.

Whole bench drift.
   The whole-circuit benches first kept their ground at VSS, and HOLD fell about 100 uV over
   each hold at tt for the same numerical reason. In make corners three of five fast_hot
   mismatch samples fell by 18 mV a hold and missed the function and refresh_step rows. A
   ``show`` of every device at 12 ms found no device carrying more than 3 fA into HOLD, while
   the sixteen cap_cmim capacitors each reported 1.4 pA and their 55 mOhm series resistors
   0.22 pA, so the charge was lost at the inner nodes, not in a device. The fall held at half
   the step, with trap and at reltol 1e-6. The held-level ground first failed there, because
   gmin stepping towards a node 0 at 1.2 V above VSS met the npn13G2 self-heating NaN. With
   self-heating off (below) the whole, startup and tm10 benches now put node 0 at the held
   level as the droop bench does, and the bridges of the sequencer take their levels against
   it. The same five fast_hot samples then stepped by 0.023 to 0.025 mV and stayed within
   2.2 mV of 1.200 V.
   The whole bench's deck at tt from ``signoff run signoff/lithe.toml`` was run again with the
   step halved (5 us) and with trap: the refresh step read 0.0112, 0.0110 and 0.0111 mV, and
   the output error (0.0581 mV) and the supply current (2.9889 uA) did not move.

Refresh kick from the core's bias (R14).
   At every BG_EN edge GUARD moved by 14 mV and VOUT by +0.43 and -0.46 mV. While the core was
   off, its bias input IB sat at 0 V and the lithe_bias output transistor was in triode. When
   BG_EN rose, IB jumped by about 2.2 V and kicked NBIAS through the drain-gate capacitance,
   and lithe_guard and lithe_buffer share NBIAS. The core now steers IB into a dummy diode
   while it is off, so IB stays near VDD - 0.8 V. At tt the kick at VOUT fell to +58 and
   -72 uV within 15 us, the refresh step from 0.61 to 0.13 mV (about 0.1 mV of it the drift
   above, before the bench's ground moved) and the supply current rose from 2.93 to 3.02 uA
   (``signoff sim signoff/lithe.toml whole --corner tt``).

Trim search lines split by ngspice's notes.
   ngspice writes its notes (gmin stepping) to stderr and the trim search's echo lines to
   stdout. With both in one file, a note landed inside a line and the search saw 31 of 32
   codes. The command benches now keep stderr in a file of its own and check both for errors.

Diode mismatch against the trim range (R11).
   Ten mismatch samples of the first core chose codes from 0 to 24 and one ended 12.7 mV from
   1.200 V. Each npn13G2 instance draws its own emitter area with 10 % sigma, and an error d
   in dVBE reaches VBG as d [(1 + R2/R1)(1 + Ra/Rb) + 2 Ra/R1], 8.9 d in the first core. The
   last term, Ra carrying the PTAT current of both branches, was missing from the first hand
   estimate, and so was the Q2 group. Q1 is now four unit instances and Q2 thirty-two, and the
   trim has six bits (doc/plan_change.rst). With R2 longer for the lower VBE of the 4:32 array
   the factor is 9.8, which predicts 13.5 mV sigma at VBG from the diodes. Rerunning 30 tt
   samples with only the npn13G2 mismatched gave 12.8 mV (MOS alone 2.0 mV, rppd alone
   0.85 mV). Thirty samples of the tc bench at each corner
   (``signoff sim signoff/lithe.toml tc --corner C --samples 30``):

   ========== ======= ========== ================ ======== ========= ==================
   Corner     code    VOUT at    sigma at code    codes    worst TC  spare over 4 sigma
              (nom.)  code 32    32               chosen             (above, below)
   ========== ======= ========== ================ ======== ========= ==================
   tt         32      1.2001 V   16.0 mV          15-43    12.4      10.5, 12.9 mV
   slow_cold  29      1.2065 V   16.0 mV          13-40    11.9      16.7, 6.6 mV
   fast_hot   34      1.1962 V   16.0 mV          17-45    11.0      6.6, 16.9 mV
   ========== ======= ========== ================ ======== ========= ==================

   The 16 mV is a high draw of the same spread, since each family's numbers come from one
   seeded stream in netlist order. Codes 0 and 63 span 1.1231 to 1.2745 V at tt. A part far
   from the middle also has a smaller LSB, so taken sample by sample the reach above code 32
   at fast_hot is 1.6 mV short of 4 sigma of VOUT at code 63 (18.1 mV), while tt keeps
   2.2 mV and slow_cold 8.5 mV. Lengthening the fixed part of R2 to 314.7 um would leave
   5.7 mV on each side at every corner, but then code 32 reads 1.208 V at tt and the core has
   no zero-TC point between 0 and 70 C at code 32, so we kept the core centred at 1.200 V. The
   worst trim error over the 90 samples is 1.24 mV.

Trim carries under mismatch.
   With 1 um wide segments, single carries of mismatch samples stepped by up to 3.66 mV at
   tt, because a mismatch between the A and B halves of a segment changes R2B/R2A and so the
   PTAT current. The segments are 2 um wide now and each is lengthened by its switch's
   on-resistance less the contacts (about 80 against 35 Ohm). The nominal steps are 2.38 to
   2.45 mV at every corner with a mean LSB of 2.40 mV, and the largest step in any of the 90
   samples is 3.0 mV.

Trim switch drift (R6).
   Forced to code 0 or 63 a part shows 213 to 247 ppm/C, since the trim adds up to 80 mV of
   intended PTAT, so a TC spread across codes says nothing about the switches. Instead codes 0,
   32 and 63 were run as drawn and with every closed switch replaced by a short, at slow_cold
   and fast_hot (scratch decks). With 16 um switches code 0 moved the TC band by 0.41 mV at
   slow_cold, over the 0.4 mV budget. With 24 um switches the differences are -0.27, +0.22 and
   0.00 mV at slow_cold and -0.21, -0.18 and 0.00 mV at fast_hot.

Noise estimate (R13).
   At code 32 with the 4:32 array and Rs of 6 MOhm, .noise of the core onto Ch, folded about
   the 30.3 Hz refresh rate with the hold's sinc squared (``corenoise``), and the buffer's own
   noise at VOUT gave:

   ========== =============== ========== ==========
   Corner     core and Ch     buffer     estimate
   ========== =============== ========== ==========
   tt         26.0 uV         7.0 uV     26.9 uV
   slow_cold  24.5 uV         6.8 uV     25.4 uV
   fast_hot   28.4 uV         7.4 uV     29.3 uV
   ========== =============== ========== ==========

   The input pair XM1 and XM2 carries 55 % of the in-band power at fast_hot (72 % of the
   flicker), then the mirror XM3 and XM4 17 %, Rs 9 % (its kT/C part) and R1 7 %. With the
   240 um pair the core and Ch gave 29.8 uV at fast_hot, with 300 um 28.4 uV at 62.3 degrees
   of bandgap margin, and 330 um 27.7 uV but only 60.5 degrees, so the pair is 300 um by
   15 um. Every rppd shows thermal and flicker noise, and the solver is SPARSE, not KLU. The
   per-device totals in ngspice's second noise plot are mislabelled for OSDI devices (repeated
   names, sums that do not add up), so the split is taken from the per-device spectra of the
   first plot, which add up exactly.

bgloop operating point at slow_cold.
   The loop testbench held four copies of the core, bias and mux in one deck. With the larger
   diode array, gmin stepping hit the npn13G2 self-heating NaN at slow_cold, and the transient
   operating point that took over left every copy of the core off (VBG 0.36 V, 1.5 uA).
   Nodesets near the running point helped until self-heating was turned off, after which the
   four-copy deck again had no operating point at slow_cold while one copy converged at once.
   The testbench now holds one copy and runs its four AC analyses in turn, switching the
   injections and the mux between them. It gives the same margins as the four copies to
   0.001 degree at tt and fast_hot.

npn13G2 self-heating in the off state.
   In make corners, three of five fast_hot mismatch samples of the whole bench stopped at the
   first operating point, with EN low: the npn13G2 self-heating model returned NaN at the zero
   current of the off core ("temperature limiting function received NaN"), and gmin stepping,
   source stepping and a start with uic all failed on Q1. The diodes now run with
   self-heating off (selft=0). At 0.25 uA a unit warms by about 2 mK (Rth 11 kK/W). Through
   the core's gain of 9.8 from dVBE to VBG that is about 34 uV at VBG, constant over the
   corners to within a few uV, so it is trimmed out with the rest.

Core bias through the cascode.
   The cascode on the core's bias output puts XMBG at 0.15 to 0.19 V of drain voltage against
   the diode's 0.53 V, so IB_BG fell from 101.5 to 94.8 nA at tt and the core's current with
   it by 6.6 %. The figures above include that.

G and GB swapped (R4).
   Run once on a scratch copy with XMGN's gate on GB and XMGP's on G, at 70 C on the droop
   bench: G is then closed in START while S1 and S2 are, so VBGF, MID and HOLD follow GUARD,
   whose follower loop settles 4.0 to 6.4 mV away from the core's level, and the bench stops
   with "the hold did not charge" at every corner. The fault is caught before the hold, not by
   the droop itself, and the drawn hold core keeps its planted fault on S2's pMOS gate.

Hold core layout
----------------

Narrow-device contacts.
   The kit's MOS generator places poly contacts 0.22 um from the gate, the low-voltage figure,
   which breaks M1.b at these widths. Every poly contact sits 0.55 um off the channel axis,
   and the isolated metal1 and metal2 pads are grown to their minimum areas.

Implant with one poly contact.
   With one poly contact left off, the generator's implant falls short of the HV rules (pSD.i,
   pSD.j), so both contacts are kept.

Shared guard-ring sides.
   Rings of different heights offset the contacts of a shared side (Cnt.b). With one contact
   offset for every switch the rings have the same height and their contacts coincide.

Array edge.
   The array's tabs stand out past its plates, which broke M5.f and TM1.b. The VSS ring meets
   the plate edges and the HOLD bar keeps 1.64 um clear of the top-plate pads.

MIM size clamp.
   Magic's cap_cmim dialog clamps the width to 30 um. Building the array with
   gencell_makecell skips that step, and the deck allows up to 5625 um2 a unit (MIM.g), so the
   40.8 um units stay.

Estimated wire loads in LVS.
   LVS refused the schematic while it held the cparasitic wire loads ("ideal elements"). They
   are gone from spice/lithe_hold.sp, since the extraction now gives the real ones: 127 fF on
   HOLD, nearly all to the VSS ring, 0.63 fF to GUARD and 19 aF each to S2 and S2B, and
   4.4 fF on MID.

Planted S2 fault on a drawn core.
   With lithe_hold's layout in signoff/lithe.toml the droop rows simulate the extracted
   netlist, so a patch of the schematic alone no longer reached the simulation (51 uV at tt
   against 418 mV before). The planted fault now wires S2's pMOS gate to S2 in the schematic
   and in the drawing alike, so LVS still matches and the extracted core carries the fault.

Bandgap core layout
-------------------

npn13G2 from the kit's cell.
   Magic's npn generator gives GDS that the kit's deck refuses, so the script reads the kit's
   own npn13G2 cell from sg13g2_pr.gds after ``gds readonly true``. The cell's p+ ring has no
   contacts, and its pSD is a ring whose hole over the device the deck takes as the
   device's outline. The array therefore gets a contacted p+ ring of its own, 0.5 um clear of
   the cells' pSD.

rppd without EXTBlock.
   Magic writes rppd without its EXTBlock layer (111/0). KLayout's DRC still passes without
   it, because the deck then does not see a resistor at all, and only LVS notices.
   layout/extblock.py adds the layer over every strip after Magic has written the GDS.

Resistor heads and neighbours.
   The generator's heads of a 0.5 um strip hold 0.133 um2 of metal2 (M2.d asks 0.144), so the
   arrays' heads get a taller pad and the serpentines' heads carry no via at all. Strips of
   equal length stand at poly space, but a strip next to a shorter one needs 0.40 um, because
   the longer strip's SalBlock overhangs its poly by 0.2 um (Sal.d).

Chains that LVS let through.
   LVS compares a chain of series strips by its total length, within 1 %. The first drawing
   of RZ (12 strips of 65.3 um) passed against a schematic of 13 strips of 59.85 um, and Rs (120
   strips of 97.5 um) against 60 strips of 195 um, although their contact resistances differ.
   The schematic now lists every strip as drawn, and the strip lengths and counts of the
   extracted netlist were compared with the schematic's one by one.

Switch gate pins.
   Every terminal of a transistor ends in its own metal3 pin, so a gate pin stands between
   two source and drain pins. At 0.5 um length they came 0.195 um apart against 0.21 um
   (M3.b), so the six small switches are 1 um long, which leaves their on-resistance
   irrelevant. The trim switches keep 0.45 um and take their gates up to a channel of their
   own.

Short risers.
   A net with tracks in one channel only (pbd) left a metal5 riser under the minimum area
   (M5.d), and a net whose only tracks were those of two arrays (top and c) had no channel to
   join them. Risers are drawn only for nets in more than one channel, and those two nets get
   a link track in a channel.

Self-heating lost in extraction.
   The extracted npn13G2 units carry no selft=0, which no drawing can hold. With their
   self-heating on, the tc bench at fast_hot found no operating point in over 7 minutes.
   layout/reduce.py puts selft=0 back, as the schematic has it (see the note on self-heating
   in spice/lithe_bandgap.sp).

Extracted netlist too slow.
   Magic's netlist holds 3896 capacitors, most of them couplings of under 1 fF between
   crossing tracks, and every finger of a transistor as its own device. A 2 ms start of the
   core and bias took 139 s against 4.9 s for the schematic, and the whole bench's trim
   search alone ran over 5 minutes. KLU brought it to 10.7 s, but the hold's microvolt
   figures had been settled with SPARSE. layout/reduce.py now merges the fingers of each
   device and moves the 3023 couplings under 1 fF (0.22 pF of 8.84 pF) to VSS on both of
   their nets, which brings the run to 5.0 s. The reduced netlist gave the tc figures within
   0.005 ppm/C of the full one at all three corners, and the loop's phase margin at tt 0.5 deg
   lower (63.7 against 64.2 deg, bgloop).

Dummies in simulation.
   With the dummies in the netlist, their inner nodes left the matrix singular in two of 30
   mismatch samples of the schematic's tc run at tt and at the whole bench's operating point
   on the extracted core. LVS drops them, and so do the schematic and layout/reduce.py.

Strips with no current.
   The strips of Rs and RZ carry no current at the operating point, and in three of 30
   mismatch samples of the tc bench at tt, and at the whole bench's operating point, their
   inner nodes left the matrix singular and no operating point was found. A shunt of 1 fS
   on every node (rshunt) in the tc deck and the whole-circuit decks lets them converge.

No device names to probe.
   The extracted netlist names its devices X0 onwards, so the benches that probed Ra, Rs and
   R1 by name lost them. The bgloop deck takes Ra from a copy of its five strips, and the model
   takes Rs from the impedance at VBGF in an AC run at 1 mHz, where VBG is a short and Ch an
   open (5.96 MOhm at tt against 6 MOhm drawn), and computes Rs's share of the HOLD spectrum
   from it. The check that rppd makes flicker and thermal noise in .noise runs on
   one core strip at R1's 1 uA.

What the extraction changed.
   ``signoff run signoff/lithe.toml`` with the extracted bandgap core (reduced netlist)
   against the strip-level schematic of the same core:

   ============================  ===================  ===================
   Figure                        schematic core       extracted core
   ============================  ===================  ===================
   VOUT at code 32, tt           1.1990 V             1.1990 V
   TC tt / slow_cold / fast_hot  7.03 / 4.39 / 5.39   7.03 / 4.40 / 5.39
   sigma at code 32, 30 at tt    13.0 mV              16.4 mV
   worst TC of 30 samples, tt    13.4 ppm/C           17.0 ppm/C
   bgloop PM tt / sc / fh        66.2 / 69.1 / 62.4   63.7 / 66.7 / 59.8
   ============================  ===================  ===================

   Every row of the specification stays met on the extracted core except supply_hold_shift,
   which was open before. The spread rose from 13.0 to 16.4 mV sigma, which leaves the trim's
   reach upwards at 3.8, 4.1 and 3.6 sigma (make reach, doc/datasheet.rst), under the 4 sigma
   aimed at in R11 at tt and fast_hot. The two 95 % intervals overlap (10.4 to 17.5 and 13.0 to
   22.0 mV), and each family's draws come from one seeded stream in netlist order, which the
   extracted netlist orders differently; whether the rise is real is not analysed yet, and
   the reach is open. make corners and make crossings were not rerun on the extracted core,
   so doc/corners.rst still shows the schematic core.

Model
-----

Leakage and pedestal with the hold at node 0.
   The model takes the leakage into HOLD from a source that holds HOLD at node 0, with VSS at
   -1.2 V, so the source's current resolves femtoamps where at 1.2 V it read anything from
   -71 to +87 fA. The pedestal charge is the integral of that source's current across S2's
   opening less the leakage over the same time, and Ch comes from an AC run at 1 kHz of the
   same circuit. At 70 C the three give 5.6, 7.0 and 0.13 uV of droop at tt, slow_cold and
   fast_hot against 5.7, 7.1 and 0.32 uV from the extracted droop bench, an agreement figure of
   at most 0.01 (``signoff sim signoff/lithe.toml model``).

kT/C counted once.
   The HOLD spectrum of .noise already holds Rs's thermal noise, which through Rs and Ch is
   the kT/C of the hold. The model takes Rs's own share of the spectrum out, folds the rest,
   and adds kT/C of the measured Ch at the corner's temperature with the share of a held white
   sequence that falls from 0.1 to 10 Hz (0.75 in rms). Rs comes from the low-frequency end of
   its own share, 4kT Rs, and the folding runs out to ten times the Rs Ch corner.

Repairs after sign-off
----------------------

Droop figure let the pedestal and the leakage cancel (R17).
   The droop bench printed HOLD at the end of the hold less HOLD before S2 opened, so at
   fast_hot a pedestal of +1.35 uV and a leakage loss of 1.0 uV read 0.32 uV. The droop is now
   the worst deviation of HOLD from its level before S2 opens over the whole 32 ms, and the
   pedestal the same over the 2 ms that take in S2, S1 and G. Read that way the figure is set
   by a spike of about 1 ns while the nMOS and pMOS halves of S2 turn off at different moments
   (15 to 25 uV at its top, settled within a microsecond). It held with reltol and vntol ten
   times tighter (10.384 against 10.382 uV at tt, on an earlier draw of the core), and with
   the step halved and with trap (under 0.02 uV in every run of the droop bench). The bench also held VBGF at the held level through the hold, where the core
   pulls it to VSS once BG_EN falls. The core's source now falls to VSS with G's closing, and
   the deck fails if VBGF is not at VSS at the end of the hold.

GUARD kicks carried into HOLD by the guard's pair.
   With the guard's input pair moved into a well on its tail (R26, below) the droop at tt rose
   from 25 to 59 uV. Each switch edge kicks the GUARD wells by about 40 mV for a microsecond,
   TAIL follows GUARD through the diode side of the pair, and the input device's
   gate-to-well charge now carries the kick into HOLD. A 0.5 pF cap_cmim on the guard's output
   holds the kicks to a few mV, and the droop at tt came down to 18 uV in the same run. The
   guard's phase margin stays at 90 degrees, and the start-up bench settles in 1.75 ms at tt
   and 2.11 ms at slow_cold.

HOLD followed the supply (R26).
   A 0.3 V step of VDD during a hold moved HOLD by 210 uV at tt. The guard's input pair sat in
   a well on VDD, so its gate-to-well charge moved with the supply. In a well on its tail, the
   same step moved HOLD by 21.6 uV. What was left came from the buffer's input pair, about
   1 pF from HOLD to the buffer's tail. Its VSG follows the tail current, and the tail current
   followed VDD because the drains of the bias outputs sit a VSG below VDD. With an ideal
   current into the buffer's bias the shift fell to 2.1 uV, and with an ideal tail as well to
   0.9 uV. The guard and buffer outputs of lithe_bias are now cascoded like the core's, which
   gives 9.2, 7.6 and 27.7 uV at tt, slow_cold and fast_hot (``signoff run
   signoff/lithe.toml``, schematic drivers, extracted hold core). At fast_hot the bias core
   itself moves 1.2 % for 0.3 V. A third attempt cascoded its mirror and its degenerated device (with an
   ideal cascode bias, a scratch run) and reached 16.8 uV, still above the 10 uV of the
   supply_hold_shift row, so it was not built and the row stays open with 27.7 uV. The edges
   themselves kick HOLD by up to 90 uV for about a millisecond and VOUT by up to 1 mV, through
   the same pair. The row judges what is left from 1 ms after each edge. The fast_hot figure
   held with the step halved and with trap (27.672 and 27.684 against 27.671 uV, run once by
   hand).

HOLD charged at the cold corner (R25).
   In the whole bench at slow_cold, HOLD rose 11.5 uV from 39 to 66 ms, about 17 fA into
   40 pF, at 0 C where the kit's leakage is least. The rise held with reltol ten times
   tighter, with the step halved and with trap (11.48, 11.51 and 11.51 uV), so it was no
   integration error. Zero-volt sources in series with every device on HOLD (both halves of
   S2, the guard's input and the buffer's input) read 3 fA together. ATEST, which floats in
   normal operation, climbed 29 mV over the same time. With ATEST held at node 0 the rise was
   gone (-0.05 uV), and so it was with gmin at 1 fS in place of ngspice's 1 pS (-0.05 uV, and
   ATEST moved 0.1 mV). Node 0 of the whole-circuit decks sits at the held level, so gmin pulls
   a floating node near VSS, such as ATEST, with about 1.2 pA. We did not isolate the path by
   which ATEST reached HOLD. The whole-circuit decks now run with gmin at 1 fS. HOLD then moves
   -0.12, -0.05 and -0.90 uV from 39 to 66 ms at tt, slow_cold and fast_hot, and the refresh
   step at slow_cold fell from 0.012 to 0.006 mV (``signoff sim signoff/lithe.toml whole``).

Crossings left out (R23).
   whole and tm10 now run at fast_hot_low and ff_wcs, and two corners at 3.6 V and 0 C with
   VDDL at 1.08 V (sf and ss MOS) hold the level shifters' worst case. There the shifters'
   outputs leave the rails by at most 7.6 mV above VDD and 12.3 mV below VSS over all eight
   crossings, and every edge lands within 5.7 ns of its logic line. The overshoot to 3.77 V
   in 80 ns was not seen: the 80 ns is the time from the start of CLK's 100 ns edge. Above
   VDD, PULL couples into OUT through the output pMOS's 2.2 fF gate-drain capacitance as OUT
   starts to fall, and below VSS PULLB does the same into OUTB. At 0.1 V beyond a rail a drain
   junction with its reversed channel draws 0.25 nA at ff and 70 C, which sets the rows' limit.
   No size was changed. The droop crossings had always simulated the extracted core, but
   signoff marks a run schematic when any block of the bench is a schematic, and the page
   copied that label. sweeps/corners_doc.py now names the extracted blocks from each run's
   netlist. Every row is met at every crossing (doc/corners.rst).

Trim reach stated in sigmas (R22).
   Taken sample by sample, the reach above code 32 at fast_hot was 3.9 sigma in the runs of
   R11. make reach (``signoff sim signoff/lithe.toml tc --samples 30`` at each corner, then
   sweeps/trim_reach.py) now states the reach as the distance of the mean VOUT at code 63
   above 1.200 V in sigmas of VOUT at code 63, and the same below at code 0, each with the 95 %
   interval of sigma from 30 samples (chi-square, 29 degrees of freedom). On this tree VOUT at
   code 32 spreads by 12.8 mV sigma at every corner (10.2 to 17.2 mV), and the reach upwards is
   5.1, 5.5 and 4.8 sigma at tt, slow_cold and fast_hot, 3.8, 4.1 and 3.6 sigma at the top of
   sigma's interval. Downwards it is 6.9, 6.4 and 7.3 sigma. The sigma is lower than the
   16.0 mV of R11. The netlist has gained devices since (the bias cascodes), and each family's
   draws come from one seeded stream in netlist order, so these are other samples of the same
   spread. The core stays centred at 1.200 V, and the figures stand as they are.

Model droop was the droop bench again (R20).
   The model took its charge and leakage from the droop bench's own circuit with HOLD held by
   a source, so it agreed by construction: doubling Ch, doubling the charge or flipping the
   leakage's sign all still passed, and no test imported benches/model.py. The model now takes
   Q_S2 and the peak charge of S2's edge from a 1.2 ms run of lithe_hold alone (HOLD and GUARD
   held at the held level, MID on VBGF through S1 and Rs), I_leak from the operating point of
   the hold state and Ch from an AC run of the same cell, and its droop is the largest of
   the sizes of Q_peak, Q_S2 and Q_S2 + I_leak T over Ch. With MID held by a source the first try
   gave a peak of 0.24 fC where the droop bench showed 18 uV. MID is a light node behind Rs,
   so most of S2's channel charge goes to HOLD, and G had been left closed in the edge run. With
   MID on Rs and G open, as in a refresh, the model gives 15.8, 12.6 and 20.9 uV at tt,
   slow_cold and fast_hot against 18.6, 14.6 and 25.3 uV from the extracted droop bench
   (``signoff run signoff/lithe.toml``, agreement 0.14, 0.10 and 0.22). It leaves out the
   GUARD kicks that reach HOLD through the guard's pair, which make up most of the rest: with
   GUARD held by a source in a scratch run of the droop bench at tt, the spike fell from 18.0
   to 15.8 uV. The model also predicts a 224 ms hold at 27 C, the
   screen's case, and a row of our own compares it with the extracted droop bench run for
   that hold, against a floor of 2 uV: 15.4, 12.2 and 20.3 uV against 18.2, 14.3 and 24.6 uV
   (agreement 0.51, 0.49 and 0.58). The 224 ms run at tt held with the step halved and with
   trap (18.175 and 18.173 against 18.172 uV), checked once by hand since the model bench
   runs it with gear alone. The refresh-step line of make model is left
   out, because the model has no term for what sets the step.

Screen's factor for a cold reading.
   The kit's leakage into HOLD is 1.07 to 1.27 fA at 70 C and 0.17 to 0.20 fA at 27 C in the
   model's runs, a ratio of about 6. The screen multiplies a 27 C reading by 19.7 (doubling
   every 10 C), so it fails a part earlier than the kit's models would, which is the safe
   side. It stays as it is.

HOLD open to chip wiring (R19).
   The top plates were the cell's top metal, and a TopMetal2 line across the array coupled
   14.7 fF into HOLD (440 uV of droop at tt with one 1.2 V edge on it). The core is now
   shielded with VSS TopMetal2 strips, 4.6 um wide at a 7 um pitch, since a solid TopMetal2
   plate fails Slt.c. A TopMetal1 VSS ring keeps TopMetal1 wires beside the cell off HOLD, and
   HOLD leaves at the bottom edge between GUARD lines under a GUARD cover where the metal4
   buses cross. The LEF abstract obstructs every metal over the whole cell. With the shield,
   Magic finds no coupling into HOLD from a TopMetal2 or TopMetal1 wire beside the cell. A
   TopMetal2 line through a 6 um channel cut in the shield would still couple 8.8 fF (260 uV),
   which is what the obstruction prevents (tests/wires, extracted test copies).

No-fill markers and extraction.
   Magic reads the per-metal no-fill layers back as tiles on the metal planes and drops the
   coupling across them (HOLD to GUARD 1.90 fF read as 63 aF). Activ:nofill read over the
   devices cut the gates, and LVS failed. Metal fill is blocked by NoMetFiller over the cell,
   and Activ:nofill and GatPoly:nofill cover everything but the switch row, where AFil.c and
   GFil.d keep fill out anyway. Every extracted capacitance agrees with a marker-free copy
   within 1 %. On its own the cell is 85 % TopMetal1 and 91 % Metal5 (the MIM plates), above the
   kit's chip-wide limits, so the chip has to balance the density around it.

Pedestal fault (R18).
   S2B's gate wire run on TopMetal1 for 23 um beside the HOLD bar adds 2.2 fF from S2B to HOLD
   against 28 aF as drawn, and a pedestal of 199 to 323 uV. The droop row still passes it, and
   the pedestal row catches it at every corner (tests/faults/s2b_beside_hold.patch).

Screen verdicts on bad readings (R21).
   The screen took any number that Python reads, nan and inf included. Its time checks were
   written as "outside the tolerance", and a comparison with nan is false, so a nan time
   passed them. ATEST had no range, so readings in mV failed a good part (71479 uV) and readings
   in kV passed a failing one. Every number must now be finite and ATEST must read from 0.6 to
   1.8 V, the time checks are written as "within", and a bad value stops the screen with exit 2
   and no verdict. The test parts never rose and were always read at the nominal 224 ms, so a
   signed droop or the nominal gap left the tests green. Part R1 rises 3.5 mV (550.0 uV, FAIL)
   and part G1 is read 223 ms apart (501.30 uV, FAIL, where the nominal gap gives 499.29 uV).

Folded core noise without a test (R20).
   A band-limited white core through the whole estimate, with B Ts = 209.5 so that equation
   2.14 of A Sampled Voltage Reference (section 2.5.1) holds exactly, now pins the core term
   to 0.1 % (6.07 uV). Dropping the folding gives 0.315 uV and fails it. The folding itself
   stops at ten times the Rs Ch corner, which leaves a white core through one pole about 3 % low
   (R5).

Icarus deadlock in d_cosim (R27).
   ngspice's Icarus shim runs Icarus in a second thread, and the hand-over between the two
   threads can lose a wakeup. Four whole-circuit runs in clean-clone CI stopped after 1 to 7 s
   of CPU and slept until killed, with both threads waiting inside ivlng.so. The sequencer now
   runs in d_cosim as a Verilator library built by ngspice's vlnggen (make rtl), in the
   simulator's own thread. With EN low from time zero the asynchronous reset would see no edge
   in Verilator and the sequencer would start with S1 and S2 open, so it is built with
   --x-initial-edge and resets at once, as under Icarus. vlnggen names the library after the
   first source ending in .v and exits 0 when Verilator fails, so make rtl links the wrapper
   under a .v name and checks that the library exists. On the same netlist the whole bench at
   tt wrote a byte-identical waveform file under both simulators, and every one of the 26
   outputs matched over 520 ms of EN, TM=10, TM=01 and a trim change.

Repairs after the drawn bandgap
-------------------------------

Figures in this section come from ``signoff run`` of signoff/lithe.toml, lithe_hold.toml and
lithe_bandgap.toml on this tree (both cores extracted, every other block schematic) unless a
line names another run.

Droop judged on a spike that VOUT never sees (R28).
   At S2's opening the pMOS half turns off about 5 ns before the nMOS half, the level shifters'
   own skew, and HOLD rises by 20.1, 15.8 and 27.4 uV at tt, slow_cold and fast_hot while the
   nMOS half still conducts, then falls back within a few nanoseconds. The droop and pedestal
   rows took that spike as their figure, and the model was compared with it, so at fast_hot any
   model figure from 5 to 45 uV passed. The droop bench now writes HOLD out, and
   benches/held.py takes the droop and the pedestal as the worst deviation of HOLD averaged
   over 1 us (over the hold and over its first 2 ms) and prints the spike apart. At the three
   corners the droop and the pedestal are 3.2, 5.3 and 8.6 uV, and HOLD ends the hold 0.3, 2.7
   and -7.0 uV from its level before S2 opened. Over the ten mismatch samples at tt the droop
   lies between 2.5 and 3.9 uV. The averaged figure moved by at most 0.07 uV with the step
   halved and with trap (the bench's own runs). A 1 us average still holds a short tail after
   the spike: at tt HOLD sits at +2.5 uV for about 0.5 us and at +0.95 uV after 5 us, which the
   average reads as 2.2 uV. The model now predicts the signed level at the end of the hold,
   (Q_S2 + I_leak T) / Ch, and the agreement rows compare it with the bench's signed figure:
   0.21, 2.72 and -7.36 uV against 0.29, 2.67 and -7.03 uV over 32 ms at 70 C, and -0.18, 2.39
   and -7.67 uV against -0.10, 3.57 and -7.32 uV over 224 ms at 27 C (agreement 0.04, 0.59 and
   0.16 against the 2 uV floor). With the sign of the model's term flipped, the 224 ms row at
   fast_hot would read 6.8, and tests/test_droop_model.py shows such a flip failing that row,
   and the 32 ms row where the shift is large enough. The 32 ms row cannot catch a sign flip of
   a shift below about 13 uV, because the specification's floor there is 20 uV.

HOLD followed the supply through the bias (R29).
   A 0.3 V step of VDD moved IB_BUF and IB_GD by 1.2 % at fast_hot, and HOLD by 27.7 uV through
   the buffer's input pair. XMN2's drain sat about 0.7 V below VDD, and sg13_hv_nmos draws a
   drain-to-bulk current that rises steeply with its drain voltage at ff and 70 C (on one 8u/1u
   device at 100 nA, 1 pA at 1.6 V, 20 pA at 2.0 V and 0.74 nA at 2.8 V), which the core's loop
   amplifies. A cascode only moves that current to its own drain. In lithe_bias every nMOS
   drain now sits two diode-connected pMOS below its load (XMN2 through a 64u/1u cascode and
   two 16u/1u pMOS below PBIAS, each output through its cascode and two pMOS below the output),
   so no nMOS drain rises above about 2.1 V at 3.6 V, and a pMOS cascode XMP3C keeps XMP3's
   drain at PBIAS as XMP4's is. In lithe_bias alone (DC, ff, 70 C, 3.3 to 3.6 V, a scratch
   deck) IB_BUF now moves 0.031 % where it moved 1.23 %, and XMN2's drain exceeds its source by
   6e-5 nA where it did by 0.73 nA. No nMOS drain of the core, the buffer or the guard sits
   above 1.2 V, and none of them carries more than 0.1 pA of that current at 3.6 V (VBG moves
   30 uV, the buffer's offset 0.03 uV and the guard's 0.09 uV from 3.3 to 3.6 V), so they are
   unchanged. The first version shared one cascode bias among all outputs, and when BG_EN
   switches the core's output onto its bias diode IB_BG jumps by 0.8 V, which reached NBIAS
   through XMN2C and raised the refresh step at slow_cold from 0.006 to 0.018 mV (0.0055 mV
   now). The core's output cascode now has a 25 nA bias of its own (XMPCBG and XMNCBG). The
   bias draws 0.246 uA of its own at tt, against the 0.25 uA budget. The supply_hold_shift row
   now reads 2.04, 1.90 and 2.22 uV at tt, slow_cold and fast_hot against 10 uV. At fast_hot it
   held with the step halved and with trap (2.219 and 2.241 uV against 2.228 uV, hand-run
   copies of the deck). The bias starts within 2.7 us at every crossing of make crossings'
   corners (``signoff sim sweeps/crossings.toml biasstart``) and for VDD ramps of 10 us to 10
   ms with EN high at five corners (a scratch deck), and every other row of signoff/lithe.toml
   is met with the new bias. The supply edges still kick VOUT by up to 0.9 mV and HOLD by about
   60 uV through the buffer's pair, and VOUT is back within 10 uV in under 100 us, not about a
   millisecond as these notes said before (a scratch copy of the supply bench that wrote VOUT
   out, at the three corners, before the core's cascode got its own bias). On the tree between
   the two versions the droop bench's run with the step halved stopped with "timestep too
   small" at the EN edge in one mismatch sample at tt (sample 6), while steps of 5, 9, 11 and
   20 us gave the same droop within 0.001 uV. With both drawn cores repaired every sample runs,
   and the bench is unchanged.

Bandgap open to TopMetal wiring (R30).
   The bandgap's abstract obstructed TopMetal1 only over the Miller capacitor and never
   TopMetal2. A full-height 2 um TopMetal1 test wire along the VBGF riser coupled 9.9 fF into
   VBGF, one along VBG 11.1 fF and one along x 5.3 fF (Magic extraction of test copies,
   tests/wires/couple.sh). During a sample VBGF sits on the 40 pF hold, so a 1.2 V edge on the
   VBGF wire moved HOLD by 291 uV at tt, still 54.7 uV 400 us later (tests/wires/edge.py; it
   held with the step halved and with trap, 291.2 and 291.1 uV). The core now lies under a VSS
   lid of TopMetal1 strips (3.8 um at 5.44 um) and TopMetal2 strips (4.6 um at 7 um), and the
   abstract obstructs every metal over the whole cell. The same test wires land on the lid, and
   a wire 1.64 um outside the cell couples at most 0.10 fF into any net (0.58 uV at HOLD). The
   lid makes such a wire a short, and the obstruction keeps a router away. A wire in a channel
   cut through the lid would couple as before (9.92 fF into VBGF).

Layers on the abstract's edge (R31).
   In the bandgap the NWell of XM7A and XM7C, the heads of Rs with their pSD and EXTBlock, and
   Metal1 reached or crossed the outline, and the hold core had layers at its edge too. Every
   layer of both cores now stays 2 um inside the outline, and TopMetal2 5 um, with only the
   ports at the edge. ``make abut`` (layout/abut.py) checks that margin and runs the kit's DRC
   on four copies of each core abutted two by two. Before the repair the margin check found 19
   layers too near the edge in the bandgap and 10 in the hold core, and the hold copies gave 4
   TM2.bR errors. The bandgap copies gave no DRC error, because copies of one cell meet clean
   edges, which is why the margin is checked on its own. After the repair both cores give 0 and
   0. A 3 by 3 array tripped MIM.gR, the kit's recommended limit of MIM area a chip, so the
   check uses 2 by 2, whose copies still meet on every side and corner. The hold core's margin
   lengthened its GUARD flanks beside HOLD, and the spike at S2's opening rose from 18.6, 14.6
   and 25.3 to 20.1, 15.8 and 27.4 uV (GUARD to HOLD from 1.90 to 3.43 fF).

Bandgap pins (R32).
   TRIM0 to TRIM5 were ports of lithe_bandgap that nothing inside used, and VDD and VSS were
   0.2 um Metal5 stubs marked as signals. The ports are gone, VDD and VSS are TopMetal2 straps
   across the bottom of the cell with USE POWER and USE GROUND, and the signal ports stand at
   least 2 um apart on Metal5. The tc row did not move (7.03, 4.40 and 5.39 ppm/C, ``signoff
   run signoff/lithe_bandgap.toml``).

Core resistors with unequal surroundings (R33).
   Equal-length neighbours stood 0.18 um apart and unequal ones 0.40 um, so R1 faced a 0.40 um
   gap on 10 of its 14 long edges against 6 of 20 for R2A and 8 of 20 for R2B, and the
   single-strip trim segments sat off-centre, which put the two branches' centroids 2.742 um
   either side of the middle. The array now has one gap of 0.40 um throughout, and segments 2,
   1 and 0 stand two columns each side of the middle R1 strip. Every edge faces 0.40 um, and
   the centroids lie 0.048 um either side (layout/strips.py, from the GDS before and after).

Extraction and spread of VOUT (R34).
   With 30 samples the extracted core's sigma at code 32 had read 16.4 mV against 13.0 mV on
   the strip-level schematic. With 100 fixed-seed samples of the tc bench at tt each (``signoff
   sim signoff/lithe_bandgap.toml tc --samples 100``, with and without ``--schematic``, on the
   drawing before the R33 repair) the extracted core gives 15.6 mV (13.7 to 18.1 mV, 95 %) and
   the schematic 13.7 mV (12.1 to 16.0 mV). Their variance ratio, 1.29, lies inside the 0.67 to
   1.49 that two equal spreads give at 95 %, so the two netlists do not differ. Run with one
   device family mismatched at a time (a scratch copy of each sample's deck with the other
   families' typical models), npn13G2 alone gives 13.9 and 14.2 mV on the extracted core and
   the schematic, MOS alone 2.0 and 2.0 mV, and rppd alone 0.9 and 0.8 mV. The npn13G2 carries
   97 % of the variance on both, as the kit draws each unit's emitter area on its own. In one
   of the 100 MOS-only samples on the schematic, the tc bench's temperature sweep lost the
   core's operating point (VOUT 0.10 V at 25 C, then 1.150 V above 35 C) and the run failed.
   The same seed with every family mismatched ran normally, and we have not analysed that
   sample further. ``make spread`` on the present drawing, after the R33 repair, gives 14.1 mV
   (12.4 to 16.4 mV) extracted and 12.3 mV (10.8 to 14.3 mV) on the schematic, a ratio of 1.33,
   so they still do not differ, and ``make reach`` gives 15.0 mV at every corner with the trim
   reaching 4.1, 4.5 and 3.9 sigma upwards at tt, slow_cold and fast_hot (doc/datasheet.rst).

Temperature sweep of the tc bench in a wrong state.
   In one of the 90 samples of ``make reach`` (slow_cold, sample 9) the tc bench failed: the
   first point of its dc sweep of temperature, solved afresh at 25 C, landed in a state with
   VOUT at 0.06 V, and the sweep carried on from there to 1.14 V and 2.8 uA above 35 C. The
   same sample's circuit powered up in a transient (VDD and EN ramped in 100 us, 4 ms, code 35)
   settles at 1.215 V and 7.7 uA, and an op at each temperature finds the running state from 0
   to 70 C, so the state was one of the solver's and not one that the part reaches. The bench
   now takes an op at each temperature. All 90 samples of ``make reach`` then run. At tt the TC
   reads 6.44 ppm/C in place of 6.99, because the dc sweep's last point at 70 C sat 46 uV from
   its neighbours' trend within the solver's reltol of 1e-4. With reltol at 1e-6 both the dc
   sweep and the ops give 6.44 ppm/C (a hand-run copy of the tt deck), and an op loop at that
   tolerance lost the running state in 16 of 30 mismatch samples, so the bench keeps the kit's
   tolerance.

What a new user meets (R35).
   ``make typ`` printed nothing for minutes, because make piped the bench's log through grep,
   which buffers its output into a pipe or a file, and because the trim search took 64
   operating points, about 3.4 minutes, before it printed anything. grep now runs
   line-buffered, ngspice's output is passed on line by line, and make typ ends by naming the
   netlists that were extracted, since signoff labels every row of a configuration of kind
   models "on the schematic". The trim search is now one dc sweep of the code, decoded into the
   six trim lines, which carries each solution on to the next code: at the three corners it
   gives the same 64 values to the six digits printed and the same codes in 9 to 21 s against
   about 200 s (a scratch command bench around benches/lithe/stimulus.py, against the whole
   bench's trim logs). That cut about 45 CPU-minutes from CI, where the whole, startup, tm10
   and model benches each run it at every corner. ngspice prints no progress in a batch
   transient, so the refreshes of the whole bench appear when its 75 ms run ends. ``make
   layout`` now keeps both cores' reports and prints their figures, the long sweeps take JOBS,
   and the model table names S2's charge over Ch apart from the pedestal. make ends a failed
   recipe with its own status 2 whatever the screen returned, so ``make screen`` prints the
   screen's status on its last line, and the screen's own command ``python3 -m screen`` returns
   it (doc/screen.rst). The datasheet's electrical table is written by doc/electrical.py from
   the sign-off reports (``make datasheet``).

Internal timer and long hold
----------------------------

The oscillator's figures come from ``signoff sim signoff/lithe.toml osc`` at each corner and from
hand-run copies of its deck, all on the schematic. The whole-circuit and droop figures name their
runs.

Comparator delay against the ramp.
   The plan sized CA and CB for a comparator delay of 5 us. A starved comparator at a few nA
   against a ramp of 0.12 mV/us takes about 70 us at tt, so CA and CB became 7.6 pF each (four
   1.9 pF units) and tt runs at 0.971 kHz. slow_cold and fast_hot give 0.800 and 1.201 kHz
   (20.0 and 20.1 % from 1 kHz), which is the spread of the kit's rppd and cap_cmim corners and
   the reason that the 10 % aim is out of reach without a trim. With the maximum step halved
   the three frequencies moved by at most 0.008 %, and with trap by at most 0.03 %.

A pulse at enable.
   The first comparator output charged faster than the gates of its 240 um2 nMOS mirror, so both
   comparators set the latch before they had settled, and OSC gave a 21 us pulse 0.2 ms after
   enable (hand deck at tt). A 150 fF cap_cmim from EN onto each mirror's diode node lifts it at
   enable, and the first rising edge now comes at 0.49 ms with nothing before it.

A slow start.
   IB_OSC alone needed about 0.2 ms to pull the copies' common gate PB, with about 2400 um2 of
   gate, down from VDD. A 1 pF cap_cmim from ENB onto PB steps it by 0.6 V at enable, and the
   first edge comes 0.36 to 0.63 ms after enable over the corners.

The oscillator's own operating point.
   With the bias enabled at time zero and the oscillator's floating nodes, gmin stepping, source
   stepping and the transient operating point all failed. Every node of the oscillator is now
   clamped while it is disabled, and its bench enables the bias 10 us into the run.

Edges jumped over by the time step.
   At ngspice's default trtol a time step stepped over OSC's edge, and its 10 to 90 % time read
   35 ns at tt. The bench runs with trtol=1 and gear, where every edge reads 0.73 ns. Under trap
   one step of 4.6 ns still jumped one edge (3.75 ns), so the edge figure is the gear run's.

Kick on the bias when the oscillator is switched.
   The oscillator's leg in lithe_bias has a cascode bias of its own, as the core's has, and
   while the oscillator runs IB_GD shows no ripple that the solver resolves. Switching OSCEN
   still moves IB_GD by 1.4 to 3.1 % for about 2 us, through the leg's drain stepping 0.17 V
   onto NBIAS. That happens only when CKSEL changes. The cascode bias costs 25 nA at all times,
   and with it the whole circuit at tt on CLK draws 2.911 uA (2.884 uA before).

Open: a start from an operating point with the timer enabled.
   The timer starts from OSCEN's edge, which its two kick capacitors need. A static deck that
   held OSCEN high from its operating point (lithe_analog in a hold, tt) oscillated with a
   maximum step of 2 us, but stayed with OSC high for 5 ms with a maximum step of 10 us (hand
   runs). In the IP OSCEN always rises after EN, but a supply ramp with EN and CKSEL already
   high has not been simulated, and the cause of the stall was not analysed.

The idle oscillator broke the static decks' operating point.
   With lithe_osc in lithe_analog, disabled, the trim search's operating point failed in every
   method (tt, at the bandgap's npn13G2), although it converged by dynamic gmin stepping with a
   1 GOhm resistor in the oscillator's place. Shunts of 1 pS on the oscillator's own nodes did
   not help, and 1 pS on every node of the deck (rshunt) did. The static decks (the trim search
   and the timer's period) run with that shunt, and VOUT at code 32 moved by 50 uV, mostly from
   the bias's new leg.

A shortcut to the operating point that did not hold at every corner.
   Before EN the level shifters' inputs are all low, and gmin and source stepping fail after
   about a minute before the transient operating point succeeds. Taking the transient operating
   point at once (optran 1 0 0) gave the same whole-bench figures at tt in 6 s in place of 60,
   but once the oscillator was in the netlist it failed at slow_cold and fast_hot in every
   whole-circuit run of a clean-clone CI, and a longer or ramped transient operating point
   failed at tt. ngspice's own sequence succeeds at all three corners (hand runs of the whole
   and whole_osc decks), so the whole-circuit runs use it again.

The whole circuit on the timer was slow.
   With the sequencer's code models in a deck ngspice cuts trtol to 1, and then every edge of
   the internal timer cost the whole circuit 200 to 350 time points at about 28 ms each, so a
   run over START and two refreshes at tt passed the bench's 20 minutes. Keeping trtol at the
   analog default of 7 (ngspice's xtrtol) cut a 5 ms run from 5583 to 2228 time points, and the
   whole bench on CLK at tt gave the same figures (2.9108 uA, 0.0104 against 0.0103 mV, and
   0.9737 mV). The timer's two-refresh run still took about 17 minutes at tt (13 s a ms), so
   whole_osc runs START and one refresh, with the current taken over one whole period from
   START's BG_EN fall to the refresh's, and the step of that one refresh.

START two cycles later.
   The clock switch enables the selected source at its second falling edge after EN, so S2
   first opens 6.5 ms after EN at tt where it opened at 4.5 ms, and every refresh comes 2 ms
   later (seqtest at tt). The tm10 bench's entries at cycles 0 to 2 moved by the same, and the
   whole bench runs 77 ms.

The tm10 bench took the TM=01 refresh's own sample for a TM=10 shift.
   From TM=01, TM=10 is set at 10 ms, in cycle 1 of the refresh that TM=01 runs from reset, with
   S2 still open. The bench judged every change with S2 open as a disturbed hold, up to the next
   BG_EN rising edge, so it took in the TM=01 sample at 10.5 ms. There SEL2 puts ATEST, near 0 V
   since reset, onto VBG, and HOLD follows VBGF down by 6.68 mV at 10.506 ms and is back within
   1 mV 90 us later (the trim case's run at tt, both cores extracted). A disturbed hold is now
   judged only when the change falls in a hold (S2 open and BG_EN low), and the bench prints
   every part of its figure with its time. The case reads 2.04, 1.10 and 3.79 uV at tt,
   slow_cold and fast_hot, from the TM=10 refresh whose S2 opens at 18.5 ms, like the other
   cases (``signoff sim signoff/lithe.toml tm10`` at each corner, both cores extracted). At tt
   the half step and trap gave 2.040 and 2.033 against 2.035 uV (hand runs of the trim and
   reference decks).

The long hold's droop converges.
   The droop_long bench runs the droop deck over 352 ms with its three integrations. At tt,
   70 C it gave 6.48 uV over 264 ms and 9.05 uV over 352 ms, and the half step and trap moved
   them by 0.0002 and 0.06 uV (signoff sim droop_long at tt). The model gave -6.39 uV at the end
   of the 264 ms hold against -6.48 uV from the bench.

Sequencer
---------

TM=01 after TM=10 left GUARD on ATEST.
   The randomised logic bench found that TM=01 taken in cycle 0, 1 or 2 of a TM=10 refresh,
   or at cycle 2 of a precharge refresh, parked the sequencer in the trim state with SEL1
   closed and SEL2 held open by its interlock, so ATEST carried GUARD instead of VBG. The trim
   state now clears the hand-over of ATEST to GUARD, so SEL1 opens at that falling edge and
   SEL2 closes half a cycle later. The first failure was seed 1 at 836.25 ms.

Icarus limits in the logic bench.
   cover, bins and before are keywords, a ternary between string literals of different
   lengths is refused, and automatic variables inside initial blocks are not accepted, so the
   bench uses other names, a helper function and foreach loops. With EN low from time zero the
   asynchronous resets see no edge in Icarus and the flops stay unknown until CLK, so power-up
   is modelled as the inputs leaving X at 1 us. Comparisons sit 0.5 ns off the stimulus grid to
   avoid races.

Half a period is not every phase of the timer.
   No pulse of SEQCLK shorter than half a period should reach the flops, but at 45 % duty the
   timer's own high phase (362.9 us at 1.24 kHz in the bench's model of it) is shorter than half
   the shorter period (403 us). The logic bench therefore asserts that no phase of SEQCLK is
   shorter than the same phase of the sources in use. Over 8 seeds and 7143 switches the
   shortest were exactly the timer's own phases (high 362.9 us, low 443.5 us), and the gap
   during a switch lay between 1.00 and 3.72 ms (signoff sim logic).

A FATAL line read as a crash.
   signoff read the bench's $fatal line as a crash and dropped its figures. benches/logic.py
   leaves that report out of what it echoes and still checks the exit status against the
   counts.

Flow
----

Layout depended on the checkout folder.
   Yosys kept source paths in the netlist, and they reordered synthesis, so a copy in another
   folder gave another layout. SYNTH_REPEATABLE_BUILD is set.

A slow route at the core edge.
   On one netlist, detailed routing took 21 iterations (200 s) to clear a Metal3 spacing error
   between the CLK pin and a via stack of the power ring, because the stock margin leaves 1 um
   between the edge pins and the ring. CORE_MARGIN of 25 um routes the same netlist in three
   iterations.

Switch flops at the edge of setup.
   The constraints gave every asynchronous pin half a CLK period of input delay, and the
   switch's falling-edge flops take CKSEL and EN on that very edge, which left 0.23 ns of setup
   and 0.35 ns of recovery at slow and made the flow buffer CLK. The pins' input delay is now a
   quarter of CLK's period and half of OSC's high phase, since they only reach the synchronisers.

The timer's side of the clock gate went untimed.
   Synthesis folded both gates of the switch into one AND-OR cell, and OpenSTA inferred a
   clock-gating check on the CLK side only. The two gated clocks are kept as nets of their own,
   which leaves a NAND2 a source, and both gating checks now hold (0.26 and 0.35 ns at fast,
   0.67 and 0.81 ns at slow, on the routed design).

Coarse times at a 1 ms period.
   OpenSTA keeps times in single precision, so path times near 0.5 and 1 ms move in steps of
   0.03 to 0.06 ns. Setup and recovery have hundreds of us of margin, and every hold and
   removal check starts at time 0, so their figures are exact.
