two-pole loop with middlebrook injection
* t = gm r1 rin/(rin + ro) / ((1 + s/w1)(1 + s/w2)), t(0) = 1000, f1 = 1 khz, f2 = 1 mhz
vz x y dc 0 ac 1
iz 0 x dc 0 ac 0
vsx x xin dc 0
rin xin 0 10k
g1 a 0 xin 0 1m
r1 a 0 1.1meg
c1 a 0 {1/(2*3.141592653589793*1.1e6*1e3)}
e2 b 0 a 0 1
r2 b c 1k
c2 c 0 {1/(2*3.141592653589793*1e3*1e6)}
e3 e 0 c 0 1
ro e y 1k
.control
set num_threads=1
ac dec 20 1 1g
let tv = -v(y)/v(x)
alter vz acmag = 0
alter iz acmag = 1
ac dec 20 1 1g
* i(vz) runs from x to y, against the signal, and i(vsx) into the x side
let ti = i(vz)/i(vsx)
let tv = ac1.tv
set wr_singlescale
set wr_vecnames
wrdata middlebrook_loop.txt tv ti
.endc
.end
