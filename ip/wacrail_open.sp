.subckt wacrail_open vin vref en fb tap cm v2 out vout vss

* the regulator with its loops open to the bench
* fb and the divider's tap, cm and the pass drain, the core's output pin and the pass drain
* are separate ports, so that a bench can break or probe either loop. ip/wacrail.sp joins
* them for the macro
xcore vin vref en fb cm v2 out vss wacrail_core
xpass vin v2 vout wacrail_pass
xdiv vout tap vss wacrail_div

.ends wacrail_open
