load dir.'/startup.vars'
load 'doc/plots/style.gp'
set output dir.'/startup.png'

set title "Start-up from a 0 to 1.8 V input ramp, 10 mA, 100 pF" font ",10"
set lmargin at screen 0.11
set rmargin at screen 0.97
set tmargin at screen 0.91
set bmargin at screen 0.2
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [0:80]
set yrange [0:2]
set ytics 0.4
set format y "%.1f"
set key at graph 0.98, 0.48 right top Left reverse \
    title sprintf("%g %% settling from %g us", band_pct[1], ramp_start[1]*1e6)
plot dir.'/startup_input.dat' using ($1*1e6):2 with lines lc rgb "#888888" lw 1.5 dt 2 title "input (source)", \
     for [i=1:|title|] dir.sprintf('/startup_%d.dat', i-1) using ($1*1e6):2 with lines lt i title title[i]
