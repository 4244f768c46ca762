wacrail regulate after a slow supply ramp
.include ../ip/wacrail.sp
.param iload=1m cload=100p

* supply and reference
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

* resistive load, so nothing is drawn from a dead output
rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1u 150u
meas tran vout avg v(vout) from=140u to=150u
.endc
.end
