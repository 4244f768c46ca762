.subckt wacrail_slew vin vbp vn vout v2 vss

* undershoot path
* u sits a diode drop under vin at 0.2 ua. a fall of vout faster than about 0.6 v/us pulls
* it down through cu until the sense device outruns its 0.5 ua sink, and dn then turns on a
* 15 ua pull-down on the pass gate. the 1 to 5 ma step is too slow to fire it
xcu vout u sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xub u u vin vin sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.23 as=0.23 pd=2.38 ps=2.38
xubs u vn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 nf=1 ad=0.46 as=0.46 pd=3.38 ps=3.38
xus dn u vin vin sky130_fd_pr__pfet_01v8 w=0.8 l=2 nf=1 ad=0.23 as=0.23 pd=2.38 ps=2.38
xuds dn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupd v2 dn ud vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull-down is capped, because a stronger one rings with the pass device at 10 ma
xupdi ud vn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=31.74 ps=63.48

* overshoot path
* the undershoot path turned over, with a 5 ua pull-up. it also fires on every start-up,
* where the output rises near 1.5 v/us, which is intended because it only slows the pass
* gate's fall there
xco vout o sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xob o o vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 nf=1 ad=0.23 as=0.23 pd=2.38 ps=2.38
xobs o vbp vin vin sky130_fd_pr__pfet_01v8 w=1.6 l=2 nf=1 ad=0.46 as=0.46 pd=3.38 ps=3.38
xos up o vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 nf=1 ad=0.23 as=0.23 pd=2.38 ps=2.38
xods up vbp vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopu v2 up od vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopui od vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.74 ps=43.48

.ends wacrail_slew
