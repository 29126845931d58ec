powerup: supply ramp with VDDL up, TRIM 00000, CODE 0xFF, no RF
.include ../cells/dw_reference.spice
.include ../cells/dw_detector.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_ota.spice
.include ../cells/dw_threshold.spice
.include ../cells/dw_comparator.spice
.include ../cells/dw_analog.spice
.include gmin.inc
.include lmatch.inc
.include ../build/rtl/dw_correlator_vvp.spice
.param vdd=2.8 vlogic=1.2

* cell from 0 V in 10 us, logic rail and reset already up
vbat vbat 0 pwl(0 0 5u 0 15u {vdd})
vddl vddl 0 {vlogic}
xa vbat 0 vddl rfin 0 0 0 0 0 rx_n dw_analog

.include terminated.inc

* correlator with CODE 0xFF
vclk clk_src 0 pulse(0 {vlogic} 0.3u 5n 5n 620n 1.25u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vlogic})
crx rx_n 0 10f
.model to_logic adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}
.model to_number dac_bridge out_low=0 out_high=1
.model correlator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dw_correlator.vvp"]
ain [clk rst_n rx_n vddl vddl vddl vddl vddl vddl vddl vddl]
+ [d_clk d_rst_n d_rx_n d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] to_logic
acorr [d_clk d_rst_n d_rx_n d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_wake d_strobe d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] correlator
aout [d_wake d_strobe d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [wake_out strobe_out b7 b6 b5 b4 b3 b2 b1 b0] to_number

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xa.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save v(wake_out) v(strobe_out) v(rx_n) v(vddl) v(xa.ready) v(xa.amp) v(xa.vref)
* 50 ns maximum step: with the step left free, the late-VDDL deck stopped on
* "timestep too small" as VDDL ramped through the comparator's output stage
tran 20n 400u 0 50n uic
meas tran false_wakes max v(wake_out) from=0 to=400u
meas tran strobes_max max v(strobe_out) from=0 to=400u
meas tran ready_at when v(xa.ready)=1.0 rise=1
* AMP minus VREF 1 us before READY rises, the state that the hold left:
* at the crossing itself READY's 2 ns edge kicks AMP for tens of ns
let held_at = ready_at - 1u
meas tran amp_at_ready find v(xa.amp) at=held_at
meas tran vref_at_ready find v(xa.vref) at=held_at
meas tran rx_min min v(rx_n) from=2u to=400u
let ready_us = (ready_at - 5e-6) * 1e6
let amp_step_mv = abs(amp_at_ready - vref_at_ready) * 1e3
meas tran rail avg v(vddl) from=390u to=400u
let carrier_seen = rx_min lt 0.5 * rail
print ready_us amp_step_mv carrier_seen
.endc
.end
