wacrail datasheet
=================

wacrail is a low-dropout regulator hard macro for the SKY130 PDK. It supplies
1.2 V at 0.1 to 10 mA from a 1.5 to 1.95 V input, from -40 to 125 C, with no
external capacitor and at most 100 pF on its output. It feeds the divider and
baseband logic domain of a low-power radio from the chip's buck converter, and
takes its 0.6 V reference from the chip.

The loop has three inverting stages: a pfet_01v8_lvt differential pair with an
NMOS mirror, a common-source NMOS stage and a pfet_01v8 pass device, W 600 um
and L 0.15 um. It is compensated by active-feedback frequency compensation with
reverse nested Miller capacitors (AFFC-RNMC). Cm1 in series with the nulling
resistor Rm1 spans the second stage, and Cm2 returns the output to the mirror's
diode node x, from which the mirror feeds the first-stage output and the
feedforward device M7 feeds the output. Both zeros of the loop gain lie in the
left half plane, so the margin holds while the pass device's pole moves with
load. A self-biased beta multiplier with a start-up latch biases every stage,
and the reference reaches the input pair through an RC soft-start.

A supply detector compares a divider of the input with the reference. Below
1.275 V, before the bias has run, or with EN low it holds the pass gate at VIN,
clamps the first-stage output to VSS, cuts the reference from the soft-start
and ties the soft-start node to the divider tap, so the output is off and the
next start begins from the level the output has decayed to. Two slope-triggered
paths act on the pass gate when the output falls or rises faster than about
0.6 V/us. EN low also stops the bias and pulls the output to VSS.

Block diagram
-------------

::

    VIN --+--------------+--------------------+------------------.
          |              |                    |                  |
     .----+----. vbp .---+----------.  v1  .--+-------------. v2 .+----------.
     |  bias   +---->|   stage1     +----->|  stage2        +--->|   pass    |
     | beta    |     | lvt pair     |      | NMOS CS M5     |    | pfet_01v8 |
     | mult.   |     | M1 fb, M2 rs |  x   | PMOS load M6   |    '-----+-----'
     | start-up|     | mirror M3/M4 +----->| feedforward M7 +--.       |
     '---------'     '--^-------^---'      '----------------'  |       |
                     rs |       | fb    Cm1+Rm1: v1 to v2      +-- VOUT+
     .-----------.      |       |       Cm2: VOUT to x         |       |
     | softstart +------'       '---- divider 2:1 <------------+-------'
     '--^-----^--'
    VREF      | ok
     .--------+--. sten  .--------.  EN
     | detector  |<------+ bias   |<---- enable: bias off, ok low, VOUT to VSS
     | VIN/VREF  |       '--------'
     '--+--------'
        | ok: while low, v2 held at VIN, v1 at VSS, rs following fb, VREF cut
     VOUT --> slew paths --> v2   (fast falls pull v2 down, fast rises pull it up)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN
     - supply
     - 1.5 to 1.95 V, source of the pass device and of every bias current
   * - VREF
     - input
     - 0.6 V reference, drawn through the soft-start filter, no DC current
   * - EN
     - input
     - enable, CMOS levels from a logic supply of at most VIN: high above
       1.2 V, low below 0.4 V; low turns the regulator off and pulls VOUT to
       VSS
   * - VOUT
     - output
     - 1.2 V, 0.1 to 10 mA, 10 to 100 pF
   * - VSS
     - ground
     - one ground for every block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Input VIN
     - 1.5 to 1.95 V
   * - Reference VREF
     - 0.6 V, from a source of 1 kOhm or less
   * - Load current
     - 0.1 to 10 mA
   * - Load capacitance
     - 10 to 100 pF, with no external capacitor
   * - Temperature
     - -40 to 125 C
   * - Input ramp at power-up
     - 10 us from 0 to 1.8 V or slower, with VREF present
   * - EN
     - tied high, or a logic level of at most VIN; the rise of EN is a
       power-up with VIN present
   * - EN low and high
     - at most 0.4 V and at least 0.8 V. The threshold lies between 0.50 V
       (ff_hot, VIN of 1.5 V) and 0.72 V (ss_cold, 1.95 V), from ngspice
       runs of the schematic with EN ramped over 200 us at the five corners
       and both ends of the input range

Undervoltage and power-down
---------------------------

