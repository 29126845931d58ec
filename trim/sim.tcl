# Trim trials in simulation: the tester's step is a source behind the
# detector's output resistance, and the comparator's RX_N is read back.

source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] .. bench lib.tcl]

namespace eval trim {
    variable rdet 260e3
    variable vdet 0.5
    variable settle 10e-6
    variable window 20e-6
}

# the head of every trim deck: the corner at 27 C and 2.8 V, the netlist and
# the trim code
proc trim::deck_head {name code} {
    set text "* $name\n"
    append text [bench::header temp 27 vdd 2.8 vlogic 1.2]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text [bench::trim_params $code]
    return $text
}

# the deck for one run of the stage at 27 C and 2.8 V; drive is the wave at
# DETP as time and volts above vdet pairs, held after its last point
proc trim::stage_deck {name code drive stop {step_max ""} {extra ""} {probes "v(amp) v(rx_n)"}} {
    variable rdet
    variable vdet
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set text [deck_head $name $code]
    append text ".param vdet=$vdet rdet=$rdet\n"
    set points "0 $vdet"
    foreach {time dv} $drive {
        append points " $time [expr {$vdet + $dv}]"
    }
    append text "vdp sp 0 pwl($points)\n"
    append text ".include [file join $bench::root bench stage.cir]\n"
    append text [bench::held_latches ""]
    append text $extra
    append text ".control\n"
    if {$step_max eq ""} {
        append text "tran 20n $stop\n"
    } else {
        append text "tran 20n $stop 0 $step_max\n"
    }
    append text "wrdata [file join $folder $name.data] $probes\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

# one run of the stage deck
# A comparator that lands within microvolts of its trip point snaps faster
# than the default step control follows, and ngspice can stop on "timestep
# too small". Such a run is repeated once with a 10 ns maximum step, its
# first log kept beside, and any other failure, or a second one, still
# stops the trim.
proc trim::run_stage {name code drive stop} {
    set deck [stage_deck $name $code $drive $stop]
    if {[catch {bench::ngspice $deck} message]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message $::errorInfo
        }
        set log [file rootname $deck].log
        file rename -force $log [file rootname $deck].first.log
        bench::ngspice [stage_deck $name $code $drive $stop 10n]
    }
}

# columns of wrdata: time amp time rx_n
proc trim::read_pair {path} {
    set wave [read_wave $path 4]
    set amp {}
    set rx {}
    foreach {time a - r} $wave {
        lappend amp $time $a
        lappend rx $time $r
    }
    return [list $amp $rx]
}

# one trial: 1 when the threshold-level step trips the comparator
proc trim::sim_trial {code} {
    variable settle
    variable window
    set dv [expr {[step_mv] / 1000.0}]
    set name trial_$code
    run_stage $name $code [list $settle 0 [expr {$settle + 100e-9}] $dv] [expr {$settle + $window}]
    lassign [read_pair [file join [bench::env SIGNOFF_DIR] $name.data]] amp rx
    return [tripped $rx 1.2 $settle]
}

# Trim of a powered-up part, as on the tester: the whole chain at 27 C and
# 2.8 V after the cell has ramped from 0 V, the RF port terminated through
# the L-match and RX_N into 10 fF. Every later run starts from the state
# that the power-up left. The tester's step is a current into DETP, sized
# on the same part so that the detector's own output resistance turns it
# into the baseband step.

namespace eval trim {
    variable powerup_end 250e-6
    variable calibration_current 2e-9
    variable state {}
    variable detector_ohms {}
}

