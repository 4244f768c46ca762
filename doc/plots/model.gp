load dir.'/model.vars'
load 'doc/plots/style.gp'
set output dir.'/model.png'

set title "Load step 1 to 5 mA at 100 pF, model (dashed) against transistors" font ",10"
set tmargin at screen 0.91
set bmargin at screen 0.2
set xlabel "Time (us)"
set ylabel "Output (V)"
set format y "%.3f"
set xrange [59:66]
set key bottom right Left reverse title "undershoot error"
plot for [i=1:|title|] dir.sprintf('/model_circuit_%d.dat', i-1) using ($1*1e6):2 with lines lt i title title[i], \
     for [i=1:|title|] dir.sprintf('/model_model_%d.dat', i-1) using ($1*1e6):2 with lines lt i dt 2 notitle
