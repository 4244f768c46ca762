wacrail input steps across the range
.include ../ip/wacrail.sp
.param iload=1m cload=100p

* up at 1.5 V, then 1.95 V at 41 us and 1.5 V again at 61 us, 1 us edges; then 1.6 V at
* 90 us and 1.5 V again at 100 us, 100 ns edges
vsup sup 0 pwl(0 0 10u 1.5 40u 1.5 41u 1.95 60u 1.95 61u 1.5 90u 1.5 90.1u 1.6 100u 1.6 100.1u 1.5)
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
tran 20n 115u
meas tran vout_peak max v(vout) from=40u to=115u
meas tran vout_low min v(vout) from=40u to=115u
meas tran step_peak max v(vout) from=90u to=115u
meas tran step_low min v(vout) from=90u to=115u
.endc
.end
