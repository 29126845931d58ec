* dw_feedback
.subckt dw_feedback DETP DETN INP INN AMP VREF READY

* unit capacitor 5 x 5 um, 38.3 fF
* input capacitors, ten units a side
XCN0 DETN INN cap_cmim w=5u l=5u
XCN1 DETN INN cap_cmim w=5u l=5u
XCN2 DETN INN cap_cmim w=5u l=5u
XCN3 DETN INN cap_cmim w=5u l=5u
XCN4 DETN INN cap_cmim w=5u l=5u
XCN5 DETN INN cap_cmim w=5u l=5u
XCN6 DETN INN cap_cmim w=5u l=5u
XCN7 DETN INN cap_cmim w=5u l=5u
XCN8 DETN INN cap_cmim w=5u l=5u
XCN9 DETN INN cap_cmim w=5u l=5u
XCP0 DETP INP cap_cmim w=5u l=5u
XCP1 DETP INP cap_cmim w=5u l=5u
XCP2 DETP INP cap_cmim w=5u l=5u
XCP3 DETP INP cap_cmim w=5u l=5u
XCP4 DETP INP cap_cmim w=5u l=5u
XCP5 DETP INP cap_cmim w=5u l=5u
XCP6 DETP INP cap_cmim w=5u l=5u
XCP7 DETP INP cap_cmim w=5u l=5u
XCP8 DETP INP cap_cmim w=5u l=5u
XCP9 DETP INP cap_cmim w=5u l=5u

* feedback capacitors
XCFN INN AMP cap_cmim w=5u l=5u
XCFP INP VREF cap_cmim w=5u l=5u

* pseudo-resistors, one diode-connected pMOS a side, gate and well on the
* node that a strong carrier drives up (AMP, INP), so that each stays off
* while the stage is in overload and Cf and the INP side keep their charge.
* A middle node between two such diodes has no DC path besides subthreshold
* leakage, and the operating point fails on it at ss 0 C.
XRN INN AMP AMP AMP sg13_hv_pmos w=0.3u l=10u
XRP VREF INP INP INP sg13_hv_pmos w=0.3u l=10u

* hold switches, on while READY is low
* Two in series a side, 1 um long: with AMP at the rail a single short
* switch sees no gate drive and leaks 6 pA out of INN at 70 C, which moves
* the charge on Cf by over 10 mV in an 80 us overload.
XSN1 INN READY SN AMP sg13_hv_pmos w=0.3u l=1u
XSN2 SN READY AMP AMP sg13_hv_pmos w=0.3u l=1u
XSP1 INP READY SP VREF sg13_hv_pmos w=0.3u l=1u
XSP2 SP READY VREF VREF sg13_hv_pmos w=0.3u l=1u
.ends dw_feedback
