.include bias.sp
.include softstart.sp
.include stage1.sp
.include stage2.sp
.include enable.sp
.include detect.sp
.include hold.sp
.include slew.sp

.subckt wacrail_core vin vref en fb cm v2 vout vss

xenable vin en enb eni vss wacrail_enable
xbias vin vbp vn sten eni enb vss wacrail_bias
xdetect vin vref vbp sten eni enb ok okb vss wacrail_detect
xsoft vref ok okb fb rs vss wacrail_softstart
xhold vin ok okb enb v1 v2 vout vss wacrail_hold
xs1 vin vbp rs fb v1 x tail vss wacrail_stage1
xslew vin vbp vn vout v2 vss wacrail_slew

xs2 vin vbp v1 x v2 vout vss wacrail_stage2

* inner miller
* 2.2 pf for supply rejection, beta gm1 / (w cm1) near 37 db at 10 khz at ss_cold
xcm1a v1 n1 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcm1b v1 n1 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
* 7.2 kohm, 3.3 kohm above 1/gm2. a shorter one costs the inner margin at 30 pf, a longer
* one at 10 pf
xrm1 n1 v2 vss sky130_fd_pr__res_high_po_1p41 l=30

* active feedback
* 2.0 pf sets f_u = beta gm1 / (cm2 + cm1 / a3) near 1.1 mhz at tt
xcm2a x cm sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcm2b x cm sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

.ends wacrail_core