The output is turned off while the input is below 17/8 of VREF (1.275 V on a
rising input, about 1.235 V on a falling one), and also while EN is low. The
40 mV of hysteresis is twice the ripple of a typical buck converter at the
input, and the row detect_toggles holds ok to one change each way on a slow
crossing with 20 mV of ripple. After a dip of any depth the start-up latch
re-arms once the bias current is gone, so the output restarts whatever level
the input stopped at (the row dipsweep_settle, dips of 0 to 1.2 V). A loop left in dropout winds its pass
gate to VSS and cannot release it before the output follows an input that
returns within a microsecond, so the output is held off instead and restarts
through the soft-start from the level it has decayed to. Logic on the rail
therefore loses its supply in any dip below that level. Between the trip and
the input at which the loop leaves dropout at 10 mA (about 1.41 V at ss_cold,
by a hand estimate of the design review) the loop can still wind up, and an
input that returns from there within a microsecond drives the output above
1.3 V, up to 1.53 V in the sign-off run named below (the row dropexit_peak,
which is open). With EN low the input draws only leakage,
mostly the pass device's, which the output pull-down sinks. The rows below
give it at every corner.

The regulator was simulated at five corners: tt at 1.8 V and 27 C, ss at 1.5 V
with high resistors and capacitors at -40 and 125 C, and ff at 1.95 V with low
resistors and capacitors at -40 and 125 C. Ten crossing corners (slow
transistors with low passives, fast transistors at the lowest input, and the
mixed sf and fs models) were run once outside CI. Every row they feed was met,
as recorded in the Crossings document.

Electrical characteristics
--------------------------

Every row below is a row of the sign-off configuration, judged on the drawn
core's extracted netlist with the pass device and the divider as schematics,
which ``signoff`` labels "on the schematic". The pass device, the divider and
the whole macro with its straps are judged on their extracted netlists in
their own configurations, each with its main-function row. Least and
greatest span every corner and condition of the row, and worst is the value
nearest the limit. Typical is the row's value at tt, or the span of its values
at tt where the row is taken at several loads or capacitances. The accuracy
rows give mean - 3 sigma and mean + 3 sigma of 30 mismatch samples for each
corner and input. A limit marked goal is a stretch row, which is printed and
gates nothing. The table is filled in by ``make datasheet`` from the named
runs.

.. begin characteristics, generated by make datasheet

