overload: 0.25 V for 80 us at DETP through the detector's output resistance, then recovery
.include ../cells/dw_reference.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_junctions.spice
.include gmin.inc
.include ../cells/dw_ota.spice
.include ../cells/dw_comparator.spice
.param vdd=2.8 vlogic=1.2
.param vdet=0.6

vbat vbat 0 {vdd}
xref vbat 0 bn bp vref ready dw_reference
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
xota vbat 0 inp inn amp bn bp dw_ota

* op with READY low and the comparator's latch held, released at t = 0
.ic v(ready)=0 v(xref.vbf)={vdd} v(xcmp.nh)=0 v(xcmp.nxb)={vdd}

* detector outputs: 300 kohm of rhigh at tt and 0.2 pF each
vdp sp 0 pwl(0 {vdet} 30u {vdet} 30.02u {vdet + 0.25} 109.98u {vdet + 0.25} 110u {vdet})
xrdp sp detp 0 rhigh w=0.5u l=101.5u
xcdp detp 0 cap_cmim w=11.5u l=11.5u
vdn sn 0 {vdet}
xrdn sn detn 0 rhigh w=0.5u l=101.5u
xcdn detn 0 cap_cmim w=11.5u l=11.5u

* comparator as the load, its threshold at VREF
vddl vddl 0 {vlogic}
xcmp vbat vddl 0 bn amp vref ready rx_n dw_comparator

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(amp) v(vref)
tran 20n 620u 0 1u

let out = v(amp) - v(vref)
meas tran rest avg out from=25u to=29.9u
meas tran after find out at=610u
meas tran amp_peak max v(amp) from=30u to=110u
let recovery_error_mv = 1e3 * abs(after - rest)
print amp_peak recovery_error_mv
.endc
.end
