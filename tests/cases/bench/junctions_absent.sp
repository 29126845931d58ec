* a stage deck without its junctions
xfb detp detn inp inn amp vref ready 0 dw_feedback
.options gmin=1e-18
.end
