load dir.'/loadreg.vars'
load 'doc/plots/style.gp'
set output dir.'/loadreg.png'

set title "Output against load after a slow supply ramp, 100 pF" font ",10"
set lmargin at screen 0.12
set rmargin at screen 0.96
set tmargin at screen 0.91
set bmargin at screen 0.2
set logscale x
set xrange [0.08:12]
set xtics ("0.1" 0.1, "0.2" 0.2, "0.5" 0.5, "1" 1, "2" 2, "5" 5, "10" 10)
set xlabel "Load current (mA)"
set ylabel "Output (V)"
set yrange [1.1950:1.1977]
set format y "%.4f"
set key bottom right Left reverse title "0.1 to 10 mA"
plot for [i=1:|title|] dir.sprintf('/loadreg_%d.dat', i-1) using ($1*1e3):2 with linespoints lt i title title[i]
