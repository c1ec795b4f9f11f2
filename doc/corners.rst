Corners and crossings
=====================

This page is written by sweeps/corners_doc.py from the spec tables that signoff leaves in
build/corners (``make corners``) and build/crossings (``make crossings``). Every figure is
from a simulation of the schematic blocks with the hold core extracted from its drawn layout,
unless its row says otherwise. A run that gave no figure is listed with signoff's reason.
Regenerate with the make target, never by hand.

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
     - 0.0581 mV
     - tt
     - met on the schematic
   * - Output error from 1.200 V through two refresh cycles, after trim at 27 C
     - at most 12
     - 1.0431 mV
     - slow_cold
     - met on the schematic
   * - Average supply current from the cell, whole circuit
     - at most 4.5
     - 2.9889 uA
     - tt
     - met on the schematic
   * - Output step at each refresh, peak, whole circuit
     - at most 2
     - 0.0236 mV
     - fast_hot
     - met on the schematic
   * - Droop of the held node over a 32 ms hold with the pedestal, 70 C, extracted hold core
     - at most 500
     - 7.0776 uV
     - slow_cold temp=70
     - met on the schematic
   * - Droop of the held node over a 32 ms hold, stretch
     - at most 150
     - 7.0776 uV
     - slow_cold temp=70
     - met on the schematic (stretch)
   * - Box-method TC of VOUT over 0 to 70 C after one trim at 27 C
     - at most 100
     - 7.769 ppm/C
     - slow_cold
     - met on the schematic
   * - Box-method TC after one trim at 27 C, every mismatch sample
     - at most 100
     - 9.9072 ppm/C
     - tt sample 2
     - met on the schematic
   * - Box-method TC at typical, stretch
     - at most 40
     - 5.4414 ppm/C
     - tt
     - met on the schematic (stretch)
   * - From enable, VOUT within 1 mV of its final value
     - at most 5
     - 2.0865 ms
     - slow_cold
     - met on the schematic
   * - HOLD shift from a TM=10 entry mid-hold, from TM=01 and in cycles 0 to 2 of a refresh, ATEST preset to 0 V
     - at most 100
     - 6.06 uV
     - fast_hot
     - met on the schematic
   * - Output error from 1.200 V after trim at 27 C, every mismatch sample of the whole circuit
     - at most 12
     - 2.2051 mV
     - fast_hot sample 3
     - met on the schematic
   * - Output step at each refresh, every mismatch sample of the whole circuit
     - at most 2
     - 0.0316 mV
     - slow_cold sample 5
     - met on the schematic

function_typ:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0581 mV
     - schematic

function:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0581 mV
     - schematic
   * - slow_cold
     - 1.0431 mV
     - schematic
   * - fast_hot
     - 0.6272 mV
     - schematic

supply_current:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 2.9889 uA
     - schematic

refresh_step:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 0.0112 mV
     - schematic
   * - slow_cold
     - 0.013 mV
     - schematic
   * - fast_hot
     - 0.0236 mV
     - schematic

droop:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70
     - 5.71247 uV
     - schematic
   * - slow_cold temp=70
     - 7.07759 uV
     - schematic
   * - fast_hot temp=70
     - 0.324164 uV
     - schematic

droop_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt temp=70
     - 5.71247 uV
     - schematic
   * - slow_cold temp=70
     - 7.07759 uV
     - schematic
   * - fast_hot temp=70
     - 0.324164 uV
     - schematic

tc:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 5.44142 ppm/C
     - schematic
   * - slow_cold
     - 7.76898 ppm/C
     - schematic
   * - fast_hot
     - 3.52938 ppm/C
     - schematic

tc_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 5.34036 ppm/C
     - schematic
   * - tt sample 2
     - 9.90725 ppm/C
     - schematic
   * - tt sample 3
     - 5.26504 ppm/C
     - schematic
   * - tt sample 4
     - 4.40506 ppm/C
     - schematic
   * - tt sample 5
     - 4.87545 ppm/C
     - schematic
   * - tt sample 6
     - 5.95149 ppm/C
     - schematic
   * - tt sample 7
     - 5.45028 ppm/C
     - schematic
   * - tt sample 8
     - 6.32023 ppm/C
     - schematic
   * - tt sample 9
     - 9.31953 ppm/C
     - schematic
   * - tt sample 10
     - 5.40829 ppm/C
     - schematic

tc_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 5.44142 ppm/C
     - schematic

settle:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 1.7365 ms
     - schematic
   * - slow_cold
     - 2.0865 ms
     - schematic
   * - fast_hot
     - 1.4165 ms
     - schematic

