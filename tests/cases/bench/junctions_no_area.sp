* junctions with no drawn size
.subckt dw_junctions INP INN AMP VREF
XDRP INP VREF dpantenna l=0.34u w=0.3u
XDRN INN AMP dpantenna
.ends dw_junctions
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
.options gmin=1e-18
.end
