set multiplot title "Baseband stage at three corners\n".run.", ".netlist

set origin 0, 0
set size 0.5, 0.92
set title "20 mV steps at DETP" font ",9"
set xlabel "time (us)"
set ylabel "AMP - VREF (mV)"
set xrange [36:80]
set key center right
plot for [i = 1:words(corners)] spec."/settle/".word(corners, i)."/settle.data" \
     using ($1 * 1e6):($2 * 1e3) with lines lt i title word(corners, i)

set origin 0.5, 0.44
set size 0.5, 0.48
set title "loop gain" font ",9"
set rmargin 4
set logscale x
set format x ""
set xlabel ""
set xrange [99:1.01e8]
set ylabel "magnitude (dB)"
unset key
plot for [i = 1:words(corners)] spec."/loop/".word(corners, i)."/loop.data" \
     using 1:(20 * log10($2)) with lines lt i, 0 with lines lc rgb "#888888" dt 2

set origin 0.5, 0
set size 0.5, 0.48
set title ""
set format x "%g"
set xtics ("100" 1e2, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7, "100M" 1e8)
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set ytics 45
plot for [i = 1:words(corners)] spec."/loop/".word(corners, i)."/loop.data" \
     using 3:4 with lines lt i, -180 with lines lc rgb "#888888" dt 2
unset multiplot
