load dir.'/loadstep.vars'
load 'doc/plots/style.gp'
set output dir.'/loadstep.png'

set multiplot title "Load step 1 to 5 mA and back, 1 us edges, 100 pF" font ",10"
set tmargin at screen 0.91
set bmargin at screen 0.2
set xlabel "Time (us)"
set yrange [1.15:1.25]
set ytics 0.02
set format y "%.2f"

# 1 to 5 mA at 60 us
set lmargin at screen 0.11
set rmargin at screen 0.53
set ylabel "Output (V)"
unset key
set xrange [59:65]
set xtics 59, 1, 64
set label 1 "1 to 5 mA" at graph 0.96, 0.93 right
plot for [i=1:|title|] dir.sprintf('/loadstep_%d.dat', i-1) using ($1*1e6):2 with lines lt i notitle

# 5 to 1 mA at 81 us
set lmargin at screen 0.55
set rmargin at screen 0.97
set xrange [80:86]
set xtics 81, 1, 86
set ylabel ""
set format y ""
set label 1 "5 to 1 mA" at graph 0.96, 0.93 right
set key bottom right Left reverse title "undershoot / overshoot"
plot for [i=1:|title|] dir.sprintf('/loadstep_%d.dat', i-1) using ($1*1e6):2 with lines lt i title title[i]
unset multiplot
