.subckt wacrail_stage2 vin vbp v1 x v2 vout vss

* gain device
* short, so its gate adds little to v1 and the stage-2 loop through cm1 and rm1 stays fast
xm5 v2 v1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* load
* twelve units, 12 ua, for a gm2 of 0.26 ms that keeps the inner loop's crossing clear of
* the v2 pole
xm6a v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6c v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6d v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6e v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6f v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6g v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6h v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6i v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6j v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6k v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6l v2 vbp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedforward
* k = 2 at the mirror's w/l but short, so x carries 32 fF of gate instead of 250 fF
xm7a vout x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7b vout x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends wacrail_stage2