# A deck of the whole chain. hold ties R1, the first stage of READY's
# buffer, to ground through that many ohms: 10 keeps READY low, 1e15 leaves
# it free, and both decks list the same devices, so that they draw the same
# mismatch. Without a state the cell ramps from 0 V; with one, every node of
# the chain starts where the power-up left it. drive is the current into
# DETP as time and ampere pairs, held after its last point.
proc trim::chain_deck {name code hold control {drive {}}} {
    variable state
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set text [deck_head $name $code]
    append text ".include [file join $bench::root cells dw_analog.spice]\n"
    append text ".include [file join $bench::root bench lmatch.inc]\n"
    append text ".include [file join $bench::root bench terminated.inc]\n"
    if {[llength $state]} {
        append text "vbat vbat 0 {vdd}\n"
    } else {
        append text "vbat vbat 0 pwl(0 0 5u 0 15u {vdd})\n"
    }
    append text "vddl vddl 0 {vlogic}\n"
    append text "xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog\n"
    append text "crx rx_n 0 10f\n"
    append text [bench::trim_pins]
    append text "rhold xa.xref.r1 0 $hold\n"
    set points "0 0"
    foreach {time current} $drive {
        append points " $time $current"
    }
    append text "idet 0 xa.detp pwl($points)\n"
    foreach line $state {
        append text $line\n
    }
    append text ".control\n$control.endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

# .ic lines for every node of the chain and RX_N at the last point of a raw
# file. The bench's own nodes are left to its sources: the operating point
# takes an inductor as a short, so an .ic on either end of the L-match's
# coil sets a current in it, which rang the match at the first step.
proc trim::state_lines {raw} {
    set lines {}
    dict for {variable value} [bench::raw_last $raw] {
        if {![regexp {^v\((.+)\)$} $variable -> node]} {
            set node $variable
        }
        if {[regexp {[#()]} $node] || !([string match xa.* $node] || $node eq "rx_n")} {
            continue
        }
        lappend lines ".ic v($node)=$value"
    }
    if {![llength [lsearch -all -glob $lines ".ic v(xa.*"]]} {
        error "trim: $raw holds no node of the chain"
    }
    return $lines
}

# The power-up at TRIM 00000, once with READY free and once held low, each
# from the operating point with the cell at 0 V: started with uic instead,
# two of the 20 samples stopped on the first time step in INP's junction
# diode. The figures are where the stage rests 20 us after READY, AMP's
# swing in the 10 us before it, whether RX_N showed carrier, and the hold
# shift, AMP minus VREF against the held run at that time. Leaves the
# released run's end state for the trim. Returns a dict of the figures.
proc trim::chain_powerup {} {
    variable powerup_end
    variable state
    set folder [bench::env SIGNOFF_DIR]
    set state {}
    set raw [file join $folder powerup_state.raw]
    set control "set filetype=ascii\nsave all\ntran 1u $powerup_end 0 50n\n"
    append control "meas tran ready_at when v(xa.ready)=1.0 rise=1\n"
    append control "let swing_from = ready_at - 10.2u\nlet swing_to = ready_at - 0.2u\n"
    append control "meas tran swing_high max v(xa.amp) from=swing_from to=swing_to\n"
    append control "meas tran swing_low min v(xa.amp) from=swing_from to=swing_to\n"
    append control "let rest_at = ready_at + 20u\nlet before_at = ready_at - 1u\n"
    append control "let offset = v(xa.amp) - v(xa.vref)\n"
    append control "meas tran offset_rest find offset at=rest_at\n"
    append control "meas tran offset_before find offset at=before_at\n"
    append control "meas tran rx_min min v(rx_n) from=2u to=$powerup_end\n"
    append control "print ready_at swing_high swing_low offset_rest offset_before rx_min\n"
    append control "linearize\nwrite $raw\n"
    set log [bench::ngspice [chain_deck powerup_released 0 1e15 $control]]
    foreach name {ready_at swing_high swing_low offset_rest offset_before rx_min} {
        set $name [bench::value $log $name]
    }

    set rest_at [expr {$ready_at + 20e-6}]
    set before_at [expr {$ready_at - 1e-6}]
    set control "save v(xa.amp) v(xa.vref) v(xa.ready)\n"
    append control "tran 1u [expr {$rest_at + 1e-6}] 0 50n\n"
    append control "let offset = v(xa.amp) - v(xa.vref)\n"
    append control "meas tran held_rest find offset at=$rest_at\n"
    append control "meas tran held_before find offset at=$before_at\n"
    append control "meas tran held_ready max v(xa.ready)\n"
    append control "print held_rest held_before held_ready\n"
    set log [bench::ngspice [chain_deck powerup_held 0 10 $control]]
    foreach name {held_rest held_before held_ready} {
        set $name [bench::value $log $name]
    }
    if {$held_ready > 0.5} {
        error "trim: READY rose to $held_ready V in the held power-up"
    }
    set figures [powerup_figures $ready_at $swing_high $swing_low $offset_rest $offset_before \
        $held_rest $held_before $rx_min 1.2]
    set state [state_lines $raw]
    return $figures
}

# figures of the two power-ups from their measures, in V and s. The runs are
# one part until READY rises, so they must agree a microsecond before it.
proc trim::powerup_figures {ready_at swing_high swing_low offset_rest offset_before held_rest held_before rx_min vlogic} {
    if {abs($offset_before - $held_before) > 20e-6} {
        error [format "trim: the released and held power-ups differ by %.3g mV before READY, so they are not one part" \
            [expr {($offset_before - $held_before) * 1000.0}]]
    }
    dict create \
        ready_us [expr {($ready_at - 5e-6) * 1e6}] \
        swing_mv [expr {($swing_high - $swing_low) * 1000.0}] \
        rest_offset_mv [expr {abs($offset_rest) * 1000.0}] \
        carrier_seen [expr {$rx_min < 0.5 * $vlogic}] \
        hold_shift_signed_mv [expr {($offset_rest - $held_rest) * 1000.0}]
}

# the detector's output resistance of this part: DETP minus DETN for a
# current step into DETP from the power-up state
proc trim::chain_calibrate {} {
    variable calibration_current
    variable detector_ohms
    set control "save v(xa.detp) v(xa.detn)\ntran 20n 6u\n"
    append control "let det = v(xa.detp) - v(xa.detn)\n"
    append control "meas tran det_before avg det from=0.5u to=0.9u\n"
    append control "meas tran det_after avg det from=5.5u to=6u\n"
    append control "print det_before det_after\n"
    set drive [list 1e-6 0 1.1e-6 $calibration_current]
    set log [bench::ngspice [chain_deck calibration 0 1e15 $control $drive]]
    set detector_ohms [step_resistance [bench::value $log det_before] [bench::value $log det_after] $calibration_current]
    return $detector_ohms
}

# output resistance from DETP minus DETN before and after a current step
proc trim::step_resistance {before after current} {
    set ohms [expr {($after - $before) / $current}]
    if {$ohms < 10e3 || $ohms > 10e6} {
        error [format "trim: a %.3g A step moved DETP minus DETN by %.3g V, not the step of a detector" \
            $current [expr {$after - $before}]]
    }
    return $ohms
}

# one run from the power-up state; a run that stops on its time step is
# repeated once with a 10 ns maximum step, as in trim::run_stage
proc trim::run_chain {name code drive stop} {
    set folder [bench::env SIGNOFF_DIR]
    foreach step_max {50n 10n} {
        set control "save v(xa.amp) v(rx_n)\ntran 20n $stop 0 $step_max\n"
        append control "wrdata [file join $folder $name.data] v(xa.amp) v(rx_n)\n"
        set deck [chain_deck $name $code 1e15 $control $drive]
        if {![catch {bench::ngspice $deck} message]} {
            return
        }
        if {$step_max eq "10n" || ![string match -nocase "*timestep too small*" $message]} {
            error $message $::errorInfo
        }
        file rename -force [file rootname $deck].log [file rootname $deck].first.log
    }
}

# one trial on the powered-up part
proc trim::chain_trial {code} {
    variable settle
    variable window
    variable detector_ohms
    set current [expr {[step_mv] / 1000.0 / $detector_ohms}]
    set name chain_trial_$code
    run_chain $name $code [list $settle 0 [expr {$settle + 100e-9}] $current] [expr {$settle + $window}]
    lassign [read_pair [file join [bench::env SIGNOFF_DIR] $name.data]] amp rx
    return [tripped $rx 1.2 $settle]
}

# rising trip point above rest of the powered-up part at a code, from a ramp
# at AMP from low_mv to high_mv over ramp seconds, driven at DETP through the
# detector's resistance. The rest is read after the settle time; a ramp that
# starts below rest steps there first and settles again, so that a trip
# point below rest is found too. The comparator's delay at small overdrive
# makes a fast ramp read high: at one sample (tt seed 5, code 17) 25 mV over
# 100, 200 and 400 us read 8.32, 8.13 and 8.01 mV on the stage alone
proc trim::chain_trip_mv {code low_mv high_mv ramp} {
    variable settle
    variable gain
    variable detector_ohms
    set low [expr {$low_mv / 1000.0 / $gain / $detector_ohms}]
    set high [expr {$high_mv / 1000.0 / $gain / $detector_ohms}]
    set start $settle
    set drive {}
    if {$low_mv != 0} {
        set start [expr {2 * $settle}]
        lappend drive $settle 0 [expr {$settle + 100e-9}] $low
    }
    lappend drive $start $low [expr {$start + $ramp}] $high
    set name chain_ramp_${code}_${high_mv}mv
    run_chain $name $code $drive [expr {$start + $ramp}]
    lassign [read_pair [file join [bench::env SIGNOFF_DIR] $name.data]] amp rx
    return [trip_point_mv $amp $rx 1.2 $settle $start]
}
