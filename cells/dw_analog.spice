* dw_analog
.include dw_junctions.spice

.subckt dw_analog VBAT VSS VDDL RFIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RX_N
XREF VBAT VSS BN BP VREF READY dw_reference
XDET VBAT VSS RFIN BN DETP DETN dw_detector
XFB DETP DETN INP INN AMP VREF READY VSS dw_feedback
XOTA VBAT VSS INP INN AMP BN BP dw_ota
XJ INP INN AMP VREF dw_junctions
XTH VBAT VSS VDDL BP VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTH dw_threshold
XCMP VBAT VDDL VSS BN AMP VTH READY RX_N dw_comparator

* estimated wire loads between blocks, from the floorplan in doc/floorplan.rst,
* until the macro is assembled and its wiring extracted; BP runs over a VBAT strip
CWINP INP VSS 0.8f
CWINN INN VSS 1.4f
CWDETP DETP VSS 4.4f
CWDETN DETN VSS 3.4f
CWAMP AMP VSS 7.7f
CWVTH VTH VSS 3.9f
CWREADY READY VSS 9.2f
CWVREF VREF VSS 20f
CWBN BN VSS 14.6f
CWBP BP VBAT 20f
.ends dw_analog
