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
       0.8 V, low below 0.4 V; low turns the regulator off and pulls VOUT to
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
     - 10 us from 0 to 1.8 V or slower, with VREF present, into a resistive
       load of 1.2 V / I. A 10 mA constant-current load with 10 pF drives the
       output above 1.3 V during the start-up at ss_cold (1.64 V with time
       steps of 20 ns, in an ngspice run of the extracted leaves of commit
       2ac057e outside CI).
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
crossing with 20 mV of ripple at 1 MHz, at 0.1 mA and 10 pF. At 1 mA with
100 pF, ok falls, returns and falls again at the falling trip, with that
ripple at tt and with no ripple at ff_hot (four changes of ok in each, in
ngspice runs of the extracted leaves of commit 2ac057e outside CI). After a
dip of any depth the start-up latch re-arms once the bias current is gone, so
the output restarts whatever level the input stopped at (the row
dipsweep_settle, dips of 0 to 1.2 V). A loop left in dropout winds its pass
gate to VSS and cannot release it before the output follows an input that
returns within a microsecond, so the output is held off instead and restarts
through the soft-start from the level it has decayed to. Logic on the rail
therefore loses its supply in any dip below that level. Between the trip and
the input at which the loop leaves dropout at 10 mA (about 1.41 V at ss_cold,
by a hand estimate of the design review) the loop can still wind up, and an
input that returns from there within a microsecond drives the output above
1.3 V (the row ``dropexit_peak``, under Transient behaviour). With EN low the
input draws only leakage, mostly the pass device's, which the output pull-down
sinks. The row ``enable_off_corners`` reports it at every corner.

The regulator was simulated at five corners: tt at 1.8 V and 27 C, ss at 1.5 V
with high resistors and capacitors at -40 and 125 C, and ff at 1.95 V with low
resistors and capacitors at -40 and 125 C. Ten crossing corners (slow
transistors with low passives, fast transistors at the lowest input, and the
mixed sf and fs models) were run once outside CI. Every row they feed was met,
as recorded in the Crossings document.

Electrical characteristics
--------------------------

