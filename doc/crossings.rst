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
device and the divider. It also runs the shortest case of each transient
bench: the brownout, dropout-exit, line-step and enable benches at 0.1 mA and
10 pF, and the full-range load step at 10 pF. These exercise the supply
detector, the hold, the tracking soft-start, the slew paths and the enable
buffer.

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

The figures below are the worst over each bench's conditions, from
``make crossings`` on commit 82b6d64, with the core extracted and the pass
device and divider as schematics. The first table holds the rows of the
specification's benches, the second the transient benches.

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
     - 72.0
     - 56.1
     - 75.3
     - 0.25
     - 1.197
     - 0.73
     - 2.5
   * - sf_hot
     - 1.198
     - 59.3
     - 64.9
     - 74.9
     - 0.19
     - 1.198
     - 1.14
     - 7.6
   * - fs_cold
     - 1.196
     - 72.1
     - 55.8
     - 75.6
     - 0.30
     - 1.197
     - 0.71
     - 9.5
   * - fs_hot
     - 1.192
     - 60.8
     - 68.1
     - 60.5
     - 0.72
     - 1.193
     - 1.12
     - 16.0
   * - ss_cold_low_rc
     - 1.197
     - 65.3
     - 47.6
     - 78.2
     - 0.26
     - 1.197
     - 0.87
     - 4.8
   * - ss_hot_low_rc
     - 1.197
     - 52.0
     - 59.2
     - 76.7
     - 0.22
     - 1.198
     - 1.38
     - 9.3
   * - ff_cold_high_rc
     - 1.197
     - 75.3
     - 68.6
     - 74.5
     - 0.28
     - 1.197
     - 0.68
     - 2.6
   * - ff_hot_high_rc
     - 1.197
     - 65.3
     - 75.2
     - 66.9
     - 0.30
     - 1.197
     - 1.02
     - 14.9
   * - ff_cold_low_vin
     - 1.197
     - 68.8
     - 63.7
     - 73.2
     - 0.27
     - 1.197
     - 0.84
     - 8.4
   * - ff_hot_low_vin
     - 1.196
     - 56.5
     - 72.8
     - 68.0
     - 0.30
     - 1.197
     - 1.32
     - 25.9

The outer margin is least at 0.1 mA and 100 pF at every crossing, 52.0 deg at
ss_hot_low_rc, and the inner margin 47.6 deg at ss_cold_low_rc, 0.3 mA, 30 pF.
The DC loop gain at fs_hot, 60.5 dB, misses the 62 dB of its row. The same row
read 64.4 dB there before the supply detector, the hold and the slew paths
were added, and it holds 65.5 dB or more at the sign-off corners. Its cause at
this crossing has not been investigated, and the case is listed here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Brownout peak (V)
     - Brownout fall after (mV)
     - Dropout exit peak (V)
     - Line step low (V)
     - Line step peak (V)
     - Load step under (mV)
     - Load step over (mV)
     - Enable peak (V)
     - Off current (uA)
   * - sf_cold
     - 1.293
     - -3.4
     - 1.292
     - 1.106
     - 1.269
     - 228
     - 173
     - 1.197
     - 0.00141
   * - sf_hot
     - 1.198
     - 1.2
     - 1.275
     - 1.120
     - 1.266
     - 301
     - 226
     - 1.198
     - 4.56
   * - fs_cold
     - 1.197
     - -1.6
     - 1.281
     - 1.104
     - 1.271
     - 245
     - 135
     - 1.196
     - 0.00325
   * - fs_hot
     - 1.193
     - 93.8
     - 1.269
     - 1.105
     - 1.268
     - 326
     - 219
     - 1.193
     - 25
   * - ss_cold_low_rc
     - 1.197
     - -3.0
     - 1.264
     - 1.131
     - 1.252
     - 229
     - 147
     - 1.197
     - 0.00132
   * - ss_hot_low_rc
     - 1.198
     - 1.0
     - 1.257
     - 1.139
     - 1.250
     - 305
     - 201
     - 1.197
     - 1.43
   * - ff_cold_high_rc
     - 1.197
     - -3.7
     - 1.300
     - 1.073
     - 1.293
     - 203
     - 123
     - 1.197
     - 0.0219
   * - ff_hot_high_rc
     - 1.197
     - 205.9
     - 1.291
     - 1.089
     - 1.289
     - 288
     - 208
     - 1.197
     - 81.7
   * - ff_cold_low_vin
     - 1.197
     - -3.6
     - 1.268
     - 1.122
     - 1.259
     - 163
     - 140
     - 1.197
     - 0.0216
   * - ff_hot_low_vin
     - 1.197
     - 202.8
     - 1.265
     - 1.129
     - 1.258
     - 248
     - 200
     - 1.197
     - 81.7

Besides the rows that stay open at the sign-off corners (the fall after a
brownout at 0.1 mA, the undershoot of the full-range load step), three rows
miss at these crossings, and they are listed here. The dropout-exit peak reads
1.3004 V at ff_cold_high_rc against 1.3 V. The line step's lowest output
reads 1.073 V at ff_cold_high_rc and 1.089 V at ff_hot_high_rc against 1.1 V.
The off current at the hot crossings, 1.4 to 82 uA, is the pass device's
leakage, reported as it is at the sign-off corners.

Mended on the way
-----------------

Before the soft-start resistor was shortened from eight units to six, the
high-passive crossings left start-up settling at 1.83 % (ff_cold_high_rc) and
1.95 % (ff_hot_high_rc) against the 2 % limit, because high resistance and
high capacitance together stretch the soft-start time constant by 27 %. That
run did not miss the row, so no corner or row was added, but it left little
margin for the drawn core's wiring. With six units (tau near 3.1 us at
typical) the same crossings settled within 0.84 % with the core extracted.
The filter's capacitor has since shrunk to 1.37 pF (tau near 1 us), and the
loop is released only above 1.275 V, so start-up settles within 0.72 % at
every crossing (fs_hot is the worst) in the run above.
