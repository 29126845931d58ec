noise: output noise of the baseband stage, a .noise estimate from 20 Hz to 10 MHz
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
xota vbat 0 inp inn amp bn bp dw_ota

* noiseless DC paths across the pseudo-resistors, which pass femtoamperes.
* With Cf they put a corner near 40 Hz on the inverting side; 300 Gohm in
* their place moved the figure by 0.2%, and 1 Tohm left the operating
* point unresolved.
raidn inn amp 100g noisy=0
raidp inp vref 100g noisy=0

* detector outputs: 300 kohm of rhigh at tt and 0.2 pF each
vdp sp 0 dc {vdet} ac 1
xrdp sp detp 0 rhigh w=0.5u l=101.5u
xcdp detp 0 cap_cmim w=11.5u l=11.5u
vdn sn 0 {vdet}
xrdn sn detn 0 rhigh w=0.5u l=101.5u
xcdn detn 0 cap_cmim w=11.5u l=11.5u

* comparator input
xcl amp 0 cap_cmim w=4.42u l=4.42u

* READY held for the settling run that bench/settled_op.tcl makes first,
* whose end state gives the nodesets of this deck's operating point; the op
* and noise analyses below take no .ic
.ic v(ready)=0

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

* READY must be high at the operating point, or the hold switches short the
* stage; bench/settled_op.tcl fails the run when it is not
op
let op_ready_v = v(ready)
print op_ready_v

* AMP against VREF, as the comparator sees it
noise v(amp, vref) vdp dec 20 20 10meg
setplot noise2
let noise_mv_rms = 1e3 * onoise_total
print noise_mv_rms
.endc
.end