Regulator, ``signoff run signoff/wacrail.toml`` on commit 5b51330:

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Source
     - Status
   * - Regulates after a slow supply ramp, typical corner
     - ≥ 1.17 and ≤ 1.23
     - 1.1972
     - 1.1972
     - 1.1972
     - 1.1972
     - V
     - extracted core
     - met
   * - Regulates after a slow supply ramp, every corner
     - ≥ 1.17 and ≤ 1.23
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - extracted core
     - met
   * - Lowest output over 0.1 to 10 mA, mean - 3 sigma
     - ≥ 1.17
     - 1.1827
     - 1.1853 to 1.1857
     - 1.1827
     - 1.1862
     - V
     - extracted core
     - met
   * - Highest output over 0.1 to 10 mA, mean + 3 sigma
     - ≤ 1.23
     - 1.2103
     - 1.2106 to 1.2111
     - 1.2111
     - 1.2111
     - V
     - extracted core
     - met
   * - Output at 1.5 V input and 10 mA
     - ≥ 1.176
     - 1.196
     - 1.1967
     - 1.196
     - 1.1969
     - V
     - extracted core
     - met
   * - Loop phase margin, 0.1 to 10 mA, 10 to 100 pF
     - ≥ 45
     - 55.29
     - 65.086 to 87.752
     - 55.29
     - 89.918
     - deg
     - extracted core
     - met
   * - Load step 1 to 5 mA, undershoot
     - ≤ 250
     - 17.029
     - 23.891
     - 34.975
     - 34.975
     - mV
     - extracted core
     - met
   * - Load step 5 to 1 mA, overshoot
     - ≤ 250
     - 21.675
     - 31.158
     - 46.971
     - 46.971
     - mV
     - extracted core
     - met
   * - Supply rejection at 10 kHz, 5 mA
     - ≥ 35
     - 36.929
     - 39.532
     - 36.929
     - 41.13
     - dB
     - extracted core
     - met
   * - Start-up: largest error from 1.2 V, 20 us after the ramp on
     - ≤ 2
     - 0.19975
     - 0.2245 to 0.25
     - 0.2955
     - 0.2955
     - %
     - extracted core
     - met
   * - Start-up: highest output
     - ≤ 1.3
     - 1.1965
     - 1.197 to 1.1973
     - 1.1976
     - 1.1976
     - V
     - extracted core
     - met
   * - Quiescent current at 0.1 mA
     - ≤ 40
     - 31.444
     - 31.444
     - 31.444
     - 31.444
     - uA
     - extracted core
     - met
   * - Quiescent current at 0.1 mA (stretch)
     - ≤ 15 (goal)
     - 31.444
     - 31.444
     - 31.444
     - 31.444
     - uA
     - extracted core
     - missed
   * - Load step undershoot (stretch)
     - ≤ 150 (goal)
     - 17.029
     - 23.891
     - 34.975
     - 34.975
     - mV
     - extracted core
     - met
   * - Load step overshoot (stretch)
     - ≤ 150 (goal)
     - 21.675
     - 31.158
     - 46.971
     - 46.971
     - mV
     - extracted core
     - met
   * - Three-pole two-zero fit, largest magnitude error
     - ≤ 1
     - 0.22013
     - 0.63689 to 0.69734
     - 0.79175
     - 0.79175
     - dB
     - extracted core
     - met
   * - Three-pole two-zero fit, largest phase error
     - ≤ 5
     - 2.5928
     - 3.4153 to 3.889
     - 4.8067
     - 4.8067
     - deg
     - extracted core
     - met
   * - Fitted terms against hand-derived ones, worst ratio
     - ≤ 2
     - 3.3627
     - 4.4275 to 6.1063
     - 80.084
     - 80.084
     - 
     - extracted core
     - missed
   * - Model against transistors, load-step undershoot error
     - ≤ 20
     - 2.7323
     - 5.2477
     - 8.221
     - 8.221
     - %
     - model, extracted core
     - met
   * - Loop bench operating point, output
     - ≥ 1.17 and ≤ 1.23
     - 1.1964
     - 1.197 to 1.1973
     - 1.1964
     - 1.1974
     - V
     - extracted core
     - met
   * - Loop bench operating point, input current less the load
     - ≥ 18 and ≤ 60
     - 21.4
     - 31.444 to 31.512
     - 21.4
     - 45.803
     - uA
     - extracted core
     - met
   * - DC loop gain, 0.1 to 10 mA
     - ≥ 62
     - 65.46
     - 72.904 to 77.453
     - 65.46
     - 79.171
     - dB
     - extracted core
     - met
   * - Margin of the loop through Cm2, the outer loop held open
     - ≥ 45
     - 51.913
     - 61.399 to 106.67
     - 51.913
     - 171.3
     - deg
     - extracted core
     - met
   * - Supply-rejection bench operating point, output
     - ≥ 1.17 and ≤ 1.23
     - 1.1965
     - 1.1971
     - 1.1965
     - 1.1971
     - V
     - extracted core
     - met
   * - Supply-rejection bench operating point, input current less the load
     - ≥ 18 and ≤ 60
     - 21.42
     - 31.505
     - 21.42
     - 45.613
     - uA
     - extracted core
     - met
   * - Restart after a 3 us interruption, highest output
     - ≤ 1.3
     - 1.1965
     - 1.197 to 1.1973
     - 1.1976
     - 1.1976
     - V
     - extracted core
     - met
   * - Restart after a 3 us interruption, largest error from 1.2 V
     - ≤ 2
     - 0.20033
     - 0.22583 to 0.25067
     - 0.30083
     - 0.30083
     - %
     - extracted core
     - met
   * - Input to 0, 0.5 and 0.9 V for 3 us, highest output
     - ≤ 1.3
     - 1.196
     - 1.1967 to 1.1975
     - 1.1977
     - 1.1977
     - V
     - extracted core
     - met
   * - Input to 0, 0.5 and 0.9 V for 3 us, error from 1.2 V 20 us after
     - ≤ 2
     - 0.19017
     - 0.21667 to 0.27858
     - 0.33808
     - 0.33808
     - %
     - extracted core
     - met
   * - Input to 0, 0.5 and 0.9 V for 3 us, lowest output after less lowest during
     - ≥ 0
     - -11.368
     - -11.368 to 77.479
     - -11.368
     - 323.56
     - mV
     - extracted core
     - missed
   * - Input crossing the trip at 1.75 mV/us with 20 mV of ripple, changes of ok
     - ≤ 2
     - 2
     - 2
     - 2
     - 2
     - changes
     - extracted core
     - met
   * - Input to 0 to 1.2 V in 0.1 V steps for 3 us, error from 1.2 V 35 us after
     - ≤ 2
     - 0.22067
     - 0.22575
     - 0.27333
     - 0.27333
     - %
     - extracted core
     - met
   * - Input to 1.1, 1.3 and 1.35 V for 5 us, highest output
     - ≤ 1.3
     - 1.2254
     - 1.231 to 1.4056
     - 1.5333
     - 1.5333
     - V
     - extracted core
     - missed
   * - Input to 1.1, 1.3 and 1.35 V for 5 us, error from 1.2 V 20 us after
     - ≤ 2
     - 0.18992
     - 0.21383 to 0.27775
     - 0.33492
     - 0.33492
     - %
     - extracted core
     - met
   * - Input to 1.1, 1.3 and 1.35 V for 5 us, lowest output after less lowest during
     - ≥ 0
     - -6.4482
     - 0.006804 to 126.23
     - -6.4482
     - 143.38
     - mV
     - extracted core
     - missed
   * - Input 1.5 to 1.95 V and back in 1 us, highest output
     - ≤ 1.3
     - 1.2756
     - 1.2822 to 1.286
     - 1.2937
     - 1.2937
     - V
     - extracted core
     - met
   * - Input 1.5 to 1.95 V and back in 1 us, lowest output
     - ≥ 1.1
     - 1.0326
     - 1.0886 to 1.1138
     - 1.0326
     - 1.1253
     - V
     - extracted core
     - missed
   * - Load step 0.1 to 10 mA, undershoot
     - ≤ 250
     - 136.15
     - 215.48 to 255.65
     - 384.54
     - 384.54
     - mV
     - extracted core
     - missed
   * - Load step 10 to 0.1 mA, overshoot
     - ≤ 250
     - 103.95
     - 143.78 to 183.81
     - 229.88
     - 229.88
     - mV
     - extracted core
     - met
   * - Load step 5 to 1 mA, lowest output after the return edge
     - ≥ 1.1
     - 1.1963
     - 1.1967
     - 1.1963
     - 1.1967
     - V
     - extracted core
     - met
   * - Rise of en with the input present, highest output
     - ≤ 1.3
     - 1.1965
     - 1.197 to 1.1973
     - 1.1983
     - 1.1983
     - V
     - extracted core
     - met
   * - Rise of en with the input present, error from 1.2 V 20 us after
     - ≤ 2
     - 0.21983
     - 0.2245 to 0.25033
     - 0.29833
     - 0.29833
     - %
     - extracted core
     - met
   * - Input current with en low at 1.95 V
     - ≤ 0.5
     - 0.096959
     - 0.096959
     - 0.096959
     - 0.096959
     - uA
     - extracted core
     - met
   * - Input current with en low at 1.95 V, every corner (reported)
     - ≤ 0.5 (goal)
     - 0.0015666
     - 0.096959
     - 81.712
     - 81.712
     - uA
     - extracted core
     - missed
   * - Unit current source of the bias
     - ≥ 0.5 and ≤ 2
     - 0.63794
     - 0.97321
     - 0.63794
     - 1.4027
     - uA
     - extracted core
     - met
   * - Soft-start node when its discharge lets go
     - ≤ 50
     - 2.38
     - 2.38
     - 25.704
     - 25.704
     - mV
     - extracted core
     - met
   * - Model output at 1 mA before the load step
     - ≥ 1.17 and ≤ 1.23
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - model
     - met
   * - Model against transistors, start-up settling time error
     - ≤ 10
     - 0.11189
     - 0.29602
     - 0.60698
     - 0.60698
     - %
     - model, extracted core
     - met

