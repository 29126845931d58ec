* dw_comparator
.subckt dw_comparator VBAT VDDL VSS BN AMP VTH READY RX_N

* input pair, nMOS since only BN reaches this cell
XMT NT BN VSS VSS sg13_hv_nmos w=2u l=4u $ 2 I_u tail
XM1 NA AMP NT VSS sg13_hv_nmos w=8u l=2u ng=2 $ weak inversion, large area for offset
XM2 NB VTH NT VSS sg13_hv_nmos w=8u l=2u ng=2

* preamp load, cross-coupled share 0.7 of the diodes for a gain near 3 without latching
XM3 NA NA VBAT VBAT sg13_hv_pmos w=2u l=2u
XM4 NB NB VBAT VBAT sg13_hv_pmos w=2u l=2u
XM5 NA NB VBAT VBAT sg13_hv_pmos w=1.4u l=2u
XM6 NB NA VBAT VBAT sg13_hv_pmos w=1.4u l=2u

* clamp on nb
* under a strong carrier nb climbed to vbat, and pulling it back down took most of
* the release delay. xmcl conducts only well above nb's balanced level, so the trip
* points stay where they were.
XMR1 NRD NRD VBAT VBAT sg13_hv_pmos w=4u l=2u $ low density, puts the clamp about 0.2 V above balance
XMR2 NRG NRG NRD VBAT sg13_hv_pmos w=4u l=2u
XMRS NRG BN VSS VSS sg13_hv_nmos w=0.3u l=6u $ a fifth of I_u
XMCL VSS NRG NB VBAT sg13_hv_pmos w=1u l=2u $ stronger clamps raised the 27 C trip point, and the trim took the next code

* second stage to a single end, NO high for carrier
XM7 NO NA VBAT VBAT sg13_hv_pmos w=2u l=2u
XM8 NM NB VBAT VBAT sg13_hv_pmos w=2u l=2u
XM9 NM NM VSS VSS sg13_hv_nmos w=1u l=2u
XM10 NO NM VSS VSS sg13_hv_nmos w=1u l=2u

* hysteresis: about 5 nA pulled from NA while the output shows carrier
XMH1 NA NH NHS VSS sg13_hv_nmos w=0.3u l=0.45u
XMH2 NHS BN VSS VSS sg13_hv_nmos w=0.3u l=12u $ a tenth of I_u, 3 to 4 mV at the input

XM19 NXB NO VBAT VBAT sg13_hv_pmos w=0.6u l=0.4u
XM20 NXB NO VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM21 NH NXB VBAT VBAT sg13_hv_pmos w=0.6u l=0.4u
XM22 NH NXB VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* output held low until READY
XM11 NX NH VBAT VBAT sg13_hv_pmos w=0.6u l=0.4u
XM12 NX READY VBAT VBAT sg13_hv_pmos w=0.6u l=0.4u
XM13 NX NH NY VSS sg13_hv_nmos w=0.3u l=0.45u
XM14 NY READY VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM15 OUT NX VBAT VBAT sg13_hv_pmos w=0.6u l=0.4u
XM16 OUT NX VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* level shift down to the 1.2 V rail, RX_N low for carrier
XM17 RX_N OUT VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u $ gate swings to VBAT, so thick oxide
XM18 RX_N OUT VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends dw_comparator
