.subckt wacrail_hold vin ok okb enb v1 v2 vout vss

* pass-gate hold
* lvt, so v2 follows vin from 0.5 v up and the pass device stays off while the supply is low
xhold v2 ok vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* anti-windup
* v1 at vss keeps m5 off, so nothing pulls the pass gate down while the supply returns
xclamp v1 okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pull-down
* the pass device leaks about 100 ua at ff_hot, and the output would float up to 1.44 v
xpull vout enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wacrail_hold