Drawn core alone, ``signoff run signoff/wacrail_core.toml`` on commit 5b51330:

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Source
     - Status
   * - Regulates with the core extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - extracted core
     - met

Drawn pass device alone, ``signoff run signoff/wacrail_pass.toml`` on commit 5b51330:

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Source
     - Status
   * - Output at 1.5 V input and 10 mA, pass device extracted
     - ≥ 1.176
     - 1.1959
     - 1.1967
     - 1.1959
     - 1.1969
     - V
     - extracted core
     - met

Drawn divider alone, ``signoff run signoff/wacrail_div.toml`` on commit 5b51330:

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Source
     - Status
   * - Regulates with the divider extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - 1.1967
     - 1.1972
     - 1.1967
     - 1.1972
     - V
     - extracted core
     - met

Whole macro as drawn, ``signoff run signoff/wacrail_macro.toml`` on commit 5b51330:

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Source
     - Status
   * - Regulates with the whole macro extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - extracted core
     - met


.. end characteristics

Every row of the specification is met but hand_terms, the worst ratio
between the three-pole two-zero fit of the loop gain and the terms derived by
hand, which is out of reach for this loop after three recorded attempts (in
signoff/attempts). The fit places one of its zeros in the right half plane to
stand for the phase of the pair's tail doublet, the divider pole and the
stage-2 poles, which three poles and two zeros cannot hold. The quiescent
current of 31.4 uA misses the 15 uA goal, which gates nothing.

