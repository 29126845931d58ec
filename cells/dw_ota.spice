* dw_ota
.subckt dw_ota VBAT VSS INP INN AMP BN BP

* sizes from design/ota_sizing.tcl: gm/ID 18 in the pair and 12 in the
* second stage, 17 + 5 I_u = 1.10 uA, Cc 300 fF; predicted settling 2.87 us
* at tt and 4.13 us at slow_cold with the detector's RC, phase margin 93
* degrees, output noise of the amplifier 0.61 mV rms

* tail from BP
XM5 TAIL BP VBAT VBAT sg13_hv_pmos w=34u l=4u ng=17 $ 17 I_u
XCT TAIL VSS cap_cmim w=11.5u l=11.5u $ 200 fF, takes the charge that a fast VBAT edge drives through M5

* output current source
* m7 and its diode are a fifth of the width of the BP unit, so the gate overlap and drain junction
* that couple a VBAT edge straight into AMP are a fifth too
XMNB BPO BN VSS VSS sg13_hv_nmos w=1u l=4u $ I_u from BN, one more than the 22 I_u of the sizing
XMPB BPO BPO VBAT VBAT sg13_hv_pmos w=0.4u l=4u
XCB VBAT BPO cap_cmim w=8u l=8u $ 96 fF, BPO follows a 2 ns VBAT edge
XM7 AMP BPO VBAT VBAT sg13_hv_pmos w=2u l=4u ng=5 $ 5 I_u, output slew rate equal to I5/Cc

* input pair
* wells on the tail node, because the body effect would cost the headroom
* for VREF at 1.1 V on a 2.0 V cell
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=13.33u l=2u ng=2
XM2 X INP TAIL TAIL sg13_hv_pmos w=13.33u l=2u ng=2

* first-stage load
XM3 D1 D1 VSS VSS sg13_hv_nmos w=1.47u l=16u $ gm/ID 6, long so its offset share stays low
XM4 X D1 VSS VSS sg13_hv_nmos w=1.47u l=16u

* second stage
XM6 AMP X VSS VSS sg13_hv_nmos w=0.62u l=2u

* compensation
XRZ X Z VSS rhigh w=0.5u l=112.6u $ 333 kohm = 1/gm6, rhigh so that it tracks the bias
XCC Z AMP cap_cmim w=14.1u l=14.1u $ 300 fF, set by the output noise
.ends dw_ota
