wacrail supply interruptions and dips
.include ../ip/wacrail.sp
.param vdd=1.8 iload=1m cload=100p vlow=0

* regulating, then the input falls to vlow in 1 us, stays 3 us and is back at 45 us
vsup sup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u {vlow} 44u {vlow} 45u {vdd})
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
foreach dip 0 0.5 0.9
  alterparam vlow = $dip
  reset
  tran 100n 70u
  meas tran vout_peak max v(vout) from=40u to=70u
  meas tran low_dip min v(vout) from=40u to=45u
  meas tran low_after min v(vout) from=45u to=70u
  meas tran vmin min v(vout) from=65u to=70u
  meas tran vmax max v(vout) from=65u to=70u
  let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
  let second_mv = 1000*(low_after - low_dip)
  print settle_pct second_mv
end
.endc
.end
