* dw_feedback
.subckt dw_feedback DETP DETN INP INN AMP VREF READY VSS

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

* pseudo-resistors, one diode-connected pMOS a side, gate on the node that
* a strong carrier drives up (AMP, INP), so that each stays off while the
* stage is in overload and Cf and the INP side keep their charge. A middle
* node between two such diodes has no DC path besides subthreshold leakage,
* and the operating point fails on it at ss 0 C.
* XRP's n-well is on VREF. On INP its junction to the substrate leaked more
* than XRP passes at 70 C and pulled AMP tens of mV down. On VBAT its p+
* source on INP would leak into INP at 1.9 V of reverse bias, and on AMP it
* would feed AMP into the non-inverting side. On VREF the p+ source is at
* zero bias at rest and forward only while INP is above VREF.
XRN INN AMP AMP AMP sg13_hv_pmos w=0.3u l=10u
XRP VREF INP INP VREF sg13_hv_pmos w=0.3u l=10u

* input limit
* Sinks DETP's excess current into DETN once AMP is about 0.5 V above rest,
* so a -20 dBm carrier leaves DETP minus DETN near 70 mV, AMP off its rail
* and INP within 0.14 V of VREF. Its gate sits 0.35 to 0.44 V above its
* source at rest (VREF over DETN), where at ff 70 C it conducts 0.4 nA at
* 30 mV and takes 1.2% of the -45 dBm signal. A wider device limits lower
* but takes more (2.5% at 2/1 um) and gains under 0.1 us of release.
XML DETP AMP DETN VSS sg13_hv_nmos w=1u l=2u

* hold switches, on while READY is low
* wells on AMP and VREF, the nodes that hold them, so that no well sits
* on INN or INP. At 1 um the leak from AMP at the rail into INN during an
* overload added 1.1 mV to the overload error at fast_hot, and 13 mV at 0.45 um.
XSN INN READY HN AMP sg13_hv_pmos w=0.3u l=2u $ narrowest, least charge for the length
XSP INP READY VREF VREF sg13_hv_pmos w=0.3u l=2u

* hold resistance from AMP to XSN, about 25 Mohm
* XSN alone closed the amplifier in unity feedback through 0.45 Mohm into
* INN's 0.45 pF, a pole at 0.8 MHz under a loop compensated for the stage's
* feedback factor of 0.085: 10 to 25 degrees of phase margin, and a limit
* cycle after the supply ramp that READY could cut at any phase. With this
* resistance Cf carries the loop above about 10 kHz as in use. Gates on VSS,
* so that the channel follows VREF's own gate-source voltage at every
* corner; two devices, because one lumped channel puts half its charge on HN.
XSR0 HN VSS HM AMP sg13_hv_pmos w=0.3u l=50u
XSR1 HM VSS AMP AMP sg13_hv_pmos w=0.3u l=50u

* HN to VSS
* READY's edge drives charge into XSN's source through its gate overlap, and
* behind the hold resistance that charge reached INN before XSN was off:
* 0.22 to 0.37 mV of hold shift without these units. Five units took the
* hold mode's margin under 64 degrees at slow_cold.
XCH0 HN VSS cap_cmim w=5u l=5u
XCH1 HN VSS cap_cmim w=5u l=5u
XCH2 HN VSS cap_cmim w=5u l=5u

* load on AMP
* READY's edge reaches AMP through XSN's gate over its well while XSN is
* still closing, and the charge that this drives into INN stays there. Three
* units to VSS cut that kick at fast_hot from 44 to about 17 mV, and the shift
* from -0.139 to 0.005 mV. Returned to VREF, they moved VREF with AMP
* in an overload and the overload bench stopped on its time step.
XCA0 AMP VSS cap_cmim w=5u l=5u
XCA1 AMP VSS cap_cmim w=5u l=5u
XCA2 AMP VSS cap_cmim w=5u l=5u

* gate load on INN equal to XRP's on INP
* Each switch leaves about 0.5 fC on its input node as READY rises, and AMP
* moves by the difference of the two nodes' steps, so INN and INP must carry
* the same capacitance. XRP's gate over its well adds about 3% to INP.
XDN VREF INN VREF VREF sg13_hv_pmos w=0.3u l=10u $ a copy of XRP
.ends dw_feedback
