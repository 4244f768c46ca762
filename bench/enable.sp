wacrail power-down and enable
.include ../ip/wacrail.sp
.param iload=1m cload=100p

* input up with en low, en rises at 40 us in 1 us
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k
vensrc ensrc 0 pwl(0 0 40u 0 41u {vdd})
ren ensrc en 1k

xdut vin vref en vout 0 wacrail

rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
save v(vout) i(vsup) i(vrefsrc)
tran 100n 66u
meas tran iin avg i(vsup) from=30u to=40u
meas tran iref avg i(vrefsrc) from=30u to=40u
meas tran vout_off max v(vout) from=30u to=40u
meas tran vout_peak max v(vout) from=40u to=66u
meas tran vmin min v(vout) from=61u to=66u
meas tran vmax max v(vout) from=61u to=66u
let off_ua = -1e6*iin
let vref_off_ua = -1e6*iref
let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
print off_ua vref_off_ua settle_pct
.endc
.end
