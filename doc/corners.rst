Corners and crossings
=====================

This page is written by sweeps/corners_doc.py from the spec tables that signoff leaves in
build/corners (``make corners``) and build/crossings (``make crossings``). The Netlist column
names the blocks that each run simulated from their extracted layout, as its cells.spice
records them; the other blocks are schematics. signoff's own status reads "on the schematic"
whenever any block of a bench is a schematic, which every bench here has, so the status alone
does not tell an extracted hold core from a schematic one. A run that gave no figure is listed
with signoff's reason. Regenerate with the make target, never by hand.

Corners and mismatch
--------------------

``make corners`` runs the whole, startup, tm10, droop and tc benches at tt, slow_cold and
fast_hot (``signoff sim sweeps/corners.toml whole startup tm10 droop tc``), with five
fixed-seed mismatch samples of the whole circuit at each corner and the tc bench's ten at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Output error from 1.200 V through two refresh cycles, after trim, typical
     - at most 3
     - 0.0413 mV
     - tt
     - met on the schematic
   * - Output error from 1.200 V through two refresh cycles, after trim at 27 C
     - at most 12
     - 1.0291 mV
     - slow_cold
     - met on the schematic
   * - Average supply current from the cell, whole circuit
     - at most 4.5
     - 2.8573 uA
     - tt
     - met on the schematic
   * - Output step at each refresh, peak, whole circuit
     - at most 2
     - 0.0228 mV
     - fast_hot
     - met on the schematic
   * - Droop of the held node over a 32 ms hold with the pedestal, 70 C, extracted hold core
     - at most 500
     - 25.301 uV
     - fast_hot temp=70
     - met on the schematic
   * - Droop of the held node over a 32 ms hold, stretch
     - at most 150
     - 25.301 uV
     - fast_hot temp=70
     - met on the schematic (stretch)
   * - Box-method TC of VOUT over 0 to 70 C after one trim at 27 C
     - at most 100
     - 7.7699 ppm/C
     - slow_cold
     - met on the schematic
   * - Box-method TC after one trim at 27 C, every mismatch sample
     - at most 100
     - 12.43 ppm/C
     - tt sample 1
     - met on the schematic
   * - Box-method TC at typical, stretch
     - at most 40
     - 5.4334 ppm/C
     - tt
     - met on the schematic (stretch)
   * - From enable, VOUT within 1 mV of its final value
     - at most 5
     - 2.1065 ms
     - slow_cold
     - met on the schematic
   * - HOLD shift from a TM=10 entry mid-hold, from TM=01 and in cycles 0 to 2 of a refresh, ATEST preset to 0 V
     - at most 100
     - 3.08 uV
     - fast_hot
     - met on the schematic
   * - Pedestal: worst deviation of HOLD over the 2 ms after S2 opens, 70 C, extracted hold core
     - at most 50
     - 25.301 uV
     - fast_hot temp=70
     - met on the schematic
   * - Droop over a 32 ms hold at 70 C, every mismatch sample, extracted hold core
     - at most 500
     - 18.949 uV
     - tt temp=70 sample 2
     - met on the schematic
   * - Output error from 1.200 V after trim at 27 C, every mismatch sample of the whole circuit
     - at most 12
     - 1.678 mV
     - fast_hot sample 2
     - met on the schematic
   * - Output step at each refresh, every mismatch sample of the whole circuit
     - at most 2
     - 0.023 mV
     - fast_hot sample 1
     - met on the schematic

function_typ:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0413 mV
     - lithe_hold extracted

function:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0413 mV
     - lithe_hold extracted
   * - slow_cold
     - 1.0291 mV
     - lithe_hold extracted
   * - fast_hot
     - 0.6181 mV
     - lithe_hold extracted

supply_current:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 2.8573 uA
     - lithe_hold extracted

refresh_step:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0109 mV
     - lithe_hold extracted
   * - slow_cold
     - 0.006 mV
     - lithe_hold extracted
   * - fast_hot
     - 0.0228 mV
     - lithe_hold extracted

droop:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70
     - 18.6032 uV
     - lithe_hold extracted
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot temp=70
     - 25.3006 uV
     - lithe_hold extracted

droop_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70
     - 18.6032 uV
     - lithe_hold extracted
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot temp=70
     - 25.3006 uV
     - lithe_hold extracted

