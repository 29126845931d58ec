detector: share of RFIN at the signal gate and input resistance, 403 MHz
.include ../cells/dw_detector.spice
.param vdd=2.8

vbat vbat 0 {vdd}

* BN as dw_reference sets it: 50 nA into its nmos unit
ibn vbat bn 50n
xmbn bn bn 0 0 sg13_hv_nmos w=1u l=4u

vrf rfin 0 dc 0 ac 1
xdet vbat 0 rfin bn detp detn dw_detector

* dw_feedback's input capacitors as the load
xcdp detp 0 cap_cmim w=16u l=16u
xcdn detn 0 cap_cmim w=16u l=16u

.control
save v(xdet.gs) i(vrf)
ac lin 1 403meg 403meg
let y = -i(vrf)
let input_kohm = 1e-3 / real(y)
let gate_ratio = mag(v(xdet.gs))
print input_kohm gate_ratio
.endc
.end
