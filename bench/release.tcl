# release: how much longer RX_N shows carrier than the carrier lasts, for a
# -45 dBm and a -20 dBm bit at DETP through the drawn detector's output
# impedance, after the production trim

source [file join [file dirname [info script]] model.tcl]

namespace eval release {
    variable settle 10e-6
    variable width 10e-6
    variable window 10e-6
    variable edge 20e-9
    variable strong_step 0.25
    variable level_dbm -45.0
    variable detector_settle 12e-6
    variable detector_time 2e-6
    variable detector_window 0.5e-6
}

# Wave file: time amp time vth time rx_n. The step at DETP rises at start
# and falls at stop. Returns a dict of the rise delay (start to RX_N low),
# the release delay (stop to RX_N high), the time from stop until AMP is
# back below VTH, AMP's step, and AMP's shift from its rest over the last
# microsecond of the file.
proc release::delays {path start stop vlogic} {
    lassign [model::read_waves $path 3] amp vth rx
    set above {}
    foreach {time a} $amp {- v} $vth {
        lappend above $time [expr {$a - $v}]
    }
    set half [expr {$vlogic / 2.0}]
    set first_rx [lindex $rx 1]
    if {[model::value_at $rx $start] < $half || $first_rx < $half} {
        error "release: RX_N shows carrier before the step at $start s in $path"
    }
    if {[catch {model::crossing $rx $half $start fall} low]} {
        error "release: RX_N never falls after the step at $start s in $path"
    }
    if {$low > $stop} {
        error "release: RX_N falls only after the step has ended at $stop s in $path"
    }
    if {[catch {model::crossing $rx $half $stop rise} high]} {
        error "release: RX_N never rises after the step ends at $stop s in $path"
    }
    if {[model::value_at $above $stop] <= 0} {
        error "release: AMP is not above VTH when the step ends at $stop s in $path"
    }
    if {[catch {model::crossing $above 0.0 $stop fall} below]} {
        error "release: AMP never falls below VTH after $stop s in $path"
    }
    set rest [model::mean $amp [expr {$start - 2e-6}] $start]
    set top [model::mean $amp [expr {$stop - 1e-6}] $stop]
    set last [lindex $amp end-1]
    set baseline [model::mean $amp [expr {$last - 1e-6}] $last]
    dict create rise [expr {$low - $start}] release [expr {$high - $stop}] \
        amp [expr {$below - $stop}] step [expr {$top - $rest}] baseline [expr {$baseline - $rest}]
}

# the drawn detector at the corner: DC level, and output resistance and
# capacitance from a current into DETP with RFIN at AC ground
proc release::detector_deck {} {
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder detector.sp]
    set text "* release: output impedance of the detector\n"
    append text [bench::header]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text "vbat vbat 0 {vdd}\n"
    append text "xref vbat 0 bn bp vref ready dw_reference\n"
    append text "xdet vbat 0 rfin bn detp detn dw_detector\n"
    append text "vrf rfin 0 0\n"
    append text "idp 0 detp dc 0 ac 1\n"
    append text "cwbn bn 0 20f\ncwbp bp vbat 20f\n"
    append text ".control\n"
    append text "op\n"
    append text "let det_dc_v = v(detn)\n"
    append text "print det_dc_v\n"
    append text "ac lin 1 1k 1k\n"
    append text "let det_ohm = mag(v(detp))\n"
    append text "print det_ohm\n"
    append text "ac lin 1 10meg 10meg\n"
    append text "let det_farad = sqrt((ac1.det_ohm / mag(v(detp)))^2 - 1) / (2 * pi * 1e7 * ac1.det_ohm)\n"
    append text "print det_farad\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

