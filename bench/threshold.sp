dw_threshold trip point against trim code
.param vdd=2.8 vlogic=1.2
.include ../cells/dw_reference.spice
.include ../cells/dw_threshold.spice

vbat vbat 0 {vdd}
vddl vddl 0 {vlogic}
xref vbat 0 bn bp vref ready dw_reference
xth vbat 0 vddl bp vref trim0 trim1 trim2 trim3 trim4 vth dw_threshold

* trim pins at vlogic levels through 1 kohm, counting up from code 0 at the
* operating point. VREF takes several microseconds to recover from each code
* change, so every code is held 16 us and measured over its last quarter.
.param slot=16u edge=10n
.csparam slot={slot}
vcode0 code0 0 pulse(0 {vlogic} {slot} {edge} {edge} {slot - edge} {2*slot})
vcode1 code1 0 pulse(0 {vlogic} {2*slot} {edge} {edge} {2*slot - edge} {4*slot})
vcode2 code2 0 pulse(0 {vlogic} {4*slot} {edge} {edge} {4*slot - edge} {8*slot})
vcode3 code3 0 pulse(0 {vlogic} {8*slot} {edge} {edge} {8*slot - edge} {16*slot})
vcode4 code4 0 pulse(0 {vlogic} {16*slot} {edge} {edge} {16*slot - edge} {32*slot})
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k

* comparator input gate on vth
xgate 0 vth 0 0 sg13_hv_nmos w=4u l=1u

.control
save v(vth) v(vref)
let stop = 32 * slot
* 50 ns maximum step: with the step left free the run at ff 70 C with
* passives wcs stopped on "timestep too small" at node bn at a code edge,
* on one netlist and not on another that differed by one gate connection,
* and with a shorter stop time the other way round (failure note on the
* threshold bench's time step)
tran 0.1u $&stop 0 50n
wrdata threshold.data v(vth) v(vref)
let trip = vector(32)
let drift = vector(32)
let vref_low = 10
let vref_high = -10
let code = 0
while code < 32
  let window_from = (code + 0.75) * slot
  let window_to = (code + 1) * slot
  meas tran vth_end avg v(vth) from=$&window_from to=$&window_to
  meas tran vref_end avg v(vref) from=$&window_from to=$&window_to
  let trip[code] = vth_end - vref_end
  let early_from = (code + 0.5) * slot
  meas tran vth_early avg v(vth) from=$&early_from to=$&window_from
  meas tran vref_early avg v(vref) from=$&early_from to=$&window_from
  let drift[code] = trip[code] - (vth_early - vref_early)
  if vref_end < vref_low
    let vref_low = vref_end
  end
  if vref_end > vref_high
    let vref_high = vref_end
  end
  let code = code + 1
end

* a dead reference leaves every tap at 0 v and every step near zero, so it prints no figure
* step k is vth(k) - vth(k+1), positive when a higher code lowers vth
if vref_low > 0.5 & vref_high < 1.5
  let step = 1e3*(trip[0,30] - trip[1,31])
  let step_max_mv = vecmax(abs(step))
  let step_min_mv = vecmin(step)
  let trip_at_code0_mv = 1e3*trip[0]
  let trip_at_code31_mv = 1e3*trip[31]
  let vref_v = vref_end
  let window_drift_uv = 1e6*vecmax(abs(drift))
  print step_max_mv
  print step_min_mv
  print trip_at_code0_mv
  print trip_at_code31_mv
  print vref_v
  print window_drift_uv
else
  echo "vref outside 0.5 to 1.5 v: no figures"
end
.endc
.end
