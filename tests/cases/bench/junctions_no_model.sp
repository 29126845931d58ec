* junctions without the kit's diode
.subckt dw_junctions INP INN AMP VREF
DRP INP VREF dnone
.ends dw_junctions
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
.options gmin=1e-12
.end