tc:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 5.43343 ppm/C
     - lithe_hold extracted
   * - slow_cold
     - 7.76987 ppm/C
     - lithe_hold extracted
   * - fast_hot
     - 3.52887 ppm/C
     - lithe_hold extracted

tc_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 12.4295 ppm/C
     - lithe_hold extracted
   * - tt sample 2
     - 9.93554 ppm/C
     - lithe_hold extracted
   * - tt sample 3
     - 5.50158 ppm/C
     - lithe_hold extracted
   * - tt sample 4
     - 10.5387 ppm/C
     - lithe_hold extracted
   * - tt sample 5
     - 11.241 ppm/C
     - lithe_hold extracted
   * - tt sample 6
     - 5.0728 ppm/C
     - lithe_hold extracted
   * - tt sample 7
     - 4.99964 ppm/C
     - lithe_hold extracted
   * - tt sample 8
     - 5.31007 ppm/C
     - lithe_hold extracted
   * - tt sample 9
     - 6.04013 ppm/C
     - lithe_hold extracted
   * - tt sample 10
     - 9.47308 ppm/C
     - lithe_hold extracted

tc_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 5.43343 ppm/C
     - lithe_hold extracted

settle:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 1.7465 ms
     - lithe_hold extracted
   * - slow_cold
     - 2.1065 ms
     - lithe_hold extracted
   * - fast_hot
     - 1.4265 ms
     - lithe_hold extracted

tm10_hold_shift:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 1.61 uV
     - lithe_hold extracted
   * - slow_cold
     - 0.84 uV
     - lithe_hold extracted
   * - fast_hot
     - 3.08 uV
     - lithe_hold extracted

pedestal:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70
     - 18.6032 uV
     - lithe_hold extracted
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot temp=70
     - 25.3006 uV
     - lithe_hold extracted

droop_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70 sample 1
     - 18.4102 uV
     - lithe_hold extracted
   * - tt temp=70 sample 2
     - 18.9491 uV
     - lithe_hold extracted
   * - tt temp=70 sample 3
     - 18.7784 uV
     - lithe_hold extracted
   * - tt temp=70 sample 4
     - 18.2693 uV
     - lithe_hold extracted
   * - tt temp=70 sample 5
     - 18.3994 uV
     - lithe_hold extracted
   * - tt temp=70 sample 6
     - 18.7916 uV
     - lithe_hold extracted
   * - tt temp=70 sample 7
     - 18.6976 uV
     - lithe_hold extracted
   * - tt temp=70 sample 8
     - 18.6992 uV
     - lithe_hold extracted
   * - tt temp=70 sample 9
     - 18.9459 uV
     - lithe_hold extracted
   * - tt temp=70 sample 10
     - 18.8125 uV
     - lithe_hold extracted

function_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 0.7651 mV
     - lithe_hold extracted
   * - tt sample 2
     - 0.1907 mV
     - lithe_hold extracted
   * - tt sample 3
     - 0.8632 mV
     - lithe_hold extracted
   * - tt sample 4
     - 0.3001 mV
     - lithe_hold extracted
   * - tt sample 5
     - 0.1519 mV
     - lithe_hold extracted
   * - slow_cold sample 1
     - 0.4296 mV
     - lithe_hold extracted
   * - slow_cold sample 2
     - 1.1518 mV
     - lithe_hold extracted
   * - slow_cold sample 3
     - 0.3841 mV
     - lithe_hold extracted
   * - slow_cold sample 4
     - 1.2001 mV
     - lithe_hold extracted
   * - slow_cold sample 5
     - 0.8843 mV
     - lithe_hold extracted
   * - fast_hot sample 1
     - 1.3385 mV
     - lithe_hold extracted
   * - fast_hot sample 2
     - 1.678 mV
     - lithe_hold extracted
   * - fast_hot sample 3
     - 0.9809 mV
     - lithe_hold extracted
   * - fast_hot sample 4
     - 0.5877 mV
     - lithe_hold extracted
   * - fast_hot sample 5
     - 0.7528 mV
     - lithe_hold extracted

