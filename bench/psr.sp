wacrail supply rejection
.include ../ip/wacrail.sp
.param iload=5m cload=100p

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
vrefsrc refsrc 0 0.6
rref refsrc vref 1k

xdut vin vref vout 0 wacrail

rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
op
let vout_op = v(vout)
print vout_op
ac dec 10 100 10meg
meas ac gain find vdb(vout) at=10k
let psr_db = -gain
print psr_db
.endc
.end
