Design review
=============

The architecture of wacrail was reviewed before any circuit existed, by
reviewers who saw only the specification and the architecture, and every
later change to the architecture was reviewed the same way. Each finding came
with a worked failing case. The tables keep the failing case, its severity,
what was done about it, and the bench, row or run that covers it.

A failing case describes the design as it was reviewed, and each fix ends with
the design as it now stands. Unless another run is named, the current figures
come from the sign-off run of commit 5b51330, the run of the datasheet's
characteristics, with the core extracted and the pass device and the divider
as schematics. Sizes come from the netlists in ip/.

Review of the first architecture
--------------------------------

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
     - The pair was made pfet_01v8_lvt. Its Avt of 10.9 mV um needs about
       96 um2 a device rather than the 45 um2 first budgeted, and each device
       is 96 um2 (W 48, L 2).
     - Every row at ss_cold; accuracy with 30 seeds.
   * - R2
     - A pass device sized at ss_hot carries only about 0.8 times as much
       current per micron at ss_cold, so dropout and vout_low fail cold.
     - serious
     - The pass device is sized at ss_cold, the weaker corner, for 10 mA with
       0.3 V across and its gate at 0.25 V. It is W 600 um and L 0.15 um in
       60 fingers, and the dropout row reads 1.196 V at least.
     - dropout at every corner; vout_low at 1.5 V.
   * - R3
     - Without a soft-start the loop rails during a fast input ramp at the hot
       corners and the output follows the input past 1.3 V.
     - serious
     - A soft-start was added. The reference first reached the pair through
       an RC with tau near 4 us, whose capacitor was held discharged until
       about 2 us after the bias ran (L1). It now passes a filter of
       0.75 MOhm and 1.37 pF (tau near 1 us) that follows fb while the
       supply detector holds the output off (P1). The start-up peak is
       1.1976 V at most.
     - startup and restart at every corner, 10 and 100 pF, 0.1 and 10 mA.
   * - R4
     - The pole at x, set by the mirror diode and Cm2, sits near 1.8 times the
       unity-gain frequency when the mirror carries only the pair's current.
     - serious
     - Two long sources of unit W/L first added 1 uA each into x and v1, so
       that the mirror ran at twice the pair's current. The mirror's area,
       which matching needs, still left the x pole near 2.9 MHz at tt, about
       twice f_u (loopfit bench, schematic, commit 9177e34), and the case
       stayed open until C1. The boost sources are now W 32 and L 4, two
       units' worth each. The least phase margin over the grid is 55.3 deg,
       and both loop-fit rows are met.
     - phase_margin over its grid at every corner.
   * - R5
     - The loop through Cm2, x, M4, v1, v2 and the pass device keeps little
       margin at 10 mA and 10 pF, and a break at fb does not show it.
     - serious
     - A second Middlebrook break in series with Cm2, with the outer loop
       closed at DC and held open at fb above 1 uHz. At commit 9177e34
       Cm2/Cm1 was 0.75 and Rm1 18.7 kOhm, and the sign-off run of that
       commit (schematic) gave an inner margin of 46 degrees or more at every
       corner. Cm1 is now 2.2 pF, Cm2 2.0 pF and Rm1 7.2 kOhm, and the inner
       margin is 51.9 deg or more.
     - loop bench, pm_inner_deg, held by the row phase_margin_inner.
   * - R6
     - The first load-step estimate forced f_u to 2 MHz, which the output pole
       at 0.1 mA cannot allow.
     - serious
     - The undershoot is estimated from the loop's output inductance,
       Cm1 / (beta gm1 gm3), and f_u was kept near 1.2 MHz. At tt and 100 pF
       the loop now crosses unity at 1.07 MHz at 0.1 mA and 0.99 MHz at
       10 mA (loop plot of ``make datasheet`` on commit 5b51330, core
       extracted). The 1 to 5 mA step undershoots by 35.0 mV at most.
     - undershoot and overshoot at every corner.
   * - R7
     - A loop fit from 100 Hz to 3 f_u cannot see the dominant pole or the two
       zeros, and the approximate poles and zeros in Section II of
       "Capacitor-Less Low-Dropout (LDO) Regulator with 99.99% Current
       Efficiency using Active Feedforward and Reverse Nested Miller
       Compensations" (IEEE Access, 2019) are off by 2 Cm2/Cm1 for this
       circuit.
     - serious
     - The fit runs from 10 mHz to 30 f_u and is judged up to 3 f_u. The hand
       terms are derived for this circuit in the loopfit bench. Both fit rows
       are met, at 0.79 dB and 4.8 deg at most, and the hand terms are out of
       reach (C3).
     - loop_fit_mag, loop_fit_phase, hand_terms; the loop-gain tests.
   * - R8
     - A dead regulator passes the AC benches when their operating point lands
       on the bias's zero-current state, and a start-up that never starts
       passes when settling is taken against its own final value.
     - moderate
     - settle_pct is taken against 1.2 V. The AC benches print vout_op and
       ibias_ua, which rows of the project's own hold in a band.
     - startup_settle; loop_vout_op, loop_ibias, psr_vout_op, psr_ibias.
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
     - The budget became mismatch 16 mV, systematic 8 mV and 6 mV in
       reserve. The divider legs were first 930 um2 each, and the sign-off
       run of commit 9177e34 (schematic) gave a 3 sigma spread of 11.5 mV at
       tt. The legs are now 224 um2 each. Over 300 samples of
       ``make mismatch`` on commit 47b4cd6 (core extracted) the output sigma
       is 4.4 mV at tt, and the 30-sample rows read 1.1827 V for mean - 3
       sigma and 1.2111 V for mean + 3 sigma.
     - vout_low, vout_high with 30 seeds.
   * - R11
     - 300 accuracy runs of a 250 us deck take 31 to 51 minutes.
     - moderate
     - The accuracy deck was cut to 100 us and now runs 65 us. The pass
       device is one kit instance with 60 fingers. CI took 769 s on 8 cores
       for a clean clone of commit 5b51330.
     - CI time in the project overview, section Sign-off.
   * - R12
     - Supply rejection falls with the inner-loop gain and near triode at
       1.5 V, to about 38 dB at ss.
     - moderate
     - f_u was held at 1.2 MHz or more at ss. Supply rejection is now judged
       on its own bench for every sizing (C4), and reads 36.9 dB at least.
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
     - The discharge device was made to turn on from about 0.5 V of supply,
       well before the bias could start, and held on for about 2 us after
       the bias ran, some 40 time constants of the discharge. After an
       interruption an lvt diode emptied the delay node into vin, so the hold
       started again. In the sign-off run of commit 9177e34 (schematic) rs
       was released below 18 mV at every corner. The discharge has since
       given way to the tracking of P1. While the supply detector holds the
       output off, rs follows fb and the reference is cut from the filter,
       and rs is 25.7 mV at most when the loop is released.
     - startup (the reference settles for 20 us before the ramp), restart
       (a 3 us interruption), softstart_release.
   * - L2
     - A chip-level model without the bias start and the soft-start shows the
       rail valid several microseconds before the circuit reaches it, so a
       reset timed on the model can release early on silicon.
     - moderate
     - The model carries the bias-start input (VIN_BIAS), the supply
       detector's trips (VIN_START and VIN_STOP) and the soft-start time
       constant (TAU_SS), which the model bench takes from the
       extracted core at each corner. Its start-up settling time is within
       0.61 % of the transistors'.
     - model_startup.

