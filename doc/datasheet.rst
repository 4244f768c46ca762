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

Undervoltage and power-down
---------------------------

The output is turned off while the input is below 17/8 of VREF (1.275 V), with
no hysteresis, and also while EN is low. A loop left in dropout winds its pass
gate to VSS and cannot release it before the output follows an input that
returns within a microsecond, so the output is held off instead and restarts
through the soft-start from the level it has decayed to. Logic on the rail
therefore loses its supply in any dip below that level. Between the trip and
about 1.41 V the loop can still wind up at 10 mA, and an input that returns
from there within a microsecond drives the output above 1.3 V (the row
dropexit_peak, which is open). With EN low the input draws only leakage,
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
core's extracted netlist (bias, soft-start, both stages, Cm1, Rm1 and Cm2)
with the pass device and the divider as schematics. ``signoff`` labels these
figures "on the schematic" because those two leaves have no layout. Least and
greatest span every corner and condition of the row, and worst is the value
nearest the limit. Typical is the row's value at tt, or the span of its values
at tt where the row is taken at several loads or capacitances. The accuracy
rows give mean - 3 sigma and mean + 3 sigma of 30 mismatch samples for each
corner and input. A limit marked goal is a stretch row, which is printed and
gates nothing. The table is filled in by ``make datasheet`` from the named
runs.

.. begin characteristics, generated by make datasheet

Regulator, ``signoff run signoff/wacrail.toml`` on commit a5647fd:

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
     - 1.1973
     - V
     - extracted core
     - met
   * - Lowest output over 0.1 to 10 mA, mean - 3 sigma
     - ≥ 1.17
     - 1.1851
     - 1.1854 to 1.1859
     - 1.1851
     - 1.1862
     - V
     - extracted core
     - met
   * - Highest output over 0.1 to 10 mA, mean + 3 sigma
     - ≤ 1.23
     - 1.2073
     - 1.2076 to 1.208
     - 1.2081
     - 1.2081
     - V
     - extracted core
     - met
   * - Output at 1.5 V input and 10 mA
     - ≥ 1.176
     - 1.1963
     - 1.1967
     - 1.1963
     - 1.1969
     - V
     - extracted core
     - met
   * - Loop phase margin, 0.1 to 10 mA, 10 to 100 pF
     - ≥ 45
     - 53.422
     - 64.03 to 88.048
     - 53.422
     - 90.35
     - deg
     - extracted core
     - met
   * - Load step 1 to 5 mA, undershoot
     - ≤ 250
     - 16.279
     - 22.917
     - 33.694
     - 33.694
     - mV
     - extracted core
     - met
   * - Load step 5 to 1 mA, overshoot
     - ≤ 250
     - 20.996
     - 30.183
     - 45.502
     - 45.502
     - mV
     - extracted core
     - met
   * - Supply rejection at 10 kHz, 5 mA
     - ≥ 35
     - 37.102
     - 39.7
     - 37.102
     - 41.323
     - dB
     - extracted core
     - met
   * - Start-up: largest error from 1.2 V, 20 us after the ramp on
     - ≤ 2
     - 0.23825
     - 0.31117 to 0.33692
     - 0.62817
     - 0.62817
     - %
     - extracted core
     - met
   * - Start-up: highest output
     - ≤ 1.3
     - 1.1968
     - 1.197 to 1.1973
     - 1.1976
     - 1.1976
     - V
     - extracted core
     - met
   * - Quiescent current at 0.1 mA
     - ≤ 40
     - 27.788
     - 27.788
     - 27.788
     - 27.788
     - uA
     - extracted core
     - met
   * - Quiescent current at 0.1 mA (stretch)
     - ≤ 15 (goal)
     - 27.788
     - 27.788
     - 27.788
     - 27.788
     - uA
     - extracted core
     - missed
   * - Load step undershoot (stretch)
     - ≤ 150 (goal)
     - 16.279
     - 22.917
     - 33.694
     - 33.694
     - mV
     - extracted core
     - met
   * - Load step overshoot (stretch)
     - ≤ 150 (goal)
     - 20.996
     - 30.183
     - 45.502
     - 45.502
     - mV
     - extracted core
     - met
   * - Three-pole two-zero fit, largest magnitude error
     - ≤ 1
     - 0.10236
     - 0.13803 to 0.3056
     - 0.49125
     - 0.49125
     - dB
     - extracted core
     - met
   * - Three-pole two-zero fit, largest phase error
     - ≤ 5
     - 0.62025
     - 0.81217 to 1.7404
     - 2.3007
     - 2.3007
     - deg
     - extracted core
     - met
   * - Fitted terms against hand-derived ones, worst ratio
     - ≤ 2
     - 1.7037
     - 4.1474 to 34.786
     - 34.786
     - 34.786
     - 
     - extracted core
     - missed
   * - Model against transistors, load-step undershoot error
     - ≤ 20
     - 0.25784
     - 1.2424
     - 3.6746
     - 3.6746
     - %
     - model, extracted core
     - met
   * - Loop bench operating point, output
     - ≥ 1.17 and ≤ 1.23
     - 1.1964
     - 1.197 to 1.1973
     - 1.1964
     - 1.1975
     - V
     - extracted core
     - met
   * - Loop bench operating point, input current less the load
     - ≥ 8 and ≤ 60
     - 18.887
     - 27.788 to 27.864
     - 18.887
     - 39.594
     - uA
     - extracted core
     - met
   * - DC loop gain, 0.1 to 10 mA
     - ≥ 62
     - 65.566
     - 72.913 to 77.462
     - 65.566
     - 79.171
     - dB
     - extracted core
     - met
   * - Margin of the loop through Cm2, the outer loop held open
     - ≥ 45
     - 50.99
     - 60.971 to 106.81
     - 50.99
     - 129.6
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
     - ≥ 8 and ≤ 60
     - 18.913
     - 27.853
     - 18.913
     - 39.553
     - uA
     - extracted core
     - met
   * - Restart after a 3 us interruption, highest output
     - ≤ 1.3
     - 1.1968
     - 1.197 to 1.1973
     - 1.2397
     - 1.2397
     - V
     - extracted core
     - met
   * - Restart after a 3 us interruption, largest error from 1.2 V
     - ≤ 2
     - 0.238
     - 0.31133 to 0.33717
     - 0.61858
     - 0.61858
     - %
     - extracted core
     - met
   * - Unit current source of the bias
     - ≥ 0.5 and ≤ 2
     - 0.63788
     - 0.97322
     - 0.63788
     - 1.4028
     - uA
     - extracted core
     - met
   * - Soft-start node when its discharge lets go
     - ≤ 50
     - 13.093
     - 17.986
     - 25.648
     - 25.648
     - mV
     - extracted core
     - met
   * - Model output at 1 mA before the load step
     - ≥ 1.17 and ≤ 1.23
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1973
     - V
     - model
     - met
   * - Model against transistors, start-up settling time error
     - ≤ 10
     - 1.3466
     - 1.7539
     - 2.2947
     - 2.2947
     - %
     - model, extracted core
     - met

