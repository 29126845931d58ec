set title "Trip point error over the mismatch samples at tt\n".run.", ".netlist
set xlabel "mismatch sample"
set ylabel "trip point - ".target." mV (mV)"
set xtics 1
set key inside top right opaque box samplen 1.5
set offsets 0, 0, 5, 1
set xrange [0.5:count + 0.5]
plot table using 1:3 with points lt 3 pt 7 title "code ".nominal.", untrimmed (sigma ".sigma." mV)", \
     table using 1:2 with points lt 1 pt 5 title "trimmed, absolute", \
     1.5 with lines lc rgb "#888888" dt 2 title "limit", \
     -1.5 with lines lc rgb "#888888" dt 2
