wacrail quiescent current
.include ../ip/wacrail.sp
.param iload=0.1m cload=100p

vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
save v(vout) i(vsup) i(vload)
tran 0.1u 80u
meas tran iin avg i(vsup) from=60u to=80u
meas tran iout avg i(vload) from=60u to=80u
let iq_ua = 1e6*(-iin - iout)
print iq_ua
.endc
.end
