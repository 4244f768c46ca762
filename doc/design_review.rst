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

Review of the first circuit
---------------------------

The circuit that first regulated at the typical corner was read as a design
review, with trial runs that changed one or two sizes in a scratch copy. The
fixes below are in the circuit now. Unless a run is named, the figures come
from the sign-off run of commit f8b6bb2, with the core extracted and the pass
device and divider as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Outer margin 38.9 deg at ff_hot, 0.1 mA, 100 pF. The x pole sat near
       2 f_u, the gates of M7 loaded x, and every lever that helped this
       margin cost either the inner margin or supply rejection.
     - serious
     - The three rows are judged together at their worst conditions
       (``make worst``). M7 is short (W/L 16 at L 0.5), the mirror runs at
       twice the pair's current, stage 2 runs at 12 uA with a short M5,
       Rm1 is 7.2 kOhm and the tail 5 uA. Cm1 (2.2 pF) is set by supply
       rejection and Cm2 (2.0 pF) by f_u. Outer margin 53.4 deg at ff_hot,
       inner margin 51.0 deg at ss_cold, 0.3 mA, 30 pF, supply rejection
       37.1 dB at ss_cold.
     - phase_margin, phase_margin_inner, psr over their grids.
   * - C2
     - M6 left saturation at ff_hot and 0.1 mA, where the pass gate sits
       0.23 V under the input; stage 2's gain fell from 153 to 19.
     - serious
     - Every unit source is drawn at W/L 4 (W 8, L 2), so the bias runs in
       weak inversion and M6 saturates at 0.12 V. The DC loop gain is held
       at 62 dB or more, which keeps 1.2 V / T0 under 1 mV of the 8 mV that
       the accuracy budget holds for load, line, temperature and leakage.
       Least value 65.6 dB, at ss_hot and 10 mA.
     - loop_dc_gain at every corner and load.
   * - C3
     - Hand terms 5 to 10 times off: the hand pole pair ignored the x node and
       the hand f_u ignored Cm1, and the fit could not place its zeros.
     - serious
     - The x node is sped up (C1) and the hand terms are derived again: f_u
       carries Cm1/A3, and the pole pair comes from the x node and stage 2
       together. Gain, dominant pole and f_u agree within 1.05 and the pair
       within 1.6. The zeros do not: the fit places one of them in the right
       half plane, for the phase of the poles beyond its band. The row stays
       in signoff/pending with three attempts.
     - loop_fit_mag, loop_fit_phase, hand_terms; the derivation's
       known-answer tests in ``make check``.
   * - C4
     - Supply rejection did not follow f_u.
     - moderate
     - At 10 kHz it follows beta gm1 / (w Cm1) at ss_cold, the loop gain
       from the output to the pass gate, so Cm1 is sized from it and f_u is
       set by Cm2. Every sizing was judged on the psr bench at ss_cold.
     - psr at every corner; ``make worst``.
   * - C5
     - Start-up settling at 1.55 % against 2 % at ss_hot, with the drawn
       core still to add wiring to the soft-start.
     - moderate
     - The soft-start resistor is six units (0.75 MOhm, tau 3.1 us at
       typical). Settling is 0.63 % at ss_hot with the core extracted, and
       0.68 % at the high-passive crossings.
     - startup_settle, restart_settle; doc/crossings.rst.
   * - C6
     - The loop-gain library writes its own least squares and complex
       arithmetic, which tcllib provides.
     - minor
     - The library takes its complex arithmetic from math::complexnumbers and
       its least squares from the singular value decomposition of
       math::linearalgebra. The loop-fit figures at tt, 0.1 and 10 mA, did not
       change in the printed digits. The model's fits use math::optimize.
     - ``make check``.

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A fault that patches ip/bias.sp alone changes a schematic that no row
       simulates once the core is drawn.
     - serious
     - The bias fault patches ip/bias.sp and layout/core.tcl together and
       rebuilds the layout; function_tt catches it on the extracted core.
     - The faults check of signoff/wacrail.toml.
   * - D2
     - A circuit slip moves the model and the transistors alike, so a row on
       their difference cannot catch a model fault.
     - serious
     - model_vout holds the model's own output at 1 mA to 1.17 to 1.23 V.
       The planted divider with three units in its lower leg moves it to
       1.40 V at every corner while model_agreement stays met.
     - model_vout, fault divider_three_lower.
   * - D3
     - The bias bench read the schematic bias, so bias_unit and
       softstart_release never saw the drawn core.
     - moderate
     - The bias bench is built on wacrail_core through its ports and reads
       the labelled nets sten, rs and vbp; a buffered copy of vbp drives a
       unit replica in the bench. The model bench takes the bias-start
       threshold and the soft-start time constant from sten and rs of the
       extracted core alone.
     - bias_unit, softstart_release and model_startup on the extracted core.
   * - D4
     - Generic res_high_po names do not match the generator's devices, and a
       wire load inside a child is refused by LVS.
     - moderate
     - Resistors use the width-named devices with l alone, every MOS gives
       the layout's finger count as nf, and the core's wire loads went with
       the layout key.
     - lvs of signoff/wacrail_core.toml.
   * - D5
     - A layout fault with no build step is judged on the copied GDS.
     - moderate
     - ``make layout`` writes build/gds/wacrail_core.gds from a clean
       folder and runs before sign-off; the layout fault rebuilds it.
     - The faults check of signoff/wacrail_core.toml.