Drawn core alone, ``signoff run signoff/wacrail_core.toml`` on commit a5647fd:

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
     - 1.1973
     - V
     - extracted core
     - met

.. end characteristics

Two rows are missed. The quiescent current of 27.8 uA misses the 15 uA goal,
which gates nothing. hand_terms, the worst ratio between the three-pole
two-zero fit of the loop gain and the terms derived by hand, is out of reach
for this loop after three recorded attempts. The fit places one of its zeros
in the right half plane to stand for the phase of the pair's tail doublet, the
divider pole and the stage-2 poles, which three poles and two zeros cannot
hold. The row stays printed as unmet, with its attempts in signoff/pending.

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

The output follows the soft-start and settles within 2 % of 1.2 V 17 to 24 us
after the input begins to rise, and does not overshoot. Before the bias
starts, the output lifts briefly while the input passes 0.8 to 1 V, by up to
0.26 V at ff_hot and 10 mA in the runs of this plot.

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

   generated by make mismatch, commit f41149b, core extracted
   accuracy testbench, 300 mismatch samples a condition, sample sigma (n - 1)

   tt, vdd 1.5 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19670       4.024    1.18463       1.20693          1.18463                -
     vout_max    1.19705       4.025    1.18498       1.20728                -          1.20913

   tt, vdd 1.95 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19717       4.027    1.18507       1.20741          1.18509                -
     vout_max    1.19746       4.027    1.18537       1.20770                -          1.20954

   ss_cold, vdd 1.5 V: 300 samples, 0 failed runs, 0 outside 1.17 to 1.23 V
     figure     mean (V)  sigma (mV)  least (V)  greatest (V)  mean-3sigma (V)  mean+3sigma (V)
     vout_min    1.19643       4.020    1.18438       1.20662          1.18437                -
     vout_max    1.19670       4.020    1.18466       1.20690                -          1.20876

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
pass device from DC runs of each alone, and the bias-start threshold and
soft-start time constant from a transient of the core alone on the start-up
ramp. It then runs the model and the transistors on the same 1 to 5 mA load
step at 100 pF and the same start-up, measures both with the same code, and
compares them:

.. begin model-agreement, generated by make datasheet

