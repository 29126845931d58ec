* junctions at ngspice's own gmin
.subckt dw_junctions INP INN AMP VREF
XDRP INP VREF dpantenna l=0.34u w=0.3u
.ends dw_junctions
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
.end
