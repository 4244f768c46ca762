wacrail output accuracy over load
.include ../ip/wacrail.sp
.param iload=1m cload=100p

vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

* 0.1 mA by resistor, then sinks to 1 mA and 10 mA once the soft-start has settled.
* The loop is released by 17 us at the latest, so the first plateau starts some ten
* soft-start time constants later.
rload vout 0 12k
isink1 vout 0 pwl(0 0 35u 0 36u 0.9m)
isink2 vout 0 pwl(0 0 50u 0 51u 9m)
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1u 65u
meas tran v_light avg v(vout) from=31u to=35u
meas tran v_mid avg v(vout) from=46u to=50u
meas tran v_heavy avg v(vout) from=61u to=65u
let vout_min = min(min(v_light, v_mid), v_heavy)
let vout_max = max(max(v_light, v_mid), v_heavy)
print vout_min vout_max
.endc
.end
