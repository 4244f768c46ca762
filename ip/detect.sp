.subckt wacrail_detect vin vref vbp sten eni enb ok okb vss

* input divider
* 17 units of 124.5 kohm, 0.85 ua at 1.8 v, the tap 8 units up for a rising trip at
* 17/8 vref, 1.275 v
xd1 vin d1 vss sky130_fd_pr__res_high_po_0p35 l=124
xd2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=124
xd3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=124
xd4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=124
xd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=124
xd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=124
xd7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=124
xd8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=124
xd9 d8 tap vss sky130_fd_pr__res_high_po_0p35 l=124
xd10 tap d10 vss sky130_fd_pr__res_high_po_0p35 l=124
xd11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=124
xd12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=124
xd13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=124
xd14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=124
xd15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=124
xd16 d15 d16 vss sky130_fd_pr__res_high_po_0p35 l=124
xd17 d16 foot vss sky130_fd_pr__res_high_po_0p35 l=124

* hysteresis
* half a unit under the divider while ok is high moves the falling trip to 17.5/8.5 vref,
* 1.235 v. the 40 mv between them is twice the ripple of a buck at the input
xdh foot foot2 vss sky130_fd_pr__res_high_po_0p35 l=62
* shorts the half unit while ok is low. 1 um keeps it under 1 % of the half unit
xhys foot okb foot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* speed-up capacitor
* about r_bot/r_top times the comparator's gate, so the tap follows a fast fall of vin
xdc vin tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down
xfoot foot2 eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator
* half a unit, enough to trip within 0.15 us on a 1 v/us fall
xtail tail vbp vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt for the 0.6 v inputs, 16 um2 for 3 mv of offset
xpref good vref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
xptap mirror tap tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
xmd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo good mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage, low when the supply is good, half a unit
xgn low good vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp low vbp vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ok = not (low or sten or enb)
* sten holds ok low until the bias has run and while the kick acts, because the
* comparator means nothing then
xn1 ok low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 ok sten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 o1 low vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 o2 sten o1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 ok enb o2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* okb inverter
xip okb ok vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin okb ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wacrail_detect
