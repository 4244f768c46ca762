wacrail restart after a short supply interruption
.include ../ip/wacrail.sp
.param vdd=1.8 iload=1m cload=100p trise=10u

* up, regulating, then the input drops for 3 us and ramps again in 10 us, and in 1 us
vsup sup 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 0 54u 0 {54u+trise} {vdd})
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
tran 100n 110u
meas tran vout_peak max v(vout) from=51u to=110u
meas tran vmin min v(vout) from=84u to=110u
meas tran vmax max v(vout) from=84u to=110u
let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
print settle_pct

alterparam trise = 1u
reset
tran 100n 110u
meas tran vout_peak max v(vout) from=51u to=110u
meas tran vmin min v(vout) from=75u to=110u
meas tran vmax max v(vout) from=75u to=110u
let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
print settle_pct
.endc
.end
