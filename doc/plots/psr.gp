load dir.'/psr.vars'
load 'doc/plots/style.gp'
set output dir.'/psr.png'

set title "Supply rejection at 5 mA, 100 pF" font ",10"
set lmargin at screen 0.11
set rmargin at screen 0.95
set tmargin at screen 0.91
set bmargin at screen 0.2
set logscale x
set xrange [100:1e7]
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "Supply rejection (dB)"
set yrange [-10:70]
set ytics 10
set key top right Left reverse title "at 10 kHz"

# the 35 dB floor at 10 kHz
set arrow 1 from 1e4, 35 to 1e4, -10 nohead lc rgb "#c8281e" dt 2
set arrow 2 from 1e4/1.6, 35 to 1e4*1.6, 35 nohead lc rgb "#c8281e" lw 2
set label 1 "35 dB minimum at 10 kHz" at 1e4/1.8, 31 right tc rgb "#c8281e" font ",8"
plot for [i=1:|title|] dir.sprintf('/psr_%d.dat', i-1) using 1:2 with lines lt i title title[i]