Five rows of the project's own on supply and load transients are missed:
the fall after a brownout while the loop restarts at 0.1 mA, the output's
peak when the input returns from 1.3 or 1.35 V at 10 mA, the same fall after
the 1.1 V dip at ss_cold, the output's lowest point when the input falls from
1.95 to 1.5 V at ss_cold, and the undershoot of the 0.1 to 10 mA step at
ss_hot and ss_cold. signoff/pending gives each with its reason. The off
current at ff_hot, 82 uA, is the pass device's leakage, reported against the
0.5 uA that binds at tt.

Typical characteristics
-----------------------

Each plot names in its footer the command and commit of the runs that drew
it. Every run simulates the extracted core.

.. image:: loop.png

The loop gain at tt and 100 pF crosses unity near 1.1 MHz at both ends of the
load range. The margin is least at light load, where the pass device's pole is
lowest.

.. image:: loadstep.png

.. image:: startup.png

The output stays at 0 V until the input passes the supply detector's trip
near 1.3 V, then follows the soft-start and settles within 2 % of 1.2 V 11 to
13 us after the input begins to rise, without overshoot.

.. image:: psr.png

.. image:: loadreg.png

Output spread over mismatch
---------------------------

``make mismatch`` runs the accuracy testbench, which takes the output at 0.1,
1 and 10 mA after the soft-start has settled, over 300 mismatch samples. It is
run at tt at both ends of the input range and at ss_cold at 1.5 V, where the
lowest output of the sign-off run lies. CI keeps its 30 samples.

.. begin mismatch, generated by make mismatch

::

   generated by make mismatch, commit 47b4cd6, core extracted
   accuracy testbench, 300 mismatch samples a condition, sample sigma (n - 1)

   tt, vdd 1.5 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19707       4.439    1.18598       1.21060          1.18376                -
     vout_max    1.19743       4.439    1.18633       1.21095                -          1.21075

   tt, vdd 1.95 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19754       4.442    1.18643       1.21108          1.18421                -
     vout_max    1.19784       4.443    1.18673       1.21138                -          1.21116

   ss_cold, vdd 1.5 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19681       4.435    1.18565       1.21028          1.18351                -
     vout_max    1.19710       4.435    1.18594       1.21057                -          1.21041

.. end mismatch

.. image:: mismatch.png

Real-number model
-----------------

model/wacrail.sv is a timed real-number SystemVerilog model of the regulator
for chip simulations. It integrates its own state at a fixed step (0.5 ns by
default), so the rail moves in time: the bias starts when VIN crosses its
threshold, the reference reaches the pair through the soft-start time
constant, and a load step shows the undershoot of the loop. It runs in Icarus
Verilog (``iverilog -g2012``).

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - vin
     - input real
     - input voltage, V
   * - vref
     - input real
     - reference voltage, V
   * - iload
     - input real
     - current drawn from the output, A
   * - vout
     - output real
     - output voltage, V

A chip simulation instantiates it with its load capacitance and, away from
tt, the parameter set of its corner from the table below::

   wacrail #(.CLOAD(47e-12)) rail (.vin(vbuck), .vref(vref), .iload(idomain), .vout(vdomain));