Review of the first circuit
---------------------------

The circuit that first regulated at the typical corner was read as a design
review, with trial runs that changed one or two sizes in a scratch copy and
ran one condition each on the schematic. The failing cases give the figures
of that review.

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
       (``make worst``). M7 is short (two devices of W/L 16 at L 0.5 um), the
       boost sources carry two units each into x and v1, stage 2 runs at
       12 uA with a short M5, Rm1 is 7.2 kOhm and the tail 5 uA. Cm1 (2.2 pF)
       is set by supply rejection and Cm2 (2.0 pF) by f_u. In the sign-off
       run of commit f8b6bb2 (core extracted) the outer margin was 53.4 deg
       at ff_hot, the inner margin 51.0 deg at ss_cold, 0.3 mA, 30 pF, and
       supply rejection 37.1 dB at ss_cold. All three rows are met now
       (R4, R5 and R12 give the figures).
     - phase_margin, phase_margin_inner, psr over their grids.
   * - C2
     - M6 left saturation at ff_hot and 0.1 mA, where the pass gate sits
       0.23 V under the input, and stage 2's gain fell from 153 to 19.
     - serious
     - Every unit source is drawn at W/L 4 (W 8, L 2), so the bias runs in
       weak inversion and M6 saturates at 0.12 V. The DC loop gain is held
       at 62 dB or more, which keeps 1.2 V / T0 under 1 mV of the 8 mV that
       the accuracy budget holds for load, line, temperature and leakage.
       Its least value is 65.5 dB.
     - loop_dc_gain at every corner and load.
   * - C3
     - Hand terms 5 to 10 times off. The hand pole pair ignored the x node,
       the hand f_u ignored Cm1, and the fit could not place its zeros.
     - serious
     - The x node was sped up (C1) and the hand terms were derived again,
       with f_u carrying Cm1/A3 and the pole pair taken from the x node and
       stage 2 together. The row is recorded as out of reach after three
       attempts and printed as unmet; the datasheet gives the reason and the
       attempt records give the figures.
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
     - The soft-start resistor was made six units (0.75 MOhm), for tau near
       3.1 us at typical, and settling was 0.63 % at ss_hot in the sign-off
       run of commit f8b6bb2 (core extracted). The filter capacitor has since
       shrunk to 1.37 pF, for tau near 1 us, and the model bench measures
       TAU_SS from 0.86 to 1.48 us over the corners. Settling is 0.30 % at
       most at the sign-off corners and at the high-passive crossings
       (``make crossings`` on commit 82b6d64, core extracted).
     - startup_settle, restart_settle; the crossing runs in the Crossings
       document.
   * - C6
     - The loop-gain library writes its own least squares and complex
       arithmetic, which tcllib provides.
     - minor
     - The library takes its complex arithmetic from math::complexnumbers and
       its least squares from the singular value decomposition of
       math::linearalgebra. The loop-fit figures at tt, 0.1 and 10 mA, did
       not change in the printed digits when it was changed. The model's
       fits use math::optimize.
     - ``make check``.

