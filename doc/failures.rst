Design failures
===============

Each entry is a failure met while the circuit and its testbenches were brought
up, with its cause, its fix, and the design as it now stands. The figures of a
failure come from ngspice runs of the schematic made at the time, at the
typical corner unless a corner is named, and CI does not repeat them. A
current figure names its run, and a current size comes from the netlists in
ip/.

Bias and soft-start
-------------------

Start signal never rose
   The first start-up latch held sten low at power-up. The drain junction of
   its PMOS coupled the latch node up with vin and nothing held it down. The
   latch was changed to drive sten through an inverter from a delay node whose
   MIM goes to vss, as it still does.

Soft-start released with rs at 177 mV
   sten fell slowly through the delay capacitor, so the discharge device
   weakened while rs was still being pulled up through the filter resistor.
   The delay was moved to an internal node, so that sten switches sharply. The
   discharge device has since been replaced by tracking (see "Second outage
   from the start-up latch"), and rs is 25.7 mV at most when the loop is
   released, in the sign-off run of commit 5b51330 with the core extracted.

Start-up latch stuck with sten high
   The hold-down was as strong as the kick (both L = 4 um), and the beta
   multiplier settled at nine times its current with sten high. The hold-down
   was lengthened to L = 16 um and the kick kept at L = 4 um, as they are now,
   because a kick of L = 16 um never released at ss_cold.

Model bin fault at the slow corner
   nfet_01v8 at W = 0.42 um, L = 20 um stops ngspice at ss with "Pclm is not
   positive". L = 16 um is used instead.

Late release after an interruption at ss_cold
   After a supply interruption the delay node kept about 0.71 V behind the
   n-well junction, so sten rose late and only partly, and rs was released at
   48 mV. A capacitor from vin to sten and a PMOS gated by vin were tried
   first and did not work. An lvt diode from the delay node to vin, which
   drained it to about 0.48 V, brought the release near 10 mV. The diode is
   still in place. It drains the node only to vin plus its threshold, so the
   re-arm stack of "Output left off after a dip" now takes the node the rest
   of the way.

Bias bench drew 1 mA from the dead supply
   The unit loads had their drains at a fixed 0.9 V, which forward-biased
   their junctions into vin at 0 V. The drain node now ramps with the supply.

Soft-start with no discharge overshoots
   During bring-up the soft-start had no discharge device. With the reference
   present before the supply, rs sat at 0.6 V when the input ramped, the loop
   started at full target and the output peaked at 1.38 V. A discharge held
   on by sten until well after the bias ran mended it. The soft-start now
   follows fb while the supply is low instead (see "Second outage from the
   start-up latch").

Loop and stages
---------------

Output wire load on an undeclared node
   The pass leaf carried its output wire load to vss, which is not one of its
   ports. The floating node made the operating point fail, and ngspice fell
   back to a transient operating point with the regulator in a wrong state.
   The wire load was moved to the divider leaf, which has vss. Since the
   divider was drawn, its netlist holds no wire load.

Inner-loop margin with the outer loop closed
   Breaking the loop at Cm2 while the outer loop stayed closed left a circuit
   that is itself unstable without Cm2. The return ratio then had
   right-half-plane poles and its phase rose with frequency, so no margin could
   be read from it. The loop bench was changed to hold fb at its DC level
   through 1 GOhm and 1 F while it breaks the loop at cm. The 1 GOhm is now a
   1 TH inductor (see "Operating points with every leaf extracted").

Divider current ten times the budget
   The divider legs were first drawn at 23 kOhm, which drew 26 uA. Each leg
   became four units of about 38 kOhm, as it still is.

Output spread from mismatch
   With an 8 um2 mirror, unit-sized boost sources and a 48 um2 lvt pair, the
   output sigma at tt was 9.7 mV and vout_low read 1.158 V. The lvt pair has
   an Avt of 10.9 mV um, and the mirror's offset reaches the input multiplied by
   its gm over the pair's. The pair went to 96 um2 per device, the mirror to
   64 um2 in weak inversion and the boost sources to 64 um2, and sigma fell to
   3.8 mV. The boost sources have since doubled to 128 um2 each. Over 300
   samples of ``make mismatch`` on commit 47b4cd6, with the core extracted,
   sigma is 4.4 mV at tt.

Systematic output error after the mirror was widened
   The wide mirror put x at 0.52 V while M5 held v1 at 0.63 V. With a stage-1
   gain of only 40, the 117 mV difference appeared as 6 mV of output error. M5
   was set to the mirror's current density (W/L = 48), which brought v1 within
   30 mV of x. M5 has since been shortened (see "Inner loop lost with a faster
   second stage"). The output at tt is 1.1972 V, in the sign-off run of
   commit 5b51330 with the core extracted.

Inner-loop margin after M5 was widened
   The wider M5 raised gm2, so Rm1 - 1/gm2 and the inner loop's gain grew, and
   the inner margin fell to 39 degrees at 1 mA and 10 pF. Rm1 was raised to
   19 kOhm. It is now 7.2 kOhm (see "Inner loop against Rm1 at two loads").

Testbenches
-----------

Light-load plateau read before the soft-start settled
   The accuracy bench sampled the 0.1 mA plateau 22 us after the soft-start
   release, about 4 mV short of its final value. The load was then held at
   0.1 mA until 60 us and sampled from 56 us. Since the soft-start's time
   constant fell to about 1 us, the deck holds 0.1 mA until 35 us and samples
   it from 31 us.

Mismatch summary read no sample
   When the datasheet generator took its log reader from the model's fit
   code, one call in the mismatch summary kept the old unqualified name, so
   ``make mismatch`` counted every one of its 900 runs as failed. The call now
   names the shared reader.

Loop-fit data written to the project root
   ngspice wrote its wrdata files to its working directory, which was the
   project root, so the loopfit bench could not find them in its run folder.
   The bench now runs ngspice from its run folder.

Datasheet figures without their loads
   Every testbench loads the output with a resistor, and the datasheet did
   not say so, nor which load the detector's row used. With a
   constant-current load, the start-up at ss_cold peaked at 1.64 V with
   10 mA and 10 pF, and the loop through Cm2 had 40.8 to 41.5 deg of margin.
   With 1 mA and 100 pF rather than the detect testbench's 0.1 mA and 10 pF,
   ok changed four times at tt and ff_hot (ngspice runs of the extracted
   leaves of commit 2ac057e). The datasheet now names those loads.

Loop at every corner
--------------------

Inner loop lost with a faster second stage
   Doubling the stage-2 current with M5 at L = 1 um raised gm2 but also doubled
   the gate capacitance on v1. The inner loop's gain then stayed near 0 dB up
   to 35 MHz and its margin fell to 13 degrees at ss_cold, 1 mA, 10 pF. M5 is
   now short (L = 0.25 um), so the extra current speeds up stage 2 without
   loading v1.

Inner loop against Rm1 at two loads
   A shorter Rm1 took the inner margin at 30 pF down to 27 degrees, because
   the loop there needs the phase that the Rm1 zero adds. A longer one put the
   loop's gain above the x pole over 0 dB at 10 pF. Rm1 is 7.2 kOhm, 3.3 kOhm
   above 1/gm2 at typical.

Divider pole near f_u
   The 1.41 um divider units put about 0.2 pF on fb, and with the input
   device's gate that made a pole near 17 MHz, 11 degrees at three times f_u.
   The units were narrowed to 0.69 um, 224 um2 a leg, which moved the pole to
   near 55 MHz. They are still that size.

Stage-2 load out of saturation at ff_hot
   At ff_hot and 0.1 mA the pass gate sits 0.23 V under the input, and the
   W/L 1 unit sources needed 0.23 V. The units are now W/L 4, which saturate
   at 0.12 V.

Output spread with a smaller pair
   A 48 um2 pair raised the tail pole and the phase margin, but the output
   spread grew to 5.8 mV sigma and vout_low kept only 7.5 mV of margin. The
   pair is back at 96 um2 a device.

Unit current read low after the finger change
   When the schematics took the layout's finger counts, the bias bench's unit
   replica was still one finger of 8 um, a different model bin from the
   two-finger units, and read 0.48 uA at ss_cold. The replica now has two
   fingers.

Drawn core
----------

Boost gates on the dummy
   The riser of the boost row's gate bar was placed on the first finger, a
   dummy whose gate is tied to vin, so vbp was shorted to vin. LVS reported
   vbp unmatched. The riser now sits on the second finger.

Split gate contacts of M5
   At L = 0.25 um the generator alternates the gate contacts between the top
   and the bottom of the device. Both bars are joined by a metal1 link on
   the device's left side.

Narrow bridges between capacitor plates
   Metal3 bridges 2 um high between the bottom plates of the soft-start
   capacitors broke the spacing rule for wide metal3 (met3.3c) in Magic's
   full rule deck. The gaps between the plates are now filled whole.

Metal3 too near a capacitor
   The via from the x and v1 links to their capacitor tops sat 0.8 um from
   the MIM edge, inside the 1.34 um that capm.11 asks for unrelated metal3.
   The vias moved 0.7 um out.

Bias fault no longer caught
   With the core extracted, the bias fault that patched ip/bias.sp alone
   changed nothing that a row simulated. It now patches the layout script as
   well and rebuilds the layout.

Drawn leaves and macro
----------------------

Operating points with every leaf extracted
   With the pass device and the divider extracted as well as the core, the
   operating points of the decks that hold many copies of the regulator failed
   to converge: the model's stage deck at ss_cold, the loop-fit deck at ss_hot
   at 0.1 mA, and the loop deck at ss_hot from 0.1 to 1 mA. Newton, gmin
   stepping and source stepping gave up, and ngspice's last resort, a transient
   of 10 us from power-up, ended before the output and the bias had settled
   (the loop deck at ss_hot read 15 uA of bias current at 0.3 mA against
   31 uA regulating, on commit 386a810's benches with every leaf extracted). Two causes were found. The open copies held their loop open
   through 1 Gohm and 1 F, and gmin stepping's conductance to ground, far
   above 1 nS, pulled the held node to VSS and ran those copies into
   dropout. And from a start at zero, Newton passes the detector's hysteresis
   and the start-up latch through more than one state. 5000 Newton steps and
   a nodeset of ok and sten mended some decks and not others. The holds are
   now 1 TH inductors, which close the loop at DC whatever gmin is; the loop
   deck sets its outputs, feedback nodes, ok and sten to the regulating state
   as a first guess; and the decks of many copies first solve one closed copy
   at the same corner and load, and set every node of every copy to its
   voltages. A deck whose operating point falls back to the transient now
   fails. With these, every row runs on the three extracted leaves. The
   crossings run of commit 54cfb03 found the loop deck falling back once more
   at sf_hot and 0.1 mA; a first guess of v2 at 0.8 V under VIN mended it.

Supply and load transients
--------------------------

The figures in this section come from ngspice runs of the schematic at the
corner named, made while the supply detector, the hold and the slew paths were
brought up. CI does not repeat them.

Output above 1.3 V after every supply dip
   With the bias dead or the loop wound up in dropout, nothing held the pass
   gate while the input returned in 1 us, and the output followed the input to
   1.54 to 1.64 V at tt. A comparator of the input's divider tap against VREF
   now holds the pass gate at VIN and clamps v1 to VSS below 1.275 V. After
   dips below the trip the output peaks at 1.1977 V at most, in the sign-off
   run of commit 5b51330 with the core extracted. Dips that stay above the
   trip still wind the loop up (finding T3 of the Design review).

Second outage from the start-up latch
   sten pulses high when the input returns fast, because the latch's delay node
   lags the input. Its pulse discharged the soft-start and the output fell from
   1.6 V to 0.2 V after the input was back. The soft-start is no longer
   discharged by sten. While the supply is low it follows fb through a switch,
   so a restart begins at the present output.

Soft-start too slow to follow the output
   The first tracking switch joined a 4.1 pF soft-start capacitor to fb through
   the divider's 76 kOhm, a time constant of 0.3 us, and after a dip to 0 V the
   soft-start was still at 0.56 V when the loop restarted. The filter is now
   0.75 MOhm and 1.37 pF, a time constant near 1 us, which the switch follows
   in 0.1 us. Start-up no longer needs the longer filter, because the loop
   is released only above 1.275 V, where it cannot fall into dropout.

False release while the bias starts
   While the kick pulled vbp low, the bias current surged, the comparator's
   mirror ran out of headroom and its output rose for 120 ns at an input of
   1.08 V. ok is now also held low by sten, which stays high until the bias
   has run. A sense of the bias current tried in its place glitched at every
   corner.

Late trip on a fast fall
   On an input falling at 1 V/us the divider tap lagged and the comparator
   tripped as low as 1.13 V at ss_cold, close to the 1.1 V dip. A 0.2 pF
   capacitor from VIN to the tap now makes the divider follow fast edges, and
   the trip then lay at 1.27 to 1.31 V. The hysteresis added later moves the
   falling trip to 17.5/8.5 of VREF, about 1.235 V.

Hysteresis against the operating point
   A switch that shorted the divider's last unit gave the detector 96 mV of
   hysteresis. With it, the operating point of the decks that hold many copies
   of the regulator (loop, loop fit and model) failed to converge at ss_cold
   and fell back to a transient one, which left their 1 F holds uncharged and
   their figures wrong. The switch was removed for a while, and an input
   resting at the trip with 20 mV of ripple then changed ok 32 times at
   ss_cold. The detector now has half a unit under the divider, shorted while
   ok is low, for about 40 mV of hysteresis. With it the loop deck's operating
   point again fell back to a transient one at ss_hot, with the core extracted,
   and once landed with the bias at half its current. The loop deck was given
   5000 Newton steps before gmin stepping, and its operating point then
   converged directly at every corner and load, while the loop-fit and model
   decks converged without them. That held until the pass device and the
   divider were extracted as well (see "Operating points with every leaf
   extracted").

Output left off after a dip
   The lvt diode on the start-up latch's delay node drained it only to about
   VIN plus its threshold. A dip to 0.4 to 0.7 V from 1.5 V left the node near
   0.87 V at ss_cold, and on the input's return the pull-up of sten had 0.64 V
   of Vsg and lost to the weak pull-down. sten stayed low, the kick never
   fired, the bias stayed in its zero-current state, and ok held the pass gate
   off until EN was toggled. The latch was given a re-arm stack of four nfets
   of L = 16 um in series with their gates at VIN, which drain the node once
   the bias current is gone, while two unit copies of the bias current outrun
   them as long as it runs. The stack is now six devices long (see "Start-up
   latch firing at fast transistors with high resistors"), and every dip depth
   from 0 to 1.2 V still recovers at every corner, as the dipsweep bench
   checks.

Start-up latch firing at fast transistors with high resistors
   With four devices in the re-arm stack, the crossing of fast transistors
   with high resistors at -40 C and 1.95 V (ff_cold_high_rc) ended with the
   output at 0.94 V and the soft-start released at 454 mV, in the crossings
   run of commit 0811b98 with every leaf extracted. The stack drew 1.7 uA
   there, more than the two unit copies of a bias current that the high
   resistors had cut to 0.63 uA, so the delay node sagged, sten pulsed every
   few microseconds and each pulse restarted the soft-start. Moving the
   stack's gates to vbp, which sits a threshold under VIN while the bias runs,
   was tried first. With the bias gone after a dip to 0.4 V at ss_cold, vbp
   came back only to about a threshold under VIN, the stack stayed off and
   the output stayed off (dipsweep settling error 99.99 %, core extracted,
   from the uncommitted trial on top of commit 0811b98). The
   stack is now six devices long with its gates at VIN. It draws 1.14 uA at
   ff, -40 C and 1.95 V and 0.39 uA at ss, -40 C and 1.5 V (ngspice on the
   stack alone), the crossing regulates at 1.197 V with the soft-start
   released at 9 mV, and the dipsweep rows are met at ss_cold and ss_hot,
   both on the schematic.

Pass gate lost to a pre-biased v1
   v1 was first clamped to a replica of M5 at about twice the stage-2 current,
   so that the pass gate would start down at once on release. The stage-1
   current still reaching v1 raised the replica to 0.78 to 0.92 V, M5 then
   outran the hold, and the output followed the input to 1.4 to 1.67 V. v1 is
   clamped to VSS.

Slope paths ringing
   Undershoot and overshoot paths that switched the pass gate with the full
   strength of a 4 um device made a 25 MHz relaxation oscillation with the
   pass device at 10 mA, and the 0.1 to 10 mA step fell by up to 2.4 V. Each
   path's current into the pass gate is now capped, 15 uA down and 5 uA up.

Undershoot path fired by a line step
   A dead zone of 1.5 times the sense current put the undershoot path's trigger
   near 0.3 V/us, and the full-range load step gained 40 to 70 mV at ss_hot.
   The output's fall on the 1.95 to 1.5 V line step then fired the path at
   ss_cold, and the output rang down to 0.54 V. The dead zone is back at 2.5
   times, with the trigger near 0.6 V/us.

Model
-----

The figures in this section come from the model bench at tt and from fits of
the pass device's sweeps at the five corners, with the core extracted. The
current fit errors are those of the model bench in the sign-off run of
commit 5b51330.

Load-step level read low
   The first window mean of the load-step measure divided the area under the
   samples by the window's length, while the samples spanned a little less
   of it. The level before the step read 1.1942 V against 1.1972 V, and the
   undershoot of the transistors at tt read 19.9 mV against 22.9 mV. The
   mean is now taken over the span of the samples, and the same tested code
   measures the model and the transistors.

No M7 current in the steered copies
   The copies that steer the pair to one side measured M7's share of the
   mirror current with the loop open. The output fell to 0 V, M7 carried
   nothing and the ratio read 0.0012 instead of 0.74. Those copies now hold
   the output at 1.2 V with a source.

Pass device fit 15 to 48 % off
   A fit of the pass device with a fixed threshold and channel-length
   modulation alone missed the simulated current by 15 to 48 % and its
   transconductance by 20 to 50 % over 0.1 to 10 mA. The sweeps show the
   threshold falling by 0.05 to 0.19 V for each volt across the device
   (drain-induced barrier lowering) and a saturation knee sharper than the
   slope factor allows. SIGMA lowers the threshold with vsd and M sets the
   knee, and the fit starts at 0.1 mA. The errors are now 6.9 to 12.4 % and
   11.9 to 14.4 %.

Start-up peak check tripped by the load step
   The testbench first took the start-up peak over the whole run, so the
   overshoot of the return from 5 to 1 mA counted as a start-up peak. The
   peak is now taken before the step.
