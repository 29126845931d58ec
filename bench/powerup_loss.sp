powerup_loss: the cell at rest lost for toff and back in 10 us, VDDL up, TRIM 15, no RF, where the stage rests after READY
.include ../cells/dw_reference.spice
.include ../cells/dw_detector.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_ota.spice
.include ../cells/dw_threshold.spice
.include ../cells/dw_comparator.spice
.include ../cells/dw_analog.spice
.include gmin.inc
.include lmatch.inc
.param vdd=2.8 vlogic=1.2 toff=10u

* the cell at rest falls to 0 V in 1 us at 10 us, stays there for toff and
* ramps back in 10 us; the logic rail stays up
.param back={21u + toff}
vbat vbat 0 pwl(0 {vdd} 10u {vdd} 11u 0 {11u + toff} 0 {back} {vdd})
vddl vddl 0 {vlogic}
xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog

* trim pins at code 15 through a driver's resistance
vtr0 tr0 0 {vlogic}
rtr0 tr0 t0 1k
vtr1 tr1 0 {vlogic}
rtr1 tr1 t1 1k
vtr2 tr2 0 {vlogic}
rtr2 tr2 t2 1k
vtr3 tr3 0 {vlogic}
rtr3 tr3 t3 1k
vtr4 tr4 0 0
rtr4 tr4 t4 1k

.include terminated.inc
crx rx_n 0 10f

* the part at rest: the operating point of the chain benches, the timer run
* out and READY held low, released at t = 0, when READY rises within
* nanoseconds and the stage leaves its hold as after a power-up. VBF starts
* charged, the comparator's latch at no carrier, the trim register's level
* shifters at code 15; the nodesets are the third Newton start of the chain
* benches (bench::held_latches), which a plain deck cannot try in turn
.ic v(xa.ready)=0 v(xa.xref.vbf)={vdd} v(xa.xref.rt)={vdd} v(xa.xref.rx)={vdd}
.ic v(xa.xcmp.nh)=0 v(xa.xcmp.nxb)={vdd}
.ic v(xa.xth.s0)={vdd} v(xa.xth.s1)={vdd} v(xa.xth.s2)={vdd} v(xa.xth.s3)={vdd} v(xa.xth.s4)=0
.ic v(xa.xth.sb0)=0 v(xa.xth.sb1)=0 v(xa.xth.sb2)=0 v(xa.xth.sb3)=0 v(xa.xth.sb4)={vdd}
.nodeset v(xa.bp)={vdd-0.75} v(xa.bn)=0.6 v(xa.vref)=0.9 v(xa.xref.bpr)={vdd-0.6}
.nodeset v(xa.inn)=0.9 v(xa.inp)=0.9 v(xa.amp)=0.9 v(xa.xfb.hn)=0.9 v(xa.xfb.hm)=0.9

.csparam toff={toff}

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xa.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(rx_n) v(vddl) v(vbat) v(xa.ready) v(xa.amp) v(xa.vref) v(xa.vth) v(xa.xref.rt)
let tstop = toff + 560u
tran 50n $&tstop 0 0.5u

* the state at rest before the loss: a wrong operating point shows here
meas tran ready_rest find v(xa.ready) at=9u
meas tran cell_rest find v(vbat) at=9u
meas tran amp_before find v(xa.amp) at=9u
meas tran vref_before find v(xa.vref) at=9u
let before_offset_mv = 1e3 * (amp_before - vref_before)
let ready_at_rest = ready_rest gt 0.5 * cell_rest

* READY after the cell is back: its last rise, which opens the stage. On a
* 1 ms ramp READY can still follow a cell under about 1 V before SU holds it
* low, so the last rise, not the first, is the one that counts.
let back_at = 21u + toff
meas tran ready_at when v(xa.ready)=1.0 rise=last from=12u
let ready_us = (ready_at - back_at) * 1e6
meas tran vref_ready find v(xa.vref) at=ready_at
let vref_short_mv = 1e3 * (vref_before - vref_ready)

* READY on the ramp back and 20 us after it, against the level that the loss
* left on it from the reservoir VBF: the hold must stay closed throughout
let ramp_at = 11u + toff
let early_to = back_at + 20u
meas tran ready_left find v(xa.ready) at=ramp_at
meas tran ready_early max v(xa.ready) from=ramp_at to=early_to
let ready_rise_mv = 1e3 * (ready_early - ready_left)

* where AMP rests against VREF 20 us after READY and 0.5 ms after the cell is back
let rest_at = ready_at + 20u
meas tran amp_rest find v(xa.amp) at=rest_at
meas tran vref_rest find v(xa.vref) at=rest_at
let rest_offset_mv = 1e3 * abs(amp_rest - vref_rest)
let late_at = back_at + 500u
meas tran amp_late find v(xa.amp) at=late_at
meas tran vref_late find v(xa.vref) at=late_at
meas tran vth_late find v(xa.vth) at=late_at
let late_offset_mv = 1e3 * abs(amp_late - vref_late)
let vth_over_amp_mv = 1e3 * (vth_late - amp_late)

* RX_N from the cell's return on
meas tran rx_min min v(rx_n) from=back_at to=late_at
meas tran rail avg v(vddl) from=back_at to=late_at
let carrier_seen = rx_min lt 0.5 * rail
print ready_at_rest before_offset_mv ready_rise_mv ready_us vref_short_mv rest_offset_mv late_offset_mv vth_over_amp_mv carrier_seen
.endc
.end
