feedback: closed-loop gain and input balance that the capacitor array sets
.include ../cells/dw_feedback.spice
.include ../cells/dw_junctions.spice
.include gmin.inc
.param vdd=2.8

* DC levels of the running stage, READY high so the hold switches are off
vdp detp 0 dc 0.6 ac 1
vdn detn 0 dc 0.6 ac 1
vamp amp 0 dc 1.1 ac 0
vvref vref 0 dc 1.1 ac 0
vready ready 0 {vdd}
xfb detp detn inp inn amp vref ready 0 dw_feedback
xj inp inn amp vref dw_junctions

* DC paths that the running loop gives INN and INP; with the pseudo-resistors
* alone gmin sets their operating point 0.4 V low, where XRP conducts. Their
* 1 nS is in quadrature with Cf's 24 nS at 100 kHz, so it moves the ratio
* by under 0.1%.
raidn inn amp 1g noisy=0
raidp inp vref 1g noisy=0

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(inp) v(inn)

* each input node's share of its DETx drive with AMP and VREF at AC ground,
* equal on both sides so that the detector's common mode cancels
ac lin 1 100k 100k
let share_p = mag(v(inp))
let share_n = mag(v(inn))
let share_match_pct = 100 * abs(share_p / share_n - 1)
print share_match_pct

* closed-loop gain: DETN's share at INN over AMP's, Cin over Cf, whatever
* the capacitance from INN to AC ground
alter vdp acmag=0
alter vdn acmag=0
alter vamp acmag=1
ac lin 1 100k 100k
let gain = ac1.share_n / mag(v(inn))
let gain_error_pct = 100 * abs(gain / 10 - 1)
print gain gain_error_pct
.endc
.end