refresh_step_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 0.011 mV
     - lithe_hold extracted
   * - tt sample 2
     - 0.0109 mV
     - lithe_hold extracted
   * - tt sample 3
     - 0.0108 mV
     - lithe_hold extracted
   * - tt sample 4
     - 0.0108 mV
     - lithe_hold extracted
   * - tt sample 5
     - 0.0108 mV
     - lithe_hold extracted
   * - slow_cold sample 1
     - 0.0063 mV
     - lithe_hold extracted
   * - slow_cold sample 2
     - 0.0068 mV
     - lithe_hold extracted
   * - slow_cold sample 3
     - 0.0059 mV
     - lithe_hold extracted
   * - slow_cold sample 4
     - 0.0065 mV
     - lithe_hold extracted
   * - slow_cold sample 5
     - 0.006 mV
     - lithe_hold extracted
   * - fast_hot sample 1
     - 0.023 mV
     - lithe_hold extracted
   * - fast_hot sample 2
     - 0.0229 mV
     - lithe_hold extracted
   * - fast_hot sample 3
     - 0.0229 mV
     - lithe_hold extracted
   * - fast_hot sample 4
     - 0.0225 mV
     - lithe_hold extracted
   * - fast_hot sample 5
     - 0.0226 mV
     - lithe_hold extracted


Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges (``signoff sim sweeps/crossings.toml``): slow_cold, fast and hot at
2.7 V (fast_hot_low), slow MOS with fast passives (ss_bcs) and fast MOS with slow passives
(ff_wcs), the skewed MOS corners at 3.6 V with the logic rail at 1.08 V (sf_wide, fs_wide),
and the level shifters' hardest case, sf and ss MOS at 3.6 V and 0 C with the logic rail at
1.08 V (sf_cold_wide, ss_cold_wide). The whole and tm10 benches run at fast_hot_low and
ff_wcs. sweeps/crossings.toml defines these corners and the level shifters' own rows, which
the seqtest bench measures with 100 fF on every output.

signoff sim's corner list takes the place of each row's own corners, so the rows that the
specification sets at tt alone (function_typ, supply_current, tc_stretch) are judged here at
the crossings as well, against a limit that the specification does not set there.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Droop of the held node over a 32 ms hold with the pedestal, 70 C, extracted hold core
     - at most 500
     - 21.399 uV
     - sf_wide temp=70
     - met on the schematic
   * - Droop of the held node over a 32 ms hold, stretch
     - at most 150
     - 21.399 uV
     - sf_wide temp=70
     - met on the schematic (stretch)
   * - Box-method TC of VOUT over 0 to 70 C after one trim at 27 C
     - at most 100
     - 8.0209 ppm/C
     - ff_wcs
     - met on the schematic
   * - Box-method TC after one trim at 27 C, every mismatch sample
     - at most 100
     - 13.955 ppm/C
     - fast_hot_low sample 4
     - met on the schematic
   * - Box-method TC at typical, stretch
     - at most 40
     - 8.0209 ppm/C
     - ff_wcs
     - met on the schematic (stretch)
   * - Output buffer phase margin with 20 to 200 pF load
     - at least 55
     - 62.822 deg
     - ss_bcs cload=200p
     - met on the schematic
   * - Bandgap amplifier loop phase margin
     - at least 55
     - 62.529 deg
     - fast_hot_low
     - met on the schematic
   * - Guard follower phase margin at its heaviest load
     - at least 55
     - 90.223 deg
     - sf_cold_wide
     - met on the schematic
   * - From the bandgap enable, VBG within 0.5 mV of its final value
     - at most 1
     - 0.070911 ms
     - slow_cold
     - met on the schematic
   * - From enable, the always-on bias within 2 % of its final current
     - at most 1
     - 0.0023483 ms
     - slow_cold
     - met on the schematic
   * - Pedestal: worst deviation of HOLD over the 2 ms after S2 opens, 70 C, extracted hold core
     - at most 50
     - 21.399 uV
     - sf_wide temp=70
     - met on the schematic
   * - Droop over a 32 ms hold at 70 C, every mismatch sample, extracted hold core
     - at most 500
     - 21.752 uV
     - sf_wide temp=70 sample 9
     - met on the schematic
   * - S1 and G closed together at the level shifters' outputs
     - at most 0
     - 0
     - slow_cold
     - met on the schematic
   * - Refresh period at the level shifters' outputs
     - at least 32.99, at most 33.01
     - 33 ms
     - slow_cold
     - met on the schematic
   * - Level shifters' outputs above VDD, largest, 100 fF on every output
     - at most 100
     - 7.6103 mV
     - ss_cold_wide
     - met on the schematic
   * - Level shifters' outputs below VSS, largest, 100 fF on every output
     - at most 100
     - 12.288 mV
     - ff_wcs
     - met on the schematic
   * - Level shifters' slowest edge, from the logic line at VDDL/2 to the output at VDD/2
     - at most 1000
     - 5.7198 ns
     - fast_hot_low
     - met on the schematic
   * - Output error from 1.200 V through two refresh cycles, after trim, typical
     - at most 3
     - 1.6118 mV
     - ff_wcs
     - met on the schematic
   * - Output error from 1.200 V through two refresh cycles, after trim at 27 C
     - at most 12
     - 1.6118 mV
     - ff_wcs
     - met on the schematic
   * - Average supply current from the cell, whole circuit
     - at most 4.5
     - 3.6091 uA
     - fast_hot_low
     - met on the schematic
   * - Output step at each refresh, peak, whole circuit
     - at most 2
     - 0.0179 mV
     - ff_wcs
     - met on the schematic
   * - HOLD shift from a TM=10 entry mid-hold, from TM=01 and in cycles 0 to 2 of a refresh, ATEST preset to 0 V
     - at most 100
     - 1.83 uV
     - ff_wcs
     - met on the schematic

