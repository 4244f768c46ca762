* wacrail pass device
.subckt wacrail_pass vin v2 vout

* sized at ss_cold: 10 mA with 0.3 V across and the gate at 0.25 V
xmp vout v2 vin vin sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=90 as=93 pd=1218 ps=1260

* wire loads
cwg v2 vin 50f

.ends wacrail_pass