tm10_hold_shift:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt
     - 3.43 uV
     - schematic
   * - slow_cold
     - 2.63 uV
     - schematic
   * - fast_hot
     - 6.06 uV
     - schematic

function_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 0.4124 mV
     - schematic
   * - tt sample 2
     - 0.7981 mV
     - schematic
   * - tt sample 3
     - 0.6058 mV
     - schematic
   * - tt sample 4
     - 0.4465 mV
     - schematic
   * - tt sample 5
     - 0.8991 mV
     - schematic
   * - slow_cold sample 1
     - 0.3301 mV
     - schematic
   * - slow_cold sample 2
     - 0.8258 mV
     - schematic
   * - slow_cold sample 3
     - 0.2022 mV
     - schematic
   * - slow_cold sample 4
     - 1.1731 mV
     - schematic
   * - slow_cold sample 5
     - 0.1976 mV
     - schematic
   * - fast_hot sample 1
     - 1.5532 mV
     - schematic
   * - fast_hot sample 2
     - 0.9661 mV
     - schematic
   * - fast_hot sample 3
     - 2.2051 mV
     - schematic
   * - fast_hot sample 4
     - 0.038 mV
     - schematic
   * - fast_hot sample 5
     - 0.1579 mV
     - schematic

refresh_step_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - tt sample 1
     - 0.0115 mV
     - schematic
   * - tt sample 2
     - 0.0105 mV
     - schematic
   * - tt sample 3
     - 0.012 mV
     - schematic
   * - tt sample 4
     - 0.0147 mV
     - schematic
   * - tt sample 5
     - 0.0209 mV
     - schematic
   * - slow_cold sample 1
     - 0.0061 mV
     - schematic
   * - slow_cold sample 2
     - 0.01 mV
     - schematic
   * - slow_cold sample 3
     - 0.0169 mV
     - schematic
   * - slow_cold sample 4
     - 0.0065 mV
     - schematic
   * - slow_cold sample 5
     - 0.0316 mV
     - schematic
   * - fast_hot sample 1
     - 0.0233 mV
     - schematic
   * - fast_hot sample 2
     - 0.0226 mV
     - schematic
   * - fast_hot sample 3
     - 0.0251 mV
     - schematic
   * - fast_hot sample 4
     - 0.0239 mV
     - schematic
   * - fast_hot sample 5
     - 0.0244 mV
     - schematic

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges (``signoff sim sweeps/crossings.toml``): slow_cold, fast and hot at
2.7 V (fast_hot_low), slow MOS with fast passives (ss_bcs) and fast MOS with slow passives
(ff_wcs), and the skewed MOS corners at 3.6 V with the logic rail at 1.08 V (sf_wide,
fs_wide). sweeps/crossings.toml defines these corners.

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
     - 8.5754 uV
     - ss_bcs temp=70
     - met on the schematic
   * - Droop of the held node over a 32 ms hold, stretch
     - at most 150
     - 8.5754 uV
     - ss_bcs temp=70
     - met on the schematic (stretch)
   * - Box-method TC of VOUT over 0 to 70 C after one trim at 27 C
     - at most 100
     - 8.0294 ppm/C
     - ff_wcs
     - met on the schematic
   * - Box-method TC after one trim at 27 C, every mismatch sample
     - at most 100
     - 12.554 ppm/C
     - ff_wcs sample 2
     - met on the schematic
   * - Box-method TC at typical, stretch
     - at most 40
     - 8.0294 ppm/C
     - ff_wcs
     - met on the schematic (stretch)
   * - Output buffer phase margin with 20 to 200 pF load
     - at least 55
     - 63.635 deg
     - ss_bcs cload=200p
     - met on the schematic
   * - Bandgap amplifier loop phase margin
     - at least 55
     - 62.529 deg
     - fast_hot_low
     - met on the schematic
   * - Guard follower phase margin at its heaviest load
     - at least 55
     - 90.139 deg
     - fs_wide
     - met on the schematic
   * - From the bandgap enable, VBG within 0.5 mV of its final value
     - at most 1
     - 0.069413 ms
     - slow_cold
     - met on the schematic
   * - From enable, the always-on bias within 2 % of its final current
     - at most 1
     - 0.0024792 ms
     - slow_cold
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

droop:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 7.07759 uV
     - schematic
   * - fast_hot_low temp=70
     - 8.47232 uV
     - schematic
   * - ss_bcs temp=70
     - 8.57537 uV
     - schematic
   * - ff_wcs temp=70
     - 0.358787 uV
     - schematic
   * - sf_wide temp=70
     - 2.90527 uV
     - schematic
   * - fs_wide temp=70
     - 0.170255 uV
     - schematic