droop:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70
     - 20.8595 uV
     - lithe_hold extracted
   * - ss_bcs temp=70
     - 18.2809 uV
     - lithe_hold extracted
   * - ff_wcs temp=70
     - 20.1567 uV
     - lithe_hold extracted
   * - sf_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - fs_wide temp=70
     - 19.7464 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70
     - 17.7474 uV
     - lithe_hold extracted

droop_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70
     - 20.8595 uV
     - lithe_hold extracted
   * - ss_bcs temp=70
     - 18.2809 uV
     - lithe_hold extracted
   * - ff_wcs temp=70
     - 20.1567 uV
     - lithe_hold extracted
   * - sf_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - fs_wide temp=70
     - 19.7464 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70
     - 17.7474 uV
     - lithe_hold extracted

tc:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 7.76987 ppm/C
     - lithe_hold extracted
   * - fast_hot_low
     - 3.75175 ppm/C
     - lithe_hold extracted
   * - ss_bcs
     - 3.9292 ppm/C
     - lithe_hold extracted
   * - ff_wcs
     - 8.02091 ppm/C
     - lithe_hold extracted
   * - sf_wide
     - 5.6031 ppm/C
     - lithe_hold extracted
   * - fs_wide
     - 5.70548 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide
     - 5.6031 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide
     - 7.98258 ppm/C
     - lithe_hold extracted

tc_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold sample 1
     - 8.72501 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 2
     - 7.69595 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 3
     - 8.14043 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 4
     - 12.717 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 5
     - 7.67736 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 6
     - 6.47951 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 7
     - 7.12895 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 8
     - 3.98532 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 9
     - 8.08117 ppm/C
     - lithe_hold extracted
   * - slow_cold sample 10
     - 6.54787 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 1
     - 7.74241 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 2
     - 7.61748 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 3
     - 7.69094 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 4
     - 13.9551 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 5
     - 7.60613 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 6
     - 6.44183 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 7
     - 7.33263 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 8
     - 6.64729 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 9
     - 8.64834 ppm/C
     - lithe_hold extracted
   * - fast_hot_low sample 10
     - 7.03067 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 1
     - 7.5117 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 2
     - 7.50678 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 3
     - 7.50657 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 4
     - 13.7568 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 5
     - 7.36658 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 6
     - 6.19038 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 7
     - 7.52643 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 8
     - 6.86806 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 9
     - 8.44861 ppm/C
     - lithe_hold extracted
   * - ss_bcs sample 10
     - 6.9726 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 1
     - 9.02431 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 2
     - 7.96496 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 3
     - 8.25137 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 4
     - 13.3441 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 5
     - 7.95816 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 6
     - 6.77205 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 7
     - 6.72351 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 8
     - 4.07262 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 9
     - 8.39422 ppm/C
     - lithe_hold extracted
   * - ff_wcs sample 10
     - 6.85995 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 1
     - 12.5297 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 2
     - 10.0836 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 3
     - 5.62557 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 4
     - 10.6332 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 5
     - 11.3089 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 6
     - 5.09787 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 7
     - 4.89322 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 8
     - 5.21644 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 9
     - 6.16258 ppm/C
     - lithe_hold extracted
   * - sf_wide sample 10
     - 9.57402 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 1
     - 12.581 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 2
     - 10.1884 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 3
     - 5.71044 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 4
     - 10.6847 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 5
     - 11.3795 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 6
     - 5.12101 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 7
     - 4.78115 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 8
     - 5.16505 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 9
     - 6.22083 ppm/C
     - lithe_hold extracted
   * - fs_wide sample 10
     - 9.66037 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 1
     - 12.5297 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 2
     - 10.0836 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 3
     - 5.62557 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 4
     - 10.6332 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 5
     - 11.3089 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 6
     - 5.09787 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 7
     - 4.89322 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 8
     - 5.21644 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 9
     - 6.16258 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide sample 10
     - 9.57402 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 1
     - 9.00684 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 2
     - 7.94501 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 3
     - 8.25834 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 4
     - 13.2217 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 5
     - 7.93976 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 6
     - 6.72806 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 7
     - 6.82616 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 8
     - 4.07134 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 9
     - 8.31018 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide sample 10
     - 6.85323 ppm/C
     - lithe_hold extracted