The equations follow the loop node by node. The pair's current is
ITAIL/2 tanh(GM1 (vd + VOS) / ITAIL), so the tail limits its slew, and VOS
carries the systematic offset that sets the output 3 mV below 1.2 V. Node v1
holds R1 and C1 and meets the Cm1 and Rm1 branch, which is solved at the end
of each step because Rm1 C1 is near 1 ns. Node x holds the mirror diode (GMFB) and CX
and shares Cm2 with the output. M7 draws I7Q + GM7 x from the output. The
second stage sources at most I2 and sinks at most I5MAX. The pass device's
current is

.. math::

   I_D = I_S \left(F(q_f) - F(q_r)\right) \frac{1 + \lambda v_{SD}}{1 + \theta v_{ov}},
   \quad F(q) = \ln^2(1 + e^q),

with :math:`q_f = (v_{SG} - V_T + \sigma v_{SD})/(2 N U_T)`,
:math:`q_r = q_f - M v_{SD}/(2 N U_T)` and
:math:`v_{ov} = 2 N U_T \ln(1 + e^{q_f})`, so its transconductance and output
resistance follow the load. The divider sets BETA and draws GDIV. Below
VIN_START the soft-start is held at zero, the pass gate at VIN, and the output
only discharges into its load. VIN_START is the input at which the circuit
releases its soft-start on the 10 us ramp of the start-up row. Other ramps
were not measured. The output never falls below 0 V, because a
logic load draws nothing from a dead rail.

The model bench, bench/model.tcl, takes every parameter from simulations of
the extracted core at the corner it is given. The stage figures come from AC
runs of regulator copies with single nodes driven or shorted, the slew
currents from DC runs with the pair steered or v1 held, the divider and the
pass device from DC runs of each alone, and the release threshold and
soft-start time constant from a transient of the core alone on the start-up
ramp. It then runs the model and the transistors on the same 1 to 5 mA load
step at 100 pF and the same start-up, measures both with the same code, and
compares them:

.. begin model-agreement, generated by make datasheet

Bench model of ``signoff run signoff/wacrail.toml`` on commit 5b51330, 100 pF:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pass fit, largest current error
     - %
     - 10.17
     - 8.693
     - 12.41
     - 6.883
     - 8.264
   * - Pass fit, largest gm error
     - %
     - 14.44
     - 12.2
     - 13.84
     - 11.91
     - 13.23
   * - Undershoot, transistors
     - mV
     - 23.89
     - 25.16
     - 34.97
     - 17.03
     - 26.53
   * - Undershoot, model
     - mV
     - 22.64
     - 24.48
     - 33.81
     - 15.79
     - 24.35
   * - Undershoot error
     - %
     - 5.248
     - 2.732
     - 3.322
     - 7.256
     - 8.221
   * - Overshoot, transistors
     - mV
     - 31.16
     - 34.48
     - 46.99
     - 21.67
     - 32.98
   * - Overshoot, model
     - mV
     - 29.91
     - 33.59
     - 45.64
     - 20.52
     - 31.19
   * - Overshoot error
     - %
     - 4.005
     - 2.577
     - 2.882
     - 5.318
     - 5.42
   * - Start-up settling, transistors
     - us
     - 11.86
     - 13.03
     - 13.22
     - 10.82
     - 11.1
   * - Start-up settling, model
     - us
     - 11.89
     - 13.07
     - 13.3
     - 10.83
     - 11.14
   * - Start-up error
     - %
     - 0.296
     - 0.3129
     - 0.607
     - 0.1119
     - 0.3977
   * - Model output at 1 mA
     - V
     - 1.197
     - 1.197
     - 1.197
     - 1.197
     - 1.197

.. end model-agreement

model_agreement holds the undershoot error to 20 %, and a row of the
project's own holds the start-up settling time error to 10 %. The model's own
output at 1 mA is held to 1.17 to 1.23 V, because a slip in a schematic leaf,
such as a divider with three units in its lower leg, moves the model and the
transistors alike. That slip is planted in CI and model_vout catches it at
1.40 V.

The pass device's fit misses the simulated current by up to 12.4 % and its
transconductance by up to 14.4 % over 0.1 to 10 mA, in the run above. The model's defaults are
the tt set. The sets of the other corners are:

.. begin model-parameters, generated by make datasheet

