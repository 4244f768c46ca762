.include core.sp
.include pass.sp
.include divider.sp

.subckt wacrail vin vref en vout vss
xcore vin vref en fb vout v2 vout vss wacrail_core
xpass vin v2 vout wacrail_pass
xdiv vout fb vss wacrail_div
.ends wacrail
