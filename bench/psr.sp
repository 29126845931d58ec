psr: supply rejection from VBAT to the comparator input at 100 kHz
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

* 10 mV at 100 kHz on the cell from 20 us
vbat vbat 0 sin({vdd} 10m 100k 20u)
vddl vddl 0 {vlogic}
xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog

.include terminated.inc

.include code14.inc

* The timer's fully charged node sits behind two weak channels, and at
* slow_cold Newton did not find it from zero; a first guess there does.
.nodeset v(xa.xref.rt)={vdd} v(xa.xref.rx)={vdd}

* a transient, since the operating point needs READY held low, and an AC
* analysis would then see the stage shorted by its hold switches
.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xa.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(xa.amp) v(xa.vth) v(vbat)
tran 20n 70u
let error = v(xa.amp) - v(xa.vth)
meas tran error_pp pp error from=40u to=70u
meas tran supply_pp pp v(vbat) from=40u to=70u
let rejection_db = 20 * log10(supply_pp / error_pp)
print rejection_db
.endc
.end