tc_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 7.76987 ppm/C
     - lithe_hold extracted
   * - fast_hot_low
     - 3.75175 ppm/C
     - lithe_hold extracted
   * - ss_bcs
     - 3.9292 ppm/C
     - lithe_hold extracted
   * - ff_wcs
     - 8.02091 ppm/C
     - lithe_hold extracted
   * - sf_wide
     - 5.6031 ppm/C
     - lithe_hold extracted
   * - fs_wide
     - 5.70548 ppm/C
     - lithe_hold extracted
   * - sf_cold_wide
     - 5.6031 ppm/C
     - lithe_hold extracted
   * - ss_cold_wide
     - 7.98258 ppm/C
     - lithe_hold extracted

phase_margin:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold cload=20p
     - 109.311 deg
     - schematic
   * - slow_cold cload=63p
     - 95.801 deg
     - schematic
   * - slow_cold cload=200p
     - 69.8389 deg
     - schematic
   * - fast_hot_low cload=20p
     - 105.618 deg
     - schematic
   * - fast_hot_low cload=63p
     - 90.2488 deg
     - schematic
   * - fast_hot_low cload=200p
     - 63.703 deg
     - schematic
   * - ss_bcs cload=20p
     - 104.895 deg
     - schematic
   * - ss_bcs cload=63p
     - 89.3725 deg
     - schematic
   * - ss_bcs cload=200p
     - 62.8223 deg
     - schematic
   * - ff_wcs cload=20p
     - 110.66 deg
     - schematic
   * - ff_wcs cload=63p
     - 97.1533 deg
     - schematic
   * - ff_wcs cload=200p
     - 71.0949 deg
     - schematic
   * - sf_wide cload=20p
     - 108.366 deg
     - schematic
   * - sf_wide cload=63p
     - 93.6157 deg
     - schematic
   * - sf_wide cload=200p
     - 67.0518 deg
     - schematic
   * - fs_wide cload=20p
     - 108.159 deg
     - schematic
   * - fs_wide cload=63p
     - 93.8876 deg
     - schematic
   * - fs_wide cload=200p
     - 67.5973 deg
     - schematic
   * - sf_cold_wide cload=20p
     - 108.342 deg
     - schematic
   * - sf_cold_wide cload=63p
     - 93.425 deg
     - schematic
   * - sf_cold_wide cload=200p
     - 66.7856 deg
     - schematic
   * - ss_cold_wide cload=20p
     - 109.836 deg
     - schematic
   * - ss_cold_wide cload=63p
     - 96.2288 deg
     - schematic
   * - ss_cold_wide cload=200p
     - 70.1614 deg
     - schematic

bandgap_pm:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 69.0383 deg
     - lithe_hold extracted
   * - fast_hot_low
     - 62.5286 deg
     - lithe_hold extracted
   * - ss_bcs
     - 62.9759 deg
     - lithe_hold extracted
   * - ff_wcs
     - 69.0216 deg
     - lithe_hold extracted
   * - sf_wide
     - 65.8181 deg
     - lithe_hold extracted
   * - fs_wide
     - 66.282 deg
     - lithe_hold extracted
   * - sf_cold_wide
     - 65.5039 deg
     - lithe_hold extracted
   * - ss_cold_wide
     - 69.0171 deg
     - lithe_hold extracted

