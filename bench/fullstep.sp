wacrail load step 0.1 to 10 mA
.include ../ip/wacrail.sp
.param cload=100p

vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

* 0.1 mA by resistor, 9.9 mA step with 1 us edges
rload vout 0 12k
istep vout 0 pwl(0 0 60u 0 61u 9.9m 81u 9.9m 82u 0)
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 10n 100u
meas tran v_before avg v(vout) from=58u to=60u
meas tran v_low min v(vout) from=60u to=81u
meas tran v_loaded avg v(vout) from=79u to=81u
meas tran v_high max v(vout) from=81u to=100u
let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv = 1000*(v_high - v_loaded)
print undershoot_mv overshoot_mv
wrdata fullstep.txt v(vout)
.endc
.end
