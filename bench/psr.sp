wacrail supply rejection
.include ../ip/wacrail.sp
.param iload=5m cload=100p

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
vrefsrc refsrc 0 0.6
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
op
let vout_op = v(vout)
let ibias_ua = 1e6*(-i(vsup) - i(vload))
print vout_op ibias_ua
ac dec 10 100 10meg
wrdata psr.txt vdb(vout)
meas ac gain find vdb(vout) at=10k
let psr_db = -gain
print psr_db
.endc
.end