Review of the architecture for the drawn core and the model
-----------------------------------------------------------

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
       rebuilds the layout. function_tt catches it on the extracted core.
     - The planted fault dead_bias_kick.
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
       the labelled nets ok, rs and vbp. A buffered copy of vbp drives a
       unit replica in the bench. The model bench takes the release threshold
       and the soft-start time constant from ok and rs of the extracted core
       alone. Both read sten until the supply detector took over the release.
     - bias_unit, softstart_release and model_startup on the extracted core.
   * - D4
     - Generic res_high_po names do not match the generator's devices, and a
       wire load inside a child is refused by LVS.
     - moderate
     - Resistors use the width-named devices with l alone, every MOS gives
       the layout's finger count as nf, and the core's wire loads went with
       the layout key.
     - lvs of the core's sign-off configuration.
   * - D5
     - A layout fault with no build step is judged on the copied GDS.
     - moderate
     - ``make layout`` writes build/gds/wacrail_core.gds from a clean
       folder and runs before sign-off, and every planted fault rebuilds it.
     - The planted layout fault pair_finger_on_rs, caught by lvs.

Review of the landed regulator
------------------------------

The regulator as signed off on commit a5647fd was read again with transients
beyond the specification's benches. The failing cases give the figures of
that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The input falls from 1.8 V to 0 for 3 us and returns in 1 us. The bias
       is dead while the input returns, so nothing holds the pass gate and
       the output reaches 1.60 V at tt and 1.72 V at ss_cold.
     - serious
     - A supply detector holds the pass gate at VIN and clamps v1 to VSS
       below 1.275 V and until the bias has run. After the dips to 0, 0.5
       and 0.9 V the output peaks at 1.1977 V at most.
     - brownout_peak; restart_peak and restart_settle, now also with a 1 us
       return.
   * - F2
     - The input dips to 1.1 V for 5 us. The loop winds up in dropout and
       the output peaks at 1.59 to 1.66 V when the input returns.
     - serious
     - The 1.1 V dip lies under the detector's trip, so the pass device is
       held off instead of winding up. Dips to 1.3 and 1.35 V, between the
       trip and the point where the loop leaves dropout at 10 mA, still wind
       up and reach 1.53 V. That case is open (T3).
     - dropexit_peak, open with three recorded attempts.
   * - F3
     - The load steps from 0.1 to 10 mA and back with 1 us edges. The output
       falls by up to 564 mV and peaks at 1.46 V at ss_hot, 10 pF.
     - serious
     - Slope-triggered undershoot and overshoot paths act on the pass gate.
       The overshoot is met, at 230 mV at most. The undershoot still reaches
       385 mV and is open (T4).
     - fullstep_overshoot; fullstep_undershoot, open with four recorded
       attempts.
   * - F4
     - The model's offset is taken from the closed-loop output, so its DC
       output equals the transistors' by construction.
     - moderate
     - The model bench now takes the offset from an open-loop copy, with fb
       held at VREF and v1 at its operating level, as the current into the v1
       source over gm1. The start-up is also compared on an EN start-up at
       10 mA, a load that no parameter is taken at.
     - model_vout with the divider fault; model_startup and model_enable.

