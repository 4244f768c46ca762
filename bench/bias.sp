wacrail bias and soft-start start-up
.include ../ip/wacrail.sp
.param iload=1m cload=100p

* supply and reference
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 10
vref reference 0 0.6
rref reference vref 1k

* regulator
ren vin en 100k
xdut vin vref en vout 0 wacrail
rload vout 0 {1.2/iload}
cload vout 0 {cload}

* unit replica
* a copy of the unit source, its gate driven by a buffered copy of vbp so that it loads
* nothing. Its drain ramps with vin, so no junction conducts into a dead supply.
ebuf gate 0 xdut.xcore.vbp 0 1
vdrain drain 0 pwl(0 0 10u 0.9)
vunit drain unit 0
xunit unit gate vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(vin) v(xdut.xcore.ok) v(xdut.xcore.rs) v(xdut.xcore.vbp) i(vunit)
tran 100n 60u

let unit = -i(vunit)*1e6
let rsmv = v(xdut.xcore.rs)*1e3
meas tran unit_ua find unit at=59u
* the soft-start lets go when ok rises
meas tran rs_release_mv find rsmv when v(xdut.xcore.ok)=0.6 rise=last
meas tran rs_end_mv find rsmv at=59u
.endc
.end
