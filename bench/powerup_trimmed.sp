powerup_trimmed: supply ramp with VDDL up, TRIM 14, CODE 0xFF, no RF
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
xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog

* trim pins at code 14 through a driver's resistance
vtr0 tr0 0 0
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

* second chain as the reference of the hold shift, held as before READY:
* R1, the first stage of dw_reference's READY buffer, is tied to ground
* through 10 ohm, so that READY stays low and the hold switches stay
* closed, with no fight against the buffer's strong last stage
xb vbat 0 vddl rfin_b t0 t1 t2 t3 t4 rx_b dw_analog
rhold xb.xref.r1 0 10
rsrc_b src_b 0 50
lcoil_b src_b coil_b {lmatch_l}
rcoil_b coil_b rfin_b {lmatch_r}
cmatch_b rfin_b 0 {lmatch_c}
crx_b rx_b 0 10f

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
save v(wake_out) v(rx_n) v(vddl) v(xa.ready) v(xa.amp) v(xa.vref) v(xb.ready) v(xb.amp) v(xb.vref)
* 50 ns maximum step: with the step left free, the late-VDDL deck stopped on
* "timestep too small" as VDDL ramped through the comparator's output stage
tran 20n 400u 0 50n uic
meas tran false_wakes max v(wake_out) from=0 to=400u
meas tran ready_at when v(xa.ready)=1.0 rise=1
meas tran rx_min min v(rx_n) from=2u to=400u
meas tran rail avg v(vddl) from=390u to=400u
let carrier_seen = rx_min lt 0.5 * rail
let ready_us = (ready_at - 5e-6) * 1e6
meas tran ready_held max v(xb.ready) from=0 to=400u

* AMP minus VREF 20 us after READY, each chain against its own VREF
let shift_at = ready_at + 20u
let released = v(xa.amp) - v(xa.vref)
let held = v(xb.amp) - v(xb.vref)
meas tran released_at find released at=shift_at
meas tran held_at find held at=shift_at
let hold_shift_mv = 1e3 * abs(released_at - held_at)
print ready_us carrier_seen hold_shift_mv
.endc
.end
