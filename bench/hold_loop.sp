hold_loop: loop gain of the baseband stage while READY holds it, by Tian's double injection at the amplifier output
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

* READY held low as before it rises: R1, the first stage of its buffer,
* tied to ground
rhold xref.r1 0 10

* probe between the amplifier output and the rest of the loop
vprobe amp ampo dc 0 ac 1
iprobe 0 amp dc 0 ac 0

* detector outputs: 300 kohm of rhigh at tt and 0.2 pF each
vdp sp 0 {vdet}
xrdp sp detp 0 rhigh w=0.5u l=101.5u
xcdp detp 0 cap_cmim w=11.5u l=11.5u
vdn sn 0 {vdet}
xrdn sn detn 0 rhigh w=0.5u l=101.5u
xcdn detn 0 cap_cmim w=11.5u l=11.5u

* the comparator's input capacitance as the load, as in the loop bench
xcl amp 0 cap_cmim w=4.42u l=4.42u

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

op
let hold_ready_v = v(ready)
let hold_offset_mv = 1e3 * (v(amp) - v(inn))
print hold_ready_v hold_offset_mv

ac dec 40 1k 100meg
let vx1 = v(amp)
let ix1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 100meg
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
* a margin is only the hold's with READY low at the operating point
if op1.hold_ready_v lt 0.1
  let hold_phase_margin_deg = 180 + phase_deg
  let hold_unity_khz = unity / 1000
  print hold_phase_margin_deg hold_unity_khz
else
  echo READY is not low at the operating point, no margin of the hold
end
.endc
.end
