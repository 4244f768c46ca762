wacrail dip into dropout and back
.include ../ip/wacrail.sp
.param vdd=1.8 iload=1m cload=100p

* regulating, then the input falls to 1.1 V in 1 us, stays 5 us and is back at 47 us
vsup sup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.1 46u 1.1 47u {vdd})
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
tran 20n 72u
meas tran vout_peak max v(vout) from=40u to=72u
meas tran low_dip min v(vout) from=40u to=47u
meas tran low_after min v(vout) from=47u to=72u
meas tran vmin min v(vout) from=67u to=72u
meas tran vmax max v(vout) from=67u to=72u
let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
let second_mv = 1000*(low_after - low_dip)
print settle_pct second_mv
.endc
.end
