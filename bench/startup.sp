wacrail start-up from a fast supply ramp
.include ../ip/wacrail.sp
.param vdd=1.8 iload=1m cload=100p

* the reference is up and has charged the soft-start before the input moves
vsup sup 0 pwl(0 0 20u 0 30u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 100n 80u
wrdata startup.txt v(vout)
meas tran vout_peak max v(vout)
meas tran vmin min v(vout) from=50u to=80u
meas tran vmax max v(vout) from=50u to=80u
let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
print settle_pct
.endc
.end
