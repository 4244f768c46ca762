wacrail supply dips of every depth
.include ../ip/wacrail.sp
.param iload=0.1m cload=10p vlow=0

* regulating, then the input falls to vlow in 1 us, stays 3 us and is back at 35 us
vsup sup 0 pwl(0 0 10u {vdd} 30u {vdd} 31u {vlow} 34u {vlow} 35u {vdd})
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
foreach dip 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vlow = $dip
  reset
  tran 100n 75u
  meas tran vmin min v(vout) from=70u to=75u
  meas tran vmax max v(vout) from=70u to=75u
  let settle_pct = 100*max(abs(vmin-1.2), abs(vmax-1.2))/1.2
  print settle_pct
end
.endc
.end
