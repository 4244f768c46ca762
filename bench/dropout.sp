wacrail output at full load and low input
.include ../ip/wacrail.sp
.param vdd=1.5 iload=10m cload=100p

vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

rload vout 0 12k
isink vout 0 pwl(0 0 40u 0 41u {iload-0.1m})
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1u 60u
meas tran vout avg v(vout) from=56u to=60u
.endc
.end
