powerup_slow: supply ramp over 1 ms with VDDL up, TRIM 00000, no RF, where the stage rests after READY
.include ../cells/dw_reference.spice
.include ../cells/dw_detector.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_ota.spice
.include ../cells/dw_threshold.spice
.include ../cells/dw_comparator.spice
.include ../cells/dw_analog.spice
.include gmin.inc
.include lmatch.inc
.param vdd=2.8 vlogic=1.2

* cell from 0 V in 1 ms, logic rail up
vbat vbat 0 pwl(0 0 5u 0 1005u {vdd})
vddl vddl 0 {vlogic}
xa vbat 0 vddl rfin 0 0 0 0 0 rx_n dw_analog

.include terminated.inc
crx rx_n 0 10f

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xa.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(rx_n) v(vddl) v(xa.ready) v(xa.amp) v(xa.vref) v(vbat)
tran 20n 1.2m 0 50n uic
meas tran ready_at when v(xa.ready)=1.0 rise=1
let ready_us = (ready_at - 5e-6) * 1e6
meas tran vbat_ready find v(vbat) at=ready_at

* AMP's swing in the 10 us before READY rises, its edge left out
let swing_from = ready_at - 10.2u
let swing_to = ready_at - 0.2u
meas tran swing_high max v(xa.amp) from=swing_from to=swing_to
meas tran swing_low min v(xa.amp) from=swing_from to=swing_to
let swing_mv = 1e3 * (swing_high - swing_low)

* where AMP rests against VREF 20 us after READY, and long after
let rest_at = ready_at + 20u
meas tran amp_rest find v(xa.amp) at=rest_at
meas tran vref_rest find v(xa.vref) at=rest_at
let rest_offset_mv = 1e3 * abs(amp_rest - vref_rest)
meas tran amp_late find v(xa.amp) at=1.15m
meas tran vref_late find v(xa.vref) at=1.15m
let late_offset_mv = 1e3 * (amp_late - vref_late)

meas tran rx_min min v(rx_n) from=2u to=1.2m
meas tran rail avg v(vddl) from=1.19m to=1.2m
let carrier_seen = rx_min lt 0.5 * rail
print ready_us vbat_ready swing_mv rest_offset_mv late_offset_mv carrier_seen
.endc
.end
