.subckt wacrail_softstart vref ok okb fb rs vss

* reference switch
* open while the supply is low or en is low, so vref never carries dc current
xref vref ok r0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter resistor
* 6 x 124.5 kohm at minimum width, 0.75 meg
xr1 r0 r1 vss sky130_fd_pr__res_high_po_0p35 l=124
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=124
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=124
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=124
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=124
xr6 r5 rs vss sky130_fd_pr__res_high_po_0p35 l=124

* filter capacitor
* 1.37 pf, tau near 1 us
xc1 rs vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* tracking
* while the supply is low rs follows fb, so the next start begins from the present output
* and never pulls it down
xtrack rs okb fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wacrail_softstart
