.subckt wacrail_stage1 vin vbp rs fb v1 x tail vss

* tail
* five units, 2.5 ua a side, so the pair's tail pole sits near 15 times f_u
xm0a tail vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm0b tail vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm0c tail vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm0d tail vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm0e tail vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* lvt for headroom at ss_cold and 1.5 v, 96 um2 because its avt is 10.9 mv um
xm1 v1 fb tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 x rs tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror
* 64 um2 for matching, kept in weak inversion
xm3 x x vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4 v1 x vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror boost
* two units' worth into each mirror side, so gmfb is 2.3 times gm1 and the x pole clears
* the crossover. long, because their mismatch reaches the input directly
xm8 x vbp vin vin sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm9 v1 vbp vin vin sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends wacrail_stage1
