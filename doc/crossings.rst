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
commit f8b6bb2, with the core extracted and the pass device and divider as
schematics.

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
     - 71.8
     - 56.0
     - 75.3
     - 0.34
     - 1.197
     - 0.73
     - 13.2
   * - sf_hot
     - 1.198
     - 58.1
     - 64.7
     - 75.0
     - 0.30
     - 1.198
     - 1.14
     - 25.0
   * - fs_cold
     - 1.196
     - 71.9
     - 55.5
     - 75.6
     - 0.39
     - 1.197
     - 0.71
     - 14.1
   * - fs_hot
     - 1.193
     - 59.5
     - 64.6
     - 64.4
     - 0.70
     - 1.194
     - 1.12
     - 26.4
   * - ss_cold_low_rc
     - 1.197
     - 64.6
     - 47.5
     - 78.2
     - 0.27
     - 1.197
     - 0.87
     - 21.2
   * - ss_hot_low_rc
     - 1.197
     - 50.4
     - 58.2
     - 76.8
     - 0.23
     - 1.198
     - 1.38
     - 35.5
   * - ff_cold_high_rc
     - 1.197
     - 75.3
     - 68.6
     - 74.5
     - 0.77
     - 1.197
     - 0.68
     - 8.2
   * - ff_hot_high_rc
     - 1.197
     - 64.4
     - 73.3
     - 69.1
     - 0.84
     - 1.197
     - 1.02
     - 17.5
   * - ff_cold_low_vin
     - 1.197
     - 68.4
     - 63.7
     - 73.2
     - 0.28
     - 1.197
     - 0.84
     - 13.9
   * - ff_hot_low_vin
     - 1.197
     - 55.0
     - 71.2
     - 69.8
     - 0.29
     - 1.197
     - 1.32
     - 28.1

The outer margin is least at 0.1 mA and 100 pF at every crossing, 50.4 deg at
ss_hot_low_rc, where the low capacitors raise f_u while the hot pass device
keeps the output pole low. The inner margin is least at 0.3 mA and 30 pF,
47.5 deg at ss_cold_low_rc. The DC loop gain is least at fs_hot, 64.4 dB
against the 62 dB of its row.

Mended on the way
-----------------

Before the soft-start resistor was shortened from eight units to six, the
high-passive crossings left start-up settling at 1.83 % (ff_cold_high_rc) and
1.95 % (ff_hot_high_rc) against the 2 % limit, because high resistance and
high capacitance together stretch the soft-start time constant by 27 %. That
run did not miss the row, so no corner or row was added, but it left little
margin for the drawn core's wiring. With six units (tau near 3.1 us at
typical) the same crossings settle within 0.84 % with the core extracted, and
the sign-off corners within 0.63 %.
