Design review
=============

The plan was reviewed before any circuit existed by reviewers who saw only the
requirements and the plan. Each finding below came with a worked failing case.
The table keeps the finding, its severity, what the design does about it, and
the bench or run that covers it. The later cases were found by reading the plan
again and are checked against the circuit as it now stands.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair at ss_cold and 1.5 V needs about 1.11 V of
       source-gate voltage at 1 uA, which leaves the tail current source no
       headroom.
     - serious
     - The pair is pfet_01v8_lvt with each device at 96 um2, because the lvt
       device's Avt of 10.9 mV um is nearly twice the plan's figure.
     - Every row at ss_cold; accuracy with 30 seeds.
   * - R2
     - A pass device sized at ss_hot carries only about 0.8 times as much
       current per micron at ss_cold, so dropout and vout_low fail cold.
     - serious
     - The pass device is sized at ss_cold, the weaker corner, for 10 mA with
       0.3 V across and its gate at 0.25 V.
     - dropout at every corner; vout_low at 1.5 V.
   * - R3
     - Without a soft-start the loop rails during a fast input ramp at the hot
       corners and the output follows the input past 1.3 V.
     - serious
     - The reference reaches the pair through an RC (tau near 4 us) whose
       capacitor is held discharged until about 2 us after the bias runs.
     - startup and restart at every corner, 10 and 100 pF, 0.1 and 10 mA.
   * - R4
     - The pole at x, set by the mirror diode and Cm2, sits near 1.8 times the
       unity-gain frequency when the mirror carries only the pair's current.
     - serious
     - Two long sources of unit W/L add 1 uA each into x and v1, so the
       mirror runs at twice the pair's current. The mirror's area, which
       matching needs, still puts the x pole near 2.9 MHz at tt, about twice
       f_u (loopfit bench, schematic, commit 9177e34). This remains open:
       phase_margin at ff_hot and the loop-fit rows are in signoff/pending.
     - phase_margin over its grid at every corner.
   * - R5
     - The loop through Cm2, x, M4, v1, v2 and the pass device keeps little
       margin at 10 mA and 10 pF, and a break at fb does not show it.
     - serious
     - A second Middlebrook break in series with Cm2, with the outer loop held
       open by an RC at fb. Cm2/Cm1 is 0.75 and Rm1 is 18.7 kOhm. The inner
       margin is 46 degrees or more at every corner in the sign-off run of
       commit 9177e34 (schematic).
     - loop bench, pm_inner_deg, held by the row phase_margin_inner.
   * - R6
     - The first load-step estimate forced f_u to 2 MHz, which the output pole
       at 0.1 mA cannot allow.
     - serious
     - The undershoot is estimated from the loop's output inductance and the
       unity-gain frequency is kept near 1.2 MHz.
     - undershoot and overshoot at every corner.
   * - R7
     - A loop fit from 100 Hz to 3 f_u cannot see the dominant pole or the two
       zeros, and the reference paper's approximations do not fit this circuit.
     - serious
     - The fit runs from 10 mHz to 30 f_u and is judged up to 3 f_u. The hand
       terms are derived for this circuit in the loopfit bench.
     - loop_fit_mag, loop_fit_phase, hand_terms; the loop-gain tests.
   * - R8
     - A dead regulator passes the AC benches when their operating point lands
       on the bias's zero-current state, and a start-up that never starts
       passes when settling is taken against its own final value.
     - moderate
     - settle_pct is taken against 1.2 V. The AC benches print vout_op and
       ibias_ua, which rows of the project's own hold in a band.
     - startup_settle; loop_vout_op, loop_ibias, psr_vout_op.
   * - R9
     - An ideal 10 mA sink present at t = 0 drags the output to about -1 V
       through the feedforward device's drain junction.
     - moderate
     - Sinks start after the input has settled. The start-up and regulate
       benches use a resistor of 1.2 V / iload.
     - startup, regulate, restart.
   * - R10
     - An accuracy split of 20, 1.5 and 8.5 mV fills the 30 mV window.
     - moderate
     - Mismatch 16 mV, systematic 8 mV and 6 mV in reserve. Divider legs are
       930 um2 each. The sign-off run of commit 9177e34 on the schematic
       gives a 3 sigma spread of 11.5 mV at tt.
     - vout_low, vout_high with 30 seeds.
   * - R11
     - 300 accuracy runs of a 250 us deck take 31 to 51 minutes.
     - moderate
     - The accuracy deck runs 100 us and the pass device is one kit instance
       with 60 fingers. A whole sign-off run took 54 s on 8 cores in CI.
     - CI time in the README.
   * - R12
     - Supply rejection falls with the inner-loop gain and near triode at
       1.5 V, to about 38 dB at ss.
     - moderate
     - f_u is kept at 1.2 MHz or more at ss.
     - psr at every corner.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The reference is present while the input is at 0 V, so nothing holds
       the soft-start capacitor empty and it charges to 0.6 V. When the input
       ramps, a discharge that ends with the bias start leaves the loop a full
       target, and the output overshoots. A short supply interruption does the
       same.
     - serious
     - The discharge device turns on from about 0.5 V of supply, well before
       the bias can start, and is held on for about 2 us after the bias runs,
       some 40 time constants of the discharge. The release is timed rather than
       sensed from rs. After an interruption an lvt diode empties the delay
       node into vin, so the hold starts again. In the sign-off run of commit
       9177e34 (schematic) rs is released below 18 mV at every corner.
     - startup (the reference settles for 20 us before the ramp), restart
       (a 3 us interruption), softstart_release.
   * - L2
     - A chip-level model without the bias start and the soft-start shows the
       rail valid several microseconds before the circuit reaches it, so a
       reset timed on the model can release early on silicon.
     - moderate
     - The model must carry the bias-start threshold and the soft-start time
       constant, taken from block benches at each corner, with a row of the
       project's own comparing its start-up settling time with the
       transistors.
     - Not built yet: listed in signoff/pending with the model.
