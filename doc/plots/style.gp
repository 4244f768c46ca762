# shared look of the plots, loaded after the footer is set
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set encoding utf8
set grid lc rgb "#dddddd" lw 1
set border lw 1
set key box opaque samplen 2 spacing 1.1 font ",8"
set label 100 footer at screen 0.012, screen 0.075 font ",6.5" tc rgb "#666666"

# one colour a corner, in the specification's order
set linetype 1 lc rgb "#000000" lw 1.5 pt 7 ps 0.6
set linetype 2 lc rgb "#1f5fbf" lw 1.5 pt 7 ps 0.6
set linetype 3 lc rgb "#c8281e" lw 1.5 pt 7 ps 0.6
set linetype 4 lc rgb "#2a9d4a" lw 1.5 pt 7 ps 0.6
set linetype 5 lc rgb "#e08a00" lw 1.5 pt 7 ps 0.6
