* a stage deck with its junctions
.include junctions_cell.inc
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
.end
