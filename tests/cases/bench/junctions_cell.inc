.subckt dw_junctions INP INN AMP VREF
XDRP INP VREF dpantenna l=0.34u w=0.3u
XDRN INN AMP dpantenna l=0.34u w=0.3u
.ends dw_junctions
.options gmin=1e-18