Bench model of ``signoff run signoff/wacrail.toml`` on commit 5b51330, 100 pF:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VIN_START
     - bias-start input
     - V
     - 1.296
     - 1.35
     - 1.291
     - 1.301
     - 1.289
   * - TAU_SS
     - soft-start time constant
     - s
     - 1.126e-06
     - 1.323e-06
     - 1.476e-06
     - 8.622e-07
     - 9.557e-07
   * - VOS
     - pair offset at its input
     - V
     - -0.001403
     - -0.001688
     - -0.001405
     - -0.001451
     - -0.001464
   * - GM1
     - pair transconductance
     - S
     - 3.884e-05
     - 3.118e-05
     - 3.499e-05
     - 4.311e-05
     - 4.489e-05
   * - ITAIL
     - tail current
     - A
     - 4.846e-06
     - 3.122e-06
     - 4.986e-06
     - 4.609e-06
     - 7.027e-06
   * - R1
     - v1 resistance
     - Ohm
     - 1.14e+06
     - 1.402e+06
     - 1.252e+06
     - 1.033e+06
     - 7.397e+05
   * - C1
     - v1 capacitance
     - F
     - 1.329e-13
     - 1.351e-13
     - 1.36e-13
     - 1.324e-13
     - 1.297e-13
   * - V1Q
     - v1 at rest
     - V
     - 0.6197
     - 0.6824
     - 0.5646
     - 0.6566
     - 0.5436
   * - GMFB
     - mirror diode transconductance
     - S
     - 8.355e-05
     - 6.569e-05
     - 6.945e-05
     - 9.329e-05
     - 9.517e-05
   * - CX
     - x capacitance
     - F
     - 7.395e-13
     - 7.278e-13
     - 7.205e-13
     - 7.607e-13
     - 7.634e-13
   * - IMIRROR
     - mirror current at rest
     - A
     - 3.665e-06
     - 2.294e-06
     - 3.935e-06
     - 3.374e-06
     - 5.492e-06
   * - CM1
     - Cm1
     - F
     - 2.368e-12
     - 2.645e-12
     - 2.645e-12
     - 2.105e-12
     - 2.105e-12
   * - RM1
     - Rm1
     - Ohm
     - 7187
     - 7892
     - 8600
     - 6008
     - 6547
   * - CM2
     - Cm2
     - F
     - 2.184e-12
     - 2.442e-12
     - 2.442e-12
     - 1.941e-12
     - 1.941e-12
   * - GM2
     - M5 transconductance
     - S
     - 0.0002571
     - 0.0002085
     - 0.0002078
     - 0.0002953
     - 0.0002978
   * - R2
     - v2 resistance
     - Ohm
     - 2.378e+05
     - 2.602e+05
     - 2.685e+05
     - 2.057e+05
     - 1.57e+05
   * - C2
     - v2 capacitance
     - F
     - 7.494e-13
     - 7.555e-13
     - 7.245e-13
     - 7.784e-13
     - 7.643e-13
   * - I2
     - M6 current
     - A
     - 1.162e-05
     - 7.631e-06
     - 1.203e-05
     - 1.106e-05
     - 1.796e-05
   * - I5MAX
     - M5 current, v1 high
     - A
     - 0.006388
     - 0.003724
     - 0.002962
     - 0.009369
     - 0.00705
   * - VSG2
     - v2 below vin at rest
     - V
     - 0.778
     - 1.019
     - 0.6642
     - 0.8261
     - 0.4264
   * - GM7
     - M7 transconductance
     - S
     - 6.099e-05
     - 4.324e-05
     - 5.141e-05
     - 6.648e-05
     - 7.59e-05
   * - I7Q
     - M7 current at rest
     - A
     - 2.724e-06
     - 1.559e-06
     - 2.921e-06
     - 2.472e-06
     - 4.379e-06
   * - IS
     - pass IS
     - A
     - 0.0008314
     - 0.000683
     - 0.0009671
     - 0.000748
     - 0.000984
   * - VT
     - pass VT
     - V
     - 0.7869
     - 0.9806
     - 0.6141
     - 0.9121
     - 0.491
   * - N
     - pass N
     - -
     - 1.835
     - 1.805
     - 1.809
     - 1.857
     - 1.888
   * - LAMBDA
     - pass LAMBDA
     - 1/V
     - 0.3057
     - 0.3739
     - 0.4656
     - 0.1371
     - 0.1395
   * - THETA
     - pass THETA
     - 1/V
     - 0.2943
     - 0.6645
     - 0.1908
     - 0.4934
     - 0.06574
   * - SIGMA
     - pass SIGMA
     - -
     - 0.1092
     - 0.07328
     - 0.05133
     - 0.1885
     - 0.1713
   * - M
     - pass M
     - -
     - 1.273
     - 1.183
     - 1.329
     - 1.25
     - 1.394
   * - COUT
     - output capacitance besides CLOAD and Cm2
     - F
     - 9.085e-13
     - 1.031e-12
     - 1.056e-12
     - 7.909e-13
     - 8.041e-13
   * - BETA
     - divider ratio
     - -
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - GDIV
     - divider conductance
     - S
     - 3.232e-06
     - 2.968e-06
     - 2.719e-06
     - 3.839e-06
     - 3.517e-06

