Corners and crossings
=====================

This page is written by sweeps/corners_doc.py from the spec tables that signoff leaves in
build/corners (``make corners``) and build/crossings (``make crossings``). Every figure is
from a simulation of the schematic blocks with the hold core extracted from its drawn layout,
unless its row says otherwise. A run that gave no figure is listed with signoff's reason.
Regenerate with the make target, never by hand.

Corners and mismatch
--------------------

Not run yet.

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
     - 9.9765 uV
     - fs_wide temp=70
     - met on the schematic
   * - Droop of the held node over a 32 ms hold, stretch
     - at most 150
     - 9.9765 uV
     - fs_wide temp=70
     - met on the schematic (stretch)
   * - Output buffer phase margin with 20 to 200 pF load
     - at least 55
     - 63.635 deg
     - ss_bcs cload=200p
     - met on the schematic
   * - Guard follower phase margin at its heaviest load
     - at least 55
     - 90.135 deg
     - fs_wide
     - met on the schematic
   * - From enable, the always-on bias within 2 % of its final current
     - at most 1
     - 0.0024792 ms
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
     - 1.32587 uV
     - schematic
   * - fast_hot_low temp=70
     - 2.6327 uV
     - schematic
   * - ss_bcs temp=70
     - 1.60915 uV
     - schematic
   * - ff_wcs temp=70
     - 7.78862 uV
     - schematic
   * - sf_wide temp=70
     - 6.3099 uV
     - schematic
   * - fs_wide temp=70
     - 9.97653 uV
     - schematic

droop_stretch:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold temp=70
     - 1.32587 uV
     - schematic
   * - fast_hot_low temp=70
     - 2.6327 uV
     - schematic
   * - ss_bcs temp=70
     - 1.60915 uV
     - schematic
   * - ff_wcs temp=70
     - 7.78862 uV
     - schematic
   * - sf_wide temp=70
     - 6.3099 uV
     - schematic
   * - fs_wide temp=70
     - 9.97653 uV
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

guard_pm:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Where
     - Figure
     - Netlist
   * - slow_cold
     - 90.2208 deg
     - schematic
   * - fast_hot_low
     - 90.2209 deg
     - schematic
   * - ss_bcs
     - 90.2298 deg
     - schematic
   * - ff_wcs
     - 90.1454 deg
     - schematic
   * - sf_wide
     - 90.1406 deg
     - schematic
   * - fs_wide
     - 90.1347 deg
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

