# ripple: the trimmed part under a 50 mV square on VBAT, 100 kHz with 2 ns
# edges, for 100 us, with the RF port terminated and no carrier; then the
# same with the ripple doubled, at the same code

source [file join [file dirname [info script]] .. trim sim.tcl]

set folder [bench::env SIGNOFF_DIR]
set vlogic [bench::corner_param vlogic]

# one chain run under a square of amplitude volts peak to peak; returns
# the log and the comparator's toggles in the ripple window
proc ripple_run {name code amplitude} {
    global folder vlogic
    set half [expr {$amplitude / 2.0}]
    set deck [file join $folder $name.sp]
    set text [bench::chain_deck "$name at the corner" $code]
    append text "rsrc src 0 50\n"
    append text "vripple vbat vbat_dc pulse(-$half $half 20u 2n 2n 4.998u 10u 10)\n"
    append text ".control\n"
    append text "save v(rx_n) v(xa.amp) v(xa.vth)\n"
    append text "tran 10n 120u\n"
    append text "wrdata [file join $folder $name.data] v(rx_n)\n"
    append text "meas tran amp_pp pp v(xa.amp) from=20u to=120u\n"
    append text "meas tran vth_pp pp v(xa.vth) from=20u to=120u\n"
    append text "meas tran amp_rest avg v(xa.amp) from=15u to=20u\n"
    append text "meas tran amp_peak max v(xa.amp) from=20u to=120u\n"
    append text "let gap = v(xa.vth) - v(xa.amp)\n"
    append text "meas tran gap_min min gap from=20u to=120u\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text

    set log [bench::ngspice $deck]
    set window {}
    foreach {time value} [trim::read_wave [file join $folder $name.data]] {
        if {$time >= 20e-6} {
            lappend window $time $value
        }
    }
    return [list $log [bench::count_edges $window [expr {$vlogic / 2.0}]]]
}

# a measure from a run's log, in mV
proc ripple_mv {name log measure} {
    global folder
    if {[catch {bench::value $log $measure} value]} {
        error "ripple: no value of $measure in [file join $folder $name.log]"
    }
    expr {$value * 1e3}
}

set code [trim::search trim::sim_trial]

# the peak of AMP is read at every time point, so a spike that is too
# short for the comparator still counts against the margin
lassign [ripple_run ripple $code 0.05] log toggles
lassign [ripple_run ripple_double $code 0.1] log_double toggles_double

puts "trim_code = $code"
puts "amp_pp_mv = [ripple_mv ripple $log amp_pp]"
puts "vth_pp_mv = [ripple_mv ripple $log vth_pp]"
puts "amp_spike_mv = [expr {[ripple_mv ripple $log amp_peak] - [ripple_mv ripple $log amp_rest]}]"
puts "margin_mv = [ripple_mv ripple $log gap_min]"
puts "comparator_toggles = $toggles"
puts "margin_double_mv = [ripple_mv ripple_double $log_double gap_min]"
puts "toggles_double = $toggles_double"