guard_pm:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 90.2919 deg
     - lithe_hold extracted
   * - fast_hot_low
     - 90.2986 deg
     - lithe_hold extracted
   * - ss_bcs
     - 90.2978 deg
     - lithe_hold extracted
   * - ff_wcs
     - 90.2464 deg
     - lithe_hold extracted
   * - sf_wide
     - 90.2347 deg
     - lithe_hold extracted
   * - fs_wide
     - 90.2293 deg
     - lithe_hold extracted
   * - sf_cold_wide
     - 90.2233 deg
     - lithe_hold extracted
   * - ss_cold_wide
     - 90.2317 deg
     - lithe_hold extracted

bandgap_start:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 0.0709108 ms
     - schematic
   * - fast_hot_low
     - 0.0469932 ms
     - schematic
   * - ss_bcs
     - 0.05862 ms
     - schematic
   * - ff_wcs
     - 0.0454919 ms
     - schematic
   * - sf_wide
     - 0.05756 ms
     - schematic
   * - fs_wide
     - 0.0565861 ms
     - schematic
   * - sf_cold_wide
     - 0.0600464 ms
     - schematic
   * - ss_cold_wide
     - 0.0683519 ms
     - schematic

bias_start:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 0.00234832 ms
     - schematic
   * - fast_hot_low
     - 0.00207662 ms
     - schematic
   * - ss_bcs
     - 0.0018562 ms
     - schematic
   * - ff_wcs
     - 0.002334 ms
     - schematic
   * - sf_wide
     - 0.00225187 ms
     - schematic
   * - fs_wide
     - 0.00225712 ms
     - schematic
   * - sf_cold_wide
     - 0.00202395 ms
     - schematic
   * - ss_cold_wide
     - 0.00217457 ms
     - schematic

pedestal:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 14.5885 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70
     - 20.8595 uV
     - lithe_hold extracted
   * - ss_bcs temp=70
     - 18.2809 uV
     - lithe_hold extracted
   * - ff_wcs temp=70
     - 20.1567 uV
     - lithe_hold extracted
   * - sf_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - fs_wide temp=70
     - 19.7464 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70
     - 21.3989 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70
     - 17.7474 uV
     - lithe_hold extracted

droop_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70 sample 1
     - 14.4214 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 2
     - 14.8747 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 3
     - 14.7552 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 4
     - 14.3349 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 5
     - 14.4336 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 6
     - 14.7503 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 7
     - 14.6623 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 8
     - 14.6743 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 9
     - 14.8816 uV
     - lithe_hold extracted
   * - slow_cold temp=70 sample 10
     - 14.7611 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 1
     - 20.6416 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 2
     - 21.2647 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 3
     - 21.066 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 4
     - 20.4609 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 5
     - 20.6183 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 6
     - 21.0793 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 7
     - 20.9741 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 8
     - 20.9695 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 9
     - 21.2627 uV
     - lithe_hold extracted
   * - fast_hot_low temp=70 sample 10
     - 21.1116 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 1
     - 18.0756 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 2
     - 18.6364 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 3
     - 18.4817 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 4
     - 17.9656 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 5
     - 18.0909 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 6
     - 18.4779 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 7
     - 18.3756 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 8
     - 18.3847 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 9
     - 18.6369 uV
     - lithe_hold extracted
   * - ss_bcs temp=70 sample 10
     - 18.4979 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 1
     - 19.9821 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 2
     - 20.4794 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 3
     - 20.3443 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 4
     - 19.822 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 5
     - 19.9628 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 6
     - 20.3229 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 7
     - 20.2937 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 8
     - 20.2063 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 9
     - 20.4445 uV
     - lithe_hold extracted
   * - ff_wcs temp=70 sample 10
     - 20.3779 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 1
     - 21.2454 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 2
     - 21.7472 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 3
     - 21.4936 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 4
     - 20.9944 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 5
     - 21.1104 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 6
     - 21.6087 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 7
     - 21.5065 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 8
     - 21.5445 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 9
     - 21.7518 uV
     - lithe_hold extracted
   * - sf_wide temp=70 sample 10
     - 21.6242 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 1
     - 19.6153 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 2
     - 20.0481 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 3
     - 19.7914 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 4
     - 19.3868 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 5
     - 19.4718 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 6
     - 19.9681 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 7
     - 19.8509 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 8
     - 19.914 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 9
     - 20.056 uV
     - lithe_hold extracted
   * - fs_wide temp=70 sample 10
     - 19.9459 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 1
     - 21.2454 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 2
     - 21.7472 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 3
     - 21.4936 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 4
     - 20.9944 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 5
     - 21.1104 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 6
     - 21.6087 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 7
     - 21.5065 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 8
     - 21.5445 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 9
     - 21.7518 uV
     - lithe_hold extracted
   * - sf_cold_wide temp=70 sample 10
     - 21.6242 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 1
     - 17.6049 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 2
     - 18.0358 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 3
     - 17.8472 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 4
     - 17.436 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 5
     - 17.5331 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 6
     - 17.9189 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 7
     - 17.8299 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 8
     - 17.8608 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 9
     - 18.0344 uV
     - lithe_hold extracted
   * - ss_cold_wide temp=70 sample 10
     - 17.9297 uV
     - lithe_hold extracted

