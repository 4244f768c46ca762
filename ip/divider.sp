.subckt wacrail_div vout fb vss

* upper leg
* four 38 kohm units, 4 ua in the divider. 0.69 um wide for 224 um2 a leg, enough for
* matching, with a quarter of the wide units' capacitance on fb
xr1a vout n1 vss sky130_fd_pr__res_high_po_0p69 l=81
xr1b n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=81
xr1c n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=81
xr1d n3 fb vss sky130_fd_pr__res_high_po_0p69 l=81

* lower leg
xr2a fb n4 vss sky130_fd_pr__res_high_po_0p69 l=81
xr2b n4 n5 vss sky130_fd_pr__res_high_po_0p69 l=81
xr2c n5 n6 vss sky130_fd_pr__res_high_po_0p69 l=81
xr2d n6 vss vss sky130_fd_pr__res_high_po_0p69 l=81

.ends wacrail_div
