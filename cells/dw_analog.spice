* dw_analog
.subckt dw_analog VBAT VSS VDDL RFIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RX_N
XREF VBAT VSS BN BP VREF READY dw_reference
XDET VBAT VSS RFIN BN DETP DETN dw_detector
XFB DETP DETN INP INN AMP VREF READY VSS dw_feedback
XOTA VBAT VSS INP INN AMP BN BP dw_ota
XTH VBAT VSS VDDL BP VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTH dw_threshold
XCMP VBAT VDDL VSS BN AMP VTH READY RX_N dw_comparator

* estimated wire loads between blocks; DETP and DETN join two drawn
* leaves, whose extracted wiring replaces theirs
CWAMP AMP VSS 10f
CWVTH VTH VSS 5f
CWVREF VREF VSS 20f
CWBN BN VSS 20f
CWBP BP VBAT 20f
.ends dw_analog
