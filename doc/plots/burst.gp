set multiplot layout 5,1 margins 0.13,0.97,0.09,0.89 spacing 0,0.012 \
    title "-45 dBm burst of bits 1 then 0 at tt\n".run.", ".netlist
set format x ""
set autoscale xfix
set ytics nomirror font ",8"
set ylabel font ",8"
set key top left font ",8" samplen 2

# about three labelled tics a panel
nice(x) = (m = 10**floor(log10(x)), f = x / m, (f < 1.5 ? 1 : f < 3.5 ? 2 : f < 7.5 ? 5 : 10) * m)

stats chain using ($2 * 1e3) nooutput
set ytics nice((STATS_max - STATS_min) / 2)
set ylabel "RFIN (mV)"
plot chain using ($1 * 1e6):($2 * 1e3) with lines lt 1

stats chain using ($4 * 1e3) nooutput
set ytics nice((STATS_max - STATS_min) / 2)
set ylabel "DETP-DETN\n(mV)"
plot chain using ($3 * 1e6):($4 * 1e3) with lines lt 1

stats chain using ($6 * 1e3) nooutput
set ytics nice((STATS_max - STATS_min) / 2)
set ylabel "AMP, VTH\n(mV)"
plot chain using ($5 * 1e6):($6 * 1e3) with lines lt 1 title "AMP", \
     chain using ($7 * 1e6):($8 * 1e3) with lines lt 3 title "VTH"

set ytics 0.6
set ylabel "RX_N (V)"
plot chain using ($9 * 1e6):10 with lines lt 1

set format x "%g"
set xlabel "time (us)"
set ylabel "correlator"
set yrange [-0.2:1.3]
set ytics 0, 1
plot strobe using ($1 * 1e6):2 with lines lt 2 title "bit_strobe", \
     strobe using ($3 * 1e6):($4 * 0.8) with lines lt 4 title "bits[0], 0.8 when high"
unset multiplot
