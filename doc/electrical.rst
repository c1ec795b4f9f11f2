.. Written by doc/electrical.py from build/signoff (make datasheet). Do not edit by hand.

The figures come from ``signoff run`` of signoff/lithe.toml (the whole IP), of
signoff/lithe_hold.toml and of signoff/lithe_bandgap.toml on this tree. Typical is tt (tt MOS
and passives, 3.0 V, 27 C), and minimum and maximum are over tt, slow_cold (ss, wcs, 2.7 V,
0 C) and fast_hot (ff, bcs, 3.6 V, 70 C). The droop rows run at 70 C at every corner. The
last column names the bench and the netlists that it simulated, read from the run's own
cells.spice. Model figures are estimates from block runs at the corner.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 14 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run and netlists
   * - Output voltage error from 1.200 V after the trim at 27 C, two refreshes
     - 0.56
     - 0.97
     - 0.97
     - mV
     - 3 at tt, 12
     - whole, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Average supply current from VDD, whole circuit
     - 2.40
     - 2.91
     - 3.71
     - uA
     - 4.5 at tt
     - whole, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Output step at a refresh, peak
     - 0.005
     - 0.010
     - 0.022
     - mV
     - 2
     - whole, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - On the internal timer: output voltage error, START and one refresh
     - 0.56
     - 0.97
     - 0.97
     - mV
     - 3 at tt, 12 (the project's own)
     - whole_osc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - On the internal timer: average supply current from VDD, oscillator included
     - 2.43
     - 2.94
     - 3.75
     - uA
     - 4.5 at tt (the project's own)
     - whole_osc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - On the internal timer: output step at a refresh, peak
     - 0.005
     - 0.010
     - 0.021
     - mV
     - 2 (the project's own)
     - whole_osc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Internal timer frequency, untrimmed
     - 0.800
     - 0.971
     - 1.201
     - kHz
     - 0.75 to 1.25 (the project's own)
     - osc, schematic
   * - Its error from 1 kHz, 10 mismatch samples at tt
     - 0.5
     -
     - 6.5
     - %
     - 25 (the project's own)
     - osc, schematic
   * - Internal timer current from VDD, and from VDDL
     - 26.3 and 0.8
     - 32.3 and 1.7
     - 42.0 and 3.0
     - nA
     - 100 at tt (the project's own)
     - osc, schematic
   * - Internal timer start from its enable to the first edge
     - 0.36
     - 0.49
     - 0.63
     - ms
     - 1 (the project's own)
     - osc, schematic
   * - Internal timer duty cycle, and its slower edge
     - 49.99 and 0.33
     - 50.00 and 0.73
     - 50.00 and 1.11
     - % and ns
     - edge 2.5 (the project's own)
     - osc, schematic
   * - Box TC over 0 to 70 C after one trim at 27 C
     - 3.8
     - 6.4
     - 6.4
     - ppm/C
     - 100 (40 at tt, stretch)
     - tc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - The same, 10 mismatch samples at tt
     - 3.5
     -
     - 8.8
     - ppm/C
     - 100
     - tc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Droop of HOLD over a 32 ms hold with the pedestal, averaged over 1 us, 70 C
     - 3.2
     - 3.2
     - 8.5
     - uV
     - 500 (150 stretch)
     - droop, lithe_hold extracted, other blocks schematic
   * - The same, 10 mismatch samples at tt
     - 2.5
     -
     - 3.9
     - uV
     - 500
     - droop, lithe_hold extracted, other blocks schematic
   * - Droop over a 264 ms hold (264 cycles on CLK), and over 352 ms (on the timer at 0.75 kHz), 70 C
     - 5.3 and 6.6
     - 6.5 and 9.0
     - 14.3 and 17.0
     - uV
     - 500 (the project's own)
     - droop_long, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Pedestal, over the 2 ms after S2 opens, averaged over 1 us, 70 C
     - 3.2
     - 3.2
     - 8.5
     - uV
     - 50 (the project's own)
     - droop, lithe_hold extracted, other blocks schematic
   * - HOLD at the end of the hold against its level before S2 opens, 70 C
     - -7.0
     - 0.3
     - 2.7
     - uV
     -
     - droop, lithe_hold extracted, other blocks schematic
   * - Spike on HOLD while S2's two halves turn off, nanoseconds long, unfiltered
     - 15.8
     - 20.1
     - 27.4
     - uV
     -
     - droop, lithe_hold extracted, other blocks schematic
   * - HOLD at the end of a 32 ms hold at 70 C, model and extracted
     - -7.4 and -7.0
     - 0.2 and 0.3
     - 2.7 and 2.7
     - uV
     - agreement within 30 % or 20 uV
     - model, extracted hold core
   * - The same over a 224 ms hold at 27 C, model and extracted
     - -7.7 and -7.3
     - -0.2 and -0.1
     - 2.4 and 3.6
     - uV
     - agreement within 30 % or 2 uV (the project's own)
     - model, extracted hold core
   * - The same over a 264 ms hold at 70 C, model and extracted
     - -14.2 and -14.3
     - -6.4 and -6.5
     - -3.9 and -4.1
     - uV
     - agreement within 30 % or 20 uV (the project's own)
     - model, extracted hold core
   * - Leakage into HOLD at 70 C, and at 27 C
     - -1.27 and -0.20
     - -1.15 and -0.18
     - -1.07 and -0.17
     - fA
     -
     - model, extracted hold core
   * - HOLD shift for a 0.3 V step of VDD in 10 us during a hold, 200 pF on VOUT, from 1 ms after each edge
     - 1.9
     - 2.0
     - 2.2
     - uV
     - 10 (the project's own)
     - supply, lithe_hold extracted, other blocks schematic
   * - VOUT kick at the edges of a 0.3 V step of VDD in 10 us during a hold, 200 pF on VOUT
     - 628
     - 768
     - 885
     - uV
     -
     - supply, lithe_hold extracted, other blocks schematic
   * - Output noise, 0.1 to 10 Hz, estimate
     - 24.9
     - 26.4
     - 28.7
     - uVrms
     - 40
     - model, from .noise and kT/C with aliasing
   * - The same at 264 cycles, and the droop's tone there with 100 fA of leakage
     - 29.0 and 148.5
     - 30.9 and 163.1
     - 33.8 and 180.9
     - uVrms
     - 40 applies at 33 cycles
     - model, estimate
   * - Settling from EN to within 1 mV of the final value
     - 1.43
     - 1.75
     - 2.11
     - ms
     - 5
     - startup, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Output buffer phase margin, 20 to 200 pF load (typical at the worst load)
     - 63.8
     - 67.1
     - 109.4
     - deg
     - 55
     - pm, schematic
   * - Bandgap loop phase margin, with and without the ATEST load
     - 59.5 and 71.9
     - 63.2 and 74.8
     - 66.3 and 77.1
     - deg
     - 55
     - bgloop, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Guard follower phase margin, heaviest load
     - 90.2
     - 90.3
     - 90.3
     - deg
     - 55
     - guardloop, lithe_hold extracted, other blocks schematic
   * - Bandgap start from BG_EN to within 0.5 mV
     - 0.052
     - 0.065
     - 0.083
     - ms
     - 1
     - bgstart, lithe_bandgap extracted, other blocks schematic
   * - Bias start from EN to within 2 %
     - 0.0020
     - 0.0021
     - 0.0029
     - ms
     - 1
     - biasstart, schematic
   * - Largest trim step at VOUT
     - 2.27
     - 2.27
     - 2.30
     - mV
     -
     - tc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - VOUT at trim codes 0 and 63
     - 1.1227 and 1.2654
     - 1.1266 and 1.2692
     - 1.1330 and 1.2755
     - V
     -
     - tc, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Buffer offset, and its drift over 0 to 70 C
     - -0.052 and -0.013
     - -0.040 and -0.013
     - -0.033 and -0.012
     - mV
     -
     - model, extracted hold core
   * - HOLD shift from a TM=10 entry
     - 1.1
     - 2.0
     - 3.8
     - uV
     - 100 (the project's own)
     - tm10, lithe_bandgap and lithe_hold extracted, other blocks schematic
   * - Hold capacitance Ch
     - 36.6
     - 40.6
     - 44.6
     - pF
     -
     - model, extracted hold core
   * - Core TC on its own, extracted core, the bandgap's own sign-off
     - 3.8
     - 6.4
     - 6.4
     - ppm/C
     - 100
     - tc, lithe_bandgap extracted, other blocks schematic
   * - Sequencer: failed checks, and outputs unknown after reset
     -
     - 0 and 0
     -
     -
     - 0 and 0
     - logic, Icarus, 31.8 million checks
   * - Sequencer: worst slack at slow and fast with a 5 % derate, and routing violations
     -
     - 0.114 ns and 0
     -
     -
     - at least 0, and 0
     - flow, OpenROAD, routed
