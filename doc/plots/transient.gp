load dir.'/transient.vars'
load 'doc/plots/style.gp'
set terminal pngcairo size 900,420 font "DejaVu Sans,9" noenhanced
set output dir.'/transient.png'
set label 100 at screen 0.012, screen 0.115

set multiplot title "Dropout exit and full-range load step" font ",10"
set tmargin at screen 0.84
set bmargin at screen 0.28
set xlabel "Time (us)"
set format y "%.2f"

# input to the trip and back
set lmargin at screen 0.07
set rmargin at screen 0.40
set title sprintf("input from %g V to %g V and back, %g mA, %g pF", dropexit_vdd[1], dip[1], \
    dropexit_iload[1]*1e3, dropexit_cload[1]*1e12) font ",8"
set ylabel "Voltage (V)"
set xrange [38:62]
set xtics 40, 4, 60
set yrange [1.0:2.0]
set ytics 0.2
set key at graph 0.98, 0.64 right top Left reverse title "highest output"
plot dir.'/dropexit_input.dat' using ($1*1e6):2 with lines lc rgb "#888888" lw 1.5 dt 2 title "input (source)", \
     for [i=1:|dropexit_title|] dir.sprintf('/dropexit_%d.dat', i-1) using ($1*1e6):2 with lines lt i \
         title dropexit_title[i]

# 0.1 to 10 mA at 60 us
set lmargin at screen 0.47
set rmargin at screen 0.725
set title sprintf("0.1 to 10 mA, %g pF", fullstep_cload[1]*1e12)
set xrange [59.5:63.5]
set xtics 60, 1, 63
set yrange [0.75:1.5]
set ytics 0.15
unset key
plot for [i=1:|fullstep_title|] dir.sprintf('/fullstep_%d.dat', i-1) using ($1*1e6):2 with lines lt i notitle

# and back at 81 us
set lmargin at screen 0.735
set rmargin at screen 0.99
set title sprintf("10 to 0.1 mA, %g pF", fullstep_cload[1]*1e12)
set xrange [80.5:84.5]
set xtics 81, 1, 84
set ylabel ""
set format y ""
set key at graph 0.98, 0.55 right top Left reverse title "under / over"
plot for [i=1:|fullstep_title|] dir.sprintf('/fullstep_%d.dat', i-1) using ($1*1e6):2 with lines lt i \
         title fullstep_title[i]
unset multiplot
