bias and soft-start start-up
.include ../ip/bias.sp
.include ../ip/softstart.sp

* supply and reference
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 10
vref reference 0 0.6
rref reference vref 1k

* blocks under test
vbias vin vinbias 0
xbias vinbias vbp sten 0 wacrail_bias
xsoftstart vref sten rs 0 wacrail_softstart

* twelve unit loads
* the drains ramp with vin, so no drain junction conducts into a dead supply
vdrain drain 0 pwl(0 0 10u 0.9)
vunits drain units 0
xu1 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu10 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu11 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12 units vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vin) v(sten) v(rs) i(vbias) i(vunits)
tran 20n 60u

let unit = -i(vunits)/12*1e6
let own = i(vbias)*1e6
let rsmv = v(rs)*1e3
meas tran unit_ua find unit at=59u
meas tran ibias_ua find own at=59u
* sten under 0.3 v leaves the discharge device off at every corner
meas tran rs_release_mv find rsmv when v(sten)=0.3 fall=last
meas tran rs_end_mv find rsmv at=59u
.endc
.end
