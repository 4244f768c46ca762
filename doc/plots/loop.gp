load dir.'/loop.vars'
load 'doc/plots/style.gp'
set output dir.'/loop.png'

set multiplot title "Loop gain, tt" font ",10"
set logscale x
set xrange [1:1e8]
set format x "%.0s%c"
set lmargin at screen 0.11
set rmargin at screen 0.94

# magnitude
set tmargin at screen 0.91
set bmargin at screen 0.56
set ylabel "|T| (dB)"
set yrange [-100:100]
set ytics 40
set xtics format ""
set xlabel ""
set key bottom left Left reverse
plot for [i=1:|title|] dir.sprintf('/loop_%d.dat', i-1) using 1:2 with lines lt i \
         title sprintf("%s: unity gain at %.2f MHz, PM %.1f°", title[i], ugf[i]/1e6, pm[i]), \
     for [i=1:|title|] '+' using (ugf[i]):(0) every ::0::0 with points lt i pt 6 ps 1.2 notitle

# phase, with the margin drawn from -180 deg up to the phase at the crossing
set tmargin at screen 0.53
set bmargin at screen 0.17
set ylabel "Phase (°)"
set yrange [-360:0]
set ytics 90
set xtics format "%.0s %cHz"
set xlabel "Frequency"
unset key
do for [i=1:|title|] {
    set arrow i from ugf[i], -180 to ugf[i], phase_at[i] lt i lw 1.2 heads size screen 0.008, 30
}
plot -180 with lines lc rgb "#888888" dt 2 notitle, \
     for [i=1:|title|] dir.sprintf('/loop_%d.dat', i-1) using 1:3 with lines lt i notitle, \
     for [i=1:|title|] '+' using (ugf[i]):(phase_at[i]) every ::0::0 with points lt i pt 6 ps 1.2 notitle
unset multiplot
