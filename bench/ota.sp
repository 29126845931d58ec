ota: open-loop gain of the baseband amplifier from unit bias mirrors
.include ../cells/dw_ota.spice
.param vdd=2.8

vbat vbat 0 {vdd}

* bias lines as dw_reference sets them: 50 nA into its nmos and pmos units
ibn vbat bn 50n
xmbn bn bn 0 0 sg13_hv_nmos w=1u l=4u
ibp bp 0 50n
xmbp bp bp vbat vbat sg13_hv_pmos w=2u l=4u

* input at VREF, output held there through a DC-only feedback path
vinp inp 0 dc 1.1 ac 1
xota vbat 0 inp inn amp bn bp dw_ota
lfb amp inn 1g
cac inn 0 1

* the comparator's input capacitance and Cf as the load
xcl amp 0 cap_cmim w=4.42u l=4.42u
xcf amp 0 cap_cmim w=5u l=5u

.control
save v(amp) v(inn)
op
let amp_offset_mv = 1e3 * (v(amp) - 1.1)
print amp_offset_mv
ac dec 20 1 10meg
let gain_db = vdb(amp)
meas ac dc_gain_db find gain_db at=1
meas ac unity when gain_db=0
let unity_gain_khz = unity / 1000
print dc_gain_db unity_gain_khz
.endc
.end
