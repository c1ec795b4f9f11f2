Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the
plan, working by hand from the kit's model cards. A second review of the plan added X1 and
X2. R11 to R16 come from a review of the first whole circuit, its netlists, waveforms and
bench runs. The plan change that answers them (doc/plan_change.rst: a six-bit trim on a 4:32
diode array, Rs of 6 MOhm, the core's bias steered while it is off, the droop bench at the
held level) was reviewed before it was built by a reviewer who had only the specification and
the changed plan, with hand calculation and a few scratch runs, and that added X3 to X7. R17
to R27 come from a review of the signed-off IP (netlists, the extracted core, the model, the
screen and the waveforms), and R28 to R35 from a review of the IP with the bandgap core drawn
(netlists, GDS, abstracts and waveforms). T1 to T9 come from a review of the plan change for an
internal timer and a long hold (doc/plan_timer.rst) before it was built, by a reviewer who had
only the specification and the changed plan, with hand calculation, an Icarus model of the clock
switch and a hand-run deck of an hv inverter on VDDL. Each finding below held and was fixed in the plan or the design,
or stays open on signoff/pending where its row says so. The last column names the test
or run that covers it and says whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain Kuijk core on the npn13G2 card has its zero-TC point at 1.04 to 1.09 V. Trimmed
       to 1.200 V it carries 110 to 160 mV of extra PTAT (300 to 450 ppm/C), and sized for zero TC
       instead, code 16 lies outside the trim range.
     - serious
     - An rppd divider from VBG down to the Kuijk top node gives a gain near 1.15, set from a
       TC run of the core at code 16.
     - The coretc run (exists, recorded in the design notes), then the tc, tc_mismatch and
       function rows (tc exists, corners pending).
   * - R2
     - TM=10 entered in a hold closes the mux onto an ATEST near 0 V. GUARD collapses, the
       HOLD-side p+ of S2 forward biases and HOLD loses 0.07 to 0.15 V for 256 cycles.
     - serious
     - TM=10 starts a refresh. SEL2 precharges ATEST from VBG at cycle 1, and GUARD takes over
       at cycle 2, break-before-make. ATEST is read with an input drawing under 5 nA.
     - The tm10 bench and the project's tm10_hold_shift row of at most 100 uV (exist), and
       guard_pm with the TM=10 load (the guardloop bench, exists).
   * - R3
     - A start-up bench that stopped before the first refresh took the first sample as the
       final value, so a first hold 1.5 mV off passed. The bias and core start-up were counted
       as one term.
     - serious
     - The startup bench runs 45 ms, past the first refresh, at two EN phases, and judges
       settling against VOUT after that refresh. START lasts three cycles.
     - The startup bench (exists) and the settle tests in tests/test_measure.py with a first
       hold 1.5 mV off, 0.5 mV off and a missing waveform (exist).
   * - R4
     - A planted fault of G and GB swapped moves the simulated droop by under 1 uV, since the
       kit's models have no gate current and no nMOS GIDL.
     - serious
     - The circuit fault becomes the pMOS gate of S2 wired to S2 in place of S2B.
     - The fault entry on the droop row (exists), and one run of the G and GB swap recorded in
       the design notes (run, recorded).
   * - R5
     - Core flicker above 15 Hz folds into the band through the 33 ms sampling and raises its
       in-band rms by about 1.25.
     - minor
     - The model folds the whole .noise spectrum out to ten times the Rs Ch corner. Rs is
       3 MOhm.
     - Model tests in tests/test_noise.py with a pure 1/f input (a factor of 1.31 from 1 mHz)
       and with white noise (equation 2.14 to 1 %), and the noise row (exist).
   * - R6
     - Trim switches in the PTAT resistor drift about 40 % in on-resistance from 0 to 70 C and
       cost 0.8 to 1.6 mV of TC band.
     - minor
     - The trim shorts segments of the upper resistors R2, where the switches carry a small
       share, with 0.4 mV budgeted.
     - Replaced by the check of X7 (run, recorded).
   * - R7
     - A kit inverter driving each control line in the benches would invert every line, so
       S1 and S2 would close in the hold.
     - minor
     - A non-inverting kit buffer (sg13g2_buf_1) drives each line.
     - The refresh_step and function rows of the whole bench (exist).
   * - R8
     - The current window of the whole bench lay beyond the end of the run.
     - minor
     - The window is the first whole period after START and the run is 75 ms.
     - The whole bench prints the window against cycle 0 of the first refresh (exists).
   * - R9
     - A one-cycle TM=01, or TM moving from 00 to 11 with its bits resolving on different
       edges, could open G and close S1 on the same edge.
     - minor
     - TM is taken only when two successive synchronised samples agree, and a refresh that has
       not reached cycle 2 runs on in the normal order.
     - The self-checking logic bench (tests/rtl, benches/logic.py) aims TM=01 for one and two
       edges and 00 to 11 with bits 0, 1 and 2 edges apart at every cycle, and checks S1
       against G every half cycle, for the logic_bench row (exists).
   * - R10
     - An nMOS input pair in lithe_guard leaves about 0.1 V of input headroom at slow_cold.
     - minor
     - lithe_guard has a pMOS input pair.
     - The guardloop and droop rows at slow_cold (exist).
   * - X1
     - The droop screen had no temperature, reading times or limit. A part with 60 fA into HOLD
       read at 27 C over 256 ms droops 0.38 mV and passes, yet at 70 C over a 32 ms hold it
       droops about 0.95 mV.
     - serious
     - The screen is defined in doc/screen.rst: read hot (70 C) or scale by a stated leakage
       factor, two readings at fixed times inside one TM=10 hold, scaled to 32 ms, plus the
       pedestal allowance, against 500 uV.
     - The screen (screen/, make screen) and tests/test_screen.py (exist).
   * - X2
     - TM=10 taken just after cycle 1 rising of a running refresh. The refresh runs on and
       SEL2 misses its precharge edge, yet SEL1 would still close at cycle 2 falling onto an
       ATEST at 0 V, which pulls GUARD and the S2 well down and corrupts HOLD by mV.
     - serious
     - A refresh already running when TM=10 is taken finishes with SEL1 and SEL2 open, then a
       TM=10 refresh starts with its full precharge.
     - The sequencer's Icarus test enters TM=10 in cycles 1 and 2 (exists), and the tm10
       bench takes TM=10 so that it lands in cycles 0, 1 and 2 of a running refresh, held to
       100 uV by the tm10_hold_shift row (exists).
   * - R11
     - 30 samples of the tc bench at tt spread VOUT at code 16 by 23.8 mV sigma, 28.9 mV with
       the npn13G2 alone mismatched, so the +-38 mV trim covered under 2 sigma. An error in
       dVBE reaches VBG 8.9 times, since Ra carries both branches' PTAT current.
     - serious
     - Q1 is four unit instances and Q2 thirty-two, and TRIM has six bits of 2.4 mV.
     - 30-sample tc runs at each corner, recorded in the design notes: 16.0 mV sigma, 4 sigma
       fits with 6.6 mV or more to spare on each side (run, recorded).
   * - R12
     - The droop of a floating HOLD at 1.2 V followed the integrator's step and method by up
       to 130 uV, and an operating point showed the same resolution error as 40 to 90 fA.
     - serious
     - The droop bench puts its ground at the held level and runs each hold at half the step
       and with trap as well.
     - The droop rows, which print the shifts at every corner (exist). Extracted: 5.7, 7.1 and
       0.3 uV at tt, slow_cold and fast_hot, moving by under 0.5 uV.
   * - R13
     - The noise estimate was 36 to 39 uV against the 40 uV row and the 30 uV budget.
     - serious
     - Rs of 6 MOhm halves the white-noise bandwidth, and the core's input pair grows to
       4500 um2.
     - The noise row of the model bench: 26.5, 25.0 and 28.8 uV at tt, slow_cold and fast_hot
       (exists), and the Rs fault, caught by it.
   * - R14
     - VOUT moved by 0.4 mV and GUARD by 14 mV at every BG_EN edge, which set the refresh step.
     - minor
     - The core steers its bias into a dummy diode while it is off, and its bias output in
       lithe_bias is cascoded.
     - The refresh_step row at every corner (exists).
   * - R15
     - make typ printed nothing until the end.
     - minor
     - make typ follows the whole bench's log, which prints the trim search and each refresh.
     - Tried on this machine (make typ).
   * - R16
     - tm10 took 12.5 minutes a corner in six runs in series.
     - minor
     - The mid-hold case enters TM=10 after START's hold, and the six runs go three at a time.
     - The CI time of .ci/run (recorded in the closing note of each landing).
   * - X3
     - The 4:32 array runs Q1 at a quarter of the current density, so VBE1 falls by 36 mV and
       code 32 would land near 1.158 V. A part 4 sigma low then needs 98 mV of reach against
       78 mV.
     - serious
     - The fixed part of R2 is set from a coretc run of the new array, so code 32 gives
       1.200 V at tt.
     - The coretc run at code 32 and the 30-sample tc runs (run, recorded).
   * - X4
     - At the 31 to 32 carry five switches close and one opens, so the step was 2.7 mV
       nominal, and up to 4.15 mV in mismatch samples.
     - minor
     - Each segment is lengthened by its switch's on-resistance less the contacts, the LSB is
       2.4 mV, and the segments are 2 um wide.
     - The tc bench prints the largest step: at most 2.45 mV nominal, 3.0 mV at worst over 90
       samples (run, recorded; the mismatch figure stays above 2.5 mV).
   * - X5
     - The tc bench stopped when VOUT at any code fell below 1.1 V, which code 0 of a part
       1.3 sigma low does, so mismatch samples would fail instead of giving a figure.
     - minor
     - The bench judges the core by its supply current and by VOUT at the chosen code.
     - The tc and tc_mismatch rows (exist).
   * - X6
     - With the steering alone, IB_BG still swung from VDD - 0.8 V to VDD when the core
       started, because pb is pulled to VDD while the core is off, and NBIAS still kicked by
       3.3 mV.
     - minor
     - The lithe_bias output that feeds the core is cascoded, so its drain swing no longer
       reaches NBIAS.
     - The refresh_step row at every corner (exists).
   * - X7
     - The check of R6, a TC spread of 5 ppm/C across codes, cannot pass with a six-bit trim,
       which adds up to 80 mV of intended PTAT, and does not measure the switches.
     - minor
     - Codes 0, 32 and 63 are run as drawn and with each closed switch shorted, against the
       0.4 mV budget.
     - That pair of runs at slow_cold and fast_hot: 0.27 mV at worst (run, recorded).
   * - R17
     - The droop was HOLD at the end less HOLD before S2 opened, so a +1.35 uV pedestal and a
       1.0 uV leakage loss read 0.32 uV at fast_hot. VBGF was held at the held level through
       the hold, and no droop run had mismatch.
     - serious
     - Droop and pedestal are the worst deviation of HOLD over their windows. The core's source
       falls to VSS with BG_EN. A droop row of our own runs ten fixed-seed mismatch samples.
     - The droop, droop_mismatch and pedestal rows (exist). Convergence with the step halved,
       with trap and with reltol ten times tighter (run, recorded).
   * - R18
     - Nothing held the pedestal that the screen's 50 uV allowance assumes. 1 fF from HOLD to
       S2B gives 81 uV, and the droop row passes.
     - serious
     - A pedestal row of our own, 50 uV at every corner on the extracted core, in both
       configurations.
     - The pedestal row (exists) and the planted fault s2b_beside_hold, S2B's gate wire run
       beside the HOLD bar, caught by it at every corner (199 to 323 uV).
   * - R19
     - HOLD was the cell's top metal. A TopMetal2 line across the array coupled 14.7 fF and a
       1.2 V edge on it moved the droop to 441 uV at tt.
     - serious
     - TopMetal2 VSS shield in strips, TopMetal1 VSS ring, HOLD out at the edge between GUARD
       lines, fill blocked over the cell, and a LEF abstract that obstructs every metal.
     - signoff's lef check in signoff/lithe_hold.toml (exists). The test-wire extractions of
       tests/wires with and without the shield (run, recorded).
   * - R20
     - The model's droop came from the droop bench's own circuit, so it agreed by
       construction, and no test imported benches/model.py. Dropping the folding of the core
       left the noise tests green.
     - serious
     - Q_S2, its peak, I_leak and Ch come from runs of lithe_hold alone. The model also
       predicts a 224 ms hold at 27 C, compared with the extracted bench. The refresh-step line
       is left out.
     - The model_droop and model_droop_long rows (exist). tests/test_model_bench.py (Ch
       doubled, temperature in C) and the band-limited white case of tests/test_noise.py
       (exist).
   * - R21
     - The screen gave verdicts on nan, inf and readings in mV or kV, and its tests did not
       see a lost sign or the nominal gap used for the measured one.
     - serious
     - Every number must be finite, ATEST must read from 0.6 to 1.8 V, and the time checks
       fail on nan. New test parts rise, or are read 1 ms off the nominal gap.
     - tests/test_screen.py with the files of tests/cases/screen (exist).
   * - R22
     - The 4 sigma trim reach was 3.9 sigma at fast_hot, taken sample by sample.
     - minor
     - Stated as it is, with each sigma's 95 % interval from 30 samples (doc/datasheet.rst).
     - make reach, sweeps/trim_reach.py with tests/test_trim_reach.py (exist).
   * - R23
     - The crossings left out whole and tm10 at fast MOS with 2.7 V or with slow passives, ran
       the droop on the schematic, and had no corner for the level shifters' worst case.
     - minor
     - make crossings adds whole and tm10 at fast_hot_low and ff_wcs, and sf and ss at 3.6 V,
       0 C with VDDL at 1.08 V, where seqtest now prints the level shifters' excursions
       beyond the rails and their delay. The droop crossings were already extracted and only
       labelled schematic. The overshoot to 3.77 V did not appear (7.6 mV at most).
     - make crossings with the rows crossing_ls_over_vdd, crossing_ls_under_vss and
       crossing_ls_delay, recorded in doc/corners.rst: every row met at every crossing.
   * - R24
     - The README named .ci/run as the main job, the documents said S2 sees almost no voltage
       where its nMOS drain junction sees 1.2 V, and the self-heating left out was called a
       few uV.
     - minor
     - The README gives make typ and make test, the documents name the junction that the
       screen measures, and the self-heating is given as 34 uV at VBG.
     - Read once against the netlists (done).
   * - R25
     - HOLD rose 11.6 uV from 39 to 66 ms at slow_cold in the whole bench, about 17 fA.
     - minor
     - Not leakage: gmin of 1 pS to a node 0 at the held level pulled the floating ATEST up
       1 V/s, and HOLD moved with it. The whole-circuit decks run with gmin at 1 fS.
     - Runs with ATEST held and with gmin at 1 fS (run, recorded), and the whole bench at every
       corner (exists).
   * - R26
     - A 0.3 V step of VDD moved HOLD by 209 uV at tt through the gate-to-well charge of the
       guard's input pair.
     - serious
     - The guard's pair sits in a well on its tail, the guard and buffer bias outputs are
       cascoded, and a 0.5 pF output capacitor keeps the switch kicks on GUARD out of HOLD.
       fast_hot still moves 27.7 uV.
     - The supply_hold_shift row of our own, 10 uV at every corner (exists, open at fast_hot on
       signoff/pending after three attempts).
   * - R27
     - The Icarus shim of d_cosim lost a wakeup between its two threads, and whole-circuit runs
       hung CI.
     - serious
     - The sequencer runs in d_cosim as a Verilator library built by ngspice's vlnggen, in the
       simulator's own thread.
     - tests/test_cosim_driver.py (exists), the whole and tm10 benches in every CI run, and a
       byte-identical whole run at tt under both simulators (run, recorded).
   * - R28
     - The droop and pedestal rows judged a spike of about 5 ns at S2's opening (25.3 uV at
       fast_hot) that VOUT never shows, and the model was compared with it, so any model
       figure from 5 to 45 uV passed at fast_hot and a lasting term of the wrong sign went
       unnoticed.
     - serious
     - Droop and pedestal are the worst deviation of HOLD averaged over 1 us
       (benches/held.py), the spike is printed apart, and the model's signed end-of-hold
       level is compared with the bench's.
     - The droop, pedestal, droop_mismatch, model_droop and model_droop_long rows, and the
       tests of the averaging and of a flipped model term in tests/test_measure.py,
       tests/test_held.py and tests/test_droop_model.py (exist).
   * - R29
     - A 0.3 V step of VDD moved HOLD by 27.7 uV at fast_hot, because XMN2's drain-to-bulk
       current followed the supply and moved every bias current by 1.2 %.
     - serious
     - Every nMOS drain of lithe_bias sits two diode-connected pMOS below its load, behind a
       cascode. The row reads 2.0, 1.9 and 2.2 uV.
     - The supply_hold_shift row at every corner, and every row of signoff/lithe.toml with the
       new bias, biasstart at the crossings (run, recorded).
   * - R30
     - The bandgap's abstract left TopMetal1 and TopMetal2 open over VBG, VBGF and x. A
       TopMetal1 wire along the VBGF riser coupled 9.9 fF, and one edge on it moved HOLD by
       291 uV during a sample.
     - serious
     - A VSS lid of TopMetal1 and TopMetal2 strips over the core, and every metal obstructed
       over the whole cell.
     - The lef check of signoff/lithe_bandgap.toml (exists) and the test-wire runs of
       tests/wires on the drawing before and after (run, recorded).
   * - R31
     - Layers of both cores sat on or beyond the abstract's edge (NWell, pSD, EXTBlock,
       Metal1), so an abutted neighbour would get spacing errors that the lef check does not
       see.
     - serious
     - Every layer stays 2 um inside the outline, TopMetal2 5 um.
     - make abut: the margin check and the kit's DRC of each core abutted to copies of itself
       (exists, 0 and 0 for both cores).
   * - R32
     - The bandgap's supplies were 0.2 um stubs marked as signals, and TRIM0 to TRIM5 were
       ports with no connection, interleaved at 0.5 um with TRIMB0 to TRIMB5.
     - minor
     - The unused ports are gone, VDD and VSS are TopMetal2 straps with USE POWER and USE
       GROUND, and the signal ports stand at least 2 um apart.
     - LVS and the lef check of signoff/lithe_bandgap.toml (exist).
   * - R33
     - The core resistors faced unequal gaps (R1 0.40 um on 10 of 14 edges) and the trim
       segments sat off-centre, 2.74 um between the branches' centroids.
     - minor
     - One gap of 0.40 um throughout, and the small segments at the middle. The centroids lie
       0.048 um either side.
     - layout/strips.py on the GDS (run, recorded), and the tc rows (exist).
   * - R34
     - The extraction seemed to raise the spread of VOUT at code 32 from 13.0 to 16.4 mV.
     - minor
     - None needed. With 100 samples each the two netlists give 15.6 and 13.7 mV, inside the
       band of equal spreads, and npn13G2 carries 97 % of the variance on both.
     - make spread (exists) and the family runs (run, recorded).
   * - R35
     - make typ was silent for minutes, make layout kept one of two reports, make model could
       not be slowed, make screen turned FAIL into 2, the model's S2 charge was called a
       pedestal, and the datasheet's electrical table was typed in and stale.
     - minor
     - Each mended. make can only end with 2 on a failure, so make screen prints the screen's
       own status. doc/electrical.py writes the table from the sign-off reports.
     - tests/test_electrical.py (exists), and make typ, layout and screen run once (run).
   * - T1
     - The clock switch as first planned (two flops a source, requested while the other's enable is
       low) enabled both clocks at once when CKSEL rose, fell before the oscillator's enable was
       set, and rose again: the oscillator stopped with a request in its first flop, and the Icarus
       model gave an 8 us low pulse on SEQCLK (CKSEL high for 2.7 ms, OSC at 0.8 kHz).
     - serious
     - A source is requested only while both flops of the other are empty, and OSCEN holds the
       oscillator on until both of its flops are empty. The same model was clean in 224 phase cases.
     - The logic bench's switch sweep (exists): 0 failures in 31.8 million checks over 7143
       switches, one enable at a time, and no SEQCLK phase shorter than the same phase of its
       sources.
   * - T2
     - An hv inverter on VDDL fed from a starved latch gives OSC edges of 111 to 264 ns (hand deck
       at tt, ss 0 C 1.08 V and ff 70 C), against the 2.5 ns transition of the kit's standard cells,
       which leaves time for a runt pulse through the switch's gates.
     - serious
     - A regenerative stage on VDDL drives OSC.
     - The osc_edge row at every corner (exists): 0.33 to 1.11 ns.
   * - T3
     - The production screen on the internal timer: TM=10 holds for 256 OSC cycles, 208 to 213 ms at
       fast_hot, so the second reading 232 ms after S2 opens comes after the next refresh and a
       leaky part passes.
     - serious
     - The screen runs on CLK at 1 kHz with CKSEL low, stated in doc/screen.rst and the datasheet.
     - doc/screen.rst and the datasheet (written).
   * - T4
     - On the internal timer a 263-cycle hold lasts up to 351 ms (0.75 kHz, the frequency row's
       floor), and with Ch at bcs (36.6 pF) 100 fA gives about 1 mV. The 264 ms row understates the
       longest hold.
     - serious
     - droop_long runs 352 ms and is judged over 264 ms and over 352 ms, and the datasheet gives the
       leakage limit for each clock (68 fA on CLK, 47 fA on the timer at its floor).
     - droop_long and droop_long_timer at every corner (exist): 6.5 and 9.0 uV at tt.
   * - T5
     - CLK stopping within two cycles after CKSEL rises leaves clk_on set, OSC is never enabled, and
       the sequencer freezes, in a hold (HOLD droops without refresh) or with the core on.
     - serious
     - CLK must run three cycles after CKSEL rises, and a counter in the new source's domain clears
       the old source's flops after four of its periods without release, in both directions.
     - The logic bench's cases with CLK stopped after 0, 1 and 2 falling edges, high and low, and
       the same for the timer (exist, no failure).
   * - T6
     - Leaving TM=10 at cycle 100 with RI=11 would keep SEL1 closed and GUARD on ATEST until cycle
       263, since today's immediate refresh comes from the 33-cycle count.
     - minor
     - Leaving TM=10 with GUARD on ATEST starts a refresh at once in every interval.
     - The logic bench's case for each RI value (exists, SEL1 opens at the next refresh's cycle 0).
   * - T7
     - The frequency row had no mismatch term: a 10 um2 unit of the 1:12 copy errs by 4.2 % sigma
       and a 10 um2 comparator pair by 3.5 %, so 3 sigma parts leave the 25 % window.
     - minor
     - The copy's unit and the comparator inputs are sized for at most 5 % at 3 sigma each, and the
       frequency row gets ten fixed-seed samples.
     - osc_frequency_mismatch, ten samples (exists): 0.5 to 6.5 % at tt.
   * - T8
     - A 5 us comparator delay cannot be reached by current-starved stages at about 1 nA: t_d is 20
       to 50 us, which lowers the frequency at tt by about 5 %.
     - minor
     - CA and CB are sized from the simulated delay.
     - osc_frequency at every corner (exists): 2.9, 20.0 and 20.1 %, with a comparator delay of
       about 70 us.
   * - T9
     - The CPU-time budget rested on old figures, and whole_osc and droop_long at three corners
       could push CI over 30 minutes.
     - minor
     - trtol stays at 7 in the whole-circuit runs (ngspice cuts it to 1 with code models), and
       whole_osc runs START and one refresh. CI is timed again once everything is built.
     - Wall time of the clean-clone CI (to run).