crossing_s1_g_overlap:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 0.0
     - schematic
   * - fast_hot_low
     - 0.0
     - schematic
   * - ss_bcs
     - 0.0
     - schematic
   * - ff_wcs
     - 0.0
     - schematic
   * - sf_wide
     - 0.0
     - schematic
   * - fs_wide
     - 0.0
     - schematic
   * - sf_cold_wide
     - 0.0
     - schematic
   * - ss_cold_wide
     - 0.0
     - schematic

crossing_refresh_period:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 33.0 ms
     - schematic
   * - fast_hot_low
     - 33.0 ms
     - schematic
   * - ss_bcs
     - 33.0 ms
     - schematic
   * - ff_wcs
     - 33.0 ms
     - schematic
   * - sf_wide
     - 33.0 ms
     - schematic
   * - fs_wide
     - 33.0 ms
     - schematic
   * - sf_cold_wide
     - 33.0 ms
     - schematic
   * - ss_cold_wide
     - 33.0 ms
     - schematic

crossing_ls_over_vdd:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 4.92139 mV
     - schematic
   * - fast_hot_low
     - 3.6489 mV
     - schematic
   * - ss_bcs
     - 4.92139 mV
     - schematic
   * - ff_wcs
     - 5.18951 mV
     - schematic
   * - sf_wide
     - 5.8396 mV
     - schematic
   * - fs_wide
     - 5.76868 mV
     - schematic
   * - sf_cold_wide
     - 6.09613 mV
     - schematic
   * - ss_cold_wide
     - 7.61034 mV
     - schematic

crossing_ls_under_vss:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 9.43642 mV
     - schematic
   * - fast_hot_low
     - 10.5057 mV
     - schematic
   * - ss_bcs
     - 9.43642 mV
     - schematic
   * - ff_wcs
     - 12.2879 mV
     - schematic
   * - sf_wide
     - 8.68001 mV
     - schematic
   * - fs_wide
     - 10.1676 mV
     - schematic
   * - sf_cold_wide
     - 8.78101 mV
     - schematic
   * - ss_cold_wide
     - 8.43357 mV
     - schematic

crossing_ls_delay:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 5.35043 ns
     - schematic
   * - fast_hot_low
     - 5.71984 ns
     - schematic
   * - ss_bcs
     - 5.35043 ns
     - schematic
   * - ff_wcs
     - 3.92971 ns
     - schematic
   * - sf_wide
     - 5.54146 ns
     - schematic
   * - fs_wide
     - 2.6732 ns
     - schematic
   * - sf_cold_wide
     - 5.20651 ns
     - schematic
   * - ss_cold_wide
     - 4.22032 ns
     - schematic

function_typ:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - fast_hot_low
     - 0.7309 mV
     - lithe_hold extracted
   * - ff_wcs
     - 1.6118 mV
     - lithe_hold extracted

function:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - fast_hot_low
     - 0.7309 mV
     - lithe_hold extracted
   * - ff_wcs
     - 1.6118 mV
     - lithe_hold extracted

supply_current:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - fast_hot_low
     - 3.6091 uA
     - lithe_hold extracted
   * - ff_wcs
     - 2.9861 uA
     - lithe_hold extracted

refresh_step:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - fast_hot_low
     - 0.0072 mV
     - lithe_hold extracted
   * - ff_wcs
     - 0.0179 mV
     - lithe_hold extracted

tm10_hold_shift:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - fast_hot_low
     - 1.81 uV
     - lithe_hold extracted
   * - ff_wcs
     - 1.83 uV
     - lithe_hold extracted
