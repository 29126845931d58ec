set title "Model against transistors, single-bit burst at -45 dBm\n".run.", transistors with ".netlist
set xlabel "time (us)"
set ylabel "AMP - rest (mV)"
set key top right
plot for [i = 1:words(corners)] spec."/model/".word(corners, i)."/agreement.data" \
     using 1:3 with lines lt i title word(corners, i)." transistors", \
     for [i = 1:words(corners)] spec."/model/".word(corners, i)."/agreement.data" \
     using 1:2 with lines lt i dt 2 title word(corners, i)." model"
