a stage deck with no control part
.include ../cells/dw_ota.spice
vbat vbat 0 {vdd}
.ic v(ready)=0
.end
