.subckt wacrail_pass vin v2 vout

* pass device
* sized at ss_cold, the weaker corner, for 10 ma with 0.3 v across and the gate at 0.25 v
xmp vout v2 vin vin sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=90 as=93 pd=1218 ps=1260

.ends wacrail_pass