.. end model-parameters

model/wacrail_tb.sv is the model's self-checking testbench, run by
``make check``. It powers the model up on the start-up ramp, steps the load
from 1 to 5 mA and back, reports each failed check, and stops on a NaN or
infinite output.

Layout
------

The macro is assembled by layout/wacrail.tcl from three leaves, each drawn by
its own script with the kit's device generators. The core (bias, soft-start,
supply detector, hold, enable buffer, slew paths, both stages, Cm1, Rm1 and
Cm2) is drawn by layout/core.tcl, with the input pair in common-centroid rows
with dummies in a well tied to its tail. The pass device (layout/pass.tcl) is
two rows of 30 fingers of 10 um in an n-well ring at VIN, with its gate
strapped at both ends of each row. Its source and drain run on alternating
metal3 stripes to two metal4 bars, sized for 10 mA at 125 C at 1.5 mA/um on
metal3 and metal4 and 0.65 mA/um below. The divider (layout/divider.tcl) is
one row of eight units with its legs interleaved (ABABABAB) between two
dummies.

The pass device and the divider sit in a strip under the core, where the
core's pins leave on metal4. Every pin of the macro is on metal4 at its lower
edge, and metal5 is left free for the chip's power grid. The divider senses
VOUT at the pin through a strap of its own that carries only its 4 uA, so the
output strap from the pass device lies inside the loop. Each leaf and the
macro are clean in Magic's full DRC rules and in the kit's KLayout deck, match
their schematics in LVS, and the macro's LEF (``lef write -hide``) passes the
sign-off's LEF check.

.. begin layout, generated by make datasheet

``build/lef/wacrail.lef`` from ``make layout`` on commit 5b51330: 158.480 x 190.125 um.

Drawn areas, the sign-off runs of the same commit:

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - wacrail_core
     - 23791 um2
   * - wacrail_pass
     - 376 um2
   * - wacrail_div
     - 1107 um2
   * - wacrail
     - 30130 um2

Pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Lower left
     - Upper right
   * - VIN
     - inout
     - met4
     - 127.000, -40.000
     - 134.000, -10.000
   * - VREF
     - input
     - met4
     - 145.500, -40.000
     - 146.500, -2.160
   * - EN
     - input
     - met4
     - 66.000, -40.000
     - 67.000, 1.300
   * - VOUT
     - output
     - met4
     - 108.500, -40.000
     - 124.570, -38.160
   * - VSS
     - inout
     - met4
     - 8.000, -40.000
     - 12.000, -16.530

.. end layout

.. image:: wacrail.png

Extraction is capacitance only. From the drawn geometry and the kit's sheet
resistance of metal4 (47 mOhm per square), the input strap from the VIN pin to
the pass device's source bar is about 4 squares, 0.19 Ohm, and the output
strap from the drain bar to the VOUT pin about 0.4 squares, 0.02 Ohm, with no
via in either path. With 0.21 Ohm in series with the pass device's drain, the
dropout testbench at 1.5 V and 10 mA gave the same output to 1 uV at every
corner (1.19644 V at ss_cold, 1.19595 V at ff_hot), in ngspice runs of the
schematic made for this estimate outside CI. The pass device's own wiring and
contacts are extracted with their resistance in its configuration, where the
dropout row gives 1.19642 V at ss_cold with the pass device's extracted layout
(its sign-off run of commit 9fac08f's parent, 5b51330) against 1.19644 V for
the schematic above.

.. image:: core.png

The core alone is shown above, with its pins on metal4 along its lower edge
(vin, vref, en, fb, v2 and vout), on metal3 (cm) and on metal1 (vss).