droop_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 7.07759 uV
     - schematic
   * - fast_hot_low temp=70
     - 8.47232 uV
     - schematic
   * - ss_bcs temp=70
     - 8.57537 uV
     - schematic
   * - ff_wcs temp=70
     - 0.358787 uV
     - schematic
   * - sf_wide temp=70
     - 2.90527 uV
     - schematic
   * - fs_wide temp=70
     - 0.170255 uV
     - schematic

tc:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 7.76898 ppm/C
     - schematic
   * - fast_hot_low
     - 3.75135 ppm/C
     - schematic
   * - ss_bcs
     - 3.92346 ppm/C
     - schematic
   * - ff_wcs
     - 8.02943 ppm/C
     - schematic
   * - sf_wide
     - 5.60216 ppm/C
     - schematic
   * - fs_wide
     - 5.70421 ppm/C
     - schematic

tc_mismatch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold sample 1
     - 6.88963 ppm/C
     - schematic
   * - slow_cold sample 2
     - 11.9589 ppm/C
     - schematic
   * - slow_cold sample 3
     - 4.20897 ppm/C
     - schematic
   * - slow_cold sample 4
     - 5.79863 ppm/C
     - schematic
   * - slow_cold sample 5
     - 4.84524 ppm/C
     - schematic
   * - slow_cold sample 6
     - 7.91235 ppm/C
     - schematic
   * - slow_cold sample 7
     - 5.01136 ppm/C
     - schematic
   * - slow_cold sample 8
     - 7.47095 ppm/C
     - schematic
   * - slow_cold sample 9
     - 10.6915 ppm/C
     - schematic
   * - slow_cold sample 10
     - 4.59398 ppm/C
     - schematic
   * - fast_hot_low sample 1
     - 7.15175 ppm/C
     - schematic
   * - fast_hot_low sample 2
     - 7.07964 ppm/C
     - schematic
   * - fast_hot_low sample 3
     - 4.52752 ppm/C
     - schematic
   * - fast_hot_low sample 4
     - 5.43036 ppm/C
     - schematic
   * - fast_hot_low sample 5
     - 4.29099 ppm/C
     - schematic
   * - fast_hot_low sample 6
     - 8.02038 ppm/C
     - schematic
   * - fast_hot_low sample 7
     - 4.09748 ppm/C
     - schematic
   * - fast_hot_low sample 8
     - 8.98616 ppm/C
     - schematic
   * - fast_hot_low sample 9
     - 6.44653 ppm/C
     - schematic
   * - fast_hot_low sample 10
     - 4.08804 ppm/C
     - schematic
   * - ss_bcs sample 1
     - 6.91526 ppm/C
     - schematic
   * - ss_bcs sample 2
     - 6.92238 ppm/C
     - schematic
   * - ss_bcs sample 3
     - 4.42696 ppm/C
     - schematic
   * - ss_bcs sample 4
     - 5.66463 ppm/C
     - schematic
   * - ss_bcs sample 5
     - 4.43564 ppm/C
     - schematic
   * - ss_bcs sample 6
     - 7.88017 ppm/C
     - schematic
   * - ss_bcs sample 7
     - 4.25582 ppm/C
     - schematic
   * - ss_bcs sample 8
     - 8.82724 ppm/C
     - schematic
   * - ss_bcs sample 9
     - 6.26354 ppm/C
     - schematic
   * - ss_bcs sample 10
     - 4.24881 ppm/C
     - schematic
   * - ff_wcs sample 1
     - 7.10969 ppm/C
     - schematic
   * - ff_wcs sample 2
     - 12.5539 ppm/C
     - schematic
   * - ff_wcs sample 3
     - 4.45837 ppm/C
     - schematic
   * - ff_wcs sample 4
     - 5.60684 ppm/C
     - schematic
   * - ff_wcs sample 5
     - 4.52176 ppm/C
     - schematic
   * - ff_wcs sample 6
     - 8.32848 ppm/C
     - schematic
   * - ff_wcs sample 7
     - 4.67208 ppm/C
     - schematic
   * - ff_wcs sample 8
     - 7.74919 ppm/C
     - schematic
   * - ff_wcs sample 9
     - 11.3261 ppm/C
     - schematic
   * - ff_wcs sample 10
     - 4.22894 ppm/C
     - schematic
   * - sf_wide sample 1
     - 5.48251 ppm/C
     - schematic
   * - sf_wide sample 2
     - 10.0266 ppm/C
     - schematic
   * - sf_wide sample 3
     - 5.16454 ppm/C
     - schematic
   * - sf_wide sample 4
     - 4.41019 ppm/C
     - schematic
   * - sf_wide sample 5
     - 4.93095 ppm/C
     - schematic
   * - sf_wide sample 6
     - 6.04127 ppm/C
     - schematic
   * - sf_wide sample 7
     - 5.53647 ppm/C
     - schematic
   * - sf_wide sample 8
     - 6.45011 ppm/C
     - schematic
   * - sf_wide sample 9
     - 9.41505 ppm/C
     - schematic
   * - sf_wide sample 10
     - 5.47403 ppm/C
     - schematic
   * - fs_wide sample 1
     - 5.58505 ppm/C
     - schematic
   * - fs_wide sample 2
     - 10.0546 ppm/C
     - schematic
   * - fs_wide sample 3
     - 5.11391 ppm/C
     - schematic
   * - fs_wide sample 4
     - 4.43537 ppm/C
     - schematic
   * - fs_wide sample 5
     - 4.96218 ppm/C
     - schematic
   * - fs_wide sample 6
     - 6.06229 ppm/C
     - schematic
   * - fs_wide sample 7
     - 5.57979 ppm/C
     - schematic
   * - fs_wide sample 8
     - 6.50281 ppm/C
     - schematic
   * - fs_wide sample 9
     - 9.50505 ppm/C
     - schematic
   * - fs_wide sample 10
     - 5.51954 ppm/C
     - schematic

