Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the
plan, working by hand from the kit's model cards. A second review of the plan added X1 and
X2. Each finding below held for the plan and was fixed in it or in the design. The last column
names the test or run that covers the finding and says whether it exists yet.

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
     - The fault entry on the droop row (not built yet, pending), and one run of the G and GB
       swap recorded in the design notes (not run yet).
   * - R5
     - Core flicker above 15 Hz folds into the band through the 33 ms sampling and raises its
       in-band rms by about 1.25.
     - minor
     - The model folds the whole .noise spectrum out to ten times the Rs Ch corner. Rs is
       3 MOhm.
     - Model tests with a pure 1/f input and with white noise (model not built yet, pending).
   * - R6
     - Trim switches in the PTAT resistor drift about 40 % in on-resistance from 0 to 70 C and
       cost 0.8 to 1.6 mV of TC band.
     - minor
     - The trim shorts segments of the upper resistors R2, where the switches carry a small
       share, with 0.4 mV budgeted.
     - The tc bench at codes 0, 16 and 31 at fast_hot, run once and recorded (not run yet).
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
     - The sequencer's Icarus test in tests/rtl (exists, a first cut). The self-checking
       logic bench row is not built yet (pending).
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
     - The screen and its tests (not built yet, pending).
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
