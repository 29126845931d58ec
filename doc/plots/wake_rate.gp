set title "Wake rate with the right code against RF level\n".run.", model"
set xlabel "RF level (dBm)"
set ylabel "share of trials"
set yrange [-0.05:1.05]
set key bottom right
set arrow from -45, graph 0 to -45, graph 1 nohead lc rgb "#888888" dt 2
set arrow from -50, graph 0 to -50, graph 1 nohead lc rgb "#bbbbbb" dt 3
set label "-45 dBm" at -45, graph 0.5 offset 0.5, 0 font ",8"
set label "-50 dBm (stretch)" at -50, graph 0.5 offset 0.5, 0 font ",8"
plot for [i = 1:words(corners)] spec."/model/".word(corners, i)."/wake_rate.data" \
     using 1:2 with linespoints lt i pt 7 ps 0.6 title word(corners, i)
