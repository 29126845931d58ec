loop: baseband stage loop gain by Tian's double injection at the amplifier output
.include ../cells/dw_reference.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_junctions.spice
.include gmin.inc
.include ../cells/dw_ota.spice
.param vdd=2.8 vlogic=1.2
.param vdet=0.6

vbat vbat 0 {vdd}
xref vbat 0 bn bp vref ready dw_reference
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions
xota vbat 0 inp inn ampo bn bp dw_ota

* probe between the amplifier output and the rest of the loop
vprobe amp ampo dc 0 ac 1
iprobe 0 amp dc 0 ac 0

* Noiseless DC paths across the pseudo-resistors, which pass femtoamperes
* once the hold switches are open. With 100 Gohm Newton, gmin and source
* stepping all failed at fast_hot, even from a full nodeset of the solved
* circuit; 1 Gohm converges from the nodesets that bench/settled_op.tcl takes
* from the settling run. At the unity-gain frequency 1 Gohm is still 100
* times the impedance of Cf.
raidn inn amp 1g noisy=0
raidp inp vref 1g noisy=0

* detector outputs: 300 kohm of rhigh at tt and 0.2 pF each
vdp sp 0 {vdet}
xrdp sp detp 0 rhigh w=0.5u l=101.5u
xcdp detp 0 cap_cmim w=11.5u l=11.5u
vdn sn 0 {vdet}
xrdn sn detn 0 rhigh w=0.5u l=101.5u
xcdn detn 0 cap_cmim w=11.5u l=11.5u

* the comparator's input capacitance as the load, as in the noise bench.
* With dw_comparator itself, its hysteresis latch and READY gate were free
* in the op and AC runs, which have no .ic, and Newton, gmin and source
* stepping failed at slow_cold and fast_hot, leaving READY low.
xcl amp 0 cap_cmim w=4.42u l=4.42u

* the transient starts as a power-up ends: READY held for its operating
* point and released at t = 0. bench/settled_op.tcl runs this circuit for
* 30 us the same way first, and the end state gives this deck its nodesets
.ic v(ready)=0

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(amp) v(vref) v(ready) i(vprobe)

* state that the stage reaches by itself after READY
tran 20n 30u 0 20n
meas tran rest_end avg v(amp) from=25u to=30u
meas tran vref_end avg v(vref) from=25u to=30u
let settled_offset = rest_end - vref_end

* the AC analyses linearise around their own operating point, which must
* be the same state with READY high (bench/settled_op.tcl fails the run
* when READY is below half the supply there)
op
let op_offset = v(amp) - v(vref)
let op_ready = v(ready)
let op_shift_mv = 1e3 * abs(op_offset - tran1.settled_offset)
let op_ready_v = op_ready
print op_shift_mv op_ready_v

ac dec 40 100 100meg
let vx1 = v(amp)
let ix1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 100meg
* Tian's loop gain from the voltage (1) and current (2) injection runs
let vx1 = ac1.vx1
let ix1 = ac1.ix1
let vx2 = v(amp)
let ix2 = i(vprobe)
let gain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let gain_mag = mag(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac unity when gain_mag=1 cross=last
meas ac phase_deg find gain_deg at=unity
let phase_margin_deg = 180 + phase_deg
let unity_gain_khz = unity / 1000
print phase_margin_deg unity_gain_khz
wrdata $SIGNOFF_DIR/loop.data gain_mag gain_deg
.endc
.end
