* dw_detector
.subckt dw_detector VBAT VSS RFIN BN DETP DETN

* gate bias: I_u folded up and dropped across two stacked diodes
XMB0 NF BN VSS VSS sg13_hv_nmos w=1u l=4u $ unit mirror of the reference
XMP0 NF NF VBAT VBAT sg13_hv_pmos w=2u l=4u
XMP1 VG NF VBAT VBAT sg13_hv_pmos w=2u l=4u $ VG is fed from a current, so it stays VSS-referred under ripple
XMD2 VG VG NS VSS sg13_hv_nmos w=4u l=1u ng=2 $ same current density as the arms, so DETP sits near v(NS)
XMD1 NS NS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XCG VG VSS cap_cmim w=10u l=10u $ 150 fF keeps rhigh noise of the bias off the gates

* signal arm
XCS GS RFIN cap_cmim w=14u l=14u $ 294 fF, 14x the gate node so the gate sees over 0.9 of RFIN; GS on the upper plate like GR
XRS VG GS VSS rhigh w=0.5u l=96u $ 260 kohm, corner well above the baseband to keep its kT/C out of band
XMS VBAT GS DETP VSS sg13_hv_nmos w=8u l=1u ng=2 $ weak inversion at 100 nA for the square-law gain
XIS DETP BN VSS VSS sg13_hv_nmos w=1u l=4u
XIS2 DETP BN VSS VSS sg13_hv_nmos w=1u l=4u

* replica arm, no RF
XCR GR VSS cap_cmim w=14u l=14u $ same node as the signal gate, tied to RF ground
XRR VG GR VSS rhigh w=0.5u l=96u
XMR VBAT GR DETN VSS sg13_hv_nmos w=8u l=1u ng=2
XIR DETN BN VSS VSS sg13_hv_nmos w=1u l=4u
XIR2 DETN BN VSS VSS sg13_hv_nmos w=1u l=4u
.ends dw_detector
