* The cells of bench threshold
.subckt dw_threshold VBAT VSS
.ends
