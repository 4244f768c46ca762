.subckt wacrail_div vout fb vss

* upper leg
* four 37.5 kohm units, 4 ua in the divider and 930 um2 a leg for matching
xr1a vout n1 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr1b n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr1c n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr1d n3 fb vss sky130_fd_pr__res_high_po w=1.41 l=165

* lower leg
xr2a fb n4 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr2b n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr2c n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=165
xr2d n6 vss vss sky130_fd_pr__res_high_po w=1.41 l=165

* wire loads
* the output wire sits here because the divider is the leaf that has vss
cwf fb vss 10f
cwo vout vss 100f

.ends wacrail_div
