set title "VTH - VREF against trim code\n".run.", ".netlist
set xlabel "TRIM code"
set ylabel "VTH - VREF (mV)"
set xrange [-0.5:31.5]
set xtics 4
set key top right
plot for [i = 1:words(corners)] work."/threshold_".word(corners, i).".txt" \
     using 1:2 with linespoints lt i pt 7 ps 0.5 title word(corners, i)
