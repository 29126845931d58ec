# overload chain: trim at 27 C, then a -20 dBm carrier for 80 us and, 0.5 ms
# after it ends, the wake code at -45 dBm, decided by the correlator

source [file join [file dirname [info script]] .. trim sim.tcl]

set folder [bench::env SIGNOFF_DIR]
set code [trim::search trim::sim_trial]
bench::link_correlator

# open-circuit amplitude of a 50 ohm source that delivers a power in dBm
proc source_peak {dbm} {
    return [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

set wake_code 0xB5
set bit 10e-6
set edge 20e-9
set overload_start 17e-6
set overload_end [expr {$overload_start + 80e-6}]
set code_start [expr {$overload_end + 500e-6}]
set code_end [expr {$code_start + 8 * $bit}]
set stop [expr {$code_end + 15e-6}]

# envelopes, the code sent first bit first
set overload_env "0 0 $overload_start 0 [expr {$overload_start + $edge}] 1 $overload_end 1 [expr {$overload_end + $edge}] 0"
set code_env "0 0"
set level 0
for {set index 7} {$index >= 0} {incr index -1} {
    set time [expr {$code_start + (7 - $index) * $bit}]
    set next [expr {($wake_code >> $index) & 1}]
    if {$next != $level} {
        append code_env " $time $level [expr {$time + $edge}] $next"
        set level $next
    }
}
if {$level} {
    append code_env " $code_end 1 [expr {$code_end + $edge}] 0"
}

set deck [file join $folder overload_chain.sp]
set text [bench::chain_deck "overload then the wake code at the corner" $code]
append text "vbat vbat vbat_dc 0\n"
append text "voverload overload_env 0 pwl($overload_env)\n"
append text "vcode code_env 0 pwl($code_env)\n"
append text "brf src_open 0 v = ([source_peak -20] * v(overload_env) + [source_peak -45] * v(code_env)) * sin(2 * pi * 403e6 * time)\n"
append text "rsrc src_open src 50\n"
append text [bench::correlator $wake_code]
# Over tens of thousands of carrier cycles the integration does not hold the
# charge on the stage's floating nodes: after a 10 us overload at tt, AMP
# ended 11.5 mV below its rest with reltol 1e-3, 1.3 mV with 1e-4 and
# 0.01 mV with 1e-5. The -20 dBm carrier needs 1e-5.
append text ".options reltol=1e-5\n"
append text ".control\n"
append text "save v(xa.detp) v(xa.detn) v(xa.amp) v(xa.vref) v(xa.vth) wake_out\n"
append text "tran 5n $stop\n"
append text "let det = v(xa.detp) - v(xa.detn)\n"
append text "let margin = v(xa.amp) - v(xa.vth)\n"
append text "meas tran det_overload max det from=$overload_start to=$overload_end\n"
append text "meas tran amp_overload max v(xa.amp) from=$overload_start to=$overload_end\n"
append text "let baseline = v(xa.amp) - v(xa.vref)\n"
append text "meas tran baseline_rest avg baseline from=[expr {$overload_start - 4e-6}] to=$overload_start\n"
append text "meas tran baseline_before avg baseline from=[expr {$code_start - 4e-6}] to=$code_start\n"
append text "meas tran margin_code max margin from=$code_start to=$code_end\n"
append text "meas tran wake_early max v(wake_out) from=0 to=$code_start\n"
append text "meas tran wake_late max v(wake_out) from=$code_start to=$stop\n"
append text ".endc\n.end\n"
bench::spit $deck $text

set log [bench::ngspice $deck]
puts "trim_code = $code"
puts "det_overload_mv = [expr {[bench::value $log det_overload] * 1e3}]"
puts "amp_overload_v = [bench::value $log amp_overload]"
puts "baseline_shift_mv = [expr {([bench::value $log baseline_before] - [bench::value $log baseline_rest]) * 1e3}]"
puts "code_margin_mv = [expr {[bench::value $log margin_code] * 1e3}]"
puts "early_wakes = [expr {[bench::value $log wake_early] >= 0.5}]"
puts "woke = [expr {[bench::value $log wake_late] >= 0.5}]"
