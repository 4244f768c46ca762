wacrail dip into dropout and back
.include ../ip/wacrail.sp
.param vdd=1.8 iload=1m cload=100p vlow=1.1

* regulating, then the input falls to vlow in 1 us, stays 5 us and is back at 47 us.
* 1.3 and 1.35 V lie at and just above the supply detector's trip, where the loop is in
* dropout at 10 mA.
vsup sup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u {vlow} 46u {vlow} 47u {vdd})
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
foreach dip 1.1 1.3 1.35
  alterparam vlow = $dip
  reset
  tran 100n 72u
  meas tran vout_peak max v(vout) from=40u to=72u
  meas tran low_dip min v(vout) from=40u to=47u
  meas tran low_after min v(vout) from=47u to=72u
  meas tran vmin min v(vout) from=67u to=72u
  meas tran vmax max v(vout) from=67u to=72u
  let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
  let second_mv = 1000*(low_after - low_dip)
  print settle_pct second_mv
  wrdata dropexit_{$dip}.txt v(vout)
end
.endc
.end
