.subckt wacrail_bias vin vbp vn sten eni enb vss

* beta multiplier
* w/l = 4 keeps every unit source in weak inversion, so m6 stays saturated at ff_hot
* with the pass gate 0.23 v under vin
xpdiode vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units, k = 4
xpk1 vn vbp ksource ksource sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpk2 vn vbp ksource ksource sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpk3 vn vbp ksource ksource sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpk4 vn vbp ksource ksource sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long for matching, w/l = 2 keeps the mirror saturated with 0.3 v across at ss_cold
xndiode vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmirror vbp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias resistor
* 4 x 21.6 kohm, 1.0 ua in the unit at tt. the k = 4 side has an n-well of its own at
* ksource, so that body effect does not eat the delta vgs across the resistor
xr1 vin r1 vss sky130_fd_pr__res_high_po_0p69 l=45
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=45
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=45
xr4 r3 ksource vss sky130_fd_pr__res_high_po_0p69 l=45

* start-up latch
* kick, four times the hold-down so that the latch always flips
xkick vbp sten kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the kick alone would draw 8 to 19 ua from vin with en low and sten high
xkickon kick eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak hold-down of the delay node
xhold delay sten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two unit copies of the bias current
xcharge1 delay vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcharge2 delay vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* re-arm
* six long devices in series, gates at vin, drain the delay node once the bias current is
* gone, whatever the input did meanwhile. six rather than four, because four drew 1.7 ua at
* ff, -40 c and 1.95 v, more than the two unit copies give with high resistors
xarm1 delay vin arm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm2 arm1 vin arm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm3 arm2 vin arm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm4 arm3 vin arm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm5 arm4 vin arm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm6 arm5 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay capacitor
* 1 pf holds sten high for about 2 us after the bias runs on a 10 us ramp
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sten driver
* lvt pull-up, so sten follows vin from about 0.5 v
xpup sten delay vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-down, so a partly charged delay node still reads low
xndown sten delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay clamp
* drains the delay node into vin, down to about 0.5 v, because the node keeps about 0.7 v
* behind the n-well junction when vin drops to 0 and would read as running on the next ramp.
* lvt for the lowest threshold, l = 1 for low leakage while the latch is reset
xclamp delay delay vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xoffp vbp eni vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* an empty delay node raises sten, so the rise of en starts the bias as a power-up does
xoffd delay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wacrail_bias
