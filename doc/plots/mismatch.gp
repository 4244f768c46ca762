load dir.'/mismatch.vars'
load 'doc/plots/style.gp'
set output dir.'/mismatch.png'

set multiplot title "Output over 0.1 to 10 mA, mismatch samples, 1 mV bins" font ",10"
set tmargin at screen 0.88
set bmargin at screen 0.2
set xrange [limits[1] - 0.005 : limits[2] + 0.005]
set xtics 0.01
set format x "%.2f"
set xlabel "Output (V)"

# one count scale for both panels
top = 0
do for [name in "tt_1.5_vout_min tt_1.95_vout_max ss_cold_1.5_vout_min ss_cold_1.5_vout_max"] {
    stats dir.'/'.name.'.dat' using 2 nooutput
    top = STATS_max > top ? STATS_max : top
}
set yrange [0:1.4*top]
set style fill transparent solid 0.35 noborder
set key top right Left reverse

# the limits of the specification
set arrow 1 from limits[1], graph 0 to limits[1], graph 1 nohead lc rgb "#c8281e" lw 1.5 dt 2
set arrow 2 from limits[2], graph 0 to limits[2], graph 1 nohead lc rgb "#c8281e" lw 1.5 dt 2

set lmargin at screen 0.1
set rmargin at screen 0.53
set ylabel "Samples"
set key title "tt"
plot dir.'/tt_1.5_vout_min.dat' using 1:2 with boxes lt 2 title "vout_min, 1.5 V", \
     dir.'/tt_1.95_vout_max.dat' using 1:2 with histeps lt 3 lw 1.5 fs empty title "vout_max, 1.95 V", \
     NaN with lines lc rgb "#c8281e" lw 1.5 dt 2 title "limits"

set lmargin at screen 0.56
set rmargin at screen 0.97
set ylabel ""
set format y ""
set key title "ss_cold"
plot dir.'/ss_cold_1.5_vout_min.dat' using 1:2 with boxes lt 2 title "vout_min, 1.5 V", \
     dir.'/ss_cold_1.5_vout_max.dat' using 1:2 with histeps lt 3 lw 1.5 fs empty title "vout_max, 1.5 V"
unset multiplot
