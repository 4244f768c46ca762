Crossings
=========

The five sign-off corners pair slow transistors with high passives at the
lowest input and fast transistors with low passives at the highest. The ten
crossings below take the combinations that the specification's ranges allow
and those corners leave out. They are defined in ``crossings/wacrail.toml``,
which includes the sign-off configuration and adds only corners, and are run
outside CI by::

   make crossings

The target runs the bias, regulate and startup benches and the loop bench at
0.1, 0.3 and 1 mA with 10, 30 and 100 pF once at each crossing, one run folder
each, and prints every row that those benches feed. Together they exercise the
bias and its start-up, the soft-start, both stages, the compensation, the pass
device and the divider.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Input
     - Temperature
   * - sf_cold, sf_hot
     - sf
     - nominal
     - 1.5 V
     - -40 C, 125 C
   * - fs_cold, fs_hot
     - fs
     - nominal
     - 1.5 V
     - -40 C, 125 C
   * - ss_cold_low_rc, ss_hot_low_rc
     - ss
     - low
     - 1.5 V
     - -40 C, 125 C
   * - ff_cold_high_rc, ff_hot_high_rc
     - ff
     - high
     - 1.95 V
     - -40 C, 125 C
   * - ff_cold_low_vin, ff_hot_low_vin
     - ff
     - low
     - 1.5 V
     - -40 C, 125 C

Results
-------

Every row that these benches feed is met at every crossing. The figures
below are the worst over each bench's conditions, from ``make crossings`` on
commit 425b983, on the schematic (no layout was extracted for this run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (V)
     - Phase margin (deg)
     - Inner margin (deg)
     - DC loop gain (dB)
     - Settling (%)
     - Peak (V)
     - Unit source (uA)
     - rs at release (mV)
   * - sf_cold
     - 1.197
     - 71.6
     - 57.1
     - 75.4
     - 0.32
     - 1.197
     - 0.72
     - 12.1
   * - sf_hot
     - 1.198
     - 57.9
     - 65.4
     - 75.4
     - 0.25
     - 1.198
     - 1.12
     - 23.7
   * - fs_cold
     - 1.196
     - 71.6
     - 56.4
     - 76.0
     - 0.35
     - 1.197
     - 0.72
     - 12.9
   * - fs_hot
     - 1.195
     - 59.0
     - 65.0
     - 67.0
     - 0.52
     - 1.196
     - 1.12
     - 25.7
   * - ss_cold_low_rc
     - 1.197
     - 64.2
     - 48.9
     - 78.4
     - 0.26
     - 1.197
     - 0.87
     - 19.5
   * - ss_hot_low_rc
     - 1.198
     - 50.0
     - 58.9
     - 77.4
     - 0.21
     - 1.198
     - 1.36
     - 34.3
   * - ff_cold_high_rc
     - 1.197
     - 75.3
     - 69.9
     - 74.7
     - 0.66
     - 1.197
     - 0.68
     - 7.7
   * - ff_hot_high_rc
     - 1.198
     - 64.4
     - 73.8
     - 70.2
     - 0.68
     - 1.198
     - 1.02
     - 16.9
   * - ff_cold_low_vin
     - 1.197
     - 68.0
     - 64.3
     - 73.5
     - 0.28
     - 1.197
     - 0.84
     - 13.0
   * - ff_hot_low_vin
     - 1.197
     - 54.6
     - 71.8
     - 71.0
     - 0.25
     - 1.198
     - 1.32
     - 27.0

The outer margin is least at 0.1 mA and 100 pF at every crossing, 50.0 deg at
ss_hot_low_rc, where the low capacitors raise f_u while the hot pass device
keeps the output pole low. The inner margin is least at 0.3 mA and 30 pF,
48.9 deg at ss_cold_low_rc.

Mended on the way
-----------------

Before the soft-start resistor was shortened from eight units to six, the
high-passive crossings left start-up settling at 1.83 % (ff_cold_high_rc) and
1.95 % (ff_hot_high_rc) against the 2 % limit, because high resistance and
high capacitance together stretch the soft-start time constant by 27 %. That
run did not miss the row, so no corner or row was added, but its margin would
not have survived the drawn core's wiring. With six units (tau near 3.1 us at
typical) the same crossings settle within 0.68 %, and the sign-off corners
within 0.53 %.