Bench model of ``signoff run signoff/wacrail.toml`` on commit a5647fd, 100 pF:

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
     - 22.92
     - 24.32
     - 33.69
     - 16.28
     - 25.17
   * - Undershoot, model
     - mV
     - 22.63
     - 24.46
     - 33.78
     - 15.79
     - 24.25
   * - Undershoot error
     - %
     - 1.242
     - 0.5478
     - 0.2578
     - 3.011
     - 3.675
   * - Overshoot, transistors
     - mV
     - 30.18
     - 33.6
     - 45.5
     - 21
     - 31.67
   * - Overshoot, model
     - mV
     - 29.89
     - 33.58
     - 45.61
     - 20.51
     - 31.05
   * - Overshoot error
     - %
     - 0.959
     - 0.06039
     - 0.2276
     - 2.308
     - 1.954
   * - Start-up settling, transistors
     - us
     - 20.25
     - 23.63
     - 23.65
     - 17.71
     - 17.19
   * - Start-up settling, model
     - us
     - 20.61
     - 24.01
     - 24.19
     - 17.95
     - 17.58
   * - Start-up error
     - %
     - 1.754
     - 1.601
     - 2.295
     - 1.347
     - 2.282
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

Bench model of ``signoff run signoff/wacrail.toml`` on commit a5647fd, 100 pF:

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
     - 1.278
     - 1.418
     - 1.18
     - 1.37
     - 1.099
   * - TAU_SS
     - soft-start time constant
     - s
     - 3.312e-06
     - 3.925e-06
     - 4.33e-06
     - 2.529e-06
     - 2.816e-06
   * - VOS
     - pair offset at its input
     - V
     - -0.001402
     - -0.001688
     - -0.001395
     - -0.001451
     - -0.001363
   * - GM1
     - pair transconductance
     - S
     - 3.884e-05
     - 3.118e-05
     - 3.499e-05
     - 4.311e-05
     - 4.49e-05
   * - ITAIL
     - tail current
     - A
     - 4.846e-06
     - 3.122e-06
     - 4.987e-06
     - 4.609e-06
     - 7.028e-06
   * - R1
     - v1 resistance
     - Ohm
     - 1.14e+06
     - 1.402e+06
     - 1.252e+06
     - 1.033e+06
     - 7.493e+05
   * - C1
     - v1 capacitance
     - F
     - 1.328e-13
     - 1.33e-13
     - 1.355e-13
     - 1.323e-13
     - 1.3e-13
   * - V1Q
     - v1 at rest
     - V
     - 0.6197
     - 0.6824
     - 0.5643
     - 0.6566
     - 0.5402
   * - GMFB
     - mirror diode transconductance
     - S
     - 8.355e-05
     - 6.569e-05
     - 6.946e-05
     - 9.329e-05
     - 9.519e-05
   * - CX
     - x capacitance
     - F
     - 6.957e-13
     - 6.918e-13
     - 6.798e-13
     - 7.17e-13
     - 7.055e-13
   * - IMIRROR
     - mirror current at rest
     - A
     - 3.665e-06
     - 2.294e-06
     - 3.935e-06
     - 3.374e-06
     - 5.494e-06
   * - CM1
     - Cm1
     - F
     - 2.367e-12
     - 2.644e-12
     - 2.644e-12
     - 2.104e-12
     - 2.104e-12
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
     - 0.000257
     - 0.0002085
     - 0.0002069
     - 0.0002952
     - 0.0002812
   * - R2
     - v2 resistance
     - Ohm
     - 2.381e+05
     - 2.603e+05
     - 2.74e+05
     - 2.058e+05
     - 2.033e+05
   * - C2
     - v2 capacitance
     - F
     - 7.889e-13
     - 7.827e-13
     - 7.553e-13
     - 8.245e-13
     - 8.111e-13
   * - I2
     - M6 current
     - A
     - 1.162e-05
     - 7.631e-06
     - 1.199e-05
     - 1.106e-05
     - 1.675e-05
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
     - 0.4265
   * - GM7
     - M7 transconductance
     - S
     - 6.098e-05
     - 4.323e-05
     - 5.11e-05
     - 6.646e-05
     - 7.547e-05
   * - I7Q
     - M7 current at rest
     - A
     - 2.724e-06
     - 1.559e-06
     - 2.921e-06
     - 2.472e-06
     - 4.381e-06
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
     - 3.74e-13
     - 4.229e-13
     - 4.366e-13
     - 3.289e-13
     - 3.371e-13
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

The core (bias, soft-start, supply detector, hold, enable buffer, slew paths,
both stages, Cm1, Rm1 and Cm2) is drawn by layout/core.tcl with the kit's
device generators and covers 23,791 um2 (158.5 by 150.1 um). It is clean in Magic's full DRC rules and in the
kit's KLayout deck, and matches its schematic in LVS. The input pair is drawn
in common-centroid rows with dummies in a well tied to its tail. The pass
device and the divider are not drawn: they stay schematic in every run.

.. image:: core.png

The core's pins are labelled on metal4 along its lower edge (vin, vref, en,
fb, v2 and vout), on metal3 (cm) and on metal1 (vss).
