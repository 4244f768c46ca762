wacrail 1 ms of chip-level stimulus
.include ../ip/wacrail.sp
.param iload=1m cload=100p

* input up in 20 us, dips to 1.5 V from 600 to 701 us with 1 us edges
vsup sup 0 pwl(0 0 20u {vdd} 600u {vdd} 601u 1.5 700u 1.5 701u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 pwl(0 0 1u 0.6)
rref refsrc vref 1k

ren vin en 100k
xdut vin vref en vout 0 wacrail

* 1 mA by resistor, 4 mA more from 200 to 401 us with 1 us edges
rload vout 0 1.2k
istep vout 0 pwl(0 0 200u 0 201u 4m 400u 4m 401u 0)
cload vout 0 {cload}

* A 100 ns print step resolves the 1 us edges. A 1 us one runs about four times faster
* and reads the load step's undershoot 3 % high.
.control
set num_threads=1
save v(vout)
tran 100n 1m
meas tran step_low min v(vout) from=200u to=400u
meas tran step_high max v(vout) from=400u to=600u
meas tran dip_low min v(vout) from=600u to=700u
meas tran dip_high max v(vout) from=700u to=1m
meas tran vout_end find v(vout) at=1m
* a min or max measure prints its time after the value, so those figures are printed alone
print step_low step_high dip_low dip_high
rusage everything
.endc
.end
