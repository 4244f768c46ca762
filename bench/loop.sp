wacrail loop gain by Middlebrook injection
.include ../ip/core.sp
.include ../ip/pass.sp
.include ../ip/divider.sp
.include ../ip/wacrail_open.sp
.param iload=1m cload=100p

* outer loop, broken at fb
vsup sup 0 {vdd}
rsup sup vin 0.5
vrefsrc refsrc 0 0.6
rref refsrc vref 1k
ren vin en 100k
xreg vin vref en fbcore fbdiv vout v2 vout vout 0 wacrail_open
vinj fbcore fbdiv dc 0 ac 1
iinj 0 fbcore dc 0 ac 0
vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

* inner loop, broken in series with cm2. The outer loop is closed at DC through lhold and
* held open above 1 uHz by chold. An inductor rather than a large resistor, because gmin
* stepping pulls a node held through 1 gohm to ground and opens the outer loop there
vsupb supb 0 {vdd}
rsupb supb vinb 0.5
rrefb refsrc vrefb 1k
renb vinb enb 100k
xregb vinb vrefb enb fbhold fbdivb cm v2b voutb voutb 0 wacrail_open
lhold fbdivb fbhold 1t
chold fbhold 0 1
vinjb cm voutb dc 0 ac 0
iinjb 0 cm dc 0 ac 0
rloadb voutb 0 {1.2/iload}
cloadb voutb 0 {cload}

* more newton steps, and the regulating state as the first guess. Without the guess,
* gmin and source stepping pass the detector's hysteresis and the start-up latch through
* more than one state and failed at ss_hot, and the transient operating point that ngspice
* then takes ends 10 us after power-up, before the output has settled
.options itl1=5000
.nodeset v(vout)=1.2 v(fbdiv)=0.6 v(fbcore)=0.6 v(voutb)=1.2 v(cm)=1.2 v(fbdivb)=0.6 v(fbhold)=0.6
.nodeset v(v2)={vdd-0.8} v(v2b)={vdd-0.8}
.nodeset v(xreg.xcore.ok)={vdd} v(xreg.xcore.okb)=0 v(xreg.xcore.sten)=0
.nodeset v(xregb.xcore.ok)={vdd} v(xregb.xcore.okb)=0 v(xregb.xcore.sten)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
let ibias_ua = 1e6*(-i(vsup) - i(vload))
print vout_op ibias_ua

* voltage injection
alter @vinjb[acmag]=1
ac dec 20 10m 1g
let tv_outer = -v(fbdiv)/v(fbcore)
let tv_inner = -v(voutb)/v(cm)

* current injection
alter @vinj[acmag]=0
alter @vinjb[acmag]=0
alter @iinj[acmag]=1
alter @iinjb[acmag]=1
ac dec 20 10m 1g
let ti_outer = i(vinj)/(1 - i(vinj))
let ti_inner = i(vinjb)/(1 - i(vinjb))

wrdata outer.txt ac1.tv_outer ti_outer
wrdata inner.txt ac1.tv_inner ti_inner
.endc
.end
