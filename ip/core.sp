.include bias.sp
.include softstart.sp
.include stage1.sp
.include stage2.sp

.subckt wacrail_core vin vref fb cm v2 vout vss

xbias vin vbp sten vss wacrail_bias
xsoft vref sten rs vss wacrail_softstart
xs1 vin vbp rs fb v1 x vss wacrail_stage1
xs2 vin vbp v1 x v2 vout vss wacrail_stage2

* inner miller
* 1.08 pf, so that cm2/cm1 = 0.75 keeps the inner loop above 55 degrees at tt
xcm1 v1 n1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* 18.7 kohm, above 1/gm2 (7.5 kohm) for a left-half-plane zero near the pole pair
xrm1 n1 v2 vss sky130_fd_pr__res_high_po w=1.41 l=80

* active feedback
* 0.81 pf sets f_u = beta gm1 / cm2 near 1.2 mhz at tt
xcm2 cm x sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
cw1 v1 vss 10f
cw2 v2 vss 20f
cwx x vss 10f
cwr rs vss 5f
cwb vbp vss 10f

.ends wacrail_core