tc_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 7.76898 ppm/C
     - schematic
   * - fast_hot_low
     - 3.75135 ppm/C
     - schematic
   * - ss_bcs
     - 3.92346 ppm/C
     - schematic
   * - ff_wcs
     - 8.02943 ppm/C
     - schematic
   * - sf_wide
     - 5.60216 ppm/C
     - schematic
   * - fs_wide
     - 5.70421 ppm/C
     - schematic

phase_margin:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold cload=20p
     - 110.774 deg
     - schematic
   * - slow_cold cload=63p
     - 96.9995 deg
     - schematic
   * - slow_cold cload=200p
     - 70.7625 deg
     - schematic
   * - fast_hot_low cload=20p
     - 106.688 deg
     - schematic
   * - fast_hot_low cload=63p
     - 91.1224 deg
     - schematic
   * - fast_hot_low cload=200p
     - 64.3872 deg
     - schematic
   * - ss_bcs cload=20p
     - 106.184 deg
     - schematic
   * - ss_bcs cload=63p
     - 90.4161 deg
     - schematic
   * - ss_bcs cload=200p
     - 63.6354 deg
     - schematic
   * - ff_wcs cload=20p
     - 112.416 deg
     - schematic
   * - ff_wcs cload=63p
     - 98.5802 deg
     - schematic
   * - ff_wcs cload=200p
     - 72.2048 deg
     - schematic
   * - sf_wide cload=20p
     - 110.234 deg
     - schematic
   * - sf_wide cload=63p
     - 95.1086 deg
     - schematic
   * - sf_wide cload=200p
     - 68.215 deg
     - schematic
   * - fs_wide cload=20p
     - 109.966 deg
     - schematic
   * - fs_wide cload=63p
     - 95.3631 deg
     - schematic
   * - fs_wide cload=200p
     - 68.7492 deg
     - schematic

bandgap_pm:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 69.0381 deg
     - schematic
   * - fast_hot_low
     - 62.5285 deg
     - schematic
   * - ss_bcs
     - 62.9758 deg
     - schematic
   * - ff_wcs
     - 69.0215 deg
     - schematic
   * - sf_wide
     - 65.818 deg
     - schematic
   * - fs_wide
     - 66.2819 deg
     - schematic

guard_pm:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 90.2251 deg
     - schematic
   * - fast_hot_low
     - 90.2251 deg
     - schematic
   * - ss_bcs
     - 90.2341 deg
     - schematic
   * - ff_wcs
     - 90.1496 deg
     - schematic
   * - sf_wide
     - 90.1449 deg
     - schematic
   * - fs_wide
     - 90.1391 deg
     - schematic

bandgap_start:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 0.0694133 ms
     - schematic
   * - fast_hot_low
     - 0.0468995 ms
     - schematic
   * - ss_bcs
     - 0.0586509 ms
     - schematic
   * - ff_wcs
     - 0.0456075 ms
     - schematic
   * - sf_wide
     - 0.0575718 ms
     - schematic
   * - fs_wide
     - 0.0566437 ms
     - schematic

bias_start:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 0.00247919 ms
     - schematic
   * - fast_hot_low
     - 0.00199229 ms
     - schematic
   * - ss_bcs
     - 0.0021507 ms
     - schematic
   * - ff_wcs
     - 0.00223709 ms
     - schematic
   * - sf_wide
     - 0.00209583 ms
     - schematic
   * - fs_wide
     - 0.00214365 ms
     - schematic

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