Every row below is a row of a sign-off configuration, named as it is there
(Row) with the testbench that measures it (Bench). A limit set by the
specification is a row of a locked limits file (``signoff/*.limits.toml``),
and a limit set by the project is a row of the configuration itself. The
regulator's rows simulate the extracted netlists of the core, the pass device
and the divider, which ``signoff`` still labels "on the schematic" because the
configuration is of kind models. Each drawn block is also judged alone in a
configuration of its own, with its main-function row on its extracted netlist,
and the whole macro with its straps in one more. Least and greatest span every
corner and condition of the row, and worst is the value nearest the limit.
Typical is the row's value at tt, or the span of its values at tt where the
row is taken at several loads or capacitances. The accuracy rows give mean - 3
sigma and mean + 3 sigma of 30 mismatch samples for each corner and input.
Netlist says what a row simulated, the model or the extracted layout, and a
stretch row is printed and gates nothing. Every testbench loads the output
with a resistor, which is 1.2 V / iload where a row gives a load current
iload. The accuracy, dropout and load-step testbenches instead hold a resistor
of 0.1 or 1 mA and draw the rest of their current from a current source
switched on after the start-up. The loop rows are thus taken with a resistive
load. With a constant-current load of the same current, the loop through Cm2
has less than 45 deg of margin at ss_cold (1 mA, 10 pF) and at tt (3 mA,
10 pF). In ngspice runs of the loop testbench on the extracted leaves of
commit 2ac057e, outside CI, it had 41.5 and 40.8 deg there, against 63.1 and
82.5 deg with the resistor. The rows of the supply and load transients are
given under Transient behaviour. The tables are filled in by ``make
datasheet`` from the named runs.

.. begin characteristics, generated by make datasheet

Regulator, ``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Netlist
     - Status
   * - ``function_tt``
     - ``regulate``
     - Regulates after a slow supply ramp, typical corner
     - ≥ 1.17 and ≤ 1.23
     - specification
     - 1.1972
     - 1.1972
     - 1.1972
     - 1.1972
     - V
     - extracted
     - met
   * - ``function``
     - ``regulate``
     - Regulates after a slow supply ramp, every corner
     - ≥ 1.17 and ≤ 1.23
     - specification
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - extracted
     - met
   * - ``vout_low``
     - ``accuracy``
     - Lowest output over 0.1 to 10 mA, mean - 3 sigma
     - ≥ 1.17
     - specification
     - 1.1851
     - 1.1856 to 1.1861
     - 1.1851
     - 1.1866
     - V
     - extracted
     - met
   * - ``vout_high``
     - ``accuracy``
     - Highest output over 0.1 to 10 mA, mean + 3 sigma
     - ≤ 1.23
     - specification
     - 1.2085
     - 1.2088 to 1.2093
     - 1.2093
     - 1.2093
     - V
     - extracted
     - met
   * - ``dropout``
     - ``dropout``
     - Output at 1.5 V input and 10 mA
     - ≥ 1.176
     - specification
     - 1.196
     - 1.1967
     - 1.196
     - 1.1969
     - V
     - extracted
     - met
   * - ``phase_margin``
     - ``loop``
     - Loop phase margin, 0.1 to 10 mA, 10 to 100 pF
     - ≥ 45
     - specification
     - 55.246
     - 64.882 to 87.588
     - 55.246
     - 89.776
     - deg
     - extracted
     - met
   * - ``undershoot``
     - ``loadstep``
     - Load step 1 to 5 mA, undershoot
     - ≤ 250
     - specification
     - 17.05
     - 23.913
     - 35.004
     - 35.004
     - mV
     - extracted
     - met
   * - ``overshoot``
     - ``loadstep``
     - Load step 5 to 1 mA, overshoot
     - ≤ 250
     - specification
     - 21.695
     - 31.182
     - 47.01
     - 47.01
     - mV
     - extracted
     - met
   * - ``psr``
     - ``psr``
     - Supply rejection at 10 kHz, 5 mA
     - ≥ 35
     - specification
     - 36.926
     - 39.529
     - 36.926
     - 41.127
     - dB
     - extracted
     - met
   * - ``startup_settle``
     - ``startup``
     - Start-up: largest error from 1.2 V, 20 us after the ramp on
     - ≤ 2
     - specification
     - 0.19983
     - 0.2245 to 0.25
     - 0.29542
     - 0.29542
     - %
     - extracted
     - met
   * - ``startup_peak``
     - ``startup``
     - Start-up: highest output
     - ≤ 1.3
     - specification
     - 1.1965
     - 1.197 to 1.1973
     - 1.1976
     - 1.1976
     - V
     - extracted
     - met
   * - ``iq``
     - ``iq``
     - Quiescent current at 0.1 mA
     - ≤ 40
     - specification
     - 31.144
     - 31.144
     - 31.144
     - 31.144
     - uA
     - extracted
     - met
   * - ``iq_stretch``
     - ``iq``
     - Quiescent current at 0.1 mA (stretch)
     - ≤ 15
     - specification
     - 31.144
     - 31.144
     - 31.144
     - 31.144
     - uA
     - extracted
     - missed (stretch)
   * - ``undershoot_stretch``
     - ``loadstep``
     - Load step undershoot (stretch)
     - ≤ 150
     - specification
     - 17.05
     - 23.913
     - 35.004
     - 35.004
     - mV
     - extracted
     - met (stretch)
   * - ``overshoot_stretch``
     - ``loadstep``
     - Load step overshoot (stretch)
     - ≤ 150
     - specification
     - 21.695
     - 31.182
     - 47.01
     - 47.01
     - mV
     - extracted
     - met (stretch)
   * - ``loop_fit_mag``
     - ``loopfit``
     - Three-pole two-zero fit, largest magnitude error
     - ≤ 1
     - specification
     - 0.22051
     - 0.6364 to 0.69748
     - 0.79168
     - 0.79168
     - dB
     - extracted
     - met
   * - ``loop_fit_phase``
     - ``loopfit``
     - Three-pole two-zero fit, largest phase error
     - ≤ 5
     - specification
     - 2.5911
     - 3.4162 to 3.9068
     - 4.8014
     - 4.8014
     - deg
     - extracted
     - met
   * - ``hand_terms``
     - ``loopfit``
     - Fitted terms against hand-derived ones, worst ratio
     - ≤ 2
     - specification
     - 2.9437
     - 4.3693 to 6.058
     - 79.062
     - 79.062
     -
     - extracted
     - missed, out of reach
   * - ``model_agreement``
     - ``model``
     - Model against transistors, load-step undershoot error
     - ≤ 20
     - specification
     - 3.4467
     - 6.0859
     - 9.2007
     - 9.2007
     - %
     - model and extracted
     - met
   * - ``loop_vout_op``
     - ``loop``
     - Loop bench operating point, output
     - ≥ 1.17 and ≤ 1.23
     - project
     - 1.1959
     - 1.197 to 1.1973
     - 1.1959
     - 1.1974
     - V
     - extracted
     - met
   * - ``loop_ibias``
     - ``loop``
     - Loop bench operating point, input current less the load
     - ≥ 18 and ≤ 60
     - project
     - 21.205
     - 31.144 to 31.214
     - 21.205
     - 45.494
     - uA
     - extracted
     - met
   * - ``loop_dc_gain``
     - ``loop``
     - DC loop gain, 0.1 to 10 mA
     - ≥ 62
     - project
     - 65.458
     - 72.904 to 77.454
     - 65.458
     - 79.194
     - dB
     - extracted
     - met
   * - ``phase_margin_inner``
     - ``loop``
     - Margin of the loop through Cm2, the outer loop held open, resistive load
     - ≥ 45
     - project
     - 51.366
     - 60.972 to 105.7
     - 51.366
     - 126.89
     - deg
     - extracted
     - met
   * - ``psr_vout_op``
     - ``psr``
     - Supply-rejection bench operating point, output
     - ≥ 1.17 and ≤ 1.23
     - project
     - 1.1965
     - 1.1971
     - 1.1965
     - 1.1971
     - V
     - extracted
     - met
   * - ``psr_ibias``
     - ``psr``
     - Supply-rejection bench operating point, input current less the load
     - ≥ 18 and ≤ 60
     - project
     - 21.227
     - 31.206
     - 21.227
     - 45.302
     - uA
     - extracted
     - met
   * - ``detect_toggles``
     - ``detect``
     - Input crossing the trip at 1.75 mV/us with 20 mV of ripple at 1 MHz, 0.1 mA, 10 pF, changes of ok
     - ≤ 2
     - project
     - 2
     - 2
     - 2
     - 2
     - changes
     - extracted
     - met
   * - ``dipsweep_settle``
     - ``dipsweep``
     - Input to 0 to 1.2 V in 0.1 V steps for 3 us, error from 1.2 V 35 us after
     - ≤ 2
     - project
     - 0.22075
     - 0.22575
     - 0.2735
     - 0.2735
     - %
     - extracted
     - met
   * - ``loadstep_low_after``
     - ``loadstep``
     - Load step 5 to 1 mA, lowest output after the return edge
     - ≥ 1.1
     - project
     - 1.1963
     - 1.1967
     - 1.1963
     - 1.1967
     - V
     - extracted
     - met
   * - ``bias_unit``
     - ``bias``
     - Unit current source of the bias
     - ≥ 0.5 and ≤ 2
     - project
     - 0.6379
     - 0.97321
     - 0.6379
     - 1.4027
     - uA
     - extracted
     - met
   * - ``softstart_release``
     - ``bias``
     - Soft-start node when ok rises
     - ≤ 50
     - project
     - 1.8515
     - 1.8515
     - 25.905
     - 25.905
     - mV
     - extracted
     - met
   * - ``model_vout``
     - ``model``
     - Model output at 1 mA before the load step
     - ≥ 1.17 and ≤ 1.23
     - project
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - model
     - met
   * - ``model_startup``
     - ``model``
     - Model against transistors, start-up settling time error
     - ≤ 10
     - project
     - 0.46366
     - 1.2846
     - 1.2846
     - 1.2846
     - %
     - model and extracted
     - met
   * - ``model_enable``
     - ``model``
     - Model against transistors, settling time error of a start-up from EN at 10 mA
     - ≤ 10
     - project
     - 0.47006
     - 3.7249
     - 4.2768
     - 4.2768
     - %
     - extracted
     - met

Drawn core alone, ``signoff run signoff/wacrail_core.toml`` on commit be0bd50, core extracted, pass device and divider as schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Netlist
     - Status
   * - ``core_function``
     - ``regulate``
     - Regulates with the core extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - specification
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - core extracted
     - met

Drawn pass device alone, ``signoff run signoff/wacrail_pass.toml`` on commit be0bd50, pass device extracted, core and divider as schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Netlist
     - Status
   * - ``pass_function``
     - ``dropout``
     - Output at 1.5 V input and 10 mA, pass device extracted
     - ≥ 1.176
     - specification
     - 1.1959
     - 1.1967
     - 1.1959
     - 1.1969
     - V
     - pass device extracted
     - met

Drawn divider alone, ``signoff run signoff/wacrail_div.toml`` on commit be0bd50, divider extracted, core and pass device as schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Netlist
     - Status
   * - ``div_function``
     - ``regulate``
     - Regulates with the divider extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - specification
     - 1.1967
     - 1.1972
     - 1.1967
     - 1.1972
     - V
     - divider extracted
     - met

Whole macro as drawn, ``signoff run signoff/wacrail_macro.toml`` on commit be0bd50, the whole macro extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Greatest
     - Unit
     - Netlist
     - Status
   * - ``macro_function``
     - ``regulate``
     - Regulates with the whole macro extracted, every corner
     - ≥ 1.17 and ≤ 1.23
     - specification
     - 1.1966
     - 1.1972
     - 1.1966
     - 1.1972
     - V
     - macro extracted
     - met


.. end characteristics

Every row of the specification is met but ``hand_terms``, the worst ratio
between the three-pole two-zero fit of the loop gain and the terms derived by
hand, which is out of reach for this loop after three recorded attempts
(signoff/attempts/hand_terms_1.txt to _3.txt). As the third attempt records,
the hand zeros lie at 9 to 20 times the unity-gain frequency, where a fit of
three poles and two zeros whose errors are judged up to 3 f_u cannot identify
them. The fit instead places one zero in the right half plane, standing for
the excess phase of the tail doublet, the divider pole and the stage-2 poles.
The row stays printed as unmet.

Rows of the project's own that are not met are listed in signoff/pending, each
with its best figure and its reason. The off current at the hot corners is the
pass device's leakage, reported against the bound that holds at tt.

Typical characteristics
-----------------------

Each plot names in its footer the commit of the runs that drew it, what they
simulated and the command that made them. Every run simulates the extracted
core, pass device and divider.

.. image:: loop.png

The margin is least at light load, where the pass device's pole is lowest.

.. image:: loadstep.png

.. image:: startup.png

The output stays at 0 V until the input passes the supply detector's trip
near 1.3 V, then follows the soft-start and settles into its resistive load
without overshoot. The
legend gives the time from the start of the input ramp to the last entry into
the 2 % band.

.. image:: psr.png

.. image:: loadreg.png

Transient behaviour
-------------------

The rows below hold the output through supply and load events beyond the
specification's own testbenches, to the bounds of its rows. Each testbench
runs at the five corners from a 0.5 Ohm source, with the reference present
and EN tied to the input through 100 kOhm unless stated. They are the
project's own rows, and the ones not met are listed in signoff/pending with
their reasons.

Line transient
~~~~~~~~~~~~~~

The linestep testbench steps the input from 1.5 to 1.95 V and back with 1 us
edges, then up by 0.1 V and back with 100 ns edges. Its rows hold the highest
and the lowest output over both steps.

.. begin line-transient, generated by make datasheet

``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Worst at
     - Unit
     - Status
   * - ``linestep_peak``
     - Input 1.5 to 1.95 V and back in 1 us, and 0.1 V in 100 ns, highest output
     - ≤ 1.3
     - project
     - 1.2757
     - 1.2825 to 1.2863
     - 1.2941
     - ss_hot cload=1e-11 iload=0.0001
     - V
     - met
   * - ``linestep_low``
     - Input 1.5 to 1.95 V and back in 1 us, and 0.1 V in 100 ns, lowest output
     - ≥ 1.1
     - project
     - 1.0314
     - 1.0878 to 1.1139
     - 1.0314
     - ss_cold cload=1e-11 iload=0.0001
     - V
     - missed

.. end line-transient

Exiting dropout
~~~~~~~~~~~~~~~

The dropexit testbench drops the input from its supply to 1.1, 1.3 or 1.35 V
in 1 us, holds it there for 5 us and returns it in 1 us. 1.3 and 1.35 V lie at
and just above the supply detector's trip, where the loop is in dropout at
10 mA and winds up, so the output follows the returning input until the loop
takes the pass gate back. The rows hold the highest output after the dip, the
error 20 us after the return, and the lowest output after the return less the
lowest during the dip, which is negative when the output still falls once the
input is back.

.. begin dropout-exit, generated by make datasheet

``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Worst at
     - Unit
     - Status
   * - ``dropexit_peak``
     - Input to 1.1, 1.3 and 1.35 V for 5 us, highest output
     - ≤ 1.3
     - project
     - 1.2255
     - 1.231 to 1.406
     - 1.5327
     - ss_cold cload=1e-10 iload=0.01 vdd=1.95
     - V
     - missed
   * - ``dropexit_settle``
     - Input to 1.1, 1.3 and 1.35 V for 5 us, error from 1.2 V 20 us after
     - ≤ 2
     - project
     - 0.19
     - 0.21383 to 0.27742
     - 0.33483
     - ff_hot cload=1e-11 iload=0.01 vdd=1.5
     - %
     - met
   * - ``dropexit_second``
     - Input to 1.1, 1.3 and 1.35 V for 5 us, lowest output after less lowest during
     - ≥ 0
     - project
     - -6.7876
     - 0.000615 to 126.11
     - -6.7876
     - ss_cold cload=1e-10 iload=0.0001 vdd=1.5
     - mV
     - missed

.. end dropout-exit

Restart
~~~~~~~

The restart testbench interrupts the input for 3 us and ramps it back, once in
10 us and once in 1 us. The brownout testbench drops the input from 1.5, 1.8
or 1.95 V to 0, 0.5 and 0.9 V for 3 us with 1 us edges. Both hold the highest
output and the error 20 us after the input is back, and the brownout rows also
the lowest output after the return less the lowest during the dip.

.. begin restart, generated by make datasheet

``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Worst at
     - Unit
     - Status
   * - ``restart_peak``
     - Restart after a 3 us interruption, highest output
     - ≤ 1.3
     - project
     - 1.1965
     - 1.197 to 1.1973
     - 1.1976
     - ss_hot cload=1e-10 iload=0.0001 vdd=1.8
     - V
     - met
   * - ``restart_settle``
     - Restart after a 3 us interruption, largest error from 1.2 V
     - ≤ 2
     - project
     - 0.20025
     - 0.22575 to 0.25242
     - 0.29958
     - ff_hot cload=1e-11 iload=0.01 vdd=1.8
     - %
     - met
   * - ``brownout_peak``
     - Input to 0, 0.5 and 0.9 V for 3 us, highest output
     - ≤ 1.3
     - project
     - 1.196
     - 1.1968 to 1.1975
     - 1.1977
     - ss_hot cload=1e-11 iload=0.0001 vdd=1.95
     - V
     - met
   * - ``brownout_settle``
     - Input to 0, 0.5 and 0.9 V for 3 us, error from 1.2 V 20 us after
     - ≤ 2
     - project
     - 0.19042
     - 0.21383 to 0.27817
     - 0.33717
     - ff_hot cload=1e-11 iload=0.01 vdd=1.5
     - %
     - met
   * - ``brownout_second``
     - Input to 0, 0.5 and 0.9 V for 3 us, lowest output after less lowest during
     - ≥ 0
     - project
     - -10.604
     - -10.224 to 70.874
     - -10.604
     - ss_cold cload=1e-10 iload=0.0001 vdd=1.5
     - mV
     - missed

.. end restart

Full-range load step
~~~~~~~~~~~~~~~~~~~~

The fullstep testbench steps the load from 0.1 to 10 mA with a 1 us edge at
60 us and back at 81 us, at 10 and 100 pF. At 0.1 mA the pass device is in
weak inversion and the output impedance of the loop is at its highest, so the
first edge gives the deepest undershoot of the load range. The slope-triggered
paths limit how fast the output falls and rises, not how far.

.. begin load-step, generated by make datasheet

``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Worst at
     - Unit
     - Status
   * - ``fullstep_undershoot``
     - Load step 0.1 to 10 mA, undershoot
     - ≤ 250
     - project
     - 136.71
     - 216.31 to 254.4
     - 387.07
     - ss_hot cload=1e-11
     - mV
     - missed
   * - ``fullstep_overshoot``
     - Load step 10 to 0.1 mA, overshoot
     - ≤ 250
     - project
     - 104.2
     - 144.13 to 183.92
     - 230.46
     - ss_hot cload=1e-11
     - mV
     - met

.. end load-step

.. image:: transient.png

The plot shows the output at the five corners for the dip to 1.3 V from
1.95 V at 10 mA and 100 pF, and for the full load step at 10 pF. The input is
drawn from the testbench's own source.

Enable
~~~~~~

The enable testbench brings the input up with EN low, then raises EN in 1 us
at 40 us through 1 kOhm. Its rows hold the highest output, the error 20 us
after the rise, and the input current with EN low at 1.95 V, which is bounded
at tt and reported at the other corners.

.. begin enable, generated by make datasheet

``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Limit set by
     - Least
     - Typical
     - Worst
     - Worst at
     - Unit
     - Status
   * - ``enable_peak``
     - Rise of en with the input present, highest output
     - ≤ 1.3
     - project
     - 1.1965
     - 1.197 to 1.1973
     - 1.1979
     - ff_cold cload=1e-11 iload=0.01
     - V
     - met
   * - ``enable_settle``
     - Rise of en with the input present, error from 1.2 V 20 us after
     - ≤ 2
     - project
     - 0.21983
     - 0.2245 to 0.25025
     - 0.29675
     - ss_cold cload=1e-10 iload=0.01
     - %
     - met
   * - ``enable_off``
     - Input current with en low at 1.95 V
     - ≤ 0.5
     - project
     - 0.097075
     - 0.097075
     - 0.097075
     - tt cload=1e-10 iload=0.0001 vdd=1.95
     - uA
     - met
   * - ``enable_off_corners``
     - Input current with en low at 1.95 V, every corner (reported)
     - ≤ 0.5
     - project
     - 0.0016817
     - 0.097075
     - 82.273
     - ff_hot cload=1e-10 iload=0.0001 vdd=1.95
     - uA
     - missed (stretch)

.. end enable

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
for chip simulations. It runs in Icarus Verilog (``iverilog -g2012``).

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
   * - en
     - input logic
     - enable, active high
   * - iload
     - input real
     - current drawn from the output, A
   * - vout
     - output real
     - output voltage, V

A chip simulation instantiates it with its load capacitance, a resistive part
of its load as a conductance and, away from tt, the parameter set of its
corner from the table below, TEMP among them::

   wacrail #(.CLOAD(47e-12), .GLOAD(1e-3)) rail (.vin(vbuck), .vref(vref), .en(rail_on),
                                                 .iload(idomain), .vout(vdomain));

A load given through GLOAD costs nothing, while iload is read at each of its
changes, so a load that moves continuously is best given as GLOAD.

The model integrates the node equations of the loop (v1, the Cm1 and Rm1
branch, v2, x and vout) with a linearised backward Euler step, so a long step
stays stable. Every edge of an input and every change of state (bias, detector,
enable) restarts the step at STEP_START_NS (10 ns). The step then grows, up to
STEP_MAX_NS (20 us), while the local error of a step stays under TOLERANCE
(100 uV on vout, ten times that on the inner nodes), and a step that exceeds it
is taken again shorter, down to STEP_MIN_NS. A step that cannot be made finite
drives vout to NaN, so that a testbench fails.

The pair's current is ITAIL/2 tanh(GM1 (vd + VOS) / ITAIL), so the tail limits
its slew. VOS is the pair's systematic offset, taken from an open-loop copy of
the regulator with fb held at VREF and v1 at its operating level, as the
current into v1 over GM1. Node v1 holds R1 and C1 and meets the Cm1 and Rm1
branch. Node x holds the mirror diode (GMFB) and CX and shares Cm2 with the
output. M7 draws I7Q + GM7 x from the output. The second stage sources at most
I2 and sinks at most I5MAX. The pass device's current is

.. math::

   I_D = I_S \left(F(q_f) - F(q_r)\right) \frac{1 + \lambda v_{SD}}{1 + \theta v_{ov}},
   \quad F(q) = \ln^2(1 + e^q),

with :math:`q_f = (v_{SG} - V_T + \sigma v_{SD})/(2 N U_T)`,
:math:`q_r = q_f - M v_{SD}/(2 N U_T)` and
:math:`v_{ov} = 2 N U_T \ln(1 + e^{q_f})`, so its transconductance and output
resistance follow the load. The divider sets BETA and draws GDIV.

The bias starts when VIN rises through VIN_BIAS. The supply detector's ok
rises at VIN_START and falls at VIN_STOP. While ok is low, or EN is low, the
pass gate is held at VIN and the soft-start follows the output. With EN low
the bias is off and the output is pulled to VSS through GPULL. ok rises
T_ENABLE after EN, and the soft-start then leads the reference from the
present output with time constant TAU_SS, as a power-up does. The slew paths
and the start-up latch's re-arm are not modelled. With both slew paths tied
off in the extracted regulator, the 2 % settling times of the ramp and EN
start-ups at tt and ff_hot did not change (ngspice outside CI, on the
extracted leaves of commit 0811b98), and the paths stay quiet on the 1 to
5 mA load step below.

.. begin model-agreement, generated by make datasheet

Model bench of ``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted, 100 pF:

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
     - 10.16
     - 8.935
     - 11.5
     - 6.491
     - 8.238
   * - Pass fit, largest gm error
     - %
     - 14.44
     - 12.01
     - 13.83
     - 11.85
     - 13.16
   * - Undershoot, transistors
     - mV
     - 23.91
     - 25.18
     - 35
     - 17.05
     - 26.57
   * - Undershoot, model
     - mV
     - 22.46
     - 24.31
     - 33.59
     - 15.66
     - 24.13
   * - Undershoot error
     - %
     - 6.086
     - 3.447
     - 4.05
     - 8.123
     - 9.201
   * - Overshoot, transistors
     - mV
     - 31.16
     - 34.48
     - 46.98
     - 21.66
     - 33
   * - Overshoot, model
     - mV
     - 29.69
     - 33.34
     - 45.33
     - 20.37
     - 30.96
   * - Overshoot error
     - %
     - 4.696
     - 3.296
     - 3.514
     - 5.934
     - 6.202
   * - Start-up settling, transistors
     - us
     - 11.86
     - 13.01
     - 13.22
     - 10.8
     - 11.1
   * - Start-up settling, model
     - us
     - 12.01
     - 13.13
     - 13.35
     - 10.85
     - 11.21
   * - Start-up error
     - %
     - 1.285
     - 0.9109
     - 0.9858
     - 0.4637
     - 0.9749
   * - Model output at 1 mA
     - V
     - 1.197
     - 1.197
     - 1.197
     - 1.197
     - 1.197

.. end model-agreement

model_agreement holds the undershoot error to 20 %, and two rows of the
project's own hold the start-up settling time error to 10 %, on the input's
ramp (model_startup) and on the rise of EN at 10 mA (model_enable), a load
that no parameter is taken at. The model's own
output at 1 mA is held to 1.17 to 1.23 V, because a slip in a schematic leaf,
such as a divider with three units in its lower leg, moves the model and the
transistors alike. That slip is planted in CI and model_vout catches it at
1.40 V.

The pass device's fit is judged over 0.1 to 10 mA, and its largest errors in
current and transconductance are given in the table above. On the 1 ms of
chip-level stimulus of bench/speed.sp (a 1 to 5 mA load step and an input dip
from 1.8 to 1.5 V, each with 1 us edges) the model ran in 0.135 s in Icarus
against 13.7 s for the transistors in ngspice on one thread, 101 times faster,
in ``make speed`` on commit 2a5b9d8 with every leaf extracted. The model's
lowest output in the dip reads 1.155 V against the transistors' 1.143 V,
because the model leaves out the coupling of VIN into v2.

The model's defaults are the tt set. The sets of the other corners are:

.. begin model-parameters, generated by make datasheet

Model bench of ``signoff run signoff/wacrail.toml`` on commit be0bd50, every leaf extracted, 100 pF:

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
   * - TEMP
     - temperature, sets U_T of the pass device
     - C
     - 27
     - -40
     - 125
     - -40
     - 125
   * - VIN_BIAS
     - input at which the bias starts
     - V
     - 1.215
     - 1.342
     - 1.152
     - 1.294
     - 1.067
   * - VIN_START
     - input at which ok rises
     - V
     - 1.297
     - 1.348
     - 1.292
     - 1.298
     - 1.29
   * - VIN_STOP
     - input at which ok falls
     - V
     - 1.228
     - 1.224
     - 1.228
     - 1.227
     - 1.231
   * - T_ENABLE
     - delay from EN to ok
     - s
     - 2.626e-07
     - 6.92e-07
     - 6.537e-07
     - 9.068e-08
     - 1.595e-07
   * - TAU_SS
     - soft-start time constant
     - s
     - 1.125e-06
     - 1.321e-06
     - 1.475e-06
     - 8.607e-07
     - 9.547e-07
   * - GPULL
     - output pull-down, EN low
     - S
     - 0.0008948
     - 0.0008959
     - 0.0004703
     - 0.001398
     - 0.0007125
   * - VOS
     - pair offset at its input
     - V
     - -0.001403
     - -0.001688
     - -0.001408
     - -0.001451
     - -0.001466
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
     - 7.405e+05
   * - C1
     - v1 capacitance
     - F
     - 1.339e-13
     - 1.36e-13
     - 1.369e-13
     - 1.334e-13
     - 1.307e-13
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
     - 7.401e-13
     - 7.283e-13
     - 7.21e-13
     - 7.617e-13
     - 7.639e-13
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
     - 0.0002952
     - 0.0002973
   * - R2
     - v2 resistance
     - Ohm
     - 2.378e+05
     - 2.601e+05
     - 2.691e+05
     - 2.058e+05
     - 1.565e+05
   * - C2
     - v2 capacitance
     - F
     - 7.967e-13
     - 8.03e-13
     - 7.678e-13
     - 8.241e-13
     - 8.119e-13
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
     - 0.665
     - 0.8253
     - 0.4257
   * - GM7
     - M7 transconductance
     - S
     - 6.098e-05
     - 4.323e-05
     - 5.11e-05
     - 6.646e-05
     - 7.544e-05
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
     - 0.000832
     - 0.0006829
     - 0.0009687
     - 0.0007485
     - 0.0009844
   * - VT
     - pass VT
     - V
     - 0.787
     - 0.9815
     - 0.6151
     - 0.9114
     - 0.4903
   * - N
     - pass N
     - -
     - 1.835
     - 1.802
     - 1.809
     - 1.857
     - 1.888
   * - LAMBDA
     - pass LAMBDA
     - 1/V
     - 0.3055
     - 0.3633
     - 0.4644
     - 0.1325
     - 0.1383
   * - THETA
     - pass THETA
     - 1/V
     - 0.2946
     - 0.6634
     - 0.1934
     - 0.4927
     - 0.06573
   * - SIGMA
     - pass SIGMA
     - -
     - 0.1092
     - 0.07395
     - 0.05155
     - 0.1889
     - 0.1715
   * - M
     - pass M
     - -
     - 1.272
     - 1.18
     - 1.33
     - 1.249
     - 1.394
   * - COUT
     - output capacitance besides CLOAD and Cm2
     - F
     - 1.069e-12
     - 1.18e-12
     - 1.197e-12
     - 9.515e-13
     - 9.619e-13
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

``build/lef/wacrail.lef`` from ``make layout`` on commit be0bd50: 158.480 x 190.125 um.

Drawn areas, from the sign-off runs of the same commit:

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

The pictures of the macro and of the core are drawn from their GDS by
``make picture``, and each names the commit of its layout in its caption.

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