Review of the architecture for the transient parts and power-down
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A hold driven from sten alone. sten stays low through a dip and
       pulses on the return, and its pulse discharged the soft-start, so the
       output fell to 0.23 V with the input back.
     - serious
     - The hold follows a comparator of the input, and sten only keeps it
       on until the bias has run. The soft-start is no longer discharged by
       sten. It follows fb while the supply is low, so a restart begins at
       the present output. While the loop restarts, the output still falls
       up to 11.4 mV below its lowest point during the dip (T2).
     - brownout_peak, brownout_second, dropexit_second.
   * - P2
     - With EN low and sten high, the kick alone draws 8.5 to 18.9 uA, and
       the disabled output floats to 1.44 V at ff_hot.
     - serious
     - EN low gates the kick, holds vbp at VIN and the NMOS bias line at
       VSS, empties the delay node, cuts VREF from the soft-start, holds the
       pass gate and pulls VOUT to VSS. The off current is 0.097 uA at tt
       and 1.95 V. At ff_hot the pass device leaks 81.7 uA, which the
       pull-down sinks.
     - enable_off, enable_off_corners (reported), enable_peak,
       enable_settle.
   * - P3
     - A level threshold near 50 mV fires in the specification's own step.
     - serious
     - The paths trigger on slope, near 0.6 V/us, above the 0.5 V/us that
       the architecture proposed. The specification's step keeps its
       undershoot and overshoot, and its lowest output after the return edge
       is held by a row.
     - undershoot, overshoot, loadstep_low_after.
   * - P4
     - Resistance between the divider's tap and VOUT costs dropout margin.
     - moderate
     - The drawn macro senses VOUT at its pin through a strap of the
       divider's own, so the output strap lies inside the loop. Where the
       sense strap lands on VOUT is invisible to LVS. It was read from the
       layout and is shown in the datasheet's picture of the macro. The
       straps' resistance, estimated from their geometry at 0.21 Ohm, did
       not move the dropout row (datasheet, section Layout).
     - macro_function, with the macro's LVS and LEF check; the datasheet.
   * - P5
     - The 50 mA version on today's core keeps too little inner margin.
     - moderate
     - Not built yet. The 50 mA core gets its own sizing.
     - The 50 mA configuration, when built.

Review of the transient parts as built
--------------------------------------