# stage, threshold and comparator behind the detector's Thevenin model; the
# weak step runs first, then the strong one in the same deck
# With no carrier the project's reltol of 1e-4 is kept. At tt the strong
# step leaves AMP 0.66 mV above rest 10 us after it ends (0.44 mV after the
# weak one, the drift after READY), and 1e-5 moved that by 0.02 mV and the
# lengthening by 0.01 us.
proc release::stage_deck {code vdet rdet cdet weak strong} {
    variable settle
    variable width
    variable window
    variable edge
    set folder [bench::env SIGNOFF_DIR]
    set stop [expr {$settle + $width + $window}]
    set waves {}
    foreach size [list $weak $strong] {
        set high [expr {$vdet + $size}]
        lappend waves "0 $vdet $settle $vdet [expr {$settle + $edge}] $high [expr {$settle + $width}] $high [expr {$settle + $width + $edge}] $vdet"
    }
    set deck [file join $folder stage.sp]
    set text "* release: stage, threshold and comparator, trim code $code\n"
    append text [bench::header]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text ".include [file join $bench::root cells dw_junctions.spice]\n"
    append text [bench::trim_params $code]
    append text "vbat vbat 0 {vdd}\nvddl vddl 0 {vlogic}\n"
    append text "xref vbat 0 bn bp vref ready dw_reference\n"
    append text "xfb detp detn inp inn amp vref ready 0 dw_feedback\n"
    append text "xj inp inn amp vref dw_junctions\n"
    append text "xota vbat 0 inp inn amp bn bp dw_ota\n"
    append text "xth vbat 0 vddl bp vref t0 t1 t2 t3 t4 vth dw_threshold\n"
    append text "xcmp vbat vddl 0 bn amp vth ready rx_n dw_comparator\n"
    append text "cwamp amp 0 10f\ncwvth vth 0 5f\ncwvref vref 0 20f\ncwbn bn 0 20f\ncwbp bp vbat 20f\n"
    append text "vdp sp 0 pwl([lindex $waves 0])\n"
    append text "rdp sp detp $rdet\ncdp detp 0 $cdet\n"
    append text "vdn sn 0 $vdet\nrdn sn detn $rdet\ncdn detn 0 $cdet\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtr$bit tr$bit 0 {vlogic * trim$bit}\nrtr$bit tr$bit t$bit 1k\n"
    }
    append text [bench::held_latches ""]
    append text ".control\n"
    append text "save v(amp) v(vth) v(rx_n)\n"
    append text "tran 10n $stop 0 20n\n"
    append text "wrdata [file join $folder weak.data] v(amp) v(vth) v(rx_n)\n"
    append text "alter vdp pwl = \[ [lindex $waves 1] \]\n"
    append text "tran 10n $stop 0 20n\n"
    append text "wrdata [file join $folder strong.data] v(amp) v(vth) v(rx_n)\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

proc release::main {} {
    variable settle
    variable width
    variable window
    variable strong_step
    variable level_dbm
    variable detector_settle
    variable detector_time
    variable detector_window
    set folder [bench::env SIGNOFF_DIR]
    set vlogic [bench::corner_param vlogic]

    # detector at the corner
    set log [bench::ngspice [detector_deck]]
    set vdet [model::check det_dc_v [bench::value $log det_dc_v] 0 5 detector.sp]
    set rdet [model::check det_ohm [bench::value $log det_ohm] 1e3 1e8 detector.sp]
    set cdet [model::check det_farad [bench::value $log det_farad] 0 1e-11 detector.sp]
    set peak [model::source_peak $level_dbm]
    set stop [expr {$detector_settle + $detector_time}]
    set envelope "0 0 $detector_settle 0 [expr {$detector_settle + 20e-9}] $peak $stop $peak"
    bench::ngspice [model::rf_deck detector $envelope $stop "v(rfin) det" 0]
    set source [file join $folder detector.data]
    lassign [model::detector_figures $source $detector_settle 1 $detector_time $detector_window \
        [expr {1.0 / $model::frequency}]] - outputs
    set weak [model::check det_step [lindex $outputs 0] 0 0.1 $source]

    # production trim at 27 C
    set code [trim::search trim::sim_trial]

    bench::ngspice [stage_deck $code $vdet $rdet $cdet $weak $strong_step]
    set start $settle
    set end [expr {$settle + $width}]
    puts "trim_code = $code"
    puts "det_kohm = [format %.4g [expr {$rdet / 1e3}]]"
    puts "det_ff = [format %.4g [expr {$cdet * 1e15}]]"
    puts "det_step_mv = [format %.4g [expr {$weak * 1e3}]]"
    foreach name {weak strong} {
        set figures [delays [file join $folder $name.data] $start $end $vlogic]
        dict with figures {
            puts "${name}_rise_us = [format %.4g [expr {$rise * 1e6}]]"
            puts "${name}_release_us = [format %.4g [expr {$release * 1e6}]]"
            puts "${name}_lengthening_us = [format %.4g [expr {($release - $rise) * 1e6}]]"
            puts "${name}_amp_share_us = [format %.4g [expr {$amp * 1e6}]]"
            puts "${name}_comparator_share_us = [format %.4g [expr {($release - $amp) * 1e6}]]"
            puts "${name}_amp_mv = [format %.4g [expr {$step * 1e3}]]"
            puts "${name}_baseline_mv = [format %.4g [expr {$baseline * 1e3}]]"
        }
    }
    puts "weak_gain = [format %.4g [expr {[dict get [delays [file join $folder weak.data] $start $end $vlogic] step] / $weak}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {release::main} message]} {
        puts stderr $message
        exit 1
    }
}
