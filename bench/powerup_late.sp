powerup_late: cell up first, VDDL later with the correlator in reset, TRIM 00000, CODE 0xFF, no RF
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
.csparam vlogic={vlogic}

* cell from 0 V in 10 us, then the logic rail once READY is up at every corner
vbat vbat 0 pwl(0 0 5u 0 15u {vdd})
vddl vddl 0 pwl(0 0 230u 0 240u {vlogic})
xa vbat 0 vddl rfin 0 0 0 0 0 rx_n dw_analog

.include terminated.inc

* the SoC starts the clock and releases reset from the logic rail after it is up
vclk clk_src 0 pulse(0 {vlogic} 245.3u 5n 5n 620n 1.25u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 250u 0 250.01u {vlogic})
rrst rst_src rst_n 1k
crst rst_n 0 20f
crx rx_n 0 10f

* At tt the run stopped on 'timestep too small' at BN where VDDL crosses the
* correlator's input threshold (235 us), once the L-match was retuned on the
* extracted input; a current tolerance of 0.1 pA runs through.
.options abstol=1e-13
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

save v(wake_out) v(strobe_out) v(rx_n) v(vddl) v(rst_n) v(xa.ready) v(xa.amp) v(xa.vref)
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
let ready_us = (ready_at - 5e-6) * 1e6
let amp_step_mv = abs(amp_at_ready - vref_at_ready) * 1e3

* RX_N reads as carrier while VDDL is down, so it is judged against the
* rail of the moment, once VDDL has passed 1.08 V and reset is released.
* At the slow corner the rail ends at 1.08 V, so the crossing is taken
* just below its end.
let vddl_low = min(1.08, 0.999 * vlogic)
meas tran vddl_up when v(vddl)=$&vddl_low rise=1
let reset_level = 0.5 * vlogic
meas tran reset_off when v(rst_n)=$&reset_level rise=1
let judged_from = max(vddl_up, reset_off)
let rx_margin = v(rx_n) - 0.5 * v(vddl)
meas tran margin_min min rx_margin from=$&judged_from to=400u
let carrier_seen = margin_min lt 0
let ready_before_vddl = ready_at lt vddl_up
print ready_us amp_step_mv carrier_seen ready_before_vddl
.endc
.end