The parts above were built in a form that differs from the architecture. The
detector holds the output off in every dip below its trip, rather than
letting the loop track the input in dropout, and it had no hysteresis then.
One reviewer who saw only the specification, the architecture and a
description of the built parts worked the cases below from hand estimates and
single-device ngspice runs of the kit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Any dip below about 1.27 V turns the rail off, even a dip to 1.22 V
       that a loop in dropout could ride through at 0.1 mA, and nothing tells
       the chip.
     - serious
     - Kept as designed and stated in the datasheet's section on
       undervoltage. A loop-state anti-windup that lets the output track the
       input in dropout is the fix that also closes T3. A power-good output
       would be a new port, outside the macro's ports.
     - The datasheet; brownout and dropexit rows.
   * - T2
     - At 100 pF and 0.1 mA the output still decays through its load while
       the loop restarts, because the release waits for the end of sten's
       pulse and the pass gate then needs about 0.3 us to come down.
     - moderate
     - Open, with four recorded attempts, among them an earlier release, a
       replica clamp on v1 and a shorter pulse of sten.
     - brownout_second and dropexit_second, open.
   * - T3
     - Between the trip and about 1.41 V at 10 mA the loop winds up with
       nothing to stop it, and a return from there within 1 us overshoots.
     - serious
     - A case was added to the dropexit bench at 1.3 and 1.35 V. It reaches
       the 1.53 V of F2, and the row is open.
     - dropexit_peak, open.
   * - T4
     - A slope trigger limits the rate of the output's fall, not its depth.
     - serious
     - Open. A level term on the pass gate is the next step. A lower falling
       trigger made the line step ring at ss_cold.
     - fullstep_undershoot, open with four recorded attempts.
   * - T5
     - The 1 us soft-start rises at up to 1.16 V/us, above the overshoot
       path's trigger, so the path acts during every start.
     - moderate
     - Kept as intended, and said so beside the overshoot path. The path
       only slows the pass gate's fall during a start, and no start
       overshoots at any corner.
     - startup_peak, restart_peak, enable_peak.
   * - T6
     - Without hysteresis, an input resting within a source drop of the trip
       cycles the rail, and buck ripple reaches the comparator through the
       speed-up capacitor.
     - moderate
     - The first hysteresis switch was removed because the operating points
       of the loop, loop-fit and model decks failed to converge with it at
       ss_cold. The detector now has about 40 mV of hysteresis from half a
       unit under its divider. The decks of many copies start from the
       regulating state (Design failures, "Operating points with every leaf
       extracted"). With 20 mV of ripple at 1 MHz on a
       slow crossing, ok changes once each way at every corner (32 times at
       ss_cold without the hysteresis).
     - detect_toggles.
   * - T7
     - The NMOS that ties rs to fb cannot pass levels near 0.6 V, so after a
       short shallow dip rs may stay at 0.6 V.
     - minor
     - Dips to 1.0 and 1.2 V for 0.2 and 1 us at tt and ss_cold, run on
       the schematic while this review was worked, showed no output above
       its level before the dip. No change.
     - brownout_peak, dropexit_peak.
   * - T8
     - The off current at ff_hot, about 82 uA, is almost three times the
       quiescent current at tt.
     - minor
     - Stated in the datasheet at every corner. A longer pass device is
       judged for the 50 mA version.
     - enable_off_corners (reported).

Review of the first transient parts
-----------------------------------

A second reviewer ran short decks on the extracted core of the first
transient parts, with a 0.5 Ohm source and EN tied to VIN, at the corners
named. The failing cases give the figures of those decks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss_cold with a 1.5 V input, dips to 0.4 to 0.7 V for 3 us left the
       output at 0 V. The lvt diode drained the latch's delay node only to
       VIN plus its threshold, and on the input's return sten's pull-up lost
       to the weak pull-down, so the bias stayed in its zero-current state.
       Every brownout case started from 1.8 V, where this does not occur.
     - serious
     - Four nfets of L 16 um in series, gates at VIN, drain the delay node
       once the bias current is gone, and two unit copies of the bias
       current outrun them while it runs. The dips now start from 1.5, 1.8
       and 1.95 V, and a sweep of the dip's depth from 0 to 1.2 V was added.
       Every depth recovers.
     - dipsweep_settle, with the planted re-arm fault; brownout and
       dropexit rows.
   * - B2
     - Input 1.5 to 1.6 V and back with 100 ns edges, 0.1 mA, 10 pF, gave
       1.034 V lowest and 1.281 V peak at ss_cold. The slew paths were not
       the cause.
     - serious
     - The 0.1 V steps with 100 ns edges were added to the linestep bench.
       Capacitance from VIN to v2 and to vbp was tried and did not help,
       because M5 through Cm1 holds v2 at about 1/gm5 above the inner loop's
       crossing, and vbp already follows VIN. The linestep bench's lowest
       output is 1.033 V, and the row is open with three recorded attempts.
     - linestep_peak (met) and linestep_low (open).
