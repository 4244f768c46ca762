.subckt wacrail_softstart vref sten rs vss

* filter resistor
* 6 x 124.5 kohm at minimum width, 0.75 mohm, so tau stays near 4 us with both passives
* high and settling keeps its margin at ff_hot
xr1 vref r1 vss sky130_fd_pr__res_high_po_0p35 l=124
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=124
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=124
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=124
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=124
xr6 r5 rs vss sky130_fd_pr__res_high_po_0p35 l=124

* filter capacitor
* 3 x 1.37 pf, tau 3.1 us at typical, each plate inside the 30 um limit of the generator
xc1 rs vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 rs vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc3 rs vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* discharge
* w = 1 holds rs under 25 mv against vref, l = 2 keeps leakage at ff_hot near 25 pa
xdischarge rs sten vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wacrail_softstart
