wacrail supply detector on a slow ramp with ripple
.include ../ip/wacrail.sp
.param iload=0.1m cload=10p

* 1.1 V by 10 us, then up to 1.45 V and back at 1.75 mV/us, with 20 mV peak to peak at 1 MHz
vramp ramp 0 pwl(0 0 10u 1.1 210u 1.45 410u 1.1)
vripple sup ramp sin(0 10m 1meg)
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
save v(ramp) v(xdut.xcore.ok)
tran 20n 410u
meas tran trip_rise find v(ramp) when v(xdut.xcore.ok)=0.6 rise=1
meas tran trip_fall find v(ramp) when v(xdut.xcore.ok)=0.6 fall=1
let hysteresis_mv = 1000*(trip_rise - trip_fall)

* every change of ok, both ways
let high = v(xdut.xcore.ok) gt 0.6
let n = length(high)
let changes = high[1,n-1] - high[0,n-2]
let toggles = mean(abs(changes))*(n-1)
print hysteresis_mv toggles
.endc
.end
