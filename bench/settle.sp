settle: baseband stage steps of 20 mV at DETP through the detector's output resistance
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

* READY and the comparator's latch are held for the operating point and
* released at t = 0, as at the end of a power-up. With READY high there the
* pseudo-resistors alone leave INN and INP unresolved.
.ic v(ready)=0 v(xref.vbf)={vdd} v(xcmp.nh)=0 v(xcmp.nxb)={vdd}

* detector outputs: 300 kohm of rhigh at tt and 0.2 pF each
vdp sp 0 pwl(0 {vdet} 40u {vdet} 40.01u {vdet + 0.02} 60u {vdet + 0.02} 60.01u {vdet})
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
tran 10n 80u 0 20n

* AMP is taken against VREF, since the threshold is referred to VREF and
* the comparator sees a move of VREF as common mode
let out = v(amp) - v(vref)
meas tran rest avg out from=36u to=39.9u
meas tran high avg out from=58u to=59.9u
meas tran low avg out from=78u to=79.9u
let band = 0.01 * abs(high - rest)

* last exit from the 1% band after each edge
let error_up = abs(out - high) - band
let error_down = abs(out - low) - band
meas tran exit_up when error_up=0 cross=last from=40u to=59.9u
meas tran exit_down when error_down=0 cross=last from=60u to=79.9u

let settling_us = 1e6 * max(exit_up - 40u, exit_down - 60u)
let amp_offset_mv = 1e3 * abs(rest)
let amp_step_mv = 1e3 * (high - rest)
print settling_us amp_offset_mv amp_step_mv
wrdata settle.data out
.endc
.end
